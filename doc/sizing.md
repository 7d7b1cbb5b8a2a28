# Sizing the Gilbert synapse

`hagstone/size.py` sizes the cell on the device tables. It looks for the least supply current that holds every row of the specification at every corner and crossing, with the sizer's margins, on the model's figures with the wiring estimate and, apart, with the res_xhigh_po bodies' temperature coefficient. This page tells you how to run it, what it holds and why, how it searches, what binds, and how the sized cell does in the model, on the schematic and after extraction.

## Running it

    make tables        # the device tables, once
    make size          # the sizer's design, to build/size/gilbert.json
    make design        # adopt it: copies build/size/gilbert.json to design/gilbert.json
    make netlist layout

`make size` never writes the committed `design/gilbert.json`. CI runs `make size` from the tables that it has just built and fails unless the result equals the committed file byte for byte (the `cmp` step of `.ci/run`, and the `[[rebuilt]]` entry of `signoff/gilbert.toml`). To try another specification, give the sizer options: `python3 -m hagstone size --help` lists them. For example, `python3 -m hagstone size --supply-limit 50 --out build/size/tight.json` tightens the supply row to 50 uA. It fails with a line that names the rows that bind, and it leaves the output file as it was.

The sizer prints the following, and `tools/benchmark_sizer.py` runs it pinned to one core and prints its count and its time:
- each candidate with the row and corner that rejected it;
- the point it keeps;
- every row's least margin over all corners and sets;
- the constraints that bind;
- each noise group's share of the budget.

## What the sizer holds

The limits are those of the locked specification: supply current, gain, bandwidth, noise, law error and feedthrough. The sizer keeps a margin inside each. It adds targets of its own, which hold the cell's structure and its use in a synapse row. `TARGETS` and `MARGINS` in `hagstone/size.py` state each value once, with its reason. This section says what each holds and how it is judged.

- **Every corner and crossing.** The sizer judges every row at the four corners of the configuration (`tt`, `ss_hot`, `ff_cold` and the least-gain crossing `ss_hot_low_passives`) and at the five crossings of `signoff/crossings.toml`.
- **Two sets of figures.** Each row is judged in two sets:
  - the wiring set: ngspice's view, with the wiring estimate from the candidate's own layout plan;
  - the physical set: the same with the res_xhigh_po bodies' temperature coefficient, which ngspice drops.

  Both must hold, because signoff measures the first and the silicon follows the second. At -40 C the wiring set has the lower gain; at 85 C the physical set does.
- **Input common-mode window.** The sizer judges the gain, the bandwidth and the saturation margins at the nominal common mode and at both ends of a window around it (1.35 V to 1.65 V about 1.5 V). The first cut lost its gain row below 1.18 V at `ss_hot_low_passives`.
- **Saturation margin.** Every conducting device keeps VDS above VGS - VTH + 4 UT:
  - at every corner's own supply and at the other end of the 3.0 V to 3.6 V range (the supply moves only the outputs);
  - at both ends of the common-mode window.
- **Room below vdd.** ctl1 and iref keep room below vdd for the pfet mirrors of the synapse row. ctl2 at Ib2 equal to the whole control current sits where ctl1 sits at Ib2 = 0, since MD1 and MD2 are equal.
- **Feedthrough.** The predicted 3-sigma feedthrough is held at 0.023 (design review R17).
- **Law error.** The law error keeps 0.5 points (the prediction tolerance) inside its row (R18).
- **Degeneration share.** The share at tt is held at a third or more (architecture, "Degeneration and its bypass").

## The noise budget

The sizing starts from the noise budget of the architecture ("Noise budget"):

| Group | Share of the budget's power |
|---|---|
| input pair | 35% |
| tails | 20% |
| RD | 15% |
| RL1 and RL2 | 15% |
| quad, diodes and level | 15% |

The budget is the noise row less its margin (45 uV). Each group's own noise, at every corner in the physical set, must stay within its share of that budget, and the total within the budget itself. The sized cell uses little of it. At tt its groups take these shares of the budget's power:

