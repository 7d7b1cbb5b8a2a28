# Device tables

The sizer never treats a transistor as a lone device with its source grounded. It looks every device up at its own VGS, VDS and VSB in tables of the kit's thick-oxide devices, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, which batch ngspice runs build at every process corner and temperature that the specification and its crossings name. This page tells you how to build the tables, what they hold and how to look a device up, and then shows how far the usual lone-device method misses on the cell's own devices.

## Building the tables

Run this from the project's root:

    make tables

It builds one table for each device at each table corner into `build/tables/DEVICE_CORNER.npz` (for example `build/tables/nfet_g5v0d10v5_tt_27.npz`), 14 tables today. The table corners are not listed in the Makefile. `python3 -m hagstone.corners tables` prints them, one for each process and temperature that the corners of `signoff/gilbert.toml` and the crossings of `signoff/crossings.toml` name, and both the Makefile and `hagstone/tables.py` take them from there. Each table is one ngspice run with a single thread in its own folder, so `make -j N tables` runs N of them side by side, one a core. A table is built again only when `hagstone/tables.py` changes. `make` with no target builds the tables as one of its steps.

Each run prints a line when it starts, and the last line totals the runs:

    tables: nfet_g5v0d10v5_tt_27 started, 711900 points (12 L x 21 VSB x 25 VDS x 113 VGS), 24276 noise points (12 L x 17 VSB x 7 VDS x 17 VGS) at 5 frequencies
    tables: total 14 runs, 9966600 points, 608.1 s of runs, 219.1 s from first start to last end, 719.9 MB

The line at the end of each run gives its time, its point count, the size of its table and the table's path. These figures are from the measured build below, `make -j3 tables` in the project's root on this branch, with the grid of commit e1f1eee.

| Measured build | Value |
|---|---|
| Command | `make -j3 tables` |
| Cores | 3 runs side by side on a machine with 8 cores (AMD EPYC) shared with other work |
| Runs | 14, about 41 s to 46 s each |
| Points | 711,900 a table, 9,966,600 in all, and 24,276 noise points at 5 frequencies a table |
| Time | 608.1 s of runs, 219.1 s from the first start to the last end, 3 min 41 s for the whole make |
| Size | 50.6 MB to 51.9 MB a table, 719.9 MB in all |

Each run now holds 2023 noise analyses of the 12 lengths, against 40 before the noise frequencies and the denser subgrid came in, and the sweeps are unchanged. The runs of commit 80649aa took 14.1 s to 16.8 s each (206.6 s of runs at `make -j2`), so the noise subgrid has made the step about three times as long. A second build of the same grid gave a table nfet_g5v0d10v5_tt_27 from which `tools/cut_table.py` cut arrays identical to those of the test table. Each run keeps its deck, its ngspice log and a summary (`run.json`) in `build/tables/runs/DEVICE_CORNER/`, and deletes its raw files once the table is written. Any error or warning in the ngspice log fails the run, no table is written, and make stops after a line that begins `tables: failed:` with the cause. A table with a density that is not finite or not positive fails in the same way.

`tools/benchmark_tables.py` prints the build time on your cores and the rate of each look-up, one point at a time and over an array of 2000 points. These are four runs of `python3 tools/benchmark_tables.py --lookup-only --folder build` on this branch, at L = 3 um on nfet_g5v0d10v5_tt_27, on the shared machine above:

| Look-up | One at a time (a second) | In one array of 2000 (points a second) |
|---|---|---|
| `at("gm", ...)` | 1,590 to 2,740 | 710,000 to 1,060,000 |
| `noise_at`, 31 frequencies a point | 650 to 1,090 | 215,000 to 335,000 |
| `vgs_for_density` | 1,530 to 2,870 | 79,000 to 108,000 |
| `vgs_for_density`, diode | 620 to 960 | 81,000 to 93,000 |
| `bias_for_gm_id` | 690 to 1,050 | 68,000 to 77,000 |

A table loaded in 0.56 s. When you sweep a bias or solve many devices, pass whole arrays in one call.

## What a table holds

A table holds one instance of the device, 10 um wide with one finger, at one corner. Its source is at 0 V, its gate at VGS, its drain at VDS and its body at -VSB. For the pfet every voltage is negated, and every voltage in a pfet table is a magnitude.

