# enfold-sleep

enfold-sleep is a small cell library for SKY130 (sky130A) that sits beside
sky130_fd_sc_hd. Each cell carries its own sleep transistor and is put to sleep by a
signal that your design already has: the other input of the gate it drives.

## How a gated cell is wired

A gated cell drives one input of a receiver, an AND or NAND, or an OR or NOR. The
receiver's other input (its side input) goes straight to the gated cell's sleep pin.
When the side input sits at the receiver's controlling value, the receiver's output no
longer depends on the gated cell, so the cell is cut from one rail and stops switching
and leaking. No power controller or isolation cell is needed.

| Kind | Suffix | Sleep device | Sleep pin | Awake while | Receiver |
|---|---|---|---|---|---|
| Footer | `_f` | nfet_01v8 between the pull-down and VGND | S | S = 1 | AND, NAND (side input on S) |
| Header | `_h` | pfet_01v8_hvt between VPWR and the pull-up | S_B | S_B = 0 | OR, NOR (side input on S_B) |

A sleeping footer cell still drives its output high wherever its pull-up conducts, and
floats only where its pull-down would have pulled low. A header cell is the mirror
image. The Liberty `three_state` and the Verilog models give the exact floating
condition of each cell.

A gated output may drive only two kinds of load. The first is a receiver pin whose
every transistor sits in a stack that the side input cuts off, with the side input on
the cell's sleep net: the plain inputs of nand2, nand3, and2 and and3 for footer
cells, and of nor2, nor3, or2 and or3 for header cells. The second is a data pin of
another gated cell of the same kind on the same sleep net (S with S, S_B with S_B),
which sleeps at the same time. Never let a gated output reach a port or any other
load. A pin that first feeds an inner inverter, such as A_N of nand2b_1, draws crowbar
current from a floating input. A header cell whose S_B is a footer cell's S is awake
exactly when the footer cell floats, so it must not take that footer cell's output.

### Placing and routing a gated netlist

Write the gated netlist by hand and give it to OpenROAD-flow-scripts as a netlist, so
that synthesis cannot restructure it. The resizer must never buffer a net that a cvg
cell drives, because that net floats, and never buffer or clone the driver of a sleep
net, because the gated cell and its receiver's side input would then sit on different
nets. The comparator block (block/comparator/flow/config.mk) uses this recipe, and you
can copy it into your own config.mk, with ENFOLD set to the root of this repository:

```make
export SYNTH_NETLIST_FILES = $(DESIGN_HOME)/src/mydesign/mydesign_gated.v
export ADDITIONAL_LEFS = $(wildcard $(ENFOLD)/lef/cvg_*.lef)
export ADDITIONAL_LIBS = $(ENFOLD)/lib/cvg_tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(ENFOLD)/build/gds/cvg_*.gds)
export POST_SYNTH_TCL = $(ENFOLD)/block/comparator/flow/dont_touch.tcl
export SKIP_PIN_SWAP = 1
export DONT_USE_CELLS += cvg_*
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
```

| Setting | Why |
|---|---|
| POST_SYNTH_TCL | dont_touch.tcl marks every net that a cvg cell drives and every net on a sleep pin as dont_touch. It marks nets, not cells, because global_connect skips dont-touch instances and would leave their supply pins open. Without it, a trial 4-bit comparator had 3 of its 9 sleep nets buffered. |
| SKIP_PIN_SWAP = 1 | repair_timing's pin swap stops with ODB-0372 on a dont-touch net. |
| DONT_USE_CELLS += cvg_* | The cells carry no footprint, so the resizer would otherwise swap one cvg drive for another. |
| BUFFER_PORTS_ARGS | Not needed for the gating. The resizer's own pick for port buffers on sky130hd is the delay buffer clkdlybuf4s50_1, which costs 0.5 ns a port at tt. |

The sky130hd PDN needs a core of at least 28.8 um in each direction (PDN-0185 below
that). Keep the pins clear of the rails' via stacks at the die edge, with a margin of
at least one site or one row between core and die, because a pin on a via stack gives
an LVS short to VSS and a met3 spacing error.

In the SDC, a gated cell falling asleep floats its output into a receiver whose side
input already decides the receiver's output, so that disable arc is a false path. Cut
it on the sleep pin's edge, and nothing else:

