Design review
=============

Five reviews of the plan found the cases on this page, and the last table holds a case
found in the built library. Each finding is kept here with the test or run that covers
it. Where the covering part is not built yet, the plan step that builds it is named,
and the item stands in signoff/pending until then.

First review of the plan
------------------------

The first review worked every case in ngspice 45 on schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the default gmin of 1e-12 S, gmin current is about 98% of a cell's sleep
       leakage, so a bridged footer and a good cell both read about 1 in static_ratio.
     - serious
     - ``[spice] options = "gmin=1e-15"`` for every simulation. Each DUT in a sleep
       bench has its own supplies. mean_ratio and rail_ratio are the binding rows, and
       the bridged footer fails mean_ratio.
     - gmin is set in signoff/cvg.toml. sleep_nand2_f_1 judges the rows
       nand2_f_1_sleep_mean and nand2_f_1_sleep_rail at both corners. The
       footer_bridge fault raises mean_ratio from 0.013 to 0.87 at tt and fails
       nand2_f_1_sleep_mean. tests/gmin.test reruns every sleep bench at tt with gmin
       at 1e-16; three figures move by more than 2% and are listed in
       signoff/pending (project:gmin rows).
   * - 2
     - A sleeping header cell still draws the n-well junction leakage of its hvt PMOS,
       so its total static current sits near the kit twin's.
     - serious
     - rail_ratio on the switched rail is binding. static_ratio was first a stretch
       row; since the fourth review it is the binding row CELL_sleep_static, and
       header cells stay listed against it.
     - sleep_nor2_h_1 at both corners: rail_ratio 0.43 at tt and 0.11 at ss,
       static_ratio 0.9999 at tt and 1.031 at ss, listed as
       cvg:spec:nor2_h_1_sleep_static. sleep_o21ai_h_1 comes with the cell (plan
       step 4).
   * - 3
     - Loading the kit's models takes 5 to 8 s, so one ngspice run per grid point
       would take hours.
     - serious
     - One ngspice session per cell and corner, every grid point stepped inside it.
     - char/characterise.tcl runs one session per cell and corner;
       tests/sessions.test counts the sessions of cvg_inv_f_1 at tt through a
       wrapper on PATH. .ci/run prints the wall time of each step.
   * - 4
     - Header cells need about 14 to 18 sites to reach the FO4 window by widening the
       pull-ups. Footer cells at kit widths give 1.33 to 1.38.
     - serious
     - A width cap of twice the kit twin's sites. Footer cells narrow the pull-down
       toward 0.42 um. Header cells are balanced as in case 3 of the second review.
     - fo4_inv_f_1, fo4_nand2_f_1 and fo4_nor2_h_1 judge the fo4_ratio rows at tt.
       The sizing study (doc/sizing.md) gives each cell the least FO4 delay that the
       window, the cap, the sleep rows and, for footer cells, the supply row allow:
       ratio 1.21, 1.23 and 1.22, and 1.20, 1.33 and 1.74 times the twin's delay,
       6, 4 and 6 sites wide.
   * - 5
     - An enable or disable arc written with both rise and fall tables draws OpenSTA
       warnings 1210 and 1211.
     - moderate
     - Each such arc carries only the table of its measured direction.
     - signoff's liberty item at both corners for the three drawn cells. The
       characterise tests check that each disable arc of cvg_inv_f_1 carries one
       table only.
   * - 6
     - A second method that sums only the output net's capacitance fails a correct
       cell by 2.4 to 3 times.
     - moderate
     - Each cell names one floating state for its output capacitance. The second
       method is an AC capacitance at that bias, or a hand sum over every node joined
       to the output through conducting devices.
     - The float_state field in cells/cells.tcl names the state.
       tests/second_method.test compares the Liberty output capacitance of
       cvg_nand2_f_1 and cvg_nor2_h_1 at both corners with an AC capacitance averaged
       over nine bias points of the swing.
   * - 7
     - The sleep-width energy falls to the least width on the grid, which is the
       model's least width of 0.42 um.
     - moderate
     - at_grid_end marks such a minimum, and the claim is judged on the least-energy
       width within 10% FO4 delay.
     - sweep_inv_f_1, sweep_nand2_f_1 and sweep_nor2_h_1 (doc/sweep.md): every run
       has its minimum at 0.42 um and prints at_grid_end = 1. tests/sweep.test
       checks the minimum finder with unequal values in both orders, a minimum at
       each grid end, ties, and a delay just inside and just past 10%.
   * - 8
     - The header polarity fault checked on the routed netlist would re-run the block
       flow inside the fault's copy.
     - moderate
     - The fault lives in the hand-written gated netlist and is caught by Icarus and
       the gating rule check on that netlist.
     - tests/faults/header_polarity.patch moves S_B of u_ng_lo from ne_hi to its
       complement e_hi in the hand-written netlist. Two [[fault]] entries apply it:
       header_polarity runs the Icarus testbench on that netlist alone, and
       header_polarity_rules runs the gating rule check (scripts/gated_nets.tcl
       rules), which refuses u_ng_lo's receiver u_q_top because no input of it is on
       e_hi (doc/block.md).