| Axis | Values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 3.75, 4, 5, 6 and 8 um |
| VGS | 0 V to 2 V in 25 mV steps, then 2.05 V to 3.6 V in 50 mV steps (113 values) |
| VDS | 0 V to 0.2 V in 50 mV steps, 0.3 V to 0.8 V in 0.1 V steps, 1 V to 3.6 V in 0.2 V steps (25 values) |
| VSB | 0 V to 1.6 V in 0.1 V steps, then 1.8 V to 2.4 V in 0.2 V steps (21 values) |
| Noise subgrid, L | every L |
| Noise subgrid, VGS | 0.6 V, 0.7 V, 0.8 V to 1.4 V in 50 mV steps, 1.6 V and 2 V (17 values) |
| Noise subgrid, VDS | 0.3, 0.5, 0.8, 1.2, 1.6, 2 and 3 V |
| Noise subgrid, VSB | 0 V to 1.6 V in 0.1 V steps (17 values) |
| Noise frequencies | 1 kHz, 10 kHz, 100 kHz, 1 MHz and 10 MHz |
| Corners | those of `python3 -m hagstone.corners tables`: tt_27, ss_85, ff_m40, ss_m40, ff_85, sf_27 and fs_27 today (process and temperature in C, m for minus) |

Every quantity comes from ngspice's own BSIM4 instance quantities:

| Quantity | Unit | Formed from ngspice's instance quantities |
|---|---|---|
| id | A | the magnitude of id, the channel current |
| gm, gds | S | gm, gds |
| gmb | S | gmbs |
| cgg | F | cgg + cgso + cgdo + cgbo |
| cgs, cgd | F | cgso - cgs, cgdo - cgd |
| cdb, csb | F | -cdb, -csb |
| vth | V | the magnitude of vth |
| sid | A^2/Hz | the square of the instance's own drain current noise from `.noise`, at each noise frequency, on the noise subgrid |

Note that ngspice's cgg alone leaves out the overlap capacitances. For the input device M1 at tt it gives 370.7 fF against 498.6 fF for the sum that the tables hold (from the study run below), so do not take cgg from an operating point printout on its own.

Some things are not in the tables:

- Junction capacitance and leakage of the drain and source. The sweeps set ad, as, pd and ps to 0, and you must add the diffusion capacitance from the layout's own areas and perimeters.
- Other finger widths. The look-up scales every quantity but vth by W / 10 um, which is exact only for 10 um fingers, because the kit's model bins and its narrow-width terms depend on the finger width. The study below measures the error for the cell's 12.5 um, 10.5 um and 6 um fingers.
- Lengths between the table's lengths. Each length falls in its own model bin. With `interpolate_l=True` the look-up blends the two nearest lengths in log L, which is a blend of two models, not a model of the length.
- Points outside the grid. The look-up refuses them with a `TableError` and never extrapolates.

## Looking a device up

`hagstone.lookup` reads a table and returns any quantity of a device of total width W and length L (both in um) at any bias inside the grid. Voltages are taken from the body, and VSB is the source voltage of an nfet whose body is on vss.

```python
import numpy as np

from hagstone.lookup import Table, worst

table = Table.open("nfet_g5v0d10v5", "tt_27")

# One quantity at a known bias
gm = table.at("gm", 420, 1.0, vgs=1.18, vds=1.76, vsb=1.28, fingers=40)

# Every quantity at once, as an OperatingPoint (gm, gmb, gds, cgg, ..., gm_id, density, vg, vd, vs)
point = table.operating_point(420, 1.0, 1.18, 1.76, 1.28, fingers=40)

# The gate voltage for a current, drain and source known (a quad device)
quad = table.with_current(420, 1.0, 73.9e-6, vd=3.04, vs=1.275, fingers=40)

# The source voltage for a current, gate and drain known (the input device fed by its tail)
m1 = table.source_fed(200, 1.0, 73.9e-6, vg=1.5, vd=1.275, fingers=16)

# A source resistor to a node at a known voltage, source solved
degenerated = table.degenerated(200, 1.0, vg=1.5, vd=1.275, rs=6.6e3, vsource=0.0, fingers=16)

# The VGS of a current density (A/um) at a VDS and VSB
vgs = table.bias_for_density(0.37e-6, 1.0, vds=0.79, vsb=0.49)

# The same over arrays that broadcast, and for diodes (VDS = VGS), without a loop
gates = table.vgs_for_density(np.array([0.2e-6, 0.37e-6, 1e-6]), 1.0, vds=0.79, vsb=0.49)
diodes = table.vgs_for_density(np.array([0.05e-6, 0.1e-6]), 3.75, None, vsb=1.25, diode=True)

# VGS and the current density at a gm/ID (1/V), refused when more than one VGS gives it
vgs, density = table.bias_for_gm_id(10.0, 1.0, vds=0.8, vsb=0.5)

# Drain current noise (A^2/Hz) at any frequencies from 1 kHz to 10 MHz, the bias first in the shape
sid = table.noise_at(200, 1.0, 1.0, 0.8, 0.5, np.logspace(3, 6, 31), fingers=16)

# The least gm of the input device over three corners, and the corner that gives it
tables = {corner: Table.open("nfet_g5v0d10v5", corner) for corner in ("tt_27", "ss_85", "ff_m40")}
least, corner = worst(tables, lambda table: table.source_fed(200, 1.0, 73.9e-6, 1.5, 1.275, fingers=16).gm, pick=min)
```