```tcl
set_false_path -fall_through [get_pins -of_objects [get_cells -filter "ref_name =~ cvg_*_f_*"] -filter "direction == input && name == S"]
set_false_path -rise_through [get_pins -of_objects [get_cells -filter "ref_name =~ cvg_*_h_*"] -filter "direction == input && name == S_B"]
```

The wake-up path (S rising into a footer cell, or S_B falling into a header cell,
through the enable arc to the receiver) stays timed, and so does the side input's own
path. `set_disable_timing` on S or S_B, or any `-through` on the sleep net itself, would
cut those paths as well and hide real slack.

### Checking a gated netlist

Run the gating rule check on your hand-written netlist before the flow, and again on
the flow's 6_final.v:

```
tclsh $ENFOLD/scripts/gated_nets.tcl rules NETLIST
```

It reads a flat structural Verilog module of kit and cvg cells, cells/cells.tcl, and
the groups of the cells that the netlist uses from the kit's typical Liberty (from
PDK_ROOT) and lib/cvg_tt_025C_1v80.lib. Name other Liberty files after the netlist to
read those instead. It follows every gated output to its loads, and through a gated
load of the same kind on the same sleep net to that load's own loads. It prints one
line for each broken rule, with the path from the gated cell to the load:

```
FAIL u1/Y (n1) -> u2/A (cvg_inv_f_1) -> u2/Y (n2) -> u3/A_N (sky130_fd_sc_hd__nand2b_1): not a safe receiver pin for a footer cell
gating rules: 2 gated cells, 1 receivers, 1 findings in nand2b.v
```

| Finding | Rule |
|---|---|
| not a safe receiver pin | A footer cell may drive only A, B or C of nand2, nand3, and2 and and3, a header cell only those of nor2, nor3, or2 and or3, at any drive. Every transistor behind these pins sits in a stack that the side input cuts. A_N of nand2b_1, a buffer or any other cell is refused. |
| no other input is on sleep net | The receiver has no input on the gated cell's sleep net. A buffer that the flow put on a sleep net shows up here. |
| still depends on | With the sleep net at its asleep level, the receiver's output still follows the gated net (a Boolean difference of the receiver's Liberty function). A footer cell into a NOR fails here. |
| cannot be taken | The receiver's function cannot be evaluated, as for a flip-flop. |
| a header cell under a footer cell, asleep on | A gated load must be of the same kind (S with S, S_B with S_B) and on the same sleep net. |
| a gated output on a sleep pin | A gated net must not put another cell to sleep. |
| reaches port, has no load | A gated net must end at its receivers inside the module. |

The asleep level of each cell's sleep pin is taken from the three_state of its Liberty
and must agree with its kind in cells/cells.tcl. A cell that no Liberty holds, a pin
that its cell lacks, a statement the reader does not follow (an `assign`, a second
module) or a cell group it cannot parse stops the check. The exit status is 0 only
when the netlist holds a gated cell and there are no findings, so a Makefile can use
it.

The comparator's own testbench runs every input pair against the RTL in Icarus
Verilog, with the kit's functional models and the cvg models:

```
tclsh block/comparator/tb/simulate.tcl NETLIST FOLDER
```

It counts an x or z on an output as a mismatch and prints how many vectors had a
floating gated net. It sees a wrong sleep net only where the floating level reaches
an output, and a buffered sleep net not at all, so write a testbench of the same kind
for your own design and run the rule check as well.

## Cells

| Cell | Function | Sleep pin | Output floats when | Width (sites) | State |
|---|---|---|---|---|---|
| cvg_inv_f_1 | Y = !A | S | A & !S | 6 | drawn |
| cvg_nand2_f_1 | Y = !(A&B) | S | A & B & !S | 4 | drawn |
| cvg_nor2_h_1 | Y = !(A\|B) | S_B | !A & !B & S_B | 6 | drawn |
| cvg_a21oi_f_1 | Y = !((A1&A2)\|B1) | S | ((A1&A2)\|B1) & !S | 8 | drawn |
| cvg_o21ai_h_1 | Y = !((A1\|A2)&B1) | S_B | !((A1\|A2)&B1) & S_B | 8 | drawn |
| cvg_inv_f_2, cvg_nand2_f_2, cvg_nor2_h_2, cvg_xor2_f_1 | | | | | planned |

The drawn cells use these devices (width in um, L = 0.15 um unless given). Each finger
is a device of its own.

