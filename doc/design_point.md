# First-cut design point

The first cut of the Gilbert synapse was sized by hand equations in a script, `hagstone/design_point.py`, which wrote `design/gilbert.json` up to commit 18233c4. The sizer (`hagstone/size.py`, `doc/sizing.md`) has replaced that script, and the committed design is now the sizer's. This page keeps the hand calculation of the first cut as a check of the model at one point: the first cut's sizes and the hand figures below are those of commit 18233c4 (`git show 18233c4:design/gilbert.json`), and the last section compares them with the model on the same sizes. `tests/test_hand_against_benches.py` holds a shorter hand calculation of the sized design (supply, Gmax and degeneration share at tt) against the op and ac benches.

## Inputs

| Quantity | Value | Source |
|---|---|---|
| Side current (M1, M2 and each tail) | 75 uA | chosen: the current buys gm for the gain and the bandwidth |
| Control current Ib1 + Ib2 | 20 uA | the plan's first estimate |
| Tail mirror ratio | 6, so Iref = 12.5 uA | six tail units of W = 12 um against one for MB |
| Input common mode | 1.5 V | keeps the tail at about 0.2 V above its saturation voltage at ss and 85 C |
| gm, gmb, Cgg of M1 (W 200 um, L 1 um, 75 uA) | 1.321 mS, 0.408 mS, 498.6 fF at tt | ngspice operating point of the cell on the kit's models (constants `M1_POINT`). Cgg holds the overlap capacitances (cgg + cgso + cgdo + cgbo), as the device tables do, from the study run of doc/tables.md |
| Threshold mismatch | 8.2 mV um / sqrt(W L) | the kit's `sw_mm_vth0` for nfet_g5v0d10v5 |
| Slope factor of the quad | 1.45 | the plan's value at ff and -40 C, taken at every corner |
| Quad drain capacitance | 0.6 fF per um of one device, per output | the plan's figure of 0.17 pF to 0.3 pF for 300 um to 500 um |
| Input noise reference | 28.6 uV over 1 kHz to 1 MHz at W 20 um, L 1 um, 50 uA | the plan's probe, scaled by 1 / sqrt(W L) |

## Devices

| Device | Size | Reason |
|---|---|---|
| M1, M2 | W 200 um, L 1 um, 4 units of 4 fingers of 12.5 um | gm/ID near 17.6 at 75 uA, and flicker noise well under the budget |
| RD | two res_xhigh_po_5p73 segments, L 1.2 um each, 910 Ohm | the least RD that keeps both bounds below, rounded up |
| CD1, CD2 | cap_mim_m3_1, 10.03 um x 10.03 um, 207 fF each | half of 1 / (2 pi RD fT) |
| M7, M8 | W 72 um, L 4 um, 6 units of 2 fingers | low gm/ID, so the tail noise is small |
| MB | W 12 um, L 4 um, one tail unit | mirror ratio 6 |
| M3 to M6 | W 420 um, L 1 um, 10 units of 4 fingers of 10.5 um | 420 um2 each for the feedthrough row, L of 1 um against DIBL |
| MD1, MD2 | W 420 um, L 3.75 um, 20 units of 2 fingers | the quad's current per square (0.179 uA per square), 1575 um2 each |
| MS | W 8 um, L 4 um | sets the common source of the diodes near 1.25 V, so xa sits near 1.27 V |
| RL1, RL2 | two res_xhigh_po_1p41 segments, L 1.16 um each, 3524 Ohm | the gain target of 2.6 at tt |

## Supply current

The supply carries both sides, the control current and the reference:

    I = 2 x 75 uA + 20 uA + 12.5 uA = 182.5 uA

The row allows 200 uA.

## Degeneration and its bypass

With x = (gm + gmb) RD / 2, the differential transconductance is Gm = gm / (1 + x) and the share of the input voltage across RD is gm RD / 2 / (1 + x). The plan asks for x of at least 0.5 and a share of at least one third at tt. The share bound is the tighter one:

    RD >= 2 s / (gm - s (gm + gmb)) = 895 Ohm with s = 1/3

Two 5.73 um segments of 1.2 um give 910 Ohm from the kit's model equations, so x = 0.787 and the share is 0.3365 at tt.

The bypass follows the reference "Broadband HBT amplifiers" (opening section), with fT of M1 at its own bias:

    fT = gm / (2 pi Cgg) = 1.321 mS / (2 pi x 498.6 fF) = 422 MHz
    C = 1 / (2 pi RD fT) = 0.414 pF, so CD1 = CD2 = 0.207 pF

Note that Cgg must hold the overlap capacitances. BSIM4's own cgg leaves them out and is about a quarter lower (370.7 fF for M1 at tt in the study of doc/tables.md), which would make the bypass a quarter too small.

