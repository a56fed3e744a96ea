# Device tables

The solver reads every device coefficient from tables that OROMA makes with ngspice on the kit's
`combined/sky130.lib.spice`. You remake all of them with `make tables`, which runs `oroma characterise`
once for each table and then `oroma fit-avt`. Every ngspice run has its own folder in `build/oroma/` and
one thread.

## gm/ID tables

Each table in `tests/cases/gmid/` holds one device, nfet_01v8 or pfet_01v8, at one process corner and
temperature. The corners come from `signoff/lna.limits.toml`: tt at 27 C, ss at 85 C and ff at -40 C,
and tt again at -40 C and 85 C for the crossing runs, so there are ten tables.

| Axis | Values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.5 and 1 um |
| VDS | 0.1 to 1.8 V in 0.1 V steps |
| VGS | 0.2 to 1.8 V in 25 mV steps |
| Finger width | 2.5 um, one finger, source and bulk together |

The VDS axis reaches the 1.8 V supply because the solver fails on any bias outside the tables. In
Bluetooth mode at 1.8 V the current is low and RFOUT sits near VDD, so the cascode M1 sees up to about
1.3 V across it and its replica cascode more than that.

The columns are ID/W (A/um), gm/ID (1/V), fT (Hz), Cgg/W (F/um), gds/ID (1/V), `sid_gm`, the
short-circuit drain noise current density over 4 k T gm at 2 GHz, with T the table's temperature, and
`vdsat` (V), the model's own saturation voltage at the point's bias. A pfet is biased with negative
voltages, and its table gives VGS, VDS, ID and vdsat as magnitudes.

Every bias point is its own instance with its own gate and drain sources, so one deck holds many points.
ngspice needs about 0.9 MB for each device, and one deck of all 5850 points would take about 5.3 GB. The
grid therefore runs in two parts, VDS 0.1 to 1.0 V and 1.1 to 1.8 V, each in its own folder `vds_0.1_1`
or `vds_1.1_1.8` of the table's run folder. The largest ngspice runs peak at 3.1 GB in the first part
(pfet_01v8, 2.9 GB for nfet_01v8) and 2.5 GB in the second. The first part's decks are the decks of the
former 0.1 to 1.0 V tables, and all ten tables kept their rows at those points byte for byte when the
axis grew.

Each part runs three decks. In the first the gate source carries the AC drive at 1 MHz and the drain source
holds the drain at AC ground, so the drain current gives gm and the imaginary part of the gate current
gives Cgg with overlap and fringe. In the second the drain source carries the drive and the gate stays
at AC ground, which gives gds. ID comes from the operating point and fT is gm / (2 pi Cgg). The operating
point's own cgg is not used, because the models leave overlap and fringe out of it. `vdsat` is the BSIM
`vdsat` parameter of each device, saved in the operating point of the first deck with `save all` ahead of
one `save @m...[vdsat]` line a device, which ngspice gives as a positive figure for the pfet as well.

The third deck gives the noise. Each drain is fed through a 0 V sense source, and a current-controlled
source copies every sense current into one noiseless 1 ohm resistor. One `.noise` run at 2 GHz with one
point per summary then lists each device's part of the output noise. Because the drain sits at an ideal
source, the whole drain noise current flows through the sense source, so the square of a device's entry
is its Sid in A^2/Hz. The entry sums all the device's noise sources, which includes the flicker noise.
At 2 GHz that is still 10 % of Sid for nfet_01v8 at L = 0.15 um, VDS = 0.5 V and VGS = 0.8 V, and 14 %
at VGS = 0.9 V. Sid is divided by 4 k T gm with gm from the gate-driven deck.

In saturation `sid_gm` is the usual gamma gd0 / gm. For nfet_01v8 at tt and 27 C with VDS of 0.5 V or
more and VGS from 0.6 to 1.0 V, it runs from 1.2 to 1.7 at L = 0.15 um and up to 2.2 at longer L. It
grows large where gm is small, up to 17 in triode at VDS = 0.1 V and 33 at VGS = 0.2 V, and far higher
in the leakage region of a cold pfet. In weak inversion the pfet model gives as little as 0.40
(pfet_01v8 at ff and -40 C, L 0.18 um, VDS 1.8 V), below the 0.5 that full shot noise would give, so the
column holds the models' figures and is no physical bound. One table of nfet_01v8 takes about 130 s on
one core. Of that, the two gate-driven decks with their vdsat saves take about 35 s and 28 s, and the
two noise decks about 29 s and 19 s.