| Cell | Pull-up (pfet_01v8_hvt) | Pull-down (nfet_01v8) | Sleep device |
|---|---|---|---|
| cvg_inv_f_1 | A, two fingers of 0.64 | A 0.42 | footer, three fingers of 0.52 |
| cvg_nand2_f_1 | A 1.0, B 1.0, sharing the output diffusion | A 0.42, B 0.42 in series | footer, one finger of 0.42, in the pull-down's diffusion |
| cvg_nor2_h_1 | A 1.0, B 1.0 in series | A 0.42, B 0.42, L = 0.40 | header, two fingers of 1.0 |
| cvg_a21oi_f_1 | A1 and A2 in parallel, in series with B1, two fingers of 0.75 each | A1 0.42 and A2 0.42 in series, beside B1 0.42 | footer, two fingers of 0.42, in a diffusion of their own |
| cvg_o21ai_h_1 | A1 1.0 and A2 1.0 in series, beside B1 1.0 | A1 0.42 and A2 0.42 in parallel, in series with B1 0.42, L = 0.40 | header, three fingers of 1.0 |

The sizes come from the sizing study (doc/sizing.md). Within the width cap of twice
the kit twin and the FO4 ratio window, each cell takes the sizing with the least FO4
delay whose sleep rows still hold at both corners. A footer cell must also draw less
current from VDD than its twin in every input state asleep. Its output then floats
low, and the pull-up leaks into it as the twin's does, so cvg_nand2_f_1 keeps nand2_1's
own pull-up, one 1.0 um pfet an input on a shared output diffusion. Four 0.64 um
fingers made it faster, but drew 1.65 times the twin's VDD current at ss_100C_1v60.
At tt, both sides extracted, the gated cells take 1.20 times (cvg_inv_f_1), 1.33 times
(cvg_nand2_f_1), 1.31 times (cvg_a21oi_f_1), 1.74 times (cvg_nor2_h_1) and 1.84 times
(cvg_o21ai_h_1) the FO4 delay of their kit twins. The header cells are the slowest,
because a header cell has three PMOS in series and balances its edges with a longer
pull-down channel. Asleep, the cells draw 0.6% to 3.2% of their twin's mean supply
current over a toggling vector set, and, at tt_025C_1v80 and ss_100C_1v60, the footer
cells at most 0.89 times the twin's VDD current in any input state. At 100 C with
typical or fast transistors, a footer cell can draw more VDD current asleep than its
twin in its worst input state. A header cell whose output is driven low ties its
twin, because its output pfet is the twin's under the same bias, so cvg_nor2_h_1 draws
1.03 times the twin's at ss_100C_1v60. cvg_o21ai_h_1 draws 2.99 times the twin's at tt
and 1.32 times at ss, where its output floats low while the twin's is driven high.
doc/benches.md gives the figures at both corners.

cvg_a21oi_f_1 joins two nets in met1 inside the cell. Its A1 input reaches the second
pair of A1 fingers through a met1 strap at y = 1.415 to 1.645 um, which is part of the
A1 pin, and the three diffusions of its virtual ground are joined by a met1 strap at
y = 0.38 to 0.61 um, which the LEF gives as an obstruction. Every pin keeps an li1
landing spot with met1 room around it, and tests/pin_access.test routes every pin of
every drawn cell in a row with OpenROAD.

The cells abut sky130_fd_sc_hd on the unithd site, 2.72 um tall, with the kit's rails,
wells and implant edges. Use the kit's tapvpwrvgnd_1 in your rows, because the cells
have no taps.

## Timing and power views

The Liberty files in lib/ hold a cell's delays, slews, pin capacitances, internal
energy and leakage at tt_025C_1v80 and ss_100C_1v60. `make` builds them from the
netlists that `signoff extract` writes into build/extracted/, because `signoff`
simulates exactly those netlists. The characteriser (char/characterise.tcl) runs one
ngspice session for each cell and corner and steps every grid point inside it, so the
kit's models load once per session. Each table has seven input slews (the kit's, 0.01
to 1.5 ns) by seven loads (0.5 fF to 80 fF of external load, times the drive). Delays
are taken at 50%, slews from 20% to 80%, and every input is a straight ramp.