Second review of the plan
-------------------------

The second review found five cases by reading the plan. Each was simulated on
schematic netlists at tt_025C_1v80 with the kit's models, gmin 1e-15, in scratch
decks that are not kept in the repository. Every case held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case and what the simulation showed
     - Decision
     - State
   * - 1
     - A sleeping cvg_nand2_f_1 whose output floats drives A of cvg_xor2_f_1. The
       floating node settles at 0.51 V, and the xor's ungated input NOR then draws
       61 nA, against 0.25 pA with the input at a rail. At ff, -40 C the node settles
       at 0.69 V and the NOR draws 2.9 uA.
     - A gated output must not drive A or B of cvg_xor2_f_1. The gating rule check
       must refuse it.
     - Superseded. The revised plan footers the xor's NOR stage too, so its inputs
       are cut like any other gated load. The rule check applies the same-kind rule
       of the third review (case 4) to it once the cell is drawn.
   * - 2
     - A sleeping cvg_inv_f_1 drives A_N of sky130_fd_sc_hd__nand2b_1 with B on the
       sleep net. The floating node settles at 0.43 V and the nand2b's inner inverter
       draws 3.6 nA (1.17 uA at ff, -40 C). A plain nand2_1 input in the same place
       draws 0.05 pA.
     - The rule check accepts only receiver pins whose transistors all sit in a stack
       cut by the side input, and refuses pins such as A_N.
     - tests/gated_nets.test 2.9: the three-input chain ending on A_N of nand2b_1
       fails on the pin list, with the path from cvg_nand2_f_1, while the Boolean
       difference alone passes it. Tests 1.5 and 1.6 pass and2_1 and every safe
       family at other drives, and 2.10 to 2.12 refuse a buffer, a footer cell into
       nor2_1 and a header cell into nand2_1.
   * - 3
     - Widening the header cell's pull-ups cannot reach the FO4 window within the
       width cap. In a schematic FO4 chain, cvg_nor2_h_1 with single 0.42 um nfets
       gives 1.48.
     - cvg_nor2_h_1 is drawn with each input's pull-down as two series 0.42 um nfets,
       at L = 0.15 um and 6 sites. The schematic chain gives 1.207, and the same chain
       of the netlists from ``signoff extract`` gives 1.235, at about twice the kit
       nor2_1's delay.
     - Drawn. fo4_nor2_h_1 gives 1.235 at tt on the extracted netlists, so the row
       nor2_h_1_fo4_ratio is met, at 2.0 times the extracted nor2_1's mean delay.
   * - 4
     - In cvg_xor2_f_1 with only the AOI stage footered, rail_ratio is 0.88 at tt.
       Narrowed or stacked NOR nfets reach 0.17 at ss but stay at 0.88 at tt, because
       the leakage is junction current at a NOR PMOS drain, passing through a
       conducting NOR nfet. A footer on the NOR too gives 0.012, but then the NOR
       output floats while asleep.
     - The xor needs a new arrangement before it is drawn, one that keeps X asleep a
       function of A and B and still meets rail_ratio.
     - Superseded by separate footers on both stages (third review, case 1). Open
       until the cell is drawn (plan step 7), rows cvg:spec:xor2_f_1_* and
       project:cell:cvg_xor2_f_1.
   * - 5
     - The three-input example's 110 to 111 transition from 111 settled gives 6.3%
       overhead. From 000 settled and then 110, the floating nodes leave the gated
       path three stages deep and the overhead is 333%.
     - Each transition also runs from 001 then 000 settled, and the slower gated delay
       is reported, with errors counted in both runs.
     - Open until the three-input bench exists (plan step 6), row
       project:bench:three_input_history.

Third review of the plan
------------------------

