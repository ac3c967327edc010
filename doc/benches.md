# Benches

Two benches tell you whether a gated cell is worth using in place of its kit twin. The
FO4 bench compares speed and edge balance, and the sleep bench compares the supply
current while the cell sleeps. `signoff run signoff/cvg.toml` runs both on the
netlists that `signoff extract` writes from the layouts, and it extracts each kit twin
from the kit's own layout the same way, so both sides carry wiring capacitance and
junction areas. You can run one bench at one corner while you work:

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

## Figures of the drawn cells

These figures come from `signoff run signoff/cvg.toml` on commit 1357399. The FO4
figures at ss_100C_1v60 come from `signoff sim signoff/cvg.toml fo4_CELL --corner
ss_100C_1v60` on the same commit, because the FO4 rows are judged at tt only.

| Cell | Corner | tplh (ps) | tphl (ps) | ratio | Twin tplh (ps) | Twin tphl (ps) | kit_ratio | kit_ratio_schematic |
|---|---|---|---|---|---|---|---|---|
| cvg_inv_f_1 | tt_025C_1v80 | 162.5 | 141.0 | 1.152 | 114.4 | 84.7 | 1.525 | 1.493 |
| cvg_inv_f_1 | ss_100C_1v60 | 268.1 | 244.9 | 1.095 | 165.3 | 133.3 | 1.718 | 1.685 |
| cvg_nand2_f_1 | tt_025C_1v80 | 204.6 | 167.8 | 1.219 | 155.0 | 112.7 | 1.391 | 1.395 |
| cvg_nand2_f_1 | ss_100C_1v60 | 333.3 | 294.2 | 1.133 | 234.8 | 180.3 | 1.512 | 1.515 |
| cvg_nor2_h_1 | tt_025C_1v80 | 385.5 | 312.1 | 1.235 | 221.6 | 125.8 | 2.008 | 1.974 |
| cvg_nor2_h_1 | ss_100C_1v60 | 578.1 | 547.1 | 1.057 | 322.6 | 208.2 | 2.120 | 2.072 |

| Cell | Corner | wrong | mean_ratio | rail_ratio | static_ratio | Mean current (nA) | Twin mean current (nA) |
|---|---|---|---|---|---|---|---|
| cvg_inv_f_1 | tt_025C_1v80 | 0 | 0.020 | 0.019 | 0.042 | 1.61 | 78.9 |
| cvg_inv_f_1 | ss_100C_1v60 | 0 | 0.024 | 0.0069 | 0.629 | 1.80 | 73.6 |
| cvg_nand2_f_1 | tt_025C_1v80 | 0 | 0.014 | 0.118 | 0.377 | 1.23 | 86.3 |
| cvg_nand2_f_1 | ss_100C_1v60 | 0 | 0.023 | 0.0045 | 0.988 | 1.83 | 79.9 |
| cvg_nor2_h_1 | tt_025C_1v80 | 0 | 0.0060 | 0.371 | 1.0002 | 0.47 | 78.3 |
| cvg_nor2_h_1 | ss_100C_1v60 | 0 | 0.0070 | 0.151 | 1.628 | 0.50 | 71.8 |

Every binding row is met: the FO4 ratio lies in its window at tt, and at both corners
no vector is wrong and mean_ratio and rail_ratio stay under 0.5. The sleep device cuts
the mean current to 0.6% to 2.4% of the twin's. These goals are missed:

- The FO4 speed goal of 1.15 is missed by all three cells. The first sizing balanced
  the edges by starving the pull-down, and the sizing study resizes for speed.
  cvg_nor2_h_1 is about twice as slow as nor2_1, because a header cell has three
  PMOS in series and balances by slowing its pull-down.
- static_ratio of cvg_nor2_h_1 exceeds 1 at both corners. In its worst vectors the
  current is n-well junction leakage of PMOS diffusion held at 0 V, which no header
  switches. At tt (A=B=1) the cell and nor2_1 have the same drain area on Y, and the
  ratio is 1.0002. At ss (A=1, B=0) the node between the two pull-ups joins Y, and in
  the cell it carries 0.495 um2 of diffusion against 0.105 um2 in nor2_1, so the ratio
  is 1.63.

## Second methods

tests/bench_methods.test checks the bench figures that `signoff` does not simulate
itself.

- FO4 delays are compared with OpenSTA on lib/cvg_tt_025C_1v80.lib, at the input slew
  and load of the bench's middle stage. They agree within -18% to +6%, inside the test's
  25%, which fails a factor of 2 and a swapped sense. OpenSTA drives a straight ramp
  into a lumped load, while the chain has the curved edge of the stage before and the
  real input pins of four cells, and that gap is larger than the 14% to 21% between a
  cell's rise and fall. A swapped edge therefore still passes on 9 of 10 arcs, which
  stands in signoff/pending.
- Sleep currents of cvg_inv_f_1 and inv_1 are compared with single devices at the
  same bias: each twin transistor held off, and the gated cell's A nfet over its footer
  solved for the middle-node voltage where their currents meet. All agree with the
  bench to better than 0.01% at both corners.

Note that OpenSTA counts a gated cell's own output capacitance (1.8 fF to 3.1 fF, from
the Liberty `capacitance` of Y) as load on the net the cell drives, as it does for the
kit's three-state cells. That makes STA delays of a gated cell at FO4 up to 12%
pessimistic. The test subtracts it to compare at the bench's load.

## Limits of the figures

The DC currents of a sleeping cell are a few fA at tt, as small as the current of gmin
itself (1e-15 S at 1.8 V). tests/gmin.test runs every sleep bench at tt again with gmin
at 1e-16 S. mean_ratio moves by under 1% and wrong not at all, but three figures move
by more than 2%:

| Cell | Figure | gmin 1e-15 | gmin 1e-16 |
|---|---|---|---|
| cvg_inv_f_1 | static_ratio | 0.0419 | 0.0265 |
| cvg_nand2_f_1 | static_ratio | 0.377 | 0.258 |
| cvg_nor2_h_1 | rail_ratio | 0.371 | 0.390 |

The worst vector of cvg_nor2_h_1's rail_ratio at tt compares 0.17 fA with the twin's
0.45 fA, so treat that figure as a bound rather than a measurement. At ss the
currents are in the pA range and the figures are firm.
