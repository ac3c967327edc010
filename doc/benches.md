# Benches

Two benches tell you whether a gated cell is worth using in place of its kit twin. The
FO4 bench compares speed and edge balance, and the sleep bench compares the supply
current while the cell sleeps. A third, the wakeup bench, holds the enable tables to
the cells. `signoff run signoff/cvg.toml` runs all three on the
netlists that `signoff extract` writes from the layouts, and it extracts each kit twin
from the kit's own layout the same way, so both sides carry wiring capacitance and
junction areas. The sleep-width sweep has its own page, doc/sweep.md. You can run one
bench at one corner while you work:

```
signoff sim signoff/cvg.toml sleep_nand2_f_1 --corner ss_100C_1v60 --out build/sim/sleep_nand2
```

The decks (benches/fo4_CELL.sp, benches/sleep_CELL.sp) write their raw measurements
into the run folder. The Tcl post scripts benches/fo4.tcl and benches/sleep.tcl take
the worst cases and ratios from them and print the figures. Both post scripts stop
with an error when a measurement is missing or unreadable, and the FO4 script also
stops unless the gated cell and its twin were netlisted the same way.

## FO4 chain

Each chain has three stages of one cell, and each stage output drives the next stage
and three more cells on their first input. The middle stage is timed from every data
input in turn, with the other inputs at their sensitising level and the cell awake.
A twin chain of the kit cell runs beside it in the same deck.

| Figure | Meaning |
|---|---|
| tplh_ps, tphl_ps | slowest rising and falling output delay of the middle stage over its data inputs |
| ratio | tplh_ps over tphl_ps, judged in 0.80 to 1.25 at tt |
| kit_ratio | mean of the two edges over the kit twin's, both extracted |
| kit_ratio_schematic | the same with both sides as schematics (the cell's CDL and the kit's SPICE) |

The post script gets kit_ratio_schematic by running the same deck again with the
schematic netlists, so you can see how much of the gap comes from the layout.

## Sleep bench

The gated cell sleeps with its sleep pin at the receiver's controlling value (S at 0,
S_B at 1) and drives a kit receiver (nand2_1 for footer cells, nor2_1 for header
cells) whose side input is the same net. The kit twin drives its own receiver beside
it. 200 vectors of 20 ns drive the data inputs of both. They come from
benches/vectors.tcl with a fixed seed and are committed in tests/cases/vectors/. Each
cell, twin and receiver has its own VPWR, VPB, VGND and VNB sources.

| Figure | Meaning |
|---|---|
| wrong | vectors in which the receiver output crossed half the supply toward its uncontrolled level, in the transient or at DC |
| mean_ratio | mean current from VPWR and VPB over the whole transient, gated over twin |
| rail_ratio | worst vector of the DC current in the switched rail pin (VGND for footer cells, VPWR for header cells), gated over twin in the same vector |
| static_ratio | worst vector of the DC current from VPWR and VPB, gated over twin in the same vector |

Each vector is solved at DC with an operating point, because a floating node in a
sleeping cell takes seconds to settle its leakage. The transient uses backward Euler,
so that the current summed over the time steps is exactly the charge drawn. With
trapezoidal steps the sum was off by up to 0.4 nA from the input edges, which is as
much as a sleeping cell draws.

## Wake-up bench

The wakeup bench (benches/wakeup.tcl) holds each enable table of the committed Liberty
to the cell it describes. It runs every enable arc at five grid points of its table:
the slews of 0.01 ns, 0.28 ns and 1.5 ns at the lightest load (0.5 fF outside the
cell), and 0.053 ns at the third and fifth loads (2.72 fF and 14.8 fF outside the
cell). It runs each point in every side state that the arc's `when` allows, from the
settled start and, on the sleep pin, from each toggled start that the README's section
on the enable arcs describes. It writes its own deck, with a switch on Y in place of
the characteriser's pull, and takes the slowest start at each point, as the table
does. On the sleep pin's arcs it also wakes the cell after activity, at the first, fifth
and last slews at the lightest load and the last slew at the third load: from the
operating point of the floating state, with no hold, the data pins step to each nearest
driven state and back eight times, 2 ns floating between returns, and the sleep pin's
edge starts 0.3 ns after the last return, once with 50 ps ramps and once with ramps at
the first slew. At the first and last slews at the lightest load and the last slew at
the third load it wakes the cell with the inputs together: the data pins step to every
driven state, each pin that differs from the floating state on the same edge, once as
the toggled start and once eight times from the operating point with 50 ps ramps.
A run that two of these groups share is made once.