The deck lowers gmin to 1e-15 S. With the default 1e-12 S across the junctions, a pfet at -40 C and
VGS 0.1 V showed a drain current of 1 pA that was all gmin and a gm of zero, which the table writer
refuses. The deep subthreshold points of a cold pfet are still dominated by leakage, so gm/ID there
falls towards zero and is not monotonic in VGS. Search a gm/ID target from the top of the VGS axis
(`table::vgs_for ... high`). Even that search can end in the leakage region: in `pfet_01v8_tt_m40` at
L 0.15 um and VDS 0.9 V a target of 20 lies above the small inversion bump of gm/ID (about 19), and the
search returns VGS 0.30 V instead of failing. The solver must bound the search from below.

At high VDS the pfet's gate-induced drain leakage (GIDL) can outweigh its channel current. The GIDL falls as
the gate opens, because the gate-drain voltage shrinks, so there gm is negative and so are gm/ID, fT and
`sid_gm`. In a single pfet_01v8 at tt and 27 C with L 0.5 um, VDS 1.8 V and VGS 0.2 V, the model gave a
GIDL of 268 fA against a channel current of 6.4 fA. Such points appear only at L 0.5 and 1 um: 94 in
`pfet_01v8_tt_m40` and 90 in `pfet_01v8_ff_m40` from VDS 1.1 V and VGS up to 0.425 V, 12 in
`pfet_01v8_tt_27` from VDS 1.6 V and VGS up to 0.25 V, and none at 85 C. Their ID/W is 0.12 pA/um at most.
The table writer takes a negative gm only where ID/W is below 1 pA/um, and it refuses one at any larger
current and a zero gm anywhere, since those come from a broken run.

Some figures of nfet_01v8 at L = 0.15 um and VDS = 0.5 V, from the committed tables:

| VGS (V) | Corner | ID/W (uA/um) | gm/ID (1/V) | fT (GHz) | Cgg/W (fF/um) | sid_gm | vdsat (mV) |
|---|---|---|---|---|---|---|---|
| 0.6 | tt, 27 C | 0.376 | 21.7 | 1.23 | 1.06 | 1.24 | 45.2 |
| 0.7 | tt, 27 C | 2.72 | 17.7 | 6.68 | 1.15 | 1.32 | 58.0 |
| 0.8 | tt, 27 C | 12.5 | 12.6 | 20.6 | 1.22 | 1.62 | 93.0 |
| 0.9 | tt, 27 C | 34.7 | 8.10 | 35.6 | 1.26 | 1.71 | 137.8 |
| 0.8 | ss, 85 C | 11.3 | 11.6 | 17.5 | 1.19 | 1.73 | 110.3 |
| 0.85 | ss, 85 C | 19.1 | 9.56 | 23.9 | 1.21 | 1.79 | 134.2 |
| 0.8 | ff, -40 C | 13.4 | 14.3 | 24.3 | 1.25 | 1.50 | 70.7 |

The model's vdsat lies well below 2 / (gm/ID), by 47 mV at VGS 0.6 V, 65 mV at 0.8 V and 109 mV at
0.9 V at tt and 27 C, so take the saturation voltage from the `vdsat` column. In weak inversion it
levels out near 1.5 kT/q, and its least value over all ten tables is 31 mV, in the nfet tables at -40 C.

Read at 20 mS for a 110 um M0 (interpolated in VGS at VDS = 0.5 V), the tables give 1.72 mA at tt,
2.09 mA at ss and 85 C and 1.38 mA at ff and -40 C, with a Cgg of 135 fF at tt. The plan's figures
(1.60, 1.81 and 1.24 mA) came from wider fingers, and they differ by 7 to 15 %.

### Checks

`oroma/tests/characterise.test` compares the table with second simulations of a single device at
VGS 0.8 V, VDS 0.5 V and L 0.15 um, and `make test` runs it.

