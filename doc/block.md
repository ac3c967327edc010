# The comparator block

The comparator compares two 8-bit numbers and drives gt (a > b) and eq (a == b). Its
RTL is block/comparator/rtl/comparator.v. The gated netlist,
block/comparator/netlist/comparator_gated.v, is written by hand from 34 kit cells and 8
cvg cells, and it uses every drawn cell. It merges bit pairs, then nibbles, then the
two nibbles, each time as G = Gh | (Eh & Gl) and E = Eh & El. The lower operand of a
merge matters only while the upper half is equal, so the last gate of that operand is
a cvg cell asleep on the upper half's equal signal. A footer cell takes the equal
signal on S and drives a NAND or AND whose side input is the same net. A header cell
takes the unequal signal on S_B and drives a NOR whose side input is the same net.

| Instance | Cell | Sleep net | Drives | Side input | Floating or unknown in |
|---|---|---|---|---|---|
| u_g6 | cvg_inv_f_1 | eq_bit[7] | u_r76 (nand2_1) | eq_bit[7] | 24,576 vectors |
| u_ng54 | cvg_a21oi_f_1 | e76 | u_g54 (cvg_inv_f_1) | | 18,432 vectors |
| u_g54 | cvg_inv_f_1 | e76 | u_r_hi (nand2_1) | e76 | 49,152 vectors |
| u_ng32 | cvg_nor2_h_1 | lt3 | u_g32 (nor2_1) | lt3 | 12,288 vectors |
| u_ng10 | cvg_o21ai_h_1 | ne32 | u_q_lo (nor2_1) | ne32 | 30,720 vectors |
| u_ng_lo | cvg_nor2_h_1 | ne_hi | u_q_top (nor2_1) | ne_hi | 32,640 vectors |
| u_ne_lo | cvg_nand2_f_1 | e_hi | u_e_lo (cvg_inv_f_1) | | 3,840 vectors |
| u_e_lo | cvg_inv_f_1 | e_hi | u_eq (and2_1) | e_hi | 61,440 vectors |

u_ng54 and u_ne_lo drive a footer cell on their own sleep net, as in the three-input
example, and that cell drives the receiver. A cell whose input floats gives x in the
Verilog models, which the counts include: u_g54 floats outright in 30,720 vectors, and
its input floats in the other 18,432.

## Placement and routing

`make block` runs OpenROAD-flow-scripts on sky130hd into build/block/work/ and copies
6_final.odb, .gds, .v, .sdc and .spef into build/block/. The configuration is
block/comparator/flow/config.mk, with the recipe of the README's wiring section and
port buffers of sky130_fd_sc_hd__buf_2. The figures below come from `make block`
pinned to two cores (`taskset -c 2,3`) on a clean clone of commit 4ff6e75.

| Figure | Value |
|---|---|
| Die | 41.40 um by 40.80 um |
| Core | 30.36 um by 29.92 um (66 sites by 11 rows), 5.52 um and 5.44 um in from the die edge |
| Cells | 60 standard cells (8 cvg, 34 kit logic, 18 buf_2 port buffers), 13 tap cells, 109 fill cells |
| Standard cell area | 365.35 um2, and 381.6 um2 with the tap cells |
| Utilisation | 42% of the core |
| Routing | 0 violations after detailed routing |
| Flow run time | 85 s on two cores |

`signoff run signoff/cvg.toml` judges the routed GDS under [routed]. In the CI run of
commit b4e12b9 it found every drawn cell in the block as now drawn, no violation in
Magic's or KLayout's DRC, and 383 devices matching in LVS.

## Timing

The SDC (block/comparator/flow/constraint.sdc) puts inputs and outputs on a 2.5 ns
virtual clock, drives every input from an inv_2 and loads every output with 10 fF. A
gated cell falling asleep floats its output into a receiver whose side input already
decides the receiver's output, so that disable arc is a false path. The SDC cuts it
with `set_false_path -fall_through` on every footer cell's S and `-rise_through` on
every header cell's S_B, which keeps the wake-up path and the side input's own path
timed.

block/comparator/flow/timing.tcl times the routed netlist in OpenSTA with the kit's
Liberty and the project's Liberty of one corner and the flow's SPEF. The flow
extracts that SPEF with OpenRCX and the platform's rules, and the same parasitics
serve both corners. The flow itself sized the kit cells against the typical Liberty
alone. The table comes from timing.tcl run on the block that `make` built in the CI
run of commit 1ce410d, with that commit's Liberty.

| Corner | Worst path | Arrival | Slack |
|---|---|---|---|
| tt_025C_1v80 | a[7] to gt | 1.208 ns | 1.292 ns |
| ss_100C_1v60 | a[7] to gt | 2.333 ns | 0.167 ns |

At both corners the worst path is a wake-up path: a[7] changes eq_bit[7] and e76, so
ne_hi falls, u_ng_lo wakes through its S_B enable arc, and gt follows through u_q_top,
u_gt and the output buffer. The script also reports the worst wake-up path through
every gated cell and fails when one is missing. At ss the closest is u_ng_lo with
0.167 ns of slack, and the furthest is u_g6 with 0.649 ns. The flow's own report
(6_finish.rpt) gives a worst slack of 1.29 ns at tt.

## Simulation

block/comparator/tb/simulate.tcl runs the testbench block/comparator/tb/comparator_tb.v
in Icarus Verilog with the kit's functional models and the cvg models. Every one of
the 65,536 input pairs is applied, and an output that differs from the RTL, or is x or
z, counts as a mismatch. In the run above, both the hand-written netlist and
6_final.v gave 0 mismatches, and 63,648 vectors had at least one gated net floating
or unknown.

## Checks and faults

tests/block.test runs every step above on the built block. It also runs the gating
rule check (scripts/gated_nets.tcl rules) on the routed netlist, which gives 8 gated
cells, 6 receivers and no finding, as the hand-written netlist does. Two of the
receivers are reached through a gated load of the same kind, u_g54 after u_ng54 and
u_e_lo after u_ne_lo.

Three faults test the block's checks:

| Fault | What it changes | Caught by |
|---|---|---|
| header_polarity | S_B of u_ng_lo from ne_hi to its complement e_hi, in the hand-written netlist (tests/faults/header_polarity.patch) | the Icarus testbench ("netlist differs from the RTL") |
| header_polarity_rules | the same patch | the rule check, which finds no input of u_ng_lo's receiver u_q_top on e_hi |
| sleep_buffer | a buf_1 on e76 in front of u_r_hi/B, in the copy's 6_final.v (tests/faults/sleep_buffer.patch) | the rule check alone, which refuses u_r_hi/A on the path from u_ng54 through u_g54 |

The buffer does not change the logic, so the testbench passes that netlist with 0
mismatches (tests/block.test 2.2). The sleep_buffer patch applies to the flow's
6_final.v, so it must be made again whenever the routed netlist changes, and
tests/block.test 2.2 applies it to a copy so that a stale patch fails there first. A
`signoff run --only faults -v` on the tree of the commit that made sleep_buffer a patch
passed 5 of 5 faults, these three and the two cell faults, and printed the line that
each command gave: "netlist differs from the RTL" for header_polarity and the rule
check's findings on u_q_top/A and u_r_hi/A for the other two.
