# Layout of the Gilbert synapse

The layout is one plan and two ways to draw it. The plan places every unit of the cell and routes every net on named grids, and it depends on neither way of drawing. The main path hands the plan to laygo2, which places the instances and draws the wires on its own grids, and the project translates laygo2's design into klayout.db to write the GDS. The fallback draws the same plan with klayout.db alone. Both paths give the same GDS, shape for shape.

    make layout       # build/gds/gilbert.gds, and build/gds/gilbert.drawn naming the path that drew it
    make ringcheck    # the guard ring of every group, on that GDS

![The sized cell](layout.png)

*The sized cell of commit b30021b, rendered from its build/gds/gilbert.gds by `python3 tools/render_layout.py --out doc/layout.png --width 1400`. The quad's array is at the top. Below it, the tails and the input pair stand at the left with the spines running up over their right ends, and the resistors and the bypass MIMs stand at the right.*

## The plan

`hagstone/layout/plan.py` computes the plan from the connectivity (`hagstone/circuit.py`) and `design/gilbert.json`. It holds:
- every unit's place on the placement grid;
- every wire as a straight route between two points of a routing grid, with the vias that the route needs;
- each group's box, its rungs of tap between rows, its guard ring and the ring's tie to vss;
- a label on each spine.

The plan works in database units (1 nm) and imports neither laygo2 nor klayout.db (`tests/test_plan.py::test_the_plan_imports_no_drawing_library`). Its unit cells are the project's own. `hagstone/layout/mos.py` draws the thick-oxide nfet finger group, `passives.py` the res_xhigh_po segment and the MIM unit, and `rings.py` the p+ guard ring with its rungs. They are rectangles in database units from the kit's layer map and rules (`hagstone/layout/geometry.py`), so the plan reads each unit's outline and pins without drawing anything.

The grids are declared once, in `hagstone/layout/grids.py`:

| Grid | Pitch, x and y | Vertical wires | Horizontal wires | Via at a crossing |
|---|---|---|---|---|
| placement | 5 nm, 5 nm | | | |
| pins | 5 nm, 5 nm | met2, 0.32 um wide, 0.2 um past each end | met1 | via1 |
| risers | 5 nm, 5 nm | met2, 0.32 um wide, 0.2 um past each end | met3, 0.5 um wide, 0.3 um past each end | via2 |
| trunks | 1.2 um, 5 nm | met4, 0.6 um wide, 0.3 um past each end | met3, 0.5 um wide, 0.3 um past each end | via3 |

A riser stands over its unit's pins wherever they lie, so the pins and risers grids are the manufacturing grid, and the plan keeps risers 0.8 um and tracks 1.0 um apart, centre to centre. The spines stand on the trunks grid's 1.2 um pitch (0.6 um of met4 with 0.6 um between). Every point of the plan is checked against its grid (`tests/test_plan.py::test_every_point_is_on_its_grid`), and a route off its grid or not straight raises.

## Routing

Each pin of a unit meets a riser on met2 over the unit, through a via1 for a met1 pin or a via2 for the MIM's met3 pins. The riser runs to its net's track. The tracks run on met3 along the row, over the units where they fit in the row's height, or in a channel above a row of MIM units, whose plates hold met3. Each track runs to its net's spine, and the spines run on met4 over the units, up the right end of the main column and across the quad's array. Signal tracks alternate with quiet ones (vss, vdd, cs, ctl1, ctl2, iref), so no two signal tracks lie side by side. A rung of tap runs between the rows of each group, so no device lies beyond the reach of the latch-up rule LU.2.

The plan ends with a check that no two met3 wires of different nets lie closer than 0.3 um (m3.2), and it fails if any do.

## Floorplan