| Group | Share used | Share allowed |
|---|---|---|
| input pair | 3.0% | 35% |
| tails | 0.8% | 20% |
| RD | 1.4% | 15% |
| RL1 and RL2 | 0.9% | 15% |
| quad, diodes and level | 0.0% | 15% |

The budget is the first step of every candidate's sizes. From each group's share, the sizer takes:
- **Input pair:** the least gate area of each device. Its noise over the band comes from every corner's noise table at the device's own source-fed bias, and the sizer widens the pair until it reaches that area.
- **RD:** the greatest value. Its thermal noise reaches the input as (gm + gmb) / gm of itself.
- **RL:** the greatest value. The thermal noise of both loads is referred to the input through the least gain that the sizer allows.
- **Tails and the quad group:** no size. Their noise is judged against their shares at every corner.

For the kept point, these bounds are:

| Group | Bound from the budget | Kept design |
|---|---|---|
| input pair | at least 62 um2 per device | 560 um2 |
| RD | at most 8993 ohm | 981 ohm |
| RL | at most 32041 ohm | 3938 ohm |

Noise binds nowhere: the bandwidth needs an input pair so wide and a degeneration so small that their noise falls far under the budget. The sizer prints each group's figure against its share, and `design/gilbert.json` keeps them under `sizing.noise_shares_tt` and `sizing.noise_bounds`.

## From four numbers to every size

A candidate is four numbers: the side current, the input pair's current per width, the quad's current per square, and the diodes' current per square against the quad's. `Sizer.derive` makes every size from them:

- **Input pair (M1, M2).** L = 1 um, width from its current per width, or wider to the noise budget's least area, in units of two 10 um fingers, an even count for the ABBA/BAAB pattern.
- **Tails (M7, M8, MB).** L = 4 um, a mirror ratio of 8 in 10 um fingers, so the reference is an eighth of a side.
- **Quad (M3 to M6) and diodes (MD1, MD2).**
  - The feedthrough target gives the sum 8 / AD + 4 / AQ of the gate areas, with n UT of a quad device read from every corner's table at its current per square. The quad takes three quarters of that variance, and the diodes, which load only the quad gates, take the rest with the larger area.
  - The quad gets the shortest table length of 1 um or more that reaches its area at its width-to-length ratio, in an even count of four-finger units.
  - The diodes get the longest table length (8 um), in an even count of units that reaches their area.
  - The control current is the current that puts the diodes at their density, so every uA of it buys law accuracy, not feedthrough.
- **Level diode (MS).** L = 4 um, at about 1 uA per square, which puts cs and ctl1 near a threshold above vss.
- **RD.** From the degeneration share at tt, with M1's gm and gmb from the tt table at its own source-fed bias, in two 5.73 um wide segments.
- **Bypass (CD1, CD2).** C = 1 / (2 pi RD fT), with fT of M1 at that bias, in two equal MIM squares.
- **RL.** The least RL that holds the gain bound at the candidate's least-gain corner, set, and end of the window. Gain is taken to scale with RL, and a candidate whose least gain falls elsewhere is solved again there.

Every nfet finger is 10 um wide, the tables' own width, and every length is a table length. So no width bin and no blend of two length bins moves the figures, and the width-bin row of the first cut (`hagstone:table_widths`) is closed.

## The search

1. **The grid.** 9 side currents (40 to 90 uA), 4 input current densities (0.12 to 0.375 uA/um), 4 quad densities (0.12 to 0.30 uA per square) and 3 diode ratios (1.0 to 1.8): 432 points. They are tried in order of the supply current that each draws by design.
2. **The stages.** Each candidate is judged in four stages, cheapest first:
   1. bias: supply, room, saturation and share;
   2. gain, with the bandwidth without wiring as a bound from above;
   3. wiring: bandwidth and noise with the wiring estimate of its own layout plan;
   4. law error and feedthrough.

   The stage and corner that last rejected a candidate are tried first, so a hopeless candidate costs one look. Once a point meets every row, no point of greater supply is judged.
