# CI time budget

.ci/run prints the wall time of each step, and tests/all.tcl the time of each test
file. The figures below come from one run of `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit c03312a, pinned to two cores with `taskset -c 0,1`. That commit
has the five central cells drawn (cvg_inv_f_1, cvg_nand2_f_1, cvg_a21oi_f_1,
cvg_nor2_h_1, cvg_o21ai_h_1) and characterised at two corners, their fo4, sleep and
sweep benches with extracted kit twins, the two cell faults, and no block yet. CI must
end within 60 minutes on two cores.

| Step | Budget | Measured |
|---|---|---|
| Set-up (tool check, tcllib) | | 0 s |
| Magic views, signoff extract of cells and twins, characterisation (`make`) | 14 min for 9 cells | 1371 s for 5 cells, almost all of it the 10 ngspice sessions |
| Block flow and Icarus | 10 min | not built yet |
| signoff run | 25 min | 791 s, with several checks running at once; the faults check took 510 s and the spec benches 279 s, every other check under a minute |
| Unit tests | 3 min with the own checks | 424 s for 752 tests |
| Whole run | 60 min | 2586 s (43 min) |

The characterisation of the two three-input cells takes most of `make`: 325 s to 393 s
of ngspice a session, against 44 s to 90 s for the two-input cells and the inverter.
A three-input cell has about 2.7 times the runs of a two-input one, and every
combinational run is made twice, from DC and after an edge the other way on its pin.

Six unit test files take most of their step: bench_methods.test (123 s, six bench runs,
OpenSTA and single devices), gmin.test (99 s, ten sleep bench runs), sessions.test (84 s,
which characterises cvg_inv_f_1 once), arcs_at_load.test (44 s, 28 ngspice sessions
on `signoff`'s arcs decks), sizing.test (30 s) and pin_access.test (19 s, five OpenROAD
routes of one row).

With four more cells to draw and the block flow to add, the run will pass 60 minutes
at this rate, so the characterisation and the fault copies are the first places to
look for time.

`make sizing` is not part of CI. Its grid runs for commit 2435946 took 53 minutes with
four jobs at once on an eight-core machine that was also building the cells.
