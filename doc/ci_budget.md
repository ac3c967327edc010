# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit a5bcdc3, pinned to two cores with `taskset -c 0,1`. That commit
has three drawn cells (cvg_inv_f_1, cvg_nand2_f_1, cvg_nor2_h_1) characterised at two
corners, their fo4, sleep and sweep benches with extracted kit twins, and the two cell
faults, and no block yet. CI must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation (`make`) | 14 min for 9 cells | 132 s for 3 cells, almost all of it the 6 ngspice sessions (2,034 runs) |
| Block flow and Icarus | 10 min | not built yet |
| Unit tests | 3 min with the own checks | 97.5 s for 527 tests |
| signoff run | 25 min | 71 s: spec 57 s (6 bench runs with their post scripts and 3 sweeps at tt), arcs 26 s, faults 12 s, logic 10 s, drawn checks under 10 s each, several running at once |
| Whole run | 60 min | 300 s |

Four unit test files take most of their step: gmin.test (29 s, six sleep bench runs),
sessions.test (25 s, which characterises cvg_inv_f_1 once), bench_methods.test (20 s,
four bench runs, OpenSTA and single devices) and sizing.test (11 s, one grid point,
one reference session and one fo4 bench run).

`make sizing` is not part of CI. Its last run, on commit a5bcdc3, took 22 minutes on six
cores.