`Table.at` also takes the derived quantities `density` (A/um), `gm_id` (1/V), `ft` (Hz), `gain` (gm / gds) and `n`. Note that `n` there is 1 / (UT gm/ID), the slope of the current against VGS, which is not the n = 1 + gmb / gm of the study below. In this kit's model the two differ even in deep weak inversion. At L = 1 um, VDS = 1.8 V and VSB = 1.3 V at tt_27, below 10 pA/um, the table gives 1 / (UT gm/ID) = 1.92 and 1 + gmb / gm = 1.26 to 1.29 (table nfet_g5v0d10v5_tt_27 of the build of commit 80649aa, read at its own grid points). Take `n` for anything that converts a voltage into a current ratio, such as threshold mismatch in the feedthrough, and 1 + gmb / gm only where the body's transconductance enters, as in the degeneration. The `fingers` argument is checked and kept on the OperatingPoint, but it does not change the numbers, because the tables hold one finger width only.

L must be one of the table's lengths unless you set `interpolate_l=True`. A point outside the grid, a missing, truncated or garbled table, and a wrong device, corner or kit name each raise a `TableError` that names the cause.

### Bias from a current density

`vgs_for_density(density, l, vds, vsb, diode=False)` takes numbers or arrays that broadcast to one shape and returns VGS in that shape. At a fixed VDS and VSB the look-up's log id is a straight line in VGS between two grid values of VGS, so the solve finds each point's step of the grid and inverts the line exactly. For a diode (`diode=True`, with `vds=None`) the drain follows the gate, and log id is a parabola between the grid values of VGS and VDS, which the solve inverts through its midpoint. No point needs a loop of its own. A density outside what VGS from 0 V to 3.6 V gives at that bias raises a `TableError` that names the first such point by its index, with the range the table reaches there. `bias_for_density` is the same solve for one point.

### Bias from gm/ID

`bias_for_gm_id(gm_id, l, vds, vsb)` returns VGS and the current density (A/um) at which the look-up's gm/ID equals `gm_id`, over arrays as above. It reads log gm and log id at every grid value of VGS and finds where gm/ID crosses the value, which is exact for the look-up, because both are straight lines in VGS between grid values.

The thick-oxide nfet's gm/ID is not monotonic in VGS. At L = 1 um, VDS = 0.8 V and VSB = 0.5 V at tt_27, it stays at 18.97 to 18.99 from VGS = 0 V to 0.6 V, rises to 20.01 at VGS = 0.925 V and then falls (table nfet_g5v0d10v5_tt_27 of the measured build). So a gm/ID of 19.5 is reached at two gate voltages, and the mode refuses such a query rather than pick one:

    TableError: 2 VGS values give gm/ID = 19.5 1/V, L = 1 um, VDS = 0.8 V, VSB = 0.5 V in nfet_g5v0d10v5_tt_27.npz: 0.8532 V, 0.9716 V; the mode refuses to pick one

A gm/ID that no VGS of the grid gives is refused with the range that gm/ID covers at that bias. For a query that is refused, choose the current density yourself and read gm/ID with `Table.at("gm_id", ...)`. Note that long devices with a raised source reach gm/ID above 1/UT in deep weak inversion (39.1 1/V at L = 3.75 um, VDS = 1.2 V, VSB = 1.2 V and VGS = 0 V, against 1/UT = 38.7 1/V at 27 C), so a high gm/ID can find its one answer there.

### Drain current noise

The kit's flicker exponent is 0.89, not 1. A 1/f line through the noise at two frequencies integrates the band from 1 kHz to 1 MHz too low ("Design review", R16), so the tables hold sid at one frequency a decade from 1 kHz to 10 MHz. `noise(w, l, vgs, vds, vsb)` returns sid at those five frequencies, and `noise_at(w, l, vgs, vds, vsb, frequencies)` returns it at any frequencies between the first and the last. Between the table's frequencies log sid follows a monotone cubic (PCHIP) in log f, which is exact at the table's frequencies and keeps the bend of the flicker corner. A straight power law across each decade cuts that bend off, and at the test point below it integrates the band 4.5% high. A frequency outside 1 kHz to 10 MHz raises a `TableError`. The result has the shape of the broadcast bias followed by that of the frequencies.