| Test | What it compares | Bar |
|---|---|---|
| `cgg-second-simulation` | Cgg against the gate current of one device at 100 MHz | 1 % |
| `cgg-operating-point-low` | the operating-point cgg against the table's Cgg | at least 25 % lower |
| `dc-second-simulation` | ID/W, gm/ID and gds/ID at VGS 0.7 V against the operating point of one device | 2 % |
| `dc-high-vds` | ID/W at VDS 1.5 V against the operating point of one device | 0.5 % |
| `ft-second-simulation` | fT against the frequency where the drain over gate current of an .ac sweep falls through one | 10 % |
| `sid-second-simulation` | `sid_gm` against the output noise of one device with a noiseless 10 ohm drain load, over 4 k T times the operating-point gm | 3 % |
| `sid-range` | `sid_gm` at that point against a plausible range | 0.5 to 5 |
| `vdsat-second-simulation` | `vdsat` against the `vdsat` of a plain operating point of one device | 0.5 % |
| `vdsat-range` | `vdsat` at that point against a plausible range | 0.03 to 0.5 V |
| `regenerate-table` | `nfet_01v8_tt_27` made again against the committed file | byte for byte |

The .ac crossing lies a few percent above gm / (2 pi Cgg), because the drain current also carries the
gate-drain capacitance current. In the load run the noise voltage squared over the load squared gives
Sid, since 10 ohm is small against the device's output resistance. Its gm is the operating point's,
which lies about 1.4 % above the table's AC gm at VGS 0.8 V, so the two `sid_gm` figures differ by
about as much (1.622 and 1.599 in the run of this table). The `rows-*` cases feed the table writer a
missing `noise.raw`, a missing device entry, a zero, negative or NaN noise density, a missing `vdsat`
vector, a zero, negative, NaN or garbled `vdsat`, a missing second part, a NaN noise density in the
second part, a negative gm at ID/W 1.01 pA/um and a zero gm, each of which must fail. A small positive
noise density, a `vdsat` of 1 uV and a negative gm at 0.99 pA/um must pass, and a small noise density
in the second part must land in the row of its own bias. `oroma/tests/table.test` checks the reader, its interpolation
and its errors.

## Mismatch fit

`oroma fit-avt` runs the kit's `tt_mm` section at 27 C with a fixed seed for each device. Each W x L
point has 100 pairs of separate instances (never m=), and each instance has its own drain source, so a
DC sweep of the shared gate gives every device's curve. VT is the gate voltage at
ID = 100 nA W/L with VDS = 0.1 V, and the current factor is compared through ID at VT + 0.5 V. The
pair difference is the second device of a pair minus the first.

The kit varies only the threshold of these devices. For nfet_01v8 it multiplies the draw by factors that
grow at short L and narrow W, so one AVT over all sizes does not fit. In the first run of `fit-avt`, a
plain Pelgrom fit over points from 0.42/0.15 to 10/2 um had a residual of 56 % and missed a direct run
at 1.5/0.3 by 23 %. The fit
therefore has a length term,

    sigma(delta VT) = AVT (1 + Lc / L) / sqrt(W L)

over eight points with W from 2 to 40 um and L from 0.15 to 2 um, which is the range of the block's
analog devices. It is not meant for narrower devices.

| Device | AVT, pair (mV um) | AVT, single device (mV um) | Lc (um) | AVT at L = 0.15 um, pair (mV um) | Residual | Abeta, pair (% um) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 4.519 | 3.196 | 0.0795 | 6.91 | 6.6 % | 0.120 |
| pfet_01v8 | 8.304 | 5.872 | -0.0104 | 7.73 | 6.4 % | 0.153 |

These figures are from `tclsh oroma/oroma.tcl fit-avt` as committed in `tests/cases/mismatch/avt.tsv`.
The solver uses the pair-difference form for the difference between two matched devices, such as MA
against M0. Use the single-device figure only for one device against a fixed reference.

Abeta is not an independent spread. Its pair difference correlates with delta VT at 0.996 or more in
magnitude at every point, so it follows from the threshold shift, although which term of the models
carries it was not traced. Don't add it in quadrature to the threshold term.

`oroma/tests/mismatch.test` holds the fit to direct runs of 200 pairs at sizes that are not fit points.
In the run of this table, nfet_01v8 read 5.37 mV at 4/0.3 against 5.22 mV from the fit (+3.0 %) and
pfet_01v8 read 7.18 mV against 7.32 mV (-1.9 %). At 1.5/0.3, below the fitted width, they read
+19.4 % and +11.2 % against a bar of 20 %. A 10 mV offset put on the gate of one device of a pair reads
as 10 mV within 0.2 mV at every fit size, and `regenerate-fit` requires the committed table to be made
again byte for byte.
