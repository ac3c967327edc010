# CI time budget

.ci/run prints the wall time of each step. The figures below come from one run of
`HOME=$(mktemp -d) bash .ci/run` on a clean clone, pinned to two cores with
`taskset -c 0,1`, with three drawn cells (cvg_inv_f_1, cvg_nand2_f_1, cvg_nor2_h_1) and
no characterisation, benches or block yet. CI must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, `make` | 2 min for 9 cells | 6 s for 3 cells |
| signoff extract | 1 min | not run yet (comes with the characteriser) |
| Characterisation, 2 corners | 11 min | not built yet |
| Block flow and Icarus | 10 min | not built yet |
| Unit tests | 3 min with the own checks | 7.5 s (82 tests, most of it the Magic runs of the frame tests) |
| signoff run | 25 min | 20 s (drawn checks, logic and liberty at 2 corners; no spec benches, block or faults yet) |
| Whole run | 60 min | 33 s |
