# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit 1ce410d, pinned to two cores with `taskset -c 0,1`. That commit
has the five central cells drawn (cvg_inv_f_1, cvg_nand2_f_1, cvg_a21oi_f_1,
cvg_nor2_h_1, cvg_o21ai_h_1) and characterised at two corners, their fo4, sleep, sweep
and wakeup benches with extracted kit twins, the wakeup bench's runs after activity and
with the inputs together, the comparator block, and six faults. CI must end within 60
minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation and the block flow (`make`) | 14 min for 9 cells, and 10 min for the block | 893 s for 5 cells and the block, almost all of it the 10 ngspice sessions |
| signoff run | 25 min | 534 s, with several checks running at once; the spec benches took 439 s, the arcs check 147 s and the faults check 94 s, every other check under a minute |
| Unit tests | 3 min with the own checks | 362 s for 923 tests, over the budget |
| Whole run | 60 min | 1789 s (30 min) |

The characterisation of the two three-input cells takes most of `make`: 226 s to 263 s
of ngspice a session, against 23 s to 51 s for the two-input cells and the inverter.
A three-input cell has about 3.2 times the runs of a two-input one (2356 against 740):
every combinational run is made twice, from DC and after an edge the other way on its
pin, and the sleep pin's enable arc has a toggled start for each driven state of each
side state, 15 a grid point. The block flow took 71 s while `make -j2` ran it beside
the characterisation. Two runs with one characterisation (commits e832563 and 6f16b4e)
differed by about a fifth, so the step times above carry that much noise.

Five unit test files take most of their step: bench_methods.test (90 s, six bench runs,
OpenSTA and single devices), gmin.test (87 s, ten sleep bench runs), arcs_at_load.test
(60 s, `signoff`'s arcs decks and the wakeup starts of the enable items), sessions.test
(36 s, which characterises cvg_inv_f_1 once) and sizing.test (30 s). block.test took
9.8 s for three simulations of 65,536 vectors and six OpenSTA runs. The step is over
its 3 minutes; the bench reruns of bench_methods.test and gmin.test are the first place
to look.

With four more cells to draw, each of them in the block, the characterisation is the
first place to look for time in `make`: at 893 s for five cells it is already past the
share that nine cells would leave each.

`make sizing` is not part of CI. Its grid runs for commit 2435946 took 53 minutes with
four jobs at once on an eight-core machine that was also building the cells.