The noise subgrid is denser where the cell's devices sit: the input pair near VDS = 0.8 V and VSB = 0.5 V, the tails near VDS = 0.5 V and VSB = 0, the quad at VDS of 1.4 V to 2 V and VSB of 1 V to 1.3 V, and the diodes at VDS = VGS near 1.2 V. Between subgrid points sid is interpolated in log at a fixed VGS, as the main grid's quantities are. The bias must lie inside the subgrid, which is smaller than the main grid (VGS from 0.6 V to 2 V, VDS from 0.3 V to 3 V, VSB up to 1.6 V). The noise analysis of deep triode at high VGS gave a density that was not a number (L = 0.5 um, VDS = 0.3 V, VGS = 2.5 V at 10 MHz at ff_m40), so the subgrid stops at VGS = 2 V.

`test_noise_band_against_ngspice` in `tests/test_lookup.py` integrates one 10 um finger's noise from 1 kHz to 1 MHz at L = 1 um, VGS = 1 V, VDS = 0.8 V and VSB = 0.4 V, a point of the noise subgrid near the input device's bias, from the test table and from ngspice's own noise analysis with 100 points a decade. One run on this branch printed:

| Method | Band power (A^2) | Against ngspice |
|---|---|---|
| ngspice, 100 points a decade | 7.846e-18 | |
| `noise_at`, cubic in log-log | 7.796e-18 | -0.63% |
| power law across each decade | 8.199e-18 | +4.50% |
| 1/f line and white floor through 1 kHz and 10 MHz | 5.884e-18 | 1.33 times low |

At this bias the white floor carries part of the band, so the two-frequency line misses by less than the 1.5 times of flicker noise alone. The test fails if `noise_at` is more than 2% off. That test covers the frequencies only. How far the interpolation between subgrid points misses at the cell's own bias has not been measured against ngspice.

## How far the lone-device method misses

### Method

The study compares three answers for four of the cell's own devices, at two corners, for gm, gmb, gm/ID, the slope factor n, Cgg and gds. The slope factor is n = 1 + gmb / gm in all three answers.

| Device | Role | W / L (um) | Fingers | The one voltage that the own-bias look-up solves |
|---|---|---|---|---|
| M1 | input device, source fed by its tail | 200 / 1 | 16 of 12.5 um | the source, from VG = 1.5 V (the input common mode), VD = V(xa) and ID |
| MD1 | control diode, VDS = VGS | 420 / 3.75 | 40 of 10.5 um | VGS = VDS, from the source at V(cs) and ID |
| M3 | quad device, conducting | 420 / 1 | 40 of 10.5 um | VGS, from the source at V(xa), the drain at V(outn) and ID |
| M7 | tail | 72 / 4 | 12 of 6 um | VGS, from VSB = 0, VDS = V(sa) and ID |

1. **ngspice.** The op testbench of the cell (Ib2 = 0, Ib1 = 20 uA, Iref = 12.5 uA, both inputs at 1.5 V) runs on the schematic netlist. It saves the BSIM4 quantities of one finger of each device and the node voltages, and each finger is scaled to the whole device by its finger count. Cgg is formed as the tables form it (cgg + cgso + cgdo + cgbo). Every node voltage and current of the other two answers comes from this run.
2. **Lone device.** The look-up at the device's own current density, at VDS = VDD / 2 = 1.65 V and VSB = 0 (`bias_for_density`, then `operating_point`). This is the method of the flows that this tool replaces.
3. **Own bias.** The look-up at the device's own VDS and VSB, with the one voltage in the table above solved from the device's current (`source_fed` for M1, a diode solve for MD1, `with_current` for M3 and M7).

The two corners are the specification's tt and ss_hot, which the study reads from `signoff/gilbert.toml` through `hagstone.corners`: tt_27 (tt, 27 C, 3.3 V, typical resistors and capacitors) and ss_85 at ss_hot (ss, 85 C, 3.0 V, high resistors and capacitors). ss_85 is taken as the worst corner because it gives the least gain and bandwidth of the three locked corners in the sign-off of the first cut (8.04 dB and 23.26 MHz against 8.22 dB and 26.70 MHz at tt, from "First cut of the Gilbert synapse", section "Figures at every corner"). Of the seven tables it also gives M1 the least gm at its own current and node voltages, as the last table of the results shows. At a fixed current, heat lowers gm through the mobility and the thermal voltage, while the process moves it by only about 1% at 85 C. The supply and the passives do not enter the tables, but they move the node voltages, so the quad device runs at VDS = 1.76 V at tt and at 1.42 V at ss_hot.