The tails and the input pair stand in the main column at the left. The spines run up over the main column's units, left of its narrower group's right edge, so they take no area of their own. The resistors and the bypass stand in the side column, each right of the main groups at its height. The quad's array sits over both columns, with the spines over its units. The main column's tracks run right to the spines, and the side column's run left over the main column's right end. So the side column's groups are placed at the least height, in steps of 0.5 um, where their tracks keep the met3 space from those already placed (`plan.floorplan`). The spines are ordered to leave the fewest such meetings: first the nets that the side column doesn't carry, then those that it shares with the main column, then its own.

| Group | Devices | Place | Box with ring (um) | Pattern |
|---|---|---|---|---|
| tail | M7, M8, MB, MS | main column, bottom | 113.8 x 29.9 | two rows: ABBA with MB in the centre over BAAB with MS in the centre, a dummy at both ends of each row |
| input | M1, M2 | main column, above the tails | 123.3 x 29.9 | two rows, ABBA over BAAB, dummies at both ends |
| resistors | RD, RL1, RL2 | side column, bottom | 32.7 x 32.6 | RD's two equal segments in a row of their own, RL1 and RL2 interdigitated ABBA in the row above, dummy segments at both ends of each row |
| bypass | CD1, CD2 | side column, above the resistors | 42.2 x 28.2 | two equal MIM units side by side, cross-connected |
| quad | M3 to M6, MD1, MD2 | over both columns | 159.5 x 56.7 | one common-centroid array of four rows in point symmetry, the diodes in the middle, dummies at both ends |

The boxes are those of the sized design of commit b30021b. The 17 spines stand from 92.4 um to 111.6 um. Each group's units stand 1.0 um inside its ring's clearance, and the rings' keep-outs stand 0.5 um apart. The table of the architecture gives the tails one row, ABBA with MB in the centre, and the one-column floorplan drew it so, 212 um long. The compact floorplan folds it into two rows. M7 and M8 keep a common centroid, and MS, which matches nothing, takes the upper row's centre. `tests/test_plan.py` checks every pattern of this table from the plan itself, every unit inside its group's ring, the common centroid of M1 and M2, of M7 and M8 and of MD1 and MD2, and the quad's control pairs about the diodes' centre.

## The two paths

`hagstone/layout/generate.py` builds the plan first, so a design that can't be planned fails on either path. It then tries the laygo2 path (`hagstone/layout/laygo.py`):
1. One laygo2 NativeInstanceTemplate for each unit cell, via cell and ring cell, with its outline and pins.
2. A laygo2 placement grid and one laygo2 routing grid for each grid of `grids.py`, with every width, extension, layer and via read from there.
3. `Design.place` puts each unit on the placement grid at its slot, `Design.route` draws each route on its routing grid, and `Design.via` puts each via. A point off its laygo2 grid raises, and nothing is rounded.
4. The translation into klayout.db reads every instance's position and transform and every wire's box with its extensions back from laygo2's objects, and it writes each cell once from the plan's rectangles. laygo2's own GDS writer isn't used, because it drops instance transforms.

If laygo2 fails to import or to build, `generate.py` prints one line, `layout: laygo2 failed (REASON), so klayout.db draws the plan`, and `hagstone/layout/draw.py` draws the same plan with klayout.db. `make layout` writes the name of the path that drew the GDS to `build/gds/gilbert.drawn`, and CI fails unless it is laygo2. laygo2 0.6.9 is pinned in `requirements.txt`. That version calls `importlib.find_loader`, which Python 3.12 no longer has, so on 3.12 the generator would fall back every time and CI would fail on the path record.

`tests/test_layout_paths.py` forces the fallback in a fresh Python where laygo2 can't be imported, and it compares that GDS with the laygo2 GDS by XOR. Both are flattened, each layer is merged, and the labels are compared by text and place. For the sized design and the case designs `least` and `odd_quad`, no layer differs. When a layer differs, the test prints each one with its area and fails, and a box planted in one layout shows that the comparison catches it. The fallback GDS of commit b30021b passed DRC and LVS in a `signoff run --only lvs,drc` outside CI.