Every output is three-state, and OpenSTA counts a three-state pin's own capacitance as
part of the net it drives. The delay and slew tables are therefore indexed by the
total net capacitance, the external load each column was measured at plus the
`capacitance` of Y at that corner, as in the kit's three-state cells (einvp_1's delay
index starts at 0.5 fF plus its 1.926 fF Z capacitance). A net that carries 6.34 fF of
pins and wire beside a cvg_inv_f_1 reads as 8.67 fF in `report_net` at tt, which is
exactly the column measured at 6.34 fF. The internal power tables keep the external
load as their index, as the kit's do, so OpenSTA counts the charge of Y's own
capacitance twice in switching power, once in the table and once as net load. It does
the same for the kit's einvp_1. tests/opensta_reading.test reads every drawn cell in
OpenSTA at both corners and checks both points.

Each arc is taken in the slowest side state that its `when` allows. A combinational arc
is timed twice at every grid point: from DC, and 2.4 ns plus the load's settling time
after an edge the other way on the same pin. Each delay and slew entry takes the slower
of the two, and the energy comes from the DC starts alone. A stack node that only a
pfet discharges stays near the pfet's threshold long after such an edge, and from
there the output edge can be slower than from DC. Before the second start was added,
cvg_a21oi_f_1's table held a rising slew of 146.1 ps for A2 falling at ss (sixth slew,
third load), and scripts/arcs_at_load.tcl measured 156.1 ps on `signoff`'s own deck,
in which A2 had risen 2.5 ns earlier, 6.4% over the table. The table now holds
155.5 ps.

| Arc | Cell state | What is measured |
|---|---|---|
| combinational | awake | delay and slew of both output edges, internal energy |
| three_state_enable | asleep, output floating at the other rail, from the slower of two starts | delay and slew to the driven level, internal energy |
| three_state_disable | asleep after the edge | delay to a move of 10% of the supply |

An enable arc starts with the cell asleep and its floating output at the opposite
rail, and each delay and slew entry takes the slowest of its starts. In the settled
start, a pull holds the output at that rail through the operating point and lets go
20 ps before the edge, so the stack and virtual-rail nodes behind it stand where a long
sleep leaves them. A pull that starts inside the transient leaves them short of that
level, and the wake-up faster than in use. The sleep pin's arcs add a toggled start,
because in use the floating output reaches the opposite rail through the cell's own
data, which may leave and return many times while the cell sleeps, often several
inputs on one edge. Each return to the floating state couples the output past its rail
through every input that moves, and shares its charge with the stack and virtual-rail
nodes, lifting them a little further each time, and from there the wake-up is slower
than from the rail. The tables take the end of that history from every driven state of
the sleeping cell. There is one toggled start for each driven state: it begins as the
settled one does, with those nodes where the pull leaves them, then every data pin
that differs from that driven state steps to it and back once, all on the same edges,
with ramps at the first slew of the index (0.01 ns), and the sleep pin's edge starts
as the return's ramp ends. For cvg_nand2_f_1 with A=B=1 the starts step A, B, and A
and B together. The driven state lasts 0.5 ns plus 0.1 ns for each femtofarad of load,
so that the load reaches its rail. A slower data ramp couples the output less, and a
later wake-up finds it lower. The energy comes from the settled start. The wakeup
bench (see Benches) re-simulates both starts against the tables, the wake-up with the
inputs together, and the wake-up after eight returns from the floating state's
operating point against the sleep pin's tables.

A floating output is never driven by anything else in a gated design, so a disable arc
is measured under a weak pull: a current of 5 uA times the drive that pulls the output
toward the rail it leaves. The disable delay runs from the input's 50% point until the
output has moved 10% of the supply, at the smallest load, for each input slew, and the
table repeats that value across the load index. The kit's disable tables are flat in
both directions (einvp_1's TE disable is 95.7 to 95.9 ps over its whole table at tt),
while ours follow the input slew. A footer cell's sleep pin disables from 0
(cell_rise) and its data pins from 1 (cell_fall). A header cell is the mirror image.
Each enable or disable arc carries only the tables of the direction it was measured
in.

A disable arc's transition is written as a scalar 0, as the kit writes it. The 20% to
80% time under the weak pull is 0.28 to 0.90 ns over the drawn cells and both
corners, and OpenSTA gives a pin the worst slew of all its arcs, so a written value
would time every receiver of a gated net with it. With the scalar 0, the pin takes the
slew of the arcs that drive it. An enable arc drives Y from the other rail and can be
a little slower than the combinational arc, and then sets the pin's slew (0.6% at the
fourth slew and load of cvg_inv_f_1 at ss, 104.31 ps against 103.72 ps, in
tests/opensta_reading.test in the CI run of commit e832563).