To separate the error of the method from the error of the width bins, a lone 10 um finger of each device also runs in ngspice at the device's own current density, VDS and VSB, with the same voltage left free as in the own-bias look-up, and it is scaled by W / 10 um. The look-up's errors against this finger are the method's own, and the finger's error against the cell is the width-bin error. A lone finger of each device's own width at the cell's node voltages carries the cell finger's current within 0.002%, which shows that the lone fingers see the same models as the cell.

Every number in this section comes from one run of `python3 tools/study_tables.py` in the project's root on 2026-12-22, on commit 80649aa ("Device tables: VSB in 0.1 V steps up to 1.6 V, where the quad device and the control diode sit") with none of the study's inputs changed, with ngspice-45, on tables identical to those of the measured build above. The script runs at most two ngspice processes at a time, takes about 14 s, writes its numbers to `build/study/study.json` and `build/study/study.md`, and draws the two figures in `doc/figures/`.

A run on this branch, `python3 tools/study_tables.py` with `--out` and `--figures` set to a scratch folder, on commit e1f1eee with none of the study's inputs changed, on tables of the grid of the measured build above, gave the same figures in every table of this section, but for one rounding in the scan across the VSB steps (-0.52% at 1.05 V, where the earlier run gave -0.51%). The look-up now inverts its own interpolation exactly instead of solving to 0.1 nV, and the figures below are those of this run. It took 21 s.

### Bias

| Device | Corner | ID (uA) | VGS (V) | VDS (V) | VSB (V) | own bias solves (V) | lone device VGS (V) |
|---|---|---|---|---|---|---|---|
| M1 | tt_27 | 73.91 | 1.0130 | 0.7882 | 0.4870 | VS = 0.4869 | 0.8411 |
| M1 | ss_85 | 73.91 | 0.9895 | 0.7728 | 0.5105 | VS = 0.5105 | 0.8069 |
| MD1 | tt_27 | 20.00 | 1.2110 | 1.2110 | 1.2479 | VGS = 1.2112 | 0.7991 |
| MD1 | ss_85 | 20.00 | 1.1667 | 1.1667 | 1.2690 | VGS = 1.1668 | 0.7422 |
| M3 | tt_27 | 73.91 | 1.1836 | 1.7649 | 1.2752 | VGS = 1.1837 | 0.7988 |
| M3 | ss_85 | 73.91 | 1.1523 | 1.4200 | 1.2833 | VGS = 1.1523 | 0.7568 |
| M7 | tt_27 | 73.91 | 1.0742 | 0.4870 | 0.0000 | VGS = 1.0728 | 1.0696 |
| M7 | ss_85 | 73.91 | 1.0646 | 0.5105 | 0.0000 | VGS = 1.0622 | 1.0583 |

ID, VGS, VDS and VSB are those of the ngspice run. The own-bias look-up puts M1's source within 0.11 mV of ngspice and the gates of MD1 and M3 within 0.23 mV. M7's gate lands 1.4 mV to 2.4 mV low because of its 6 um fingers (see the width bins below). The lone-device method puts the gates of MD1 and M3 about 0.4 V too low and that of M1 about 0.18 V too low, because it leaves out the body effect.

### Results at tt_27

| Device | Quantity | ngspice | lone device | error (%) | own bias | error (%) |
|---|---|---|---|---|---|---|
| M1 | gm (uS) | 1307 | 1238 | -5.3 | 1295 | -0.9 |
| M1 | gmb (uS) | 403.4 | 491.7 | +21.9 | 399.5 | -1.0 |
| M1 | gm/ID (1/V) | 17.69 | 16.75 | -5.3 | 17.53 | -0.9 |
| M1 | n | 1.309 | 1.397 | +6.8 | 1.308 | -0.0 |
| M1 | Cgg (fF) | 498.6 | 502.6 | +0.8 | 501.6 | +0.6 |
| M1 | gds (uS) | 4.754 | 2.894 | -39.1 | 5.405 | +13.7 |
| MD1 | gm (uS) | 393.3 | 352.8 | -10.3 | 390.2 | -0.8 |
| MD1 | gmb (uS) | 102.4 | 155.7 | +52.1 | 101.6 | -0.8 |
| MD1 | gm/ID (1/V) | 19.67 | 17.64 | -10.3 | 19.51 | -0.8 |
| MD1 | n | 1.26 | 1.441 | +14.4 | 1.26 | +0.0 |
| MD1 | Cgg (fF) | 3356 | 3484 | +3.8 | 3356 | -0.0 |
| MD1 | gds (uS) | 0.2917 | 0.2055 | -29.5 | 0.2917 | +0.0 |
| M3 | gm (uS) | 1498 | 1350 | -9.9 | 1489 | -0.6 |
| M3 | gmb (uS) | 358 | 544.9 | +52.2 | 355.9 | -0.6 |
| M3 | gm/ID (1/V) | 20.26 | 18.26 | -9.9 | 20.14 | -0.6 |
| M3 | n | 1.239 | 1.404 | +13.3 | 1.239 | +0.0 |
| M3 | Cgg (fF) | 1022 | 1049 | +2.6 | 1024 | +0.1 |
| M3 | gds (uS) | 3.56 | 3.223 | -9.5 | 3.625 | +1.8 |
| M7 | gm (uS) | 484 | 493.2 | +1.9 | 484.8 | +0.2 |
| M7 | gmb (uS) | 198.6 | 202.2 | +1.8 | 198.8 | +0.1 |
| M7 | gm/ID (1/V) | 6.549 | 6.672 | +1.9 | 6.559 | +0.2 |
| M7 | n | 1.41 | 1.41 | -0.0 | 1.41 | -0.0 |
| M7 | Cgg (fF) | 678.9 | 651.2 | -4.1 | 680.4 | +0.2 |
| M7 | gds (uS) | 5.231 | 0.5233 | -90.0 | 5.575 | +6.6 |

