# Model of the cell

The model in `hagstone/model.py` predicts every row of the specification from the device tables, with each transistor looked up at its own VGS, VDS and VSB. It solves the cell at every corner of `signoff/gilbert.toml` and every crossing of `signoff/crossings.toml`, and `make design` writes its figures into `design/gilbert.json` under `predicted`. `make predict` then holds the figures against ngspice on the schematic, and `make check` compares them with the extracted cell after `signoff run`.

## DC solution

The model solves the half circuit in the order that the bias flows, with no device at an assumed VDS:

1. MB, MS, MD1 and MD2 are diodes. Each is solved for the gate voltage at which it carries its current with VDS = VGS, MB and MS with the source at vss, MD1 and MD2 with the source at cs. This sets iref, cs, ctl1 and ctl2.
2. For a trial side current, the outputs sit at vdd less RL times the current. xa is found where M3 and M4 together carry the side current, each at its own gate, its own VDS to the output and VSB = V(xa). sa is found where M1, with its gate at the input common mode and its drain at xa, carries the same current with its body effect.
3. The side current is the one at which the tail M7, with its gate at iref and its drain at sa, carries exactly that current. This takes in the tail's finite output resistance and the mirror's VDS mismatch, which is why the supply current is 180.1 uA and not the 182.5 uA of a mirror ratio of 6.

A quad device whose VGS falls below the tables (M4 and M5 at Ib2 = 0) is taken as off, with its current carried down from VGS = 0 on a subthreshold slope of 2 UT. At Ib2 = 0 the model puts ctl2 at cs, where MD2 carries no current. ngspice leaves that node nearly floating and settles it near 0 V. The benches start only the outputs from the model's solution at tt: a start of the inner nodes at tt's values put ngspice at ss, -40 C and 3.0 V on a false state with the outputs below vss (`tests/test_netlist.py`).

## Small-signal circuit

At every operating point the model builds the whole cell as a nodal admittance matrix and solves it at each frequency. Every transistor is its table gm, gmb and gds with its full intrinsic charge matrix (below), plus its drain and source junctions from the diffusion areas and perimeters that the netlist gives each finger (`hagstone/parasitics.py`, from the kit's junction parameters at the corner and the junction's own reverse bias). Each res_xhigh_po is its chain of segments at the corner's value, with the kit's poly capacitance at each end. CD1 and CD2 are the MIM's value at the cap corner, and each output carries the bench's 1 pF.

The tables (format 3) hold the drain and source rows of BSIM4's intrinsic charge matrix as ngspice gives them (cdg, cdd, cds, csg, csd, css, each dQ/dV), the gate overlaps, and cgg, cgs and cgd; the model takes the gate row from the last three less the overlaps, the body row and every body column from charge conservation, and adds the overlaps as capacitors (`model.charge_matrix`). The matrix is not reciprocal: in moderate inversion the drain's charge follows the gate about thirty times as strongly as the gate's charge follows the drain (cdg = -6.4 fF against cgd = -0.22 fF for one 10 um finger of the sized M1 at tt). With only two-terminal capacitors the model put the sized cell's bandwidth 3% to 5% under ngspice (its 640 um input pair feeds xa through this term); with the matrix its gain stays within 0.5% of ngspice up to 100 MHz. The first cut's tables recorded Cdb and Csb as capacitors from the body's charge (BSIM4's cbd and cbs), which the body row above still equals.

From this circuit the model takes Gmax at 1 kHz, the -3 dB bandwidth by a root search on the gain, the degeneration share v(sa, sb) / v(inp, inn) at 1 kHz, and the noise transfer of every source from one adjoint solve a frequency.

## Figures

| Figure | How the model forms it |
|---|---|
| supply_current_ua | 2 x the side current + Ib1 + Ib2 + Iref at Ib2 = 0 |
| gain_max_db, bandwidth_mhz | the small-signal circuit at Ib2 = 0 |
| degeneration_share | v(sa, sb) / v(inp, inn) at 1 kHz |
| input_noise_uv | every transistor's drain noise from the noise tables at its own bias (log-log between the tables' five frequencies), and the thermal noise of every res_xhigh_po segment, each through its own transfer, referred to the input by the gain and integrated from 1 kHz to 1 MHz over 61 points as power laws |
| input_noise_ngspice_uv | the same with only the resistor heads' noise, which is all that ngspice gives the kit's res_xhigh_po |
| law_error_pct | the DC solution and the small-signal gain at 1 kHz at each of eleven splits, against Gmax (1 - 2x) |
| feedthrough_sigma, feedthrough_3sigma | sqrt(8 sD^2 + 4 sQ^2) / (4 n UT), with sD and sQ from 8.2 mV um over the root of the diode's and the quad device's gate area, n = 1 / (UT gm/ID) of M3 at Ib1 = Ib2 from the tables, and UT at the corner's temperature |
| noise_shares | each group's part of the input noise power at Ib2 = 0 |
| saturation_margin_v | VDS - max(VGS - VTH, 0) - 4 UT of every device that conducts |

