# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit d547ae3, pinned to two cores with `taskset -c 0,1`. That commit
has three drawn cells (cvg_inv_f_1, cvg_nand2_f_1, cvg_nor2_h_1) characterised at two
corners, their fo4, sleep and sweep benches with extracted kit twins, and the two cell
faults, and no block yet. CI must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation (`make`) | 14 min for 9 cells | 168 s for 3 cells, almost all of it the 6 ngspice sessions |
| Block flow and Icarus | 10 min | not built yet |
| Unit tests | 3 min with the own checks | 140 s for 674 tests |
| signoff run | 25 min | 93 s, several checks running at once |
| Whole run | 60 min | 401 s |

Five unit test files take most of their step: gmin.test (37 s, six sleep bench runs),
sessions.test (31 s, which characterises cvg_inv_f_1 once), bench_methods.test (23 s,
four bench runs, OpenSTA and single devices), sizing.test (21 s, one grid point, the
references of cvg_inv_f_1 at both corners, one fo4 and one sleep bench run, and the
worst-state split of cvg_nand2_f_1) and arcs_at_load.test (14 s, twelve ngspice
sessions on `signoff`'s arcs decks).

`make sizing` is not part of CI. Its grid runs, on the working tree that became commit
14068a4, took 25 minutes with six jobs at once on an eight-core machine.
