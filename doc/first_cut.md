# First cut of the Gilbert synapse

The first cut is the hand-sized design point of doc/design_point.md, drawn by the project's plan with klayout.db, extracted by Magic and simulated by `signoff run signoff/gilbert.toml`. Every figure on this page comes from one whole sign-off run of commit 51457c3 ("Design point: M1's gate capacitance with its overlaps, so the bypass follows fT of the whole gate"), run on 2026-12-22 with `make && make check` in the project's root, unless a section names another run.

## Verdict

The run ended in `SIGNOFF PASS`. The lock, DRC (KLayout's deck and Magic's full rules), LVS, extraction, every binding row at every corner and both planted faults passed. The stretch row for area is missed and gates nothing. The parts of the tool that are not built yet stand in `signoff/pending`.

## Figures at every corner

The figures are those of the extracted netlist. The hand column is the design point's figure at tt, at ss_hot and at ff_cold, in that order.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_low_passives | Hand |
|---|---|---|---|---|---|---|
| supply_current (uA) | at most 200 | 180.33 | 180.31 | 180.26 | 180.31 | 182.5 at every corner |
| gain_max (dB) | at least 6 | 8.22 | 8.04 | 8.60 | 6.46 | 8.32, 8.21, 8.63 |
| bandwidth (MHz) | at least 20 | 26.74 | 23.29 | 31.62 | 30.92 | 30.03, 26.11, 35.32 |
| input_noise (uV) | at most 50 | 13.62 | 15.27 | 11.70 | 14.79 | 14.09 at tt |
| law_error (%) | at most 2 | 0.571 | 0.547 | 0.790 | 0.413 | none (see the design point) |
| feedthrough, 3 sigma of 30 samples | within 0.031623 | 0.0155 | 0.0130 | 0.0197 | not run | 0.0198, 0.0166, 0.0255 |
| area (um2), stretch | at most 20000 | 36505 | | | | 5900 of gate |

The worst law split is x = 0.3 at tt, ss_hot and ss_hot_low_passives, and x = 0.8 at ff_cold. The feedthrough column gives the greater of |mean - 3 sigma| and |mean + 3 sigma|.

The extracted cell comes out about 11% below the hand bandwidth, because the hand figure leaves out the wiring and the pole at xa. The extracted netlist of this run holds 0.32 pF to 0.35 pF of extracted capacitance on each output (the coupling between the outputs counted twice), most of it to the quiet nets vss, cs, ctl1 and ctl2. The gain comes within 0.2 dB of the hand figure at the locked corners.

## Noise with the resistor bodies

The noise row includes the thermal noise of every res_xhigh_po body, which ngspice leaves out (design-review R6).

| Corner | ngspice alone (uV) | with the bodies (uV), the row's figure | with the bodies' temperature coefficient (uV) |
|---|---|---|---|
| tt | 12.11 | 13.62 | 13.63 |
| ss_hot | 13.36 | 15.27 | 15.51 |
| ff_cold | 10.59 | 11.70 | 11.58 |
| ss_hot_low_passives | 13.07 | 14.79 | 14.97 |

## Crossings

The shortest testbenches (op, ac, noise and law) were run once on the extracted netlist at the crossings that the ranges allow, with `signoff sim` on a scratch copy of the configuration that adds six corners, on commit 51457c3. Every row was met. The crossing with the least gain (ss, 85 C, 3.0 V, low resistors and capacitors) is kept as the corner `ss_hot_low_passives` of the configuration, so that every sign-off run holds it.

| Crossing | Supply (uA) | Gain (dB) | Bandwidth (MHz) | Noise (uV) | Law error (%) |
|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | 179.57 | 9.24 | 26.85 | 11.92 | 0.824 |
| ff, 85 C, 3.0 V | 180.89 | 7.42 | 26.66 | 15.03 | 0.405 |
| ss, 85 C, 3.0 V, low passives | 180.31 | 6.46 | 30.92 | 14.79 | 0.413 |
| ff, -40 C, 3.6 V, high passives | 180.26 | 9.91 | 23.68 | 12.27 | 0.949 |
| sf, 27 C, 3.3 V | 180.91 | 8.27 | 27.05 | 13.58 | 0.530 |
| fs, 27 C, 3.3 V | 179.50 | 8.16 | 26.45 | 13.66 | 0.607 |

The feedthrough row was not run at the crossings.

## Known misses

- The area is 36505 um2 against the stretch row of 20000 um2. The guard-ring rungs that keep every device within the latch-up reach of a tap, the spines and the unit overhead take most of it.
- The gain margin at the least-gain crossing is 0.46 dB.
- The hand bandwidth is about 11% above the extracted one, and the hand feedthrough is about 28% above the Monte Carlo figure. The hand feedthrough takes the plan's slope factor of 1.45, while the device tables give 1 / (UT gm/ID) near 1.9 at the quad's own bias at tt (doc/tables.md), and 1.45 / 1.9 is about 0.76. Both figures wait for the sizer, which reads the tables, and for `make predict`.
