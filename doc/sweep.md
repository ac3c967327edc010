# Sleep-width sweep

The sweep asks how wide a cell's sleep device should be. It takes the extracted
netlist of a drawn cell, replaces the sleep device (all its fingers) by one device of
a given width, with its junction areas and perimeters scaled to match, and steps that
width over eight points spaced evenly on a log scale from 0.42 um, the kit's least
modelled width, to four times the logic device in series with it. At each width it
runs two circuits in one ngspice session:

- the cell driving a kit receiver (nand2_1 for footer cells, nor2_1 for header cells),
  with the side input driven by a kit inv_1, over 200 generated vectors of 20 ns in
  which the data inputs and the side input all toggle
  (tests/cases/vectors/sweep_CELL.sp);
- the FO4 chain of the fo4 bench, built from the resized cell.

benches/sweep.tcl runs as a command bench, so `signoff run` runs it on its own
extraction of the cell. You can run it alone with

```
signoff sim signoff/cvg.toml sweep_nand2_f_1 --corner tt_025C_1v80 --out build/sim/sweep
```

and read the per-width table in the run folder's sweep.txt.

| Figure | Meaning |
|---|---|
| width_um | the width with the least total energy of the cell, the receiver and the inv_1 that drives the sleep net, over the vector set |
| at_grid_end | 1 when width_um is the grid's least width |
| width_delay_um | the least-energy width among those whose FO4 delay is within 10% of the widest point's |
| logic_width_um | width of the data device in series with the sleep device |
| width_ratio | width_delay_um over logic_width_um, the figure of the stretch row CELL_sweep_claim (0.5 to 2 at tt) |
| energy_fj | the energy at width_um |
| excursion_v | the receiver output's worst move toward the wrong rail at a wake-up, printed once per width |

## Results

From `signoff run signoff/cvg.toml` on commit 3688eea, the redraw of cvg_inv_f_1 and
cvg_nand2_f_1 (tt_025C_1v80), and `signoff sim signoff/cvg.toml sweep_CELL --corner
ss_100C_1v60` on the same commit. The rows of cvg_a21oi_f_1 and cvg_o21ai_h_1 come the
same way from commit 2435946, which drew them.

| Cell | Corner | Drawn width (um) | width_um | at_grid_end | width_delay_um | logic_width_um | width_ratio | energy_fj |
|---|---|---|---|---|---|---|---|---|
| cvg_inv_f_1 | tt_025C_1v80 | 1.56 | 0.42 | 1 | 0.761 | 0.42 | 1.81 | 1755 |
| cvg_inv_f_1 | ss_100C_1v60 | 1.56 | 0.42 | 1 | 0.927 | 0.42 | 2.21 | 1426 |
| cvg_nand2_f_1 | tt_025C_1v80 | 0.42 | 0.42 | 1 | 0.624 | 0.42 | 1.49 | 1692 |
| cvg_nand2_f_1 | ss_100C_1v60 | 0.42 | 0.42 | 1 | 0.761 | 0.42 | 1.81 | 1380 |
| cvg_nor2_h_1 | tt_025C_1v80 | 2.00 | 0.42 | 1 | 2.101 | 1.00 | 2.10 | 1798 |
| cvg_nor2_h_1 | ss_100C_1v60 | 2.00 | 0.42 | 1 | 2.101 | 1.00 | 2.10 | 1465 |
| cvg_a21oi_f_1 | tt_025C_1v80 | 0.84 | 0.42 | 1 | 0.624 | 0.42 | 1.49 | 1720 |
| cvg_a21oi_f_1 | ss_100C_1v60 | 0.84 | 0.42 | 1 | 0.624 | 0.42 | 1.49 | 1395 |
| cvg_o21ai_h_1 | tt_025C_1v80 | 3.00 | 0.42 | 1 | 1.523 | 1.00 | 1.52 | 1848 |
| cvg_o21ai_h_1 | ss_100C_1v60 | 3.00 | 0.42 | 1 | 1.523 | 1.00 | 1.52 | 1500 |

Energy and excursion at each width, tt_025C_1v80:

cvg_inv_f_1:

| Width (um) | Energy (fJ) | FO4 delay (ps) | Excursion (V) | Sleep pin (fF) |
|---|---|---|---|---|
| 0.420 | 1755 | 145.8 | 1.12 | 1.06 |
| 0.512 | 1772 | 139.4 | 1.00 | 1.19 |
| 0.624 | 1791 | 133.0 | 0.89 | 1.34 |
| 0.761 | 1821 | 127.7 | 0.74 | 1.53 |
| 0.927 | 1856 | 123.8 | 0.55 | 1.75 |
| 1.131 | 1899 | 121.1 | 0.54 | 2.03 |
| 1.378 | 1955 | 119.0 | 0.41 | 2.36 |
| 1.680 | 2021 | 117.4 | 0.38 | 2.76 |

cvg_nand2_f_1:

| Width (um) | Energy (fJ) | FO4 delay (ps) | Excursion (V) | Sleep pin (fF) |
|---|---|---|---|---|
| 0.420 | 1692 | 178.6 | 1.75 | 0.95 |
| 0.512 | 1708 | 173.0 | 1.68 | 1.08 |
| 0.624 | 1727 | 167.4 | 1.65 | 1.23 |
| 0.761 | 1753 | 162.7 | 1.38 | 1.41 |
| 0.927 | 1787 | 159.2 | 1.18 | 1.64 |
| 1.131 | 1826 | 156.8 | 1.07 | 1.91 |
| 1.378 | 1874 | 155.0 | 1.06 | 2.24 |
| 1.680 | 1939 | 153.5 | 0.93 | 2.65 |

cvg_nor2_h_1:

| Width (um) | Energy (fJ) | FO4 delay (ps) | Excursion (V) | Sleep pin (fF) |
|---|---|---|---|---|
| 0.420 | 1798 | 451.5 | 1.79 | 0.84 |
| 0.580 | 1818 | 400.8 | 1.77 | 1.01 |
| 0.800 | 1849 | 360.4 | 1.77 | 1.24 |
| 1.103 | 1893 | 332.5 | 1.74 | 1.56 |
| 1.522 | 1953 | 312.3 | 1.72 | 2.00 |
| 2.101 | 2045 | 298.1 | 1.65 | 2.60 |
| 2.899 | 2170 | 288.1 | 1.64 | 3.41 |
| 4.000 | 2348 | 280.8 | 1.65 | 4.52 |

cvg_a21oi_f_1:

| Width (um) | Energy (fJ) | FO4 delay (ps) | Excursion (V) | Sleep pin (fF) |
|---|---|---|---|---|
| 0.420 | 1720 | 320.9 | 1.81 | 1.06 |
| 0.512 | 1739 | 311.7 | 1.82 | 1.19 |
| 0.624 | 1762 | 302.6 | 1.82 | 1.35 |
| 0.761 | 1794 | 295.0 | 1.81 | 1.54 |
| 0.927 | 1828 | 289.5 | 1.80 | 1.76 |
| 1.131 | 1869 | 285.6 | 1.77 | 2.04 |
| 1.378 | 1926 | 282.7 | 1.76 | 2.37 |
| 1.680 | 1989 | 280.4 | 1.68 | 2.79 |

cvg_o21ai_h_1:

| Width (um) | Energy (fJ) | FO4 delay (ps) | Excursion (V) | Sleep pin (fF) |
|---|---|---|---|---|
| 0.420 | 1848 | 568.0 | 1.79 | 0.99 |
| 0.580 | 1870 | 506.9 | 1.77 | 1.17 |
| 0.800 | 1902 | 460.1 | 1.75 | 1.40 |
| 1.103 | 1946 | 430.4 | 1.75 | 1.73 |
| 1.522 | 2015 | 409.0 | 1.71 | 2.18 |
| 2.101 | 2120 | 394.0 | 1.63 | 2.78 |
| 2.899 | 2270 | 383.4 | 1.66 | 3.60 |
| 4.000 | 2469 | 375.7 | 1.61 | 4.72 |

## Against the reference dissertation

The reference dissertation (chapter 5, "The Sizing of Sleep Transistors in CV-based
Power Gating", section 5.3 and Table 5.1) sized the sleep device of one gated AND gate
in a 0.18 um process and found the least overall power at a width of about 3.6 units
against 3.3 units for the core transistors. Below that the power rose quickly, which
led to its claim that a sleep device can match the logic devices.

The sweep does not reproduce that minimum. In every run the energy rises steadily with
width, so the least energy sits at the grid's least width and at_grid_end is 1. That
is a grid end, not an interior optimum. The sleep net toggles in about half of the
vectors, so the sleep device's gate charge (the sleep pin grows from about 0.95 fF to
2.8 fF over the footer grids) outweighs what a wider device saves, and the leakage
over the 4 us set is small beside it.