## Gain

At tt, Gm = 1.321 mS / 1.787 = 0.739 mS, and RL = 3524 Ohm gives

    Gmax = RL Gm = 2.60 (8.32 dB)

At ss_hot both resistors are 15% higher and gm is 1.126 mS, which gives 8.21 dB. At ff_cold they are 15% lower and gm is 1.655 mS, which gives 8.63 dB. The row asks for 6 dB. RL is set from the gain target of 2.6 at tt, which leaves room for the crossing at ss, 85 C and low resistors that the plan names as the lowest gain.

## Bandwidth

Each output carries 1 pF and the drains of two quad devices of 420 um (0.5 pF by the plan's figure):

    BW = 1 / (2 pi RL (1 pF + 0.5 pF)) = 30.0 MHz at tt, 26.1 MHz at ss_hot (RL 15% higher)

The row asks for 20 MHz. The hand figure leaves out the wiring and the pole at xa, so the extracted cell comes out lower (see doc/first_cut.md).

## Noise

The hand estimate at tt adds the groups of the plan's budget in power:

| Group | Hand figure |
|---|---|
| M1 and M2 | sqrt(2) x 28.6 uV x sqrt(20 / 200) = 12.79 uV |
| M7 and M8 (thermal, i_t RD / 2) | 1.62 uV, with gm of 150 uA / 0.26 V |
| RD | sqrt(4 k T RD x 1 MHz) = 3.88 uV |
| RL1 and RL2 | sqrt(2 x 4 k T RL x 1 MHz) / Gmax = 4.15 uV |
| Total | 14.09 uV |

The row allows 50 uV. The tails' flicker noise and the quad are not in the hand figure.

## Law error

The law error has no hand equation here, because the EKV estimate of the plan does not fit the kit's model in moderate inversion. The diodes are sized for exactly the quad's current per square (75 uA / 420 squares and 20 uA / 112 squares, both 0.179 uA per square), and the figure is taken from simulation. In probes of the schematic at 75 uA a side (a scratch ngspice deck with ideal bias sources on the kit's models, not part of the project), a quad of 420/1 um gave law errors of 0.4% to 1.0% over six corners, and a quad of 320/1.3 um (0.30 uA per square) gave 2.0% to 2.5%.

## Feedthrough

In weak inversion the residual gain at Ib1 = Ib2 over Gmax has the standard deviation sqrt(8 sD^2 + 4 sQ^2) / (4 n UT):

    sD = 8.2 mV um / sqrt(1575 um2) = 0.207 mV, sQ = 8.2 mV um / sqrt(420 um2) = 0.400 mV
    3 sigma = 3 x 1.005 mV / (4 x 1.45 x UT)

This gives 0.0198 at tt, 0.0166 at ss_hot and 0.0255 at ff_cold, where UT is 20.1 mV. The row allows 0.0316.

## Area

The gate area is about 5900 um2 (quad 1680 um2, diodes 3150 um2, input pair 400 um2, tails and MB 624 um2, MS 32 um2). The stretch row of 20000 um2 is not met by the first cut's layout (see doc/first_cut.md).

## The hand figures as a check of the model

The hand equations stay as a check of the model at tt. The model's figures are those that the design file of commit 18233c4 holds (`predicted.tt.schematic`), from the model and the tables of that commit on the first cut's sizes. The model has since gained each device's full charge matrix (doc/model.md), which raises its bandwidth without wiring on the first cut at tt from 33.34 MHz to 33.77 MHz (a run of the model on the first cut's design file at commit 4bba720), 0.5% under ngspice's 33.94 MHz in the make predict step of the CI run of commit 006e958.

| Figure at tt | Hand | Model |
|---|---|---|
| Supply current (uA) | 182.5 | 180.1 |
| Gmax (dB) | 8.32 | 8.198 |
| Bandwidth without wiring (MHz) | 30.03 | 33.34 |
| Degeneration share | 0.3365 | 0.3311 |
| Input noise (uV) | 14.09 | 13.51 |
| Feedthrough, 3 sigma | 0.0198 | 0.01548 |

The hand figures and the model agree on the current, the gain and the share within 3%. The hand bandwidth takes the plan's 0.5 pF of quad drain on each output. The model's bandwidth is 11% higher, which at the same RL corresponds to about 0.35 pF of device capacitance besides the load. The hand noise takes RD one to one to the input, where M1's body effect makes it (gm + gmb) / gm, and it leaves the tails' flicker noise out. The hand feedthrough takes n = 1.45, where the tables give 1.86 at the quad's own bias, so it lies 28% above the model, and the model comes within 1% of the Monte Carlo of the sign-off run (doc/model.md).