3. **The local search.** From the best grid point, a fixed-seed search tries points of less side current: 1 or 2 uA down, alone or with one step of another axis. It never tries a point it has judged, and it stops when every such neighbour has been judged or after 30 tries.
4. **The cap.** 600 evaluations, by count.

Two runs on the same tables give byte-identical files (`tests/test_size.py`).

The sizer judged 273 candidates, in CI run 9c2c98c and in every run up to commit 25f0bf3. `tools/benchmark_sizer.py` pinned it to one core of the shared machine at commit 4bba720, where it took 196 s for the search and 218.7 s in all. About 110 of the candidates reached the wiring stage, and each of those draws its layout plan for the wiring estimate, about 1.8 s. The noise budget's widening of the input pair, added at commit 3fca0ac, solves the pair's noise at nine corners for each candidate. At commit 6fb32f3, `tools/benchmark_sizer.py` gave 210.9 s for the search and 235.9 s in all. At commit b30021b, with the wiring estimate of the compact floorplan, the sizer judged 238 candidates and took 195.9 s for the search and 223.3 s in all, pinned with taskset to one core of the shared machine while other jobs ran (no `tools/benchmark_sizer.py` run was made for it). That is past the architecture's "about a minute" and is listed in `signoff/pending` as `hagstone:sizer_time`.

## The sized cell

In the sizer's run of commit b30021b, it draws 144.0 uA at tt, against 148.5 uA for the design of commit 25f0bf3, which the sizer made for the one-column floorplan, and the first cut's 180.1 uA (model) and 180.3 uA (ngspice).

| Device | Size |
|---|---|
| M1, M2 | W 560 um (28 units of two 10 um fingers), L 1 um, at 65 uA: 0.116 uA/um |
| M7, M8 | W 160 um (8 units of two 10 um fingers), L 4 um |
| MB | W 20 um, L 4 um; Iref = 8.125 uA |
| M3 to M6 | W 320 um (8 units of four 10 um fingers), L 1 um: 0.203 uA per square |
| MD1, MD2 | W 200 um (10 units of two 10 um fingers), L 8 um; control current 7.11 uA, at 1.4 times the quad's current per square |
| MS | W 20 um, L 4 um |
| RD | two segments of 5.73 x 1.3 um, 981 ohm |
| CD1, CD2 | 16.46 um squares, 0.552 pF each |
| RL1, RL2 | two segments of 1.41 x 1.3 um, 3938 ohm |