### Results at ss_85

| Device | Quantity | ngspice | lone device | error (%) | own bias | error (%) |
|---|---|---|---|---|---|---|
| M1 | gm (uS) | 1103 | 1045 | -5.2 | 1095 | -0.7 |
| M1 | gmb (uS) | 343.2 | 422.4 | +23.1 | 340.4 | -0.8 |
| M1 | gm/ID (1/V) | 14.92 | 14.14 | -5.2 | 14.81 | -0.7 |
| M1 | n | 1.311 | 1.404 | +7.1 | 1.311 | -0.0 |
| M1 | Cgg (fF) | 487.7 | 491.7 | +0.8 | 490.6 | +0.6 |
| M1 | gds (uS) | 4.536 | 2.643 | -41.7 | 5.171 | +14.0 |
| MD1 | gm (uS) | 331.4 | 297 | -10.4 | 329.7 | -0.5 |
| MD1 | gmb (uS) | 87.3 | 133.3 | +52.6 | 86.88 | -0.5 |
| MD1 | gm/ID (1/V) | 16.57 | 14.85 | -10.4 | 16.49 | -0.5 |
| MD1 | n | 1.263 | 1.449 | +14.7 | 1.263 | +0.0 |
| MD1 | Cgg (fF) | 3287 | 3410 | +3.7 | 3287 | -0.0 |
| MD1 | gds (uS) | 0.279 | 0.1906 | -31.7 | 0.2798 | +0.3 |
| M3 | gm (uS) | 1261 | 1134 | -10.0 | 1258 | -0.3 |
| M3 | gmb (uS) | 307.3 | 466.9 | +52.0 | 306.5 | -0.2 |
| M3 | gm/ID (1/V) | 17.06 | 15.35 | -10.0 | 17.02 | -0.3 |
| M3 | n | 1.244 | 1.412 | +13.5 | 1.244 | +0.0 |
| M3 | Cgg (fF) | 1001 | 1023 | +2.2 | 1002 | +0.1 |
| M3 | gds (uS) | 3.56 | 2.9 | -18.5 | 3.644 | +2.3 |
| M7 | gm (uS) | 414.2 | 423.4 | +2.2 | 415.4 | +0.3 |
| M7 | gmb (uS) | 171.6 | 175.3 | +2.1 | 172.1 | +0.3 |
| M7 | gm/ID (1/V) | 5.604 | 5.728 | +2.2 | 5.621 | +0.3 |
| M7 | n | 1.414 | 1.414 | -0.0 | 1.414 | -0.0 |
| M7 | Cgg (fF) | 673.3 | 645.7 | -4.1 | 674.2 | +0.1 |
| M7 | gds (uS) | 5.583 | 0.5178 | -90.7 | 5.882 | +5.4 |

### Method and width bins apart

The first two columns of each corner give the error of each look-up against the lone 10 um finger in ngspice and hold no width-bin error. The third gives the error of that finger, scaled by W / 10 um, against the cell. All figures are in percent.