The law error is computed from the split, never from one device carrying the whole side current. At each split the diodes are solved at Ib1 and Ib2, the quad's DC currents follow from the loop through xa, and the signed gain follows from where each side's signal current goes. The model therefore holds both mechanisms of the design review: the diodes' lower VDS (R1) and a DC split compressed by diodes of another density (R13).

A noise voltage in series with RD reaches the input as (gm + gmb) / gm of itself, not one to one, because M1's body effect adds to the degeneration. The model gives 1.309 at tt, so RD takes 14% of the noise power where the hand figure of `doc/design_point.md` gave it 8%.

## Sets of figures

Each corner and crossing holds four sets.

| Set | Wiring | res_xhigh_po bodies | Held against |
|---|---|---|---|
| `schematic` | none | as ngspice takes them | ngspice on the schematic, by `make predict` |
| `wiring` | the layout plan's wiring | as ngspice takes them | the extracted figures, by `make check` (reported, not gated) |
| `physical_schematic` | none | with the kit's temperature coefficient | nothing directly |
| `physical` | the layout plan's wiring | with the kit's temperature coefficient | the base of the physical figures in `make check` |

The wiring estimate (`parasitics.wiring`) takes every shape of the layout with its net: the plan's wires and via pads, the rings on vss, and each unit's own metal, local interconnect, poly and diffusion, each shape named by the pin that its contacts reach. It applies the extract rules of the kit's Magic technology file (area, perimeter and fringe to the substrate, sidewall and overlap coupling between nets, with the shielding of the planes between them) and counts every coupling to another net as a capacitance to AC ground, because every net but the signal nets is quiet. On the first cut it comes within 1% of Magic's extraction on outp, outn, xa, sa and cs, and within 0.9% in total (2389 fF against 2366 fF). ngspice drops the temperature coefficient of the res_xhigh_po body (design-review R6), so the physical sets apply it to RL and RD in the DC solution, the gain, the bandwidth and the noise.

## Against ngspice on the schematic

`make predict` runs the op, ac, noise and law benches at tt, ss_hot, ff_cold and ss_hot_low_passives, and 30 Monte Carlo samples of the feedthrough bench at ff_cold, on `cells/gilbert.spice` with ngspice directly. It writes `build/predict/report.md` and fails on any figure outside its tolerance. The tolerances and their reasons are stated once, in `hagstone/predict.py`.

The figures below are from the `make predict` step of one CI run (`bash .ci/run` on a clean clone) of commit 006e958, model first and ngspice second. Every figure lies within its tolerance. The feedthrough sigma is that of 30 samples at ff_cold.

| Figure | tt | ss_hot | ff_cold | ss_hot_low_passives |
|---|---|---|---|---|
| Supply current (uA) | 180.1 / 180.3 | 180.1 / 180.3 | 180 / 180.3 | 180.1 / 180.3 |
| Gmax (dB) | 8.198 / 8.221 | 8.026 / 8.037 | 8.541 / 8.596 | 6.435 / 6.461 |
| Bandwidth (MHz) | 33.34 / 33.94 | 28.99 / 29.54 | 39.51 / 40.13 | 38.34 / 39.37 |
| Degeneration share | 0.3311 / 0.3331 | 0.3233 / 0.3249 | 0.3446 / 0.3479 | 0.2699 / 0.2714 |
| Input noise (uV) | 13.51 / 13.62 | 15.19 / 15.27 | 11.68 / 11.7 | 14.7 / 14.79 |
| Law error (%) | 0.6988 / 0.5723 | 0.6159 / 0.5472 | 1.071 / 0.7895 | 0.4597 / 0.4138 |
| Feedthrough sigma |  |  | 0.006581 / 0.006365 |  |