| Figure | Meaning |
|---|---|
| lateness of an entry | ngspice less the table, over the allowance (5% of ngspice or 2 ps, whichever is more) |
| late_ratio | greatest lateness over the delay and slew entries, at most 1 |
| early_ratio | least lateness over the same entries, at least -1 |
| activity_ratio | greatest lateness after activity, at most 1 |
| together_ratio | greatest lateness with the inputs together, at most 1 for the cells of two or three inputs |

These figures come from `signoff run signoff/cvg.toml` in the CI run of commit 1ce410d.
The last two columns are the sleep pin's delay at 1.5 ns and the lightest load, with the
start that set it and the level Y stood at when the edge began.

| Cell | Corner | late_ratio | early_ratio | activity_ratio | together_ratio | Sleep pin delay at 1.5 ns, ngspice and table (ps) | Slowest start |
|---|---|---|---|---|---|---|---|
| cvg_inv_f_1 | tt_025C_1v80 | 0.022 | -0.129 | -0.019 | -0.003 | -38.79, -38.53 | after A toggled, Y from 2.344 V |
| cvg_inv_f_1 | ss_100C_1v60 | 0.018 | -0.141 | -0.050 | 0.004 | 131.0, 131.1 | after A toggled, Y from 2.083 V |
| cvg_nand2_f_1 | tt_025C_1v80 | 0.014 | -0.069 | -0.018 | -0.009 | 151.0, 151.2 | after A and B toggled, Y from 2.404 V |
| cvg_nand2_f_1 | ss_100C_1v60 | 0.085 | -0.055 | -0.014 | 0.002 | 400.6, 400.7 | after A and B toggled, Y from 2.141 V |
| cvg_a21oi_f_1 | tt_025C_1v80 | 0.009 | -0.072 | 0.004 | 0.005 | 198.9, 199.6 | after A1 and A2 toggled, Y from 2.103 V |
| cvg_a21oi_f_1 | ss_100C_1v60 | 0.005 | -0.044 | 0.003 | 0.002 | 467.8, 468.5 | after A1 and A2 toggled, Y from 1.853 V |
| cvg_nor2_h_1 | tt_025C_1v80 | 0.011 | -0.078 | -0.111 | -0.001 | 371.3, 371.3 | after A and B toggled, Y from -0.611 V |
| cvg_nor2_h_1 | ss_100C_1v60 | 0.092 | -0.041 | -0.059 | 0.089 | 508.4, 506.5 | after A and B toggled, Y from -0.588 V |
| cvg_o21ai_h_1 | tt_025C_1v80 | 0.006 | -0.062 | -0.003 | -0.003 | 418.0, 418.8 | after A1 and A2 toggled, Y from -0.277 V |
| cvg_o21ai_h_1 | ss_100C_1v60 | 0.095 | -0.017 | 0.087 | 0.095 | 568.7, 567.3 | after A1 and A2 toggled, Y from -0.209 V |

Every entry lies within 0.15 of its allowance. On the sleep pin of each cell of two or
three inputs the slowest start at 1.5 ns is the toggled start with two inputs together.
The data pins' enable arcs have only the settled start, since no data toggle leaves Y
at the other rail while the sleep pin holds the cell asleep. After activity and with
the inputs together the latest wake-up lies within 0.1 of its allowance. At the three
slews of the lightest load, eight returns from the operating point to each nearest
driven state wake the cells 0.8 ps to 30.5 ps before the slowest of the tables'
starts. At the first and last of those slews, eight returns with the inputs together
wake no cell later than its slowest toggled start. cvg_inv_f_1 at tt, for one, wakes
at 1.5 ns in -47.98 ps after activity, 9.5 ps before its table. The bench's deck and
code are its own, and its toggled starts are the characteriser's. Of other histories
it shows only the activity runs, eight returns at two edge rates with one floating
time and one wait. tests/wakeup.test checks the bench on behavioural stand-ins of an
inverter and a nand2 whose delays are worked by hand.

## Figures of the drawn cells

These figures come from `signoff run signoff/cvg.toml` on commit 3688eea, with
cvg_inv_f_1 and cvg_nand2_f_1 as redrawn under the binding supply row
(doc/sizing.md). The FO4 figures at ss_100C_1v60 come from `signoff sim signoff/cvg.toml
fo4_CELL --corner ss_100C_1v60` on the same commit, because the FO4 rows are judged at
tt only. The rows of cvg_a21oi_f_1 and cvg_o21ai_h_1 come the same way from commit
2435946, which drew them.

