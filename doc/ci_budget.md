# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit 6f16b4e, pinned to two cores with `taskset -c 0,1`. That commit
has the five central cells drawn (cvg_inv_f_1, cvg_nand2_f_1, cvg_a21oi_f_1,
cvg_nor2_h_1, cvg_o21ai_h_1) and characterised at two corners, their fo4, sleep, sweep
and wakeup benches with extracted kit twins, the comparator block, and six faults. CI
must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation and the block flow (`make`) | 14 min for 9 cells, and 10 min for the block | 1200 s for 5 cells and the block, almost all of it the 10 ngspice sessions |
| signoff run | 25 min | 347 s, with several checks running at once; the spec benches took 255 s, the arcs check 170 s and the faults check 90 s, every other check under a minute |
| Unit tests | 3 min with the own checks | 377 s for 900 tests |
| Whole run | 60 min | 1924 s (32 min) |

The characterisation of the two three-input cells takes most of `make`: 323 s to 383 s
of ngspice a session, against 34 s to 82 s for the two-input cells and the inverter.
A three-input cell has about 2.7 times the runs of a two-input one, and every
combinational run is made twice, from DC and after an edge the other way on its pin.
The block flow took 75 s while `make -j2` ran it beside the characterisation. In the
run of commit e832563, with the same characterisation, `make` took 967 s and `make
test` 566 s, so these times vary by about a fifth from run to run.

Five unit test files take most of their step: bench_methods.test (100 s, six bench runs,
OpenSTA and single devices), gmin.test (91 s, ten sleep bench runs), arcs_at_load.test
(54 s, `signoff`'s arcs decks and the wakeup starts of the enable items), sessions.test
(46 s, which characterises cvg_inv_f_1 once) and sizing.test (23 s). block.test took
12 s for three simulations of 65,536 vectors and six OpenSTA runs.

With four more cells to draw, and each of them in the block, the characterisation is
the first place to look for time.

`make sizing` is not part of CI. Its grid runs for commit 2435946 took 53 minutes with
four jobs at once on an eight-core machine that was also building the cells.