The third review took the revised plan (both xor stages footered with a hold device,
the list of safe receiver pins, sizing for the least FO4 delay, extracted kit twins,
per-vector sleep ratios, the three-input history). Its cases were simulated on
schematic netlists at tt and ss with gmin at 1e-15. CI budget, header sleep rows,
disable arcs, wire parasitics, the block flow, the fault mechanics and the drive-2
cells were outside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one footer under both stages of cvg_xor2_f_1, the held NOR output turns
       on the AOI nfet it drives and the NOR nfet joins both to the shared virtual
       ground. Asleep with A at 1, VPWR then drives X through the hold device to about
       1.5 V at tt, and X sources 44 to 54 uA into a grounded load.
     - serious
     - Each stage gets its own footer. Every footer arrangement is simulated at DC
       with S at 0 in each input state and X held at each rail, and must draw under
       1 nA before the cell is drawn.
     - Open until the cell is drawn (plan step 7), row project:test:xor2_f_1_dc_hold.
       The logic check at both corners and sleep_xor2_f_1 follow with the cell.
   * - 2
     - In the three-input example, 111 settled, then 000 for 20 ns, then 001 couples
       the sleeping inverter's output to 2.2 V, and at wake-up the receiver nand2_1,
       which must hold 1, dips to 0.58 V at tt and 0.50 V at ss with the first drawn
       sizes. A 2.0 um footer and pull-up stop the dip at 1.62 V at tt.
     - moderate
     - The three-input bench runs this history and counts a crossing of 50% toward
       the wrong rail as an error, with the receiver's excursion_v. The sleep-width
       sweep reports the excursion at each width, before the redraw. The datasheet
       states the hazard.
     - The sweeps print excursion_v at each width (doc/sweep.md), and the sizing
       study records the excursion of every grid point (doc/sizing.md). Open until
       the three-input bench (plan step 6, row project:bench:three_input_wakeup) and
       the datasheets (plan step 8).
   * - 3
     - cvg_xor2_f_1 asleep floats from either level, so its sleep pin has enable and
       disable arcs to both levels. An arc with one table only would leave the rising
       enable untimed.
     - moderate
     - The one-direction rule holds only where the floating condition fixes the
       output's level. The xor's sleep-pin arcs carry both tables.
     - Open until the cell is drawn (plan step 7), row
       project:arcs:xor2_f_1_sleep_tables, then signoff's liberty and arcs items.
   * - 4
     - cvg_nand2_f_1 on sleep net N drives A of cvg_nor2_h_1 whose S_B is also N. At
       N = 0 the footer cell floats while the header cell is awake and passes the
       floating level on, yet "a gated cell of the same sleep net" accepts the load.
     - moderate
     - A gated load must be of the same kind on the same net (S with S, S_B with S_B),
       and the check follows a gated load's output to its receivers.
     - tests/gated_nets.test 2.3 refuses cvg_nand2_f_1 into cvg_nor2_h_1 on one net,
       and 1.2 passes the three-input chain (cvg_nand2_f_1 into cvg_inv_f_1 into
       nand2_1). Tests 1.7 and 1.8 pass a footer and a header pair on one net, and
       2.4 refuses a gated load asleep on another net.

Fourth review of the plan
-------------------------