| Cell | Corner | tplh (ps) | tphl (ps) | ratio | Twin tplh (ps) | Twin tphl (ps) | kit_ratio | kit_ratio_schematic |
|---|---|---|---|---|---|---|---|---|
| cvg_inv_f_1 | tt_025C_1v80 | 131.1 | 108.4 | 1.210 | 114.4 | 84.7 | 1.203 | 1.143 |
| cvg_inv_f_1 | ss_100C_1v60 | 207.2 | 181.5 | 1.142 | 165.3 | 133.3 | 1.302 | 1.236 |
| cvg_nand2_f_1 | tt_025C_1v80 | 197.0 | 160.3 | 1.229 | 155.0 | 112.7 | 1.335 | 1.276 |
| cvg_nand2_f_1 | ss_100C_1v60 | 325.1 | 288.4 | 1.127 | 234.8 | 180.3 | 1.478 | 1.414 |
| cvg_nor2_h_1 | tt_025C_1v80 | 331.2 | 271.6 | 1.220 | 221.6 | 125.8 | 1.736 | 1.787 |
| cvg_nor2_h_1 | ss_100C_1v60 | 509.6 | 445.6 | 1.144 | 322.6 | 208.2 | 1.800 | 1.859 |
| cvg_a21oi_f_1 | tt_025C_1v80 | 310.5 | 279.8 | 1.110 | 279.6 | 170.1 | 1.313 | 1.133 |
| cvg_a21oi_f_1 | ss_100C_1v60 | 503.0 | 497.4 | 1.011 | 416.6 | 280.5 | 1.435 | 1.235 |
| cvg_o21ai_h_1 | tt_025C_1v80 | 419.6 | 348.0 | 1.206 | 268.3 | 148.1 | 1.844 | 1.885 |
| cvg_o21ai_h_1 | ss_100C_1v60 | 662.0 | 602.7 | 1.098 | 396.3 | 246.8 | 1.966 | 2.026 |

| Cell | Corner | wrong | mean_ratio | rail_ratio | static_ratio | Mean current (nA) | Twin mean current (nA) |
|---|---|---|---|---|---|---|---|
| cvg_inv_f_1 | tt_025C_1v80 | 0 | 0.023 | 0.084 | 0.111 | 1.81 | 78.9 |
| cvg_inv_f_1 | ss_100C_1v60 | 0 | 0.029 | 0.100 | 0.820 | 2.14 | 73.6 |
| cvg_nand2_f_1 | tt_025C_1v80 | 0 | 0.013 | 0.111 | 0.324 | 1.11 | 86.3 |
| cvg_nand2_f_1 | ss_100C_1v60 | 0 | 0.019 | 0.0059 | 0.865 | 1.55 | 79.9 |
| cvg_nor2_h_1 | tt_025C_1v80 | 0 | 0.0061 | 0.426 | 0.9999 | 0.48 | 78.1 |
| cvg_nor2_h_1 | ss_100C_1v60 | 0 | 0.0069 | 0.107 | 1.031 | 0.49 | 71.7 |
| cvg_a21oi_f_1 | tt_025C_1v80 | 0 | 0.025 | 0.140 | 0.201 | 3.00 | 117.7 |
| cvg_a21oi_f_1 | ss_100C_1v60 | 0 | 0.032 | 0.027 | 0.894 | 3.46 | 108.7 |
| cvg_o21ai_h_1 | tt_025C_1v80 | 0 | 0.010 | 0.437 | 2.99 | 1.19 | 115.7 |
| cvg_o21ai_h_1 | ss_100C_1v60 | 0 | 0.011 | 0.150 | 1.318 | 1.17 | 106.9 |

The FO4 ratio lies in its window at tt for all five cells, and at both corners no
vector is wrong and mean_ratio and rail_ratio stay under 0.5. The sleep device cuts
the mean current to 0.6% to 3.2% of the twin's. The footer cells also meet the supply
row, static_ratio at most 0.98, at both corners. These rows and goals are missed:

- static_ratio of cvg_nor2_h_1 is 0.9999 at tt (A=B=1) and 1.031 at ss (A=1, B=0).
  Its output is driven low in both vectors, so its output pfet sits under the twin's
  bias and leaks as the twin's does. At tt both draw 1.50 pA of GIDL. At ss the cell
  draws 0.41 pA more junction current: 0.27 pA at the p+ diffusion of its virtual
  rail, which the twin does not have, and 0.13 pA more at the node between its
  pull-ups, which is drawn 0.27 um long against the twin's 0.21 um. No header sizing within
  the width cap was found below the twin at both corners (doc/sizing.md, fourth
  design review), so the row stands in signoff/pending.
