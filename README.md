# hagstone-sizer

hagstone-sizer sizes a degenerated cascode Gilbert multiplier, used as a four-quadrant synapse, on the SKY130 thick-oxide devices (nfet_g5v0d10v5, res_xhigh_po, cap_mim_m3_1) at 3.3 V. It sizes the cell on gm/ID tables from a noise budget for the least supply current that holds every row at every corner and crossing, and writes the design, the cell's netlist and its layout from one description of the cell's connectivity, and the cell is then signed off after extraction over corners and Monte Carlo.

## Setting up

On a fresh machine, run these two commands from the project's root:

    make
    make check

`make` installs the Python packages that the project imports (from `requirements.txt`), builds the device tables (`build/tables/`, 14 ngspice runs that `make -j N` runs side by side), runs the sizer, which writes its design with the model's predictions at every corner and crossing to `build/size/gilbert.json` (a design equal to the committed `design/gilbert.json` on the same tables), the netlist of the committed design (`cells/gilbert.spice`, with the testbench bias in `benches/bias.spice`, the noise bench's resistor segments in `benches/segments.spice` and `benches/segments.control`, and every bench's node prints in `benches/probes.control`) and the layout (`build/gds/gilbert.gds`). `make check` runs the unit tests, then the ring check on the GDS, then `signoff run signoff/gilbert.toml` whole, then compares the model with the extracted figures.

The project needs these tools on the machine: ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every open item with its reason.

`make layout` draws the layout plan through laygo2 0.6.9 (pinned in `requirements.txt`, installed from PyPI by `make`), and translates laygo2's design into klayout.db to write the GDS. If laygo2 fails to import or to build, it prints one line that says so and draws the same plan with klayout.db alone. It records the path that drew the GDS in `build/gds/gilbert.drawn`, and CI fails unless that is laygo2. `doc/layout.md` tells you how the plan and the two paths fit together.

## Steps

| Command | Reads | Writes |
|---|---|---|
| `make tables` | the kit's models | `build/tables/DEVICE_CORNER.npz` |
| `make size` | the tables, the specification, the corners and crossings, the sizer's targets in `hagstone/size.py`, the model in `hagstone/model.py` | `build/size/gilbert.json` |
| `make design` | `build/size/gilbert.json` (after `make size`) | `design/gilbert.json`, the committed design |
| `make netlist` | `design/gilbert.json` | `cells/gilbert.spice`, `benches/bias.spice`, `benches/segments.spice`, `benches/segments.control`, `benches/probes.control` |
| `make layout` | `design/gilbert.json` | `build/gds/gilbert.gds`, `build/gds/gilbert.drawn` |
| `make predict` | `design/gilbert.json`, `cells/gilbert.spice`, the benches | `build/predict/report.md` (the model against ngspice on the schematic) |
| `make test` | everything above | the unit tests |
| `make ringcheck` | `design/gilbert.json` (the plan's groups), `build/gds/gilbert.gds` | a line for each group: its ring closed, contacted and on vss, or the fault |
| `make check` | everything above | the unit tests, then the ring check, then `build/signoff/gilbert/report.json`, then `build/predict/extracted.md` |
| `make datasheet` | the last whole sign-off run in `build/signoff/gilbert`, `design/gilbert.json`, `doc/crossings.csv`, the results files under `doc/studies/`, `doc/layout.png` | `doc/datasheet.md` and its figures in `doc/datasheet/` |

The studies and the calibration run outside CI, each by its own script, and write the small results files that `make datasheet` reads:

| Script | Writes |
|---|---|
| `tools/crossings.py` | `doc/crossings.csv`, the benches on the extracted netlist at every crossing |
| `tools/calibrate_feedthrough.py --seed S` | `doc/studies/feedthrough_calibration_S.csv`, 300 schematic Monte Carlo samples of the feedthrough at ff_cold; `--summarise` writes `doc/studies/feedthrough_calibration.md` |
| `tools/study_frequency.py` | `doc/studies/frequency.csv`, the frequency response at every corner |
| `tools/study_bypass.py` | `doc/studies/bypass.csv`, gain and bandwidth against the size of the bypass MIMs |
| `tools/study_settling.py` | `doc/studies/settling.csv`, the settling time of a weight change |
| `tools/study_large_signal.py` | `doc/studies/large_signal.csv`, the 1 dB compression point and the THD |
| `tools/study_window.py` | `doc/studies/window.csv`, the input common-mode window |
| `tools/render_layout.py` | `doc/layout.png`, the layout picture |

Run them after a whole sign-off run, then `make datasheet`. The datasheet fails, and writes nothing, when an input is missing or was made from another netlist or design than the sign-off run's.

Each step can run alone and prints its time. `make size` also prints its count of evaluations, and `tools/benchmark_sizer.py` runs it pinned to one core and prints that count and its time. The corners come from `signoff/gilbert.toml` and the crossings from `signoff/crossings.toml`, and every step reads them through `hagstone/corners.py`. `design/gilbert.json`, `cells/gilbert.spice`, `benches/bias.spice`, `benches/segments.spice`, `benches/segments.control` and `benches/probes.control` are generated files and are committed with their generator named in them. Edit the generator, not the file.

## The cell

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.3 V nominal, 3.0 V to 3.6 V |
| inp, inn | input | differential input, at the common mode that `design/gilbert.json` gives (`input_common_mode_v`) |
| outp, outn | output | differential output, 1 pF from each to ground in every testbench |
| ctl1, ctl2 | input | control currents Ib1 and Ib2, flowing into the cell from vdd |
| iref | input | reference current for the tails, flowing into the cell from vdd |

The signed gain follows G = Gmax [1 - 2 Ib2 / (Ib1 + Ib2)]. With Ib2 = 0 the cell is a degenerated cascode amplifier of gain +Gmax, and with Ib1 = Ib2 the signal currents cancel.

## Testbenches

The testbenches are plain ngspice decks in `benches/`, which print "name = value" lines. A figure that needs more than ngspice's own measure statements is computed by a post script in `hagstone/post.py` or `hagstone/noise.py`. Every bench starts its outputs at the model's drop below vdd (the `.nodeset` line of `benches/bias.spice`), prints the voltage of every inner net and undriven port (`benches/probes.control`), and its post script fails a run in which one lies outside the supply rails.

| Testbench | Figures |
|---|---|
| op | supply_current_ua |
| ac | gain_max_db, bandwidth_mhz, and degeneration_share (v(sa, sb) over v(inp, inn) at 1 kHz) |
| noise | input_noise_uv, with the res_xhigh_po body noise added |
| law | law_error_pct over eleven splits at constant Ib1 + Ib2 |
| feedthrough | feedthrough_ratio, the signed gain at Ib1 = Ib2 over Gmax of the same sample |

To run one testbench on the schematic while you work, use `signoff sim signoff/gilbert.toml ac --corner tt --schematic`.

## Documents

- `doc/tables.md` tells you how the device tables are built and looked up, and how far the lone-device method misses on the cell's own devices.
- `doc/sizing.md` tells you how to size the cell: the noise budget, the targets and margins and why, the search, the constraints that bind, and the figures of every row at every corner and crossing.
- `doc/design_point.md` gives the hand calculation of the first cut, kept as a check of the model at one point.
- `doc/model.md` tells you how the model solves the cell on the tables, what each predicted figure includes, and how close it comes to ngspice and to the extracted cell.
- `doc/first_cut.md` gives the figures of a whole sign-off run at every corner and at the crossings.
- `doc/design_review.rst` lists the findings of the design review and the test or run that covers each.