The search kept the point of 65 uA a side, 0.12 uA/um in the input pair, 0.24 uA per square in the quad (0.203 after the quad's width was rounded up to whole units) and the diodes at 1.4 times the quad's density. The layout is 19601 um2 (signoff's bounding box, in a whole signoff run on the tree of commit b30021b, outside CI), against 36505 um2 for the first cut, and meets the stretch area row of 20000 um2.

### What binds

In the sizer's run of commit b30021b, 14 points of less current next to the kept one were judged. Thirteen were stopped by the bandwidth in the physical set at `ff_cold_high_passives` (ff, -40 C, 3.6 V, high passives), and one (64 uA a side at 0.11 uA/um) by the gain bound. At `ff_cold_high_passives`, RL at its high corner and with its temperature coefficient at -40 C is 1.34 times its value at tt (5280 ohm against 3938 ohm). The gain bound sits at the opposite extreme, `ss_hot_low_passives` in the physical set at the bottom of the window, where RL is 0.74 times its value at tt (2933 ohm). RL must be large enough for the one and small enough for the other. Between the two, the output pole needs gm over the output capacitance, and that is what the side current buys.

The wide input pair comes from the same trade. At a low current per width, M1 runs near weak inversion, where gm per uA is highest, so the gain bound needs less RL, and less RL moves the output pole up. Its cost is area and input capacitance, which no row of the specification counts.

The tightest rows of the kept point, from `sizing.rows` of `design/gilbert.json` (the sizer's run of commit b30021b):

| Row or target | Least figure | Where (corner / set / common mode) | Bound | Limit |
|---|---|---|---|---|
| gain_max | 6.202 dB | ss_hot_low_passives / physical / 1.35 V | 6.2 dB | 6 dB |
| bandwidth | 21.11 MHz | ff_cold_high_passives / physical / 1.65 V | 21 MHz | 20 MHz |
| degeneration share | 0.3452 | tt | 0.3333 | (target) |
| saturation of M1 | 0.059 V | ff_hot / 3.0 V / 1.65 V | 0 V | (target) |
| feedthrough, 3 sigma | 0.02136 | ss_cold | 0.023 | 0.031623 |
| law error | 0.759% | ff_hot | 1.5% | 2% |
| room at ctl1 | 0.692 V | ss_cold | 0.5 V | (target) |
| saturation of M7 | 0.102 V | fs / 3.3 V / 1.35 V | 0 V | (target) |
| input noise | 12.34 uV | ss_hot / physical | 45 uV | 50 uV |
| supply current | 144.5 uA | ff_hot | 190 uA | 200 uA |

The saturation of M1 at the top of the window is tight by construction. A higher common mode lifts sa towards xa, and xa sits near cs, a threshold above vss, for the control inputs' room.

## Figures

### Predicted at every corner and crossing

From `design/gilbert.json` (the sizer's run of commit b30021b). Gain, bandwidth and noise are in the wiring set and the physical set.

| Corner | Supply (uA) | Gain (dB), wiring / physical | Bandwidth (MHz), wiring / physical | Noise (uV), wiring / physical | Law error (%) | Feedthrough, 3 sigma |
|---|---|---|---|---|---|---|
| tt | 144.0 | 8.78 / 8.76 | 27.53 / 27.65 | 11.11 / 11.10 | 0.69 | 0.0166 |
| ss_hot | 144.2 | 8.59 / 7.82 | 24.07 / 27.70 | 12.73 / 12.34 | 0.55 | 0.0140 |
| ff_cold | 143.8 | 9.18 / 9.83 | 32.44 / 28.32 | 9.26 / 9.60 | 0.41 | 0.0213 |
| ss_hot_low_passives | 144.2 | 7.03 / 6.29 | 31.62 / 35.64 | 11.99 / 11.79 | 0.64 | 0.0139 |
| ss_cold | 143.4 | 9.82 / 10.46 | 27.82 / 24.09 | 9.66 / 10.11 | 0.39 | 0.0214 |
| ff_hot | 144.5 | 7.93 / 7.18 | 27.32 / 31.13 | 12.34 / 12.04 | 0.76 | 0.0140 |
| ff_cold_high_passives | 143.8 | 10.47 / 11.10 | 24.61 / 21.14 | 10.11 / 10.69 | 0.31 | 0.0213 |
| sf | 144.4 | 8.83 / 8.81 | 27.77 / 27.89 | 11.05 / 11.04 | 0.67 | 0.0166 |
| fs | 143.6 | 8.74 / 8.72 | 27.30 / 27.42 | 11.15 / 11.14 | 0.59 | 0.0166 |

Both noise columns count the res_xhigh_po bodies' thermal noise, which the noise bench adds to ngspice's (design review R6); the wiring column takes the bodies at ngspice's value, as the bench does, and the physical one with their temperature coefficient.

### On the schematic and after extraction

From a whole signoff run on the tree of commit b30021b, outside CI, which ended in SIGNOFF PASS with all four faults caught, and from `make predict` on the same tree:
- **model, without wiring:** `design/gilbert.json`, `predicted.CORNER.schematic`;
- **ngspice on the schematic:** `make predict`, `build/predict/report.md`;
- **model, with wiring:** `predicted.CORNER.wiring`;
- **extracted:** `signoff run`, from its report.json;
- **physical:** the extracted figure scaled by the model's physical set over its wiring set (`build/predict/extracted.md`).

| Row | Corner | Model, no wiring | ngspice, schematic | Model, wiring | Extracted | Physical |
|---|---|---|---|---|---|---|
| supply current (uA) | tt | 144.0 | 144.0 | 144.0 | 144.0 | 144.0 |
| | ss_hot | 144.2 | 144.2 | 144.2 | 144.2 | 144.2 |
| | ff_cold | 143.8 | 143.8 | 143.8 | 143.8 | 143.8 |
| | ss_hot_low_passives | 144.2 | 144.2 | 144.2 | 144.2 | 144.2 |
| gain (dB) | tt | 8.783 | 8.786 | 8.783 | 8.785 | 8.762 |
| | ss_hot | 8.589 | 8.586 | 8.589 | 8.584 | 7.815 |
| | ff_cold | 9.179 | 9.186 | 9.179 | 9.185 | 9.837 |
| | ss_hot_low_passives | 7.033 | 7.040 | 7.033 | 7.039 | 6.299 |
| bandwidth (MHz) | tt | 32.89 | 33.02 | 27.53 | 27.31 | 27.43 |
| | ss_hot | 28.78 | 28.92 | 24.07 | 23.89 | 27.49 |
| | ff_cold | 38.70 | 38.85 | 32.44 | 32.17 | 28.08 |
| | ss_hot_low_passives | 37.97 | 38.11 | 31.62 | 31.41 | 35.40 |
| input noise (uV) | tt | 11.11 | 11.13 | 11.11 | 11.13 | 11.11 |
| | ss_hot | 12.73 | 12.74 | 12.73 | 12.74 | 12.35 |
| | ff_cold | 9.257 | 9.270 | 9.257 | 9.270 | 9.612 |
| | ss_hot_low_passives | 11.99 | 12.00 | 11.99 | 12.00 | 11.80 |
| law error (%) | tt | 0.693 | 0.660 | 0.693 | 0.661 | 0.661 |
| | ss_hot | 0.553 | 0.624 | 0.553 | 0.624 | 0.624 |
| | ff_cold | 0.408 | 0.490 | 0.408 | 0.490 | 0.490 |
| | ss_hot_low_passives | 0.643 | 0.749 | 0.643 | 0.749 | 0.749 |

Feedthrough is judged by signoff as the 3-sigma bound of 30 extracted samples nearer the limit. The sigma is the same in every set, because the model's sigma depends on no wiring.

| Corner | Model, 3 sigma | Extracted, 3-sigma bound of 30 samples |
|---|---|---|
| tt | 0.0166 | 0.02037 |
| ss_hot | 0.0140 | 0.01713 |
| ff_cold | 0.0213 | 0.02597 |

At ff_cold, `make predict`'s 30 schematic samples gave a sigma of 0.00571 against the model's 0.007085, and the extracted bound of 0.02597 is 22% over the model's 0.0213. The 3-sigma bound of 30 extracted samples moves from one layout to the next of the same devices. Signoff runs of the design of commit 25f0bf3 on three layouts gave 0.02284 (the one-column floorplan), 0.01754 and 0.02316 at ff_cold, from 17% under to 9% over the model's 0.0212 for that design, and the highest is 32% above the lowest. The likely cause is that each extracted netlist lists its devices in its own order, so each device takes other random draws, but no run has tested that. This design's 22% over the model lies outside the range of those three runs, and the row keeps 18% of margin at its bound. The model's feedthrough can't be taken as better than about a third either way on one 30-sample run.

The worst figures against their limits follow. The extracted figures are ngspice's, without the bodies' temperature coefficient, and signoff measures only those. The margins are taken from the physical figures, because the silicon follows them:
- **gain:** 6.299 dB physical at ss_hot_low_passives, with 0.30 dB of margin (7.039 dB extracted there);
- **bandwidth:** 27.43 MHz physical at tt, with 37% of margin (23.89 MHz extracted at ss_hot). At the crossings the physical bandwidth falls to 20.95 MHz at ff_cold_high_passives, 5% above the row (below);
- **input noise:** 12.35 uV physical at ss_hot, against 50 uV (12.74 uV extracted there);
- **law error:** 0.749% at ss_hot_low_passives, against 2%;
- **feedthrough:** 0.02597 at ff_cold, against 0.031623;
- **supply current:** 144.2 uA, against 200 uA.

The physical gain at ss_hot_low_passives now meets the row, which the first cut missed (5.71 dB).

The wiring set reads the bandwidth 0.7% to 0.8% above the extracted figure at every corner. The sizer's 5% bandwidth margin holds this.

### At the crossings, extracted

`tools/crossings.py` ran the op, ac, noise, law and feedthrough benches (30 samples) on the extracted netlist at every crossing, outside CI, on the tree of commit b30021b. Its results are in `doc/crossings.csv`, and every row was met. These are ngspice's figures, without the bodies' temperature coefficient:

| Crossing | Supply (uA) | Gain (dB) | Bandwidth (MHz) | Noise (uV) | Law error (%) | Feedthrough, 3-sigma bound |
|---|---|---|---|---|---|---|
| ss_cold | 143.4 | 9.838 | 27.57 | 9.673 | 0.498 | 0.02594 |
| ff_hot | 144.5 | 7.921 | 27.13 | 12.33 | 0.786 | 0.01719 |
| ff_cold_high_passives | 143.8 | 10.46 | 24.39 | 10.12 | 0.387 | 0.02587 |
| sf | 144.4 | 8.827 | 27.56 | 11.08 | 0.734 | 0.02034 |
| fs | 143.6 | 8.732 | 27.07 | 11.17 | 0.596 | 0.02040 |

The first run of the script, before the benches' start was narrowed to the outputs, found no operating point at ss_cold: started at tt's inner nodes, ngspice settled there with the outputs below vss. The op bench at that crossing is now a test (`tests/test_netlist.py`), and the benches start only the outputs. No crossing missed a row, so none was added to the configuration's corners.

The physical bandwidth at `ff_cold_high_passives` binds the sizer. No bench measures it, because ngspice drops the temperature coefficient. Scaled from the extracted 24.39 MHz by the model's physical set over its wiring set (21.14 / 24.61), it is 20.95 MHz, 5% above the row.

## Known limits

- **Sizer time.** The sizer takes over three minutes on one core, past the architecture's minute (`hagstone:sizer_time`).
- **Wiring estimate.** The wiring estimate follows the plan of the compact floorplan (`doc/layout.md`, "Floorplan"). A change to that floorplan moves the output wiring, and with it the bandwidth that binds.
- **The kept design.**
  - The input pair is 560 um wide, with about 1.4 pF of gate per side. No row counts this, because every testbench drives inp and inn from an ideal voltage source. A source as resistive as the cell's own output fails the bandwidth row: with 3938 ohm in series with each input, the ac bench at tt gave 18.63 MHz, in one run outside CI on the extracted netlist of a whole sign-off run on the tree of commit c857789. The datasheet states the source that the rows assume.
  - The control current is 7.1 uA, so a weight change settles slowly. The datasheet's weight-change study gives 5.92 us to settle within 1% at ss_hot.
- **Common-mode window.** The window is judged at its nominal and end points only, at nominal matching. Its least physical gain is 6.202 dB at ss_hot_low_passives and 1.35 V, so mismatch can take Gmax there below 6 dB. At the top of the window, M1's saturation margin at ff_hot and 3.0 V is 59 mV in the model. The datasheet's wider sweep of the extracted cell reads ngspice's resistor values, and with the coefficient Gmax fails the row at both of its ends at ss_hot_low_passives (1.0 V and 1.85 V). At ff_hot, which the sweep does not run, Gmax fails at 1.85 V even with ngspice's values.
- **Noise budget.** The budget's bounds on RD and RL, and the input pair's least area, are taken at the tables' bias from the source-fed solve, with the drain at 1.1 V, not at the model's xa.