`signoff`'s arcs check simulates a table's load index as an external load, so it loads
Y once more with its own capacitance and, in the CI run of commit 1ce410d, found 137 of
the 152 delay and slew items too fast by 5.6% to 61%. Its enable runs also pull Y to
the other rail inside the transient, so they start short of the settled and toggled
states that the tables take.
Those items stand in signoff/pending as 'tool:' rows, and scripts/arcs_at_load.tcl
stands in for them. For a combinational item it reruns `signoff`'s own saved arcs deck
with only the load of the item's runs lowered by Y's capacitance. For an enable item
it runs the wakeup bench's deck at the item's grid point, from the settled and toggled
starts, with the models and netlist of `signoff`'s deck. It measures the delay and
slew at the library's thresholds and holds every delay and slew item, listed or not,
to the same 5% or 2 ps either way. tests/arcs_at_load.test runs it after
`signoff run`. All 152 items passed in the CI runs of commits e832563 and 1ce410d; in
the first the closest lay at 17% of its allowance (cvg_nor2_h_1's B to Y fall slew at
tt, 2.35 ps off against 14 ps allowed).

Internal energy is the supply energy of a transition less leakage and, on a rising
output, the load's C V^2. The output pin's capacitance is the charge over swing with
the driver off, in the floating state that cells/cells.tcl names for the cell, so it
includes the stack and virtual-rail nodes that follow the output. The Verilog
models' specify delays are the typical Liberty's entries at the fourth slew and the
fourth load.

## Benches

Four benches judge each drawn cell, and the first two compare it with its kit twin,
both extracted from layout by `signoff extract`:

| Bench | What it runs | Rows |
|---|---|---|
| fo4_CELL | a FO4 chain of the cell beside one of its twin, timed from every data input | ratio in 0.80 to 1.25 at tt; kit_ratio at most 1.15 (goal) |
| sleep_CELL | the cell asleep beside its twin, each into a kit receiver held at its controlling value, over 200 committed vectors | wrong at 0; mean_ratio and rail_ratio at most 0.5; static_ratio at most 0.98; mean_ratio at most 0.2 (goal) |
| sweep_CELL | the cell's sleep device stepped from 0.42 um to four times the logic device, with the energy of cell, receiver and sleep-net driver over 200 vectors and the FO4 delay at each width | width_ratio in 0.5 to 2 at tt (goal) |
| wakeup_CELL | each enable arc of the committed Liberty at five grid points (the first, fifth and last slews at the lightest load, and the third slew at the third and fifth loads), from the settled start and, on the sleep pin, each toggled start, in every side state that its `when` allows; and the sleep pin's arcs at the first, fifth and last slews at the lightest load and the last slew at the third load, after eight returns of the data from each nearest driven state to the floating state 2 ns apart, waking 0.3 ns after the last, with 50 ps ramps and with ramps at the first slew; and the sleep pin's arcs at the first and last slews at the lightest load and the last slew at the third load with the inputs together, from every driven state, as the toggled start and after eight such returns with 50 ps ramps | late_ratio at most 1 and early_ratio at least -1: the slowest start's delay and slew lie within 5% or 2 ps of the table entry; activity_ratio at most 1: after activity, no delay or slew is later than the table by more than 5% or 2 ps; together_ratio at most 1 for the cells of two or three inputs: the same with the inputs together |

The decks are in benches/, and the Tcl post scripts there compute the figures from the
raw measurements. benches/sweep.tcl and benches/wakeup.tcl run as commands of their
own, and the wakeup bench writes its own deck, apart from the characteriser's, with a
switch in place of the characteriser's pull. doc/benches.md describes the fo4, sleep
and wakeup benches and lists their figures, and doc/sweep.md the sweep. Planted
faults in tests/faults/ check that the checks catch what they must: S and A swapped
on cvg_nand2_f_1 (caught by logic), its footer bridged drain to source (caught by the
row nand2_f_1_sleep_mean) and its S to Y wake-up table at tt made 13% fast (caught by
the row nand2_f_1_wakeup_late). The comparator's faults are listed in doc/block.md.

## The comparator block