- static_ratio of cvg_o21ai_h_1 is 2.99 at tt and 1.318 at ss, both with
  A1=A2=B1=0. The twin drives its output to VPWR there, while the sleeping header
  cell leaves it floating at 0.53 V (tt) or 1.54 V (ss), so the cell's pull-up pfets
  see their drains low. At tt they draw 57 fA of GIDL and junction current from VDD
  against the twin's 19 fA of channel current, and at ss 3.17 pA more junction current
  than the twin. Header cells are not held to the supply row (doc/sizing.md), so the
  row stands in signoff/pending.
- The FO4 speed goal of 1.15 is missed by all five cells (1.20, 1.33, 1.31, 1.74 and
  1.84 at tt). cvg_nand2_f_1 lost speed to the supply row: with four 0.64 um pull-up
  fingers it took 1.28 times the twin's delay but drew 1.65 times the twin's VDD
  current at ss. It now has nand2_1's own pull-up, and only a single 0.42 um footer
  keeps its ratio in the window. cvg_nor2_h_1 stays about 1.7 times as slow as
  nor2_1, because a header cell has three PMOS in series and balances by slowing its
  pull-down. cvg_o21ai_h_1 is slower still, for the same reason. cvg_a21oi_f_1 keeps
  0.42 um data nfets, because the 0.52 um point of the sizing grid reads static_ratio
  0.985 at ss with extraction.

## Second methods

tests/bench_methods.test checks the bench figures that `signoff` does not simulate
itself.

- FO4 delays are compared with OpenSTA on lib/cvg_tt_025C_1v80.lib, at the input slew
  and load of the bench's middle stage. Over the five cells they agree within -18.8%
  to +2.3%, inside the test's 25%, which fails a factor of 2 and a swapped sense.
  OpenSTA drives a straight ramp into a lumped load, while the chain has the curved
  edge of the stage before and the real input pins of four cells, and that gap is
  larger than the difference between rise and fall of most cells. A swapped edge
  therefore still passes on 18 of 22 arcs, which stands in signoff/pending.
- Sleep currents of cvg_inv_f_1 and inv_1 are compared with single devices at the
  same bias: each twin transistor held off, and the gated cell's A nfet over its three
  footer fingers solved for the middle-node voltage where their currents meet. All agree with the
  bench to better than 0.01% at both corners.

OpenSTA counts a gated cell's own output capacitance (2.33 fF to 4.28 fF, the Liberty
`capacitance` of Y) as load on the net the cell drives, as it does for the kit's
three-state cells. The delay and slew tables are indexed by that total, so the test
puts the whole FO4 load on the output port. With the Liberty of commit c4e4226, whose
tables were indexed by the external load alone, the same port load gave OpenSTA delays
of -7.7% to +21.9% against the bench, because the lookup landed one pin capacitance
heavier than the load the table was measured at (cvg_inv_f_1 A fall 123.6 ps against
109.4 ps now). Both ranges come from tests/bench_methods.test on commit 35a2c9d and on
the same test pointed at the earlier Liberty.

## Limits of the figures

The DC currents of a sleeping cell are a few fA at tt, as small as the current of gmin
itself (1e-15 S at 1.8 V). tests/gmin.test runs every sleep bench at tt again with gmin
at 1e-16 S. In its run on the working tree after the redraw (commit 3688eea), mean_ratio
moved by about 1% at most and wrong not at all, but four figures moved by more than 2%.
The run on commit 2435946 added three figures of the two new cells:

| Cell | Figure | gmin 1e-15 | gmin 1e-16 |
|---|---|---|---|
| cvg_inv_f_1 | static_ratio | 0.111 | 0.0967 |
| cvg_nand2_f_1 | static_ratio | 0.324 | 0.198 |
| cvg_nand2_f_1 | rail_ratio | 0.1106 | 0.1129 |
| cvg_nor2_h_1 | rail_ratio | 0.426 | 0.444 |
| cvg_a21oi_f_1 | static_ratio | 0.201 | 0.164 |
| cvg_o21ai_h_1 | rail_ratio | 0.437 | 0.490 |
| cvg_o21ai_h_1 | static_ratio | 2.99 | 3.24 |

The worst vectors behind them compare tens of fA or less with the twin's, so treat these
figures as bounds rather than measurements. At ss the currents are in the pA range and
the figures are firm.