| Device | Quantity | tt_27: lone device | tt_27: own bias | tt_27: width bins | ss_85: lone device | ss_85: own bias | ss_85: width bins |
|---|---|---|---|---|---|---|---|
| M1 | gm | -5.0 | -0.6 | -0.3 | -4.9 | -0.4 | -0.3 |
| M1 | gmb | +22.3 | -0.6 | -0.4 | +23.6 | -0.4 | -0.4 |
| M1 | gm/ID | -5.0 | -0.6 | -0.3 | -4.9 | -0.4 | -0.3 |
| M1 | n | +6.8 | +0.0 | -0.0 | +7.1 | +0.0 | -0.0 |
| M1 | Cgg | +0.2 | -0.0 | +0.6 | +0.2 | -0.0 | +0.6 |
| M1 | gds | -46.4 | +0.2 | +13.5 | -48.7 | +0.3 | +13.7 |
| MD1 | gm | -10.3 | -0.8 | -0.0 | -10.4 | -0.5 | -0.0 |
| MD1 | gmb | +52.1 | -0.8 | -0.0 | +52.7 | -0.5 | -0.0 |
| MD1 | gm/ID | -10.3 | -0.8 | -0.0 | -10.4 | -0.5 | -0.0 |
| MD1 | n | +14.4 | +0.0 | -0.0 | +14.7 | +0.0 | -0.0 |
| MD1 | Cgg | +3.8 | -0.0 | +0.0 | +3.7 | -0.0 | +0.0 |
| MD1 | gds | -29.5 | +0.0 | -0.0 | -31.7 | +0.3 | -0.0 |
| M3 | gm | -9.8 | -0.6 | -0.0 | -10.0 | -0.2 | -0.0 |
| M3 | gmb | +52.2 | -0.6 | -0.0 | +52.0 | -0.2 | -0.0 |
| M3 | gm/ID | -9.8 | -0.6 | -0.0 | -10.0 | -0.2 | -0.0 |
| M3 | n | +13.3 | +0.0 | +0.0 | +13.5 | +0.0 | +0.0 |
| M3 | Cgg | +2.5 | -0.0 | +0.1 | +2.0 | +0.0 | +0.1 |
| M3 | gds | -11.2 | -0.1 | +1.9 | -20.4 | +0.0 | +2.3 |
| M7 | gm | +1.7 | -0.1 | +0.2 | +1.9 | -0.1 | +0.4 |
| M7 | gmb | +1.6 | -0.1 | +0.2 | +1.8 | -0.1 | +0.3 |
| M7 | gm/ID | +1.7 | -0.1 | +0.2 | +1.9 | -0.1 | +0.4 |
| M7 | n | -0.0 | +0.0 | -0.0 | -0.0 | +0.0 | -0.0 |
| M7 | Cgg | -4.1 | +0.2 | -0.0 | -4.1 | +0.2 | -0.0 |
| M7 | gds | -90.4 | +1.8 | +4.7 | -91.1 | +1.3 | +4.0 |

At the cell's own node voltages, a 10 um finger carries more current per um than the cell's finger: 0.3% to 0.4% more than M1's 12.5 um finger, 0.0% to 0.3% more than the 10.5 um fingers of MD1 and M3, and 1.0% (tt) to 1.5% (ss_85) more than M7's 6 um finger. This is why the look-up solves M7's gate a little low.

### The look-up across the VSB steps

MD1 and M3 both sit at VSB near 1.25 V. On the earlier grid, whose VSB steps were 0.2 V above 1 V, the own-bias look-up missed their gm and gm/ID by 1.0% to 1.5% (the study run recorded with commit fdf4fb3). With 0.1 V steps up to 1.6 V it misses them by 0.3% to 0.8%, with no width-bin error. To show how the VSB step sets the error, the script also runs a lone 10 um finger of M3 at tt at M3's own current density and VDS, over VSB from 0.8 V to 1.4 V, and compares its gm/ID with the look-up's.

| VSB (V) | gm/ID, ngspice (1/V) | gm/ID, look-up (1/V) | error (%) |
|---|---|---|---|
| 0.80 | 19.763 | 19.696 | -0.34 |
| 0.85 | 19.823 | 19.739 | -0.42 |
| 0.90 | 19.882 | 19.815 | -0.34 |
| 0.95 | 19.938 | 19.840 | -0.49 |
| 1.00 | 19.992 | 19.927 | -0.33 |
| 1.05 | 20.045 | 19.941 | -0.52 |
| 1.10 | 20.095 | 20.030 | -0.32 |
| 1.15 | 20.144 | 20.042 | -0.50 |
| 1.20 | 20.191 | 20.124 | -0.33 |
| 1.25 | 20.237 | 20.143 | -0.46 |
| 1.30 | 20.281 | 20.211 | -0.35 |
| 1.35 | 20.324 | 20.245 | -0.39 |
| 1.40 | 20.366 | 20.292 | -0.36 |

