# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit 68d2cce, pinned to two cores with `taskset -c 0,1`. That commit
has the five central cells drawn (cvg_inv_f_1, cvg_nand2_f_1, cvg_a21oi_f_1,
cvg_nor2_h_1, cvg_o21ai_h_1) and characterised at two corners, their fo4, sleep, sweep
and wakeup benches with extracted kit twins, the wakeup bench's runs after activity,
the comparator block, and six faults. CI
must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation and the block flow (`make`) | 14 min for 9 cells, and 10 min for the block | 693 s for 5 cells and the block, almost all of it the 10 ngspice sessions |
| signoff run | 25 min | 368 s, with several checks running at once; the spec benches took 308 s, the arcs check 109 s and the faults check 58 s, every other check under a minute |
| Unit tests | 3 min with the own checks | 265 s for 908 tests |
| Whole run | 60 min | 1325 s (22 min) |

The characterisation of the two three-input cells takes most of `make`: 175 s to 208 s
of ngspice a session, against 22 s to 46 s for the two-input cells and the inverter.
A three-input cell has about 2.7 times the runs of a two-input one, and every
combinational run is made twice, from DC and after an edge the other way on its pin.
The block flow took 55 s while `make -j2` ran it beside the characterisation. In the
CI run of commit 6f16b4e, whose toggled starts stepped the data twice and woke the cell
1.3 ns later, `make` took 1200 s, and the three-input sessions 323 s to 383 s. Two runs
with one characterisation (commits e832563 and 6f16b4e) differed by about a fifth.

Five unit test files take most of their step: bench_methods.test (72 s, six bench runs,
OpenSTA and single devices), gmin.test (58 s, ten sleep bench runs), arcs_at_load.test
(37 s, `signoff`'s arcs decks and the wakeup starts of the enable items), sessions.test
(32 s, which characterises cvg_inv_f_1 once) and sizing.test (17 s). block.test took
9.5 s for three simulations of 65,536 vectors and six OpenSTA runs.

With four more cells to draw, and each of them in the block, the characterisation is
the first place to look for time.

`make sizing` is not part of CI. Its grid runs for commit 2435946 took 53 minutes with
four jobs at once on an eight-core machine that was also building the cells.