The bandwidth comes out 1.6% to 2.7% low and the law error 0.05 to 0.28 points high, both inside their tolerances. In the same run's fault check, the half-RD fault (`tests/faults/half_rd.patch`) moved the share by -31% to -36% and Gmax by +1.6 dB to +2.1 dB at the four corners, so `make predict` failed it on both at every corner.

## Against the extracted cell

After `signoff run`, `make check` writes `build/predict/extracted.md`. It compares the set with wiring with the extracted figures of `build/signoff/gilbert/spec/values.csv`, and gives each row's physical figure, which is the extracted figure scaled by the model's physical figure over its figure with wiring. A test (`tests/test_predict.py`) checks that scaling at ss_hot_low_passives against a deck in which every res_xhigh_po segment is an ideal resistor of its physical value. A physical figure that misses a row fails the step unless `signoff/pending` lists it.

The figures below are from the `make check` step of the same CI run of commit 006e958: the model's set with wiring, the extracted figure of `signoff run`, and the physical figure, in that order. The layout is the first cut's, so the extracted figures equal those of doc/first_cut.md.

| Row | tt | ss_hot | ff_cold | ss_hot_low_passives |
|---|---|---|---|---|
| Supply current (uA) | 180.1 / 180.3 / 180.3 | 180.1 / 180.3 / 180.3 | 180 / 180.3 / 180.3 | 180.1 / 180.3 / 180.3 |
| Gmax (dB) | 8.198 / 8.22 / 8.197 | 8.026 / 8.036 / 7.255 | 8.541 / 8.595 / 9.264 | 6.435 / 6.46 / 5.712 |
| Bandwidth (MHz) | 26.67 / 26.74 / 26.86 | 23.22 / 23.29 / 26.76 | 31.59 / 31.62 / 27.65 | 30.64 / 30.92 / 34.71 |
| Input noise (uV) | 13.51 / 13.62 / 13.61 | 15.19 / 15.27 / 15.01 | 11.68 / 11.7 / 11.92 | 14.7 / 14.79 / 14.66 |
| Law error (%) | 0.6988 / 0.5721 / 0.5721 | 0.6159 / 0.5472 / 0.5472 | 1.071 / 0.7894 / 0.7894 | 0.4597 / 0.4136 / 0.4136 |
| Feedthrough, 3 sigma | 0.01548 / 0.01546 / 0.01546 | 0.01302 / 0.01303 / 0.01303 | 0.01974 / 0.01967 / 0.01967 |  |

The set with wiring comes within 0.9% of the extracted bandwidth and within 0.06 dB of the extracted gain at every corner. The physical gain at ss_hot_low_passives, 5.71 dB, misses the 6 dB row and stands in `signoff/pending` as `hagstone:physical:gain_max:ss_hot_low_passives`. The model's physical bandwidth with wiring at the crossing ff, -40 C, 3.6 V with high passives is 20.37 MHz, 1.9% above the row. No extracted run of the crossings was made, so that figure rests on the model alone.

## Known limits

- The law error comes out 0.05 to 0.3 points above ngspice. At the worst split the tables' linear interpolation on the 25 mV VGS grid gives gm/ID of M3 0.6% low and of M4 0.2% low at tt, and the split follows their ratio.
- The wiring set counts a coupling between two signal nets (outp to outn, 18 fF) as if the far net were grounded, where the differential signal makes it act about twice as large. It uses the technology file's nominal values at every corner.
- The tables hold one finger width of 10 um, and every device is scaled from it. The sizer draws every nfet finger at that width, so no width bin moves the figures.
- The physical set leaves the resistors' voltage coefficients out, which move RL by about 0.4%.
- The feedthrough model counts the threshold mismatch of the diodes and the quad alone. Two 300-sample schematic Monte Carlo runs at ff_cold (`doc/studies/feedthrough_calibration.md`) gave sigmas 0.997 and 1.006 times the model's, so its calibration factor `FEEDTHROUGH_CALIBRATION` is 1. The calibration covers ff_cold only.
- One corner takes about 0.5 s on one core (the look-up reads one point at a time without scipy's array machinery, and keeps the tables it has read).