On a grid point the look-up is within 0.36%, the error of the VDS and VGS steps, and midway across a 0.1 V step of VSB it is within 0.52%. The look-up interpolates log(gm) and log(ID) linearly at a fixed VGS, and at a fixed VGS the two VSB neighbours sit at different inversion levels, so gm/ID comes out low between them and the error grows with the step. On the earlier grid the same scan reached 1.68% midway across a 0.2 V step, at VSB = 1.1 V (the study run recorded with commit fdf4fb3). Above 1.6 V the steps are still 0.2 V, so expect errors near that size for a device whose source sits higher than 1.6 V.

### Corners

| Corner | tt_27 | ss_85 | ff_m40 | ss_m40 | ff_85 | sf_27 | fs_27 |
|---|---|---|---|---|---|---|---|
| gm of M1 (uS) | 1295.5 | 1094.7 | 1634.0 | 1628.3 | 1105.5 | 1299.7 | 1287.5 |

This is the own-bias look-up of M1 at its current and node voltages of the tt run, at every corner. ss_85 gives the least gm, with ff_85 close behind. At a fixed current the temperature sets gm far more than the process does.

![gm/ID against ID/W at the seven corners](figures/gm_id_corners.png)

The figure plots gm/ID against ID/W at the seven corners for both devices at L = 1 um, VDS = 1.65 V and VSB = 0, straight from the tables. Corners of the same temperature lie almost on one curve (tt, sf and fs at 27 C, ss and ff at -40 C and at 85 C). A gm/ID design therefore moves with temperature and hardly with the process.

### The control diode against the quad device

![gm/ID of the control diode and the quad device over the current per square](figures/diode_quad.png)

The figure plots gm/ID of the control diode MD1 (L = 3.75 um, VDS = VGS, source at V(cs)) and of the quad device M3 (L = 1 um, at its own VDS and VSB) against the current per square, ID L / W, which the cell makes equal for the two. Solid lines are the own-bias look-up and dashed lines the lone-device method. The grey line marks the cell's 0.18 uA per square. Each device's VSB, and M3's VDS, are held at the values of the ngspice run while the current varies, so the curves are exact only at the marked point. At that point ngspice gives the quad device a gm/ID of 20.26 and the diode 19.67 at tt, and the lone-device method puts both about 2 1/V lower (18.26 and 17.64).

### Findings

- The lone-device method gives gm and gm/ID 5% low for the input device and 10% low for the quad device and the control diode, at both corners. It gives gmb 22% to 23% high for the input device and 52% to 53% high for the quad device and the diode, so it overstates the body's share of Gm = gm / (1 + (gm + gmb) RD / 2). n comes out 7% high for the input device and 13% to 15% high for the quad device and the diode.
- The same method places the gates of the quad device and the diode about 0.4 V too low and the input device's about 0.18 V too low, because the body effect at VSB of 0.49 V to 1.28 V is left out. A headroom budget built on it is wrong by that much.
- Its Cgg is 0.8% to 3.8% high for the devices with a raised source, and 4.1% low for the tail, whose VDS of about 0.5 V is far below 1.65 V. Its gds is 9.5% to 91% low, because every device runs at a VDS well away from 1.65 V.
- Only the VDS of the tail differs, because its source is on vss, and the lone-device method gets its gm within 2.2%.
- The own-bias look-up gets gm, gmb and gm/ID within 1.0% of ngspice, n within 0.02%, and Cgg within 0.6%, at both corners. For the quad device and the diode, gm is 0.3% to 0.8% low, where the earlier grid with 0.2 V steps of VSB above 1 V gave 1.0% to 1.5%. The look-up's largest remaining error is gds, 13.7% to 14.0% high for the input device, and nearly all of that is the width bin of the 12.5 um fingers.
- The width bins move gm, gmb and gm/ID by less than 0.5% and Cgg by 0.6% or less for the cell's 12.5 um, 10.5 um and 6 um fingers. They move gds by 13.5% to 13.7% (12.5 um fingers), 4.0% to 4.7% (6 um) and 1.9% to 2.3% (10.5 um). Take gds of a device whose fingers are not 10 um wide from an ngspice run, not from the tables.
- The slope factor n = 1 + gmb / gm is 1.24 for the quad device at tt, while 1 / (UT gm/ID), the quantity that `Table.at("n")` returns, is 1.908 for the same device in the same run (UT = 25.86 mV). The gap is not an effect of the inversion level, because the tables keep the two as far apart in deep weak inversion (see "Looking a device up"). A hand feedthrough divides the threshold mismatch by 4 n UT, and the first cut's n = 1.45 is 0.76 of 1.908. This is consistent with its hand feedthrough lying about 28% above the Monte Carlo figure ("First cut of the Gilbert synapse", section "Known misses"). Use gm/ID itself wherever the current's slope matters, as in the feedthrough and the law error.