An 8-bit magnitude comparator (outputs gt and eq) shows the cells in a routed block.
Its RTL is block/comparator/rtl/comparator.v. The gated netlist,
block/comparator/netlist/comparator_gated.v, is written by hand from kit cells and
all five drawn cells. It merges bit pairs, then nibbles, then the two nibbles, each
time as G = Gh | (Eh & Gl), and the last gate of each lower operand sleeps while the
upper half is unequal. `make block` places and routes it with OpenROAD-flow-scripts
on sky130hd into build/block/, with the recipe above and a 2.5 ns virtual clock.
`signoff run` checks the routed GDS under [routed] with DRC and LVS, and
tests/block.test simulates both netlists against the RTL over all 65,536 input pairs,
runs the gating rule check on the routed netlist, and times it with OpenSTA at both
corners. doc/block.md gives the die, the cell counts, the timing and the simulation
counts.

## Sizing

`make sizing` runs the sizing study on the schematics of the five central cells and
writes doc/sizing.md. scripts/sizing.tcl steps finger widths, finger counts and, for
header cells, the pull-down's channel length over a fixed grid. Each device carries the
junction areas and perimeters of the diffusion strips that the cell is drawn with, and
doc/sizing.md compares them with each drawn cell's extraction net by net. The study
also solves every input state of each drawn cell's CDL and extraction at both corners,
to measure how far extraction moves static_ratio, and splits the worst state's VDD
current into channel, junction and GIDL current beside the twin.

Each cell and corner is one make job, which runs one ngspice session for each finger
arrangement, and make runs as many jobs at once as there are cores. The last run, for
the drawn cvg_a21oi_f_1 and cvg_o21ai_h_1, took 53 minutes for the grids with four jobs
at once on a machine that was also building the cells, most of it the tt runs of the
two three-input cells, and about 5 minutes more for the references. It is not part of
`make test`.

## Tools

You need these on your PATH, with `PDK_ROOT` pointing at the folder that holds sky130A:

- Magic 8.3 (it reads the kit's sky130A tech file), netgen and KLayout
- ngspice 45
- OpenSTA (`sta`), Yosys and Icarus Verilog
- OpenROAD-flow-scripts, for the routed block, with `FLOW_HOME` pointing at its flow folder
- tclsh 8.6 with tcllib
- `signoff`, the project's sign-off command

## Building and testing

Two commands do everything:

```
make        # builds every view of every drawn cell into build/, Liberty included, and the block
make test   # runs signoff on what make built, then the unit tests
```

`make update` copies the built LEF, Liberty and Verilog views over the committed ones
in lef/, lib/ and verilog/. Run it after you change a layout or the cell table, because
`signoff run` fails when a committed view differs from the one just built.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/cvg.toml` means the
library is signed off. `SIGNOFF OPEN` means every failing item is listed in
signoff/pending with its reason. That list also holds every cell, bench, view and
fault that is not built yet. A release is cut only when the list is empty.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | cells.tcl (the cell table) and one folder a cell with its hand-placed .mag and hand-written CDL |
| tech/ | template.tcl, the row template constants |
| scripts/magic/ | Magic batch scripts for GDS, LEF and extracted SPICE |
| char/ | characteriser (ngspice sessions, waveform measurements, arcs) and the Liberty and Verilog writers |
| block/comparator/ | the comparator's RTL, hand-gated netlist, flow configuration, SDC, timing script and testbench |
| benches/ | fo4 and sleep decks, their Tcl post scripts, the sweep command, the FO4 chain writer and the vector generator |
| scripts/ | the cell source check, the sizing study, the arcs check at the external load and the gating rule check of gated netlists |
| lef/, lib/, verilog/ | committed views, each generated and naming its generator on its first line |
| signoff/ | the locked specification, the sign-off configuration and the pending list |
| doc/ | bench figures, sizing study, sleep-width sweep, the comparator block, design review table and CI timings |
| tests/ | unit tests (tcltest), with the project's own inputs in cases/ (vector sets in cases/vectors/) and the planted faults in faults/; second_method.test checks the output capacitance and the disable arcs against separate simulations, bench_methods.test the FO4 delays against OpenSTA and the sleep currents against single devices, gmin.test the sleep figures against a tenfold smaller gmin, wakeup.test the wakeup bench against behavioural stand-ins of an inverter and a nand2 worked by hand, fingers.test the extracted devices against the CDL finger by finger, arcs_at_load.test the delay and slew tables at the external load on `signoff`'s own decks, opensta_reading.test how OpenSTA reads the gated outputs, pin_access.test whether OpenROAD can route every pin of the drawn cells in a row, gated_nets.test the gating rule check, block.test the comparator block, sweep.test and sizing.test the sweep and the sizing study |
