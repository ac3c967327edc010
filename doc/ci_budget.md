# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit b4e12b9, pinned to two cores with `taskset -c 0,1`. That commit
has the five central cells drawn (cvg_inv_f_1, cvg_nand2_f_1, cvg_a21oi_f_1,
cvg_nor2_h_1, cvg_o21ai_h_1) and characterised at two corners, their fo4, sleep and
sweep benches with extracted kit twins, the comparator block, and three faults. CI
must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation and the block flow (`make`) | 14 min for 9 cells, and 10 min for the block | 1407 s for 5 cells and the block, almost all of it the 10 ngspice sessions |
| signoff run | 25 min | 735 s, with several checks running at once; the faults check took 486 s and the spec benches 247 s, the routed check 30 s, every other check under a minute |
| Unit tests | 3 min with the own checks | 323 s for 797 tests |
| Whole run | 60 min | 2465 s (41 min) |

The characterisation of the two three-input cells takes most of `make`: 335 s to 404 s
of ngspice a session, against 41 s to 97 s for the two-input cells and the inverter.
A three-input cell has about 2.7 times the runs of a two-input one, and every
combinational run is made twice, from DC and after an edge the other way on its pin.
The block flow took 83 s while `make -j2` ran it beside the characterisation, and 85 s
alone on two cores (doc/block.md). `make` took 36 s longer than in the run of commit
c03312a, which had no block.

Five unit test files take most of their step: bench_methods.test (88 s, six bench runs,
OpenSTA and single devices), gmin.test (80 s, ten sleep bench runs), sessions.test (48 s,
which characterises cvg_inv_f_1 once), arcs_at_load.test (37 s, 28 ngspice sessions
on `signoff`'s arcs decks) and sizing.test (22 s). block.test took 10 s for three
simulations of 65,536 vectors and six OpenSTA runs.

With four more cells to draw, and each of them in the block, the run will near 60
minutes at this rate, so the characterisation and the fault copies are the first
places to look for time.

`make sizing` is not part of CI. Its grid runs for commit 2435946 took 53 minutes with
four jobs at once on an eight-core machine that was also building the cells.
