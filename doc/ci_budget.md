# CI time budget

.ci/run prints the wall time of each step. The figures below come from one run of
`HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 571f3e9, pinned to two
cores with `taskset -c 0,1`, with three drawn cells (cvg_inv_f_1, cvg_nand2_f_1,
cvg_nor2_h_1) characterised at two corners and no benches or block yet.
CI must end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract and characterisation, `make` | 14 min for 9 cells | 146 s for 3 cells, almost all of it the 6 ngspice sessions (2,034 runs) |
| Block flow and Icarus | 10 min | not built yet |
| Unit tests | 3 min with the own checks | 35 s (189 tests; about 20 s is the session count, which characterises cvg_inv_f_1 once, and 2 s the second-method simulations) |
| signoff run | 25 min | 16 s (drawn checks, logic, liberty and arcs at 2 corners; no spec benches, block or faults yet) |
| Whole run | 60 min | 197 s |