For cvg_inv_f_1 the least width, 0.42 um, equals the logic device, so the grid starts
exactly at the dissertation's optimum ratio of 1 and cannot go below it. The same holds
for cvg_nand2_f_1 and cvg_a21oi_f_1, whose data nfets are also 0.42 um. The dissertation's range down to
0.3 times the core transistor (1.0 unit against 3.3) is out of reach in this kit.
The data pfets of cvg_nor2_h_1 and cvg_o21ai_h_1 are 1.0 um, so their grids reach down
to 0.42 times the logic device, and the minimum still sits at the grid end.

width_ratio, which first asks for an FO4 delay within 10% of the widest point's, lies
in the claimed range of 0.5 to 2 at tt for the three footer cells (1.81, 1.49 and
1.49) and for cvg_o21ai_h_1 (1.52), and just above it for cvg_nor2_h_1 (2.10), whose
three series pull-ups need a wide header to stay near their best delay. The nor2 miss stands in signoff/pending. The row is
judged at tt only. At ss the FO4 delay leans harder on the footer, and cvg_inv_f_1
reads 2.21.

## How the drawn widths compare

The drawn widths come from the sizing study (doc/sizing.md), which takes the least
FO4 delay that the ratio window, the width cap and the sleep rows allow. The sleep
devices of cvg_inv_f_1, cvg_a21oi_f_1, cvg_nor2_h_1 and cvg_o21ai_h_1 are drawn wider
than the sweep's least-energy width, and the single footer of cvg_nand2_f_1 is drawn at
it. Where a drawn width falls
between two grid points, its energy is interpolated linearly from the tt table above.

| Cell | Drawn width (um) | Energy at 0.42 um (fJ) | Energy at the drawn width (fJ) | Over the least |
|---|---|---|---|---|
| cvg_inv_f_1 | 1.56 | 1755 | 1994 | +13.7% |
| cvg_nand2_f_1 | 0.42 | 1692 | 1692 | 0% |
| cvg_nor2_h_1 | 2.00 | 1798 | 2029 | +12.9% |
| cvg_a21oi_f_1 | 0.84 | 1720 | 1810 | +5.2% |
| cvg_o21ai_h_1 | 3.00 | 1848 | 2288 | +23.8% |

That is the energy a designer pays for the speed of the wider cells. cvg_o21ai_h_1
pays most, because its three 1.0 um header fingers, which its FO4 delay needs, carry
4.7 fF of sleep pin at the drawn width. The sweep also
shows the wake-up hazard: a narrow footer wakes slowly, so the receiver's output moves
further before the cell pulls its stale output to the right level. cvg_nand2_f_1's
receiver moves by 0.80 V to 1.70 V at tt over its grid even in the wake-ups whose data
inputs stay the same (the held_v column of sweep.txt), so only its widest points keep
the move under half the supply. The supply row put its single footer at the grid's
least width, where the move is largest (1.70 V), so the three-input bench (plan step
6) must show how a receiver in a real path rides it out. cvg_o21ai_h_1's receiver moves
by 0.80 V to 1.79 V in such wake-ups over its grid, 0.80 V only at the widest point,
while cvg_a21oi_f_1's moves by under 1 mV in them: its worst moves (1.68 V to 1.82 V)
all come from a wake-up in which a data input changes at the same edge.

## Hand check

tests/sweep.test runs the sweep of cvg_nand2_f_1 at its drawn width at tt and sums C V^2
by hand over the rising edges of every switched node (cell output with the receiver pin,
sleep net with the driver output and both sleep pins, receiver output, inner nodes),
with capacitances from the extracted netlists and the kit's gate, overlap and junction
parameters, plus leakage times time. `tclsh tests/sweep.test` on commit 3688eea passed
and gave 1692.4 fJ from the sweep and 1302.8 fJ by hand (ratio 0.770),
and 0.950 fF from the sweep against 1.014 fF by hand for the sleep pin. The hand sum
leaves out glitches, short-circuit current and coupling from the data inputs, so it lies
below the sweep. The test's 30% limit fails a factor of 2 in either direction.

Note that the sweep merges the fingers of a drawn sleep device into one device of the
total width. For cvg_inv_f_1 the merged 1.56 um device falls in a different model bin of
the kit's nfet from a 0.52 um finger, so the sweep's leakage at the drawn width differs
from the drawn cell's. The sleep bench, not the sweep, judges the drawn cell's currents.