The fourth review took the change that makes the supply-current requirement a binding
row, CELL_sleep_static on the whole VDD current in place of a goal. It ran ngspice 45
DC points on the extracted cells and twins and on the sizing study's schematic
estimate at tt and ss, gmin 1e-15, and ran no FO4 chain, sweep, wake-up or 200-vector
bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No header sizing keeps static_ratio below 1 at both corners. cvg_nor2_h_1 with
       1.0 um pull-ups gives 1.00000 at tt and 0.999 at ss; narrower pull-ups pass ss
       and fail tt, wider ones the reverse.
     - serious
     - A header cell whose output is driven low has its twin's output pfet under its
       twin's bias, so it ties the twin at best. Header cells are sized on the window
       and FO4 delay, and their CELL_sleep_static rows stay listed with that reason.
     - The sizing study holds only footer cells to the supply row and reports the
       header cells' static_ratio (tests/sizing.test 2.9, doc/sizing.md).
       sleep_nor2_h_1 judges nor2_h_1_sleep_static at both corners: 0.9999 at tt and
       1.031 at ss, listed as cvg:spec:nor2_h_1_sleep_static. sleep_o21ai_h_1 comes
       with the cell (plan step 4).
   * - 2
     - At tt the row is decided by noise: cvg_nor2_h_1 and nor2_1 both draw 1.5022 pA
       with A=B=1, and the ratio reads 0.99989 to 0.99999 as gmin goes from 1e-14 to
       1e-17.
     - serious
     - Currents within 2%, the resolution of the gmin test, count as equal, and equal
       is not below, so the row is at most 0.98.
     - The locked rows CELL_sleep_static at most 0.98 at every corner. The sizing study
       refuses a footer point above 0.98 at either corner (tests/sizing.test 2.7 and
       2.8). tests/gmin.test reruns every sleep bench at tt with gmin at 1e-16, and a
       figure that moves more than 2% stands in signoff/pending.
   * - 3
     - The plan named the output's diffusion area as the mechanism. At tt the worst
       vector of cvg_nor2_h_1 is GIDL, about 1.5 pA a hvt device whatever its width; at
       ss the p+ junction follows the sidewall perimeter rather than the area.
     - moderate
     - The levers are the number of pfet fingers at the output and the perimeter of
       every p+ node that can sit low, or a pull-down side small enough that the
       output floats high.
     - The worst-state table of doc/sizing.md splits each central cell's VDD current
       into channel, junction and GIDL current at both corners, beside the twin.
       tests/sizing.test 9.8 checks the split of cvg_nand2_f_1 at ss against its pfets
       biased one by one.
   * - 4
     - At ff, -40 C the currents are a few fA, and cvg_nand2_f_1 with A=B=0 reads 1.0024,
       1.137 and 1.019 at gmin 1e-15, 1e-16 and 1e-17.
     - moderate
     - Where a corner's currents sit within ten times gmin times VDD, the bench lowers
       gmin for that corner or reports the figure as unresolved, which fails the row.
     - Open until the ff corner is added (plan step 9), row
       project:corner:ff_gmin.
   * - 5
     - The guard for the extraction shift had no value. The static shift from the
       study to the drawn cell was 1.34 to 1.648 (cvg_nand2_f_1), 0.939 to 0.806
       (cvg_inv_f_1) and 0.999 to 1.031 (cvg_nor2_h_1).
     - moderate
     - Each drawn cell's static shift is measured at each corner and applied with its
       sign, as for the ratio.
     - The sizing study's references solve every input state of the drawn cell's CDL
       with the estimate and of its extraction at both corners (tests/sizing.test 2.8,
       6.4 and 6.14). With the estimate now following the drawn strips, the shifts
       are listed for each cell in doc/sizing.md.
   * - 6
     - The study's cvg_o21ai_h_1 gave the series node between its A pfets contacted
       diffusion on both sides, where o21ai_1's is shared; at ss with A1=1, A2=0, B1=1
       that node leaks 3.38 pA.
     - moderate
     - The junction estimate follows the drawn arrangement, side by side.
     - The study lays every cell out in diffusion strips and gives each side of a
       channel the share of the diffusion it sits on (tests/sizing.test 7.1 to 7.9,
       7.6 for the o21ai's shared node). doc/sizing.md compares each drawn cell's
       estimate with its extraction net by net.

Fifth review of the plan
------------------------

The fifth review took the Liberty conventions (delay and slew tables indexed by the
total net capacitance, disable transitions of 0, 'tool:' rows for the arcs items that
``signoff`` reads the other way) and the block recipe. It ran OpenSTA and OpenROAD on a
shifted copy of the tt Liberty and on a throwaway routed 4-bit comparator, and no
ngspice comparison, ss corner or 8-bit flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - With dont_touch on the nets alone, repair_timing swapped cvg_inv_f_1 for another
       cvg drive, because the cells carry no footprint.
     - serious
     - DONT_USE_CELLS += cvg_* in the block's configuration.
     - Open until the comparator block (plan step 5), row cvg:routed.
   * - 2
     - A stand-in that reruns the characteriser at the index less the pin capacitance
       reproduces its own side state, start level and figure, so it always passes.
     - serious
     - The stand-in reruns ``signoff``'s saved arcs decks with only the load lowered,
       for every delay and slew item of a three-state output, failing or not.
     - scripts/arcs_at_load.tcl, run by tests/arcs_at_load.test on every delay and
       slew item (72 in the CI run of commit d547ae3), with its own cases at the 5%
       and 2 ps bar and a canned RC cell against hand values.
   * - 3
     - ``set_disable_timing -from S -to Y`` also cut the wake-up paths of the
       comparator (WNS from -0.28 to 0.00 ns by losing real paths).
     - serious
     - ``set_false_path -fall_through`` on footer S pins and ``-rise_through`` on
       header S_B pins, and nothing on the sleep net.
     - Open until the comparator block (plan step 5), row cvg:routed.
   * - 4
     - OpenSTA counts the output's own charge twice in power: the net load holds Y's
       capacitance, which the internal power table already holds.
     - moderate
     - Power tables keep the external load as their index, as the kit's do, and the
       README states the double count, which holds for the kit's einvp_1 too.
     - README, Timing and power views; tests/characterise.test 5.10 checks the
       power index.

Found in the built library
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Enable tables started short of use: pulled in the transient, after two returns,
       or one input of several returning together; up to 52% fast.
     - serious
     - Slowest of settled and each driven state's return.
     - Rows CELL_wakeup_late, _early, _activity, _together; fault fast_wakeup_table.
