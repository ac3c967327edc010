Design review
=============

Two reviews of the plan found the cases on this page. Each finding is kept here with
the test or run that covers it. Where the covering part is not built yet, the plan
step that builds it is named, and the item stands in signoff/pending until then.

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
     - gmin is set in signoff/cvg.toml now. The sleep benches, the footer bridge fault
       and a test that the sleep figures move under 2% when gmin drops tenfold come in
       plan step 4.
   * - 2
     - A sleeping header cell still draws the n-well junction leakage of its hvt PMOS,
       so its total static current sits near the kit twin's.
     - serious
     - static_ratio is a stretch row. rail_ratio on the switched rail is binding.
     - sleep_nor2_h_1 and sleep_o21ai_h_1 benches at both corners, plan step 4.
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
       toward 0.42 um. Narrowing alone stops at 1.27 to 1.28 in a schematic chain, so
       cvg_inv_f_1 has two 0.84 um pull-up fingers over 0.42 um nfets, and
       cvg_nand2_f_1 has a 0.65 um A nfet over 0.42 um B and footer nfets. Header
       cells are balanced as in case 3 of the second review.
     - fo4 benches and the fo4_ratio rows, plan step 4.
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
     - sweep benches and the tests of the minimum finder, plan step 6.
   * - 8
     - The header polarity fault checked on the routed netlist would re-run the block
       flow inside the fault's copy.
     - moderate
     - The fault lives in the hand-written gated netlist and is caught by Icarus and
       the gating rule check on that netlist.
     - The header polarity fault, plan step 5.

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
     - Open until the rule check exists (plan step 5), row
       project:rule:gated_fanout_xor.
   * - 2
     - A sleeping cvg_inv_f_1 drives A_N of sky130_fd_sc_hd__nand2b_1 with B on the
       sleep net. The floating node settles at 0.43 V and the nand2b's inner inverter
       draws 3.6 nA (1.17 uA at ff, -40 C). A plain nand2_1 input in the same place
       draws 0.05 pA.
     - The rule check accepts only receiver pins whose transistors all sit in a stack
       cut by the side input, and refuses pins such as A_N.
     - Open until the rule check exists (plan step 5), row
       project:rule:receiver_pins.
   * - 3
     - Widening the header cell's pull-ups cannot reach the FO4 window within the
       width cap. In a schematic FO4 chain, cvg_nor2_h_1 with single 0.42 um nfets
       gives 1.48.
     - cvg_nor2_h_1 is drawn with each input's pull-down as two series 0.42 um nfets,
       at L = 0.15 um and 6 sites. The schematic chain gives 1.207, and the same chain
       of the netlists from ``signoff extract`` gives 1.235, at about twice the kit
       nor2_1's delay.
     - Drawn. The ratio on the extracted netlist is measured by the fo4 bench (plan
       step 4), row cvg:spec:nor2_h_1_fo4_ratio.
   * - 4
     - In cvg_xor2_f_1 with only the AOI stage footered, rail_ratio is 0.88 at tt.
       Narrowed or stacked NOR nfets reach 0.17 at ss but stay at 0.88 at tt, because
       the leakage is junction current at a NOR PMOS drain, passing through a
       conducting NOR nfet. A footer on the NOR too gives 0.012, but then the NOR
       output floats while asleep.
     - The xor needs a new arrangement before it is drawn, one that keeps X asleep a
       function of A and B and still meets rail_ratio.
     - Open until the cell is drawn (plan step 7), rows cvg:spec:xor2_f_1_* and
       project:cell:cvg_xor2_f_1.
   * - 5
     - The three-input example's 110 to 111 transition from 111 settled gives 6.3%
       overhead. From 000 settled and then 110, the floating nodes leave the gated
       path three stages deep and the overhead is 333%.
     - Each transition also runs from 001 then 000 settled, and the slower gated delay
       is reported, with errors counted in both runs.
     - Open until the three-input bench exists (plan step 6), row
       project:bench:three_input_history.
