# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit 98d7124, pinned to two cores with `taskset -c 0,1`. That commit
has three drawn cells (cvg_inv_f_1, cvg_nand2_f_1, cvg_nor2_h_1) characterised at two
corners, their fo4 and sleep benches with extracted kit twins, and the two cell
faults, and no block yet. CI must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation (`make`) | 14 min for 9 cells | 131 s for 3 cells, almost all of it the 6 ngspice sessions (2,034 runs) |
| Block flow and Icarus | 10 min | not built yet |
| Unit tests | 3 min with the own checks | 72.5 s for 365 tests |
| signoff run | 25 min | 42 s: spec 30 s (6 bench runs and their post scripts), arcs 22 s, logic 13 s, faults 11 s, drawn checks under 10 s each, several running at once |
| Whole run | 60 min | 245 s |

Three unit test files take most of their step. On eight cores, without the pin, they
take 32 s (gmin.test, six sleep bench runs), 23 s (sessions.test, which characterises
cvg_inv_f_1 once) and 18 s (bench_methods.test, four bench runs, OpenSTA and single
devices).