## Guard rings

Every group is enclosed by a p+ tap ring with licon, li, mcon and met1 along its length, with rungs between its rows, and tied to the vss track of its top row by a riser in the group's left margin. The rings are the cell's only substrate ties. `make ringcheck` (`hagstone/layout/ringcheck.py`) traces each group's ring on the GDS and reports it as closed, contacted and on vss, or names the fault: a missing ring, a gap, an uncontacted stretch, or another net. `make check` runs it before `signoff run`. The planted fault `tests/faults/no_input_ring.patch` leaves out the input pair's ring and its tie, and its `[[fault]]` entry expects the ring check to name the input pair's missing ring.

## Area and wiring

The figures below come from three runs of the same kind: `signoff run --only pex,lvs,spec`, followed by `python3 -m hagstone.parasitics` on its folder for each output's capacitance. The wiring capacitance is the figure `gilbert.wiring_fF` of report.json. An output's capacitance is the sum of the extracted capacitors on its net, with the coupling between the outputs counted on both. The wiring estimate that the sizer uses comes within 1.1% of the extraction on outp, outn, xa, sa and cs, and on the total, in all three runs.

| | One-column floorplan, commit 25f0bf3 | Compact floorplan, the design of 25f0bf3 | Compact floorplan, sized for it, commit b30021b |
|---|---|---|---|
| area | 41942 um2 | 22035 um2 | 19601 um2 |
| wiring capacitance | 2815 fF | 2266 fF | 2158 fF |
| outp | 319.4 fF | 233.0 fF | 230.6 fF |
| outn | 287.2 fF | 222.3 fF | 219.9 fF |
| supply current, greatest | 148.7 uA at ss_hot | 148.7 uA at ss_hot | 144.2 uA at ss_hot |
| gain, least | 7.056 dB at ss_hot_low_passives | 7.056 dB at ss_hot_low_passives | 7.039 dB at ss_hot_low_passives |
| bandwidth, least | 23.88 MHz at ss_hot | 25.29 MHz at ss_hot | 23.89 MHz at ss_hot |

The middle column is the design of commit 25f0bf3 drawn by the compact floorplan's plan, run outside CI. The floorplan alone takes 86 fF off outp and 65 fF off outn and raises the least bandwidth by 6%, and the gain doesn't move. The sizer spends that margin on current. On the same tables it keeps the input pair at 28 units instead of 32, with RD, RL and the bypass MIMs scaled to suit, and the cell draws 144.0 uA at tt instead of 148.5 uA. The area meets the stretch row of 20000 um2. signoff only notes a stretch row, so `make check`'s extracted step holds it once met: it fails if the area passes 20000 um2 while `signoff/pending` holds no row `hagstone:stretch:area`.

A first compact floorplan, with the spines in a band of their own between the columns, came to 23488 um2 at commit 9506c71.

## Extraction with resistance

The cell is signed off with Magic's capacitance extraction ("c"). With `parasitics = "rc"` in a scratch copy of the configuration, `signoff run --only pex` took 34 s on the layout of commit b30021b and gave 96559 resistors, 93906 of them on vss, which the rings, their rungs and the dummies carry. No other net held more than 372. On that netlist, ngspice ran the ac testbench at tt (601 points from 1 kHz to 1 GHz) in 22.5 minutes on one core of the shared machine, outside CI. It gave a gain of 8.681 dB and a bandwidth of 26.92 MHz, against 8.785 dB and 27.31 MHz on the "c" netlist of the same layout in the whole signoff run of that tree. So the wires' resistance costs 0.10 dB of gain and 1.4% of bandwidth at tt, well inside the rows' margins. A whole sign-off run holds 16 such benches (op, ac, noise and law at four corners) and 90 Monte Carlo samples of the feedthrough bench, where the CI hour leaves it about ten minutes, so `hagstone:rc_extraction` stays in `signoff/pending`.
