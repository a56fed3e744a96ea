# Linearity benches

The linearity of `lna_top` is measured by four transient benches on the extracted netlist. The
two-tone benches `ip3_dect` and `ip3_bt` give the input IP3, and the one-tone sweeps `p1db_dect` and
`p1db_bt` give the input 1 dB compression point. Each deck writes its source and RFOUT records to a
data file, and `benches/linearity.tcl` reads the tones and products from the bins of whole-period
records. Every bench drives the block through `benches/lna_network.spice`. The M0 gate resistance is
described at the end of this page.

With `parasitics = "rc"` on `lna_top` the extracted netlist of commit 2204e53 carries 1642 wiring
resistors, and a nanosecond of transient at the 5 ps step takes about 0.7 s on it. The benches are
therefore kept as short as their accuracy allows.

## Bench settings

| bench | tones | input power (dBm) | record | settling | step cap |
| --- | --- | --- | --- | --- | --- |
| `ip3_dect` | fc ± 25 MHz | -35 a tone | 40 ns on a 10 ps grid | 10 ns | 5 ps |
| `ip3_bt` | fc ± 10 MHz | -35 a tone | 100 ns on a 20 ps grid | 10 ns | 10 ps |
| `p1db_dect` | fc | -40, -30, -24, then 2 dB steps from -22 up to 0 | 4 periods on a grid of 64 points a period | 5 ns | 10 ps |
| `p1db_bt` | fc | as `p1db_dect` | 4 periods on a grid of 64 points a period | 5 ns | 10 ps |

In `ip3_dect` the record is one period of the 25 MHz grid, so both tones (bins 75 and 77) and both
IM3 products (bins 73 and 79) fall on bins, and the free even bins around them set the floor that
`linearity.tcl` checks. `ip3_bt` keeps its tones 20 MHz apart with a 100 ns record, because in
Bluetooth mode the 50 MHz spacing reads 0.45 dB lower than the 10 MHz spacing (see below).

The compression sweeps start from the operating point at every step. Each sweep estimates the gain
on the tone in the ngspice control block and stops after the first step that has lost 1.1 dB, so it
simulates only the steps that the crossing needs. The 0.1 dB over 1 dB keeps the estimate from
stopping before the step at which `linearity.tcl` finds the crossing. The 2 dB steps from -22 dBm
resolve the -20 dBm stretch row, because `linearity.tcl` interpolates the crossing between steps, and
the two lowest steps (-40 and -30 dBm) give the small-signal
gain, which `linearity.tcl` requires to agree within 0.1 dB.

## Short and long benches compared

The table compares the short benches with the benches of commit 2204e53 (the long ones), at tt on
the rc netlist. Every figure was read with `signoff sim signoff/lna.toml BENCH --corner tt --samples 0`
on commit 2204e53 with `parasitics = "rc"` added to the `lna_top` cell of `signoff/lna.toml`, the
short decks of this page taking the place of the bench under test. The input network had no gate
resistor in these runs. A run time is the wall time of that command, extraction included, on the
eight-core machine while other simulations ran.

| bench | long (dBm) | long run time | short (dBm) | short run time | short minus long | kept |
| --- | --- | --- | --- | --- | --- | --- |
| `ip3_dect` | -2.277 | 3 min 3 s | -2.403 | 44 s | -0.13 dB | short |
| `ip3_bt` | 0.382 | 3 min 21 s | -0.065 | 69 s | -0.45 dB | long |
| `p1db_dect` | -12.427 | 14 min 22 s | -12.435 | 92 s | -0.01 dB | short |
| `p1db_bt` | -9.237 | 20 min 12 s | -9.249 | 158 s | -0.01 dB | short |

The long `p1db_bt` ran while the machine was loaded beyond its eight cores, which stretched its time.
A short bench is kept only where it agrees with the long one within 0.3 dB. The long `ip3_bt`
takes about 3.5 minutes for each corner run on this netlist, and you must budget for it in CI.

### Settling and step

The settling was checked on one long record of the short tones, which was cut into successive
40 ns windows. The deck was the `run.sp` that `signoff sim` wrote for the long `ip3_dect` (run as
above), with `spacing` set to 50meg and the tran line changed to `tran 10p 160n 0 5p`, and it was run
by `ngspice -b`.

| window start (ns) | 2 | 5 | 10 | 15 | 20 | 40 | 80 | 120 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| IIP3, DECT (dBm) | -2.370 | -2.380 | -2.403 | -2.423 | -2.422 | -2.409 | -2.410 | -2.411 |

After 10 ns every window reads within 0.02 dB of the last, so 10 ns of settling is enough. The same
record with the step capped at 10 ps read -2.412 dBm from 20 ns, and with 2.5 ps -2.475 dBm, so the
5 ps cap is within 0.06 dB of a finer step.

The compression gain settles faster. In the `run.sp` of the long `p1db_dect`, changed to steps of
-30, -12 and -6 dBm with `tran 10p 60n 0 5p`, the gain at -12 dBm read 13.175 dB in the 10 ns window
from 5 ns and 13.177 dB in that from 50 ns.

### Tone spacing in Bluetooth mode

In Bluetooth mode the IIP3 depends on the tone spacing. The table gives the IIP3 at tt for several
spacings, read from windows of long records as in the settling check, each window being one period
of its tone grid.

| tones | window | window starts (ns) | IIP3, Bluetooth (dBm) | IIP3, DECT (dBm) |
| --- | --- | --- | --- | --- |
| fc ± 5 MHz | 200 ns | 20, 120, 220 | 0.384, 0.353, 0.327 | -2.277 (from 20 ns only) |
| fc ± 10 MHz | 100 ns | 10, 20 | 0.209, 0.096 | not run |
| fc ± 12.5 MHz | 80 ns | 10, 20 | 0.106, 0.063 | -2.359, -2.361 |
| fc ± 25 MHz | 40 ns | 10, 20, 40, 80 | -0.066, -0.032, -0.012, -0.020 | -2.403, -2.422, -2.409, -2.410 |

The difference follows from the beat at the tone spacing. In the 200 ns Bluetooth record the beat
at RFOUT is 20 dB under the tones (27 dB in DECT), and the fifth- and seventh-order products stand
only about 18 dB under the IM3 products (about 43 dB in DECT). This points to the beat mixing
with the tones, so that the IM3 products change with the circuit's impedance at the spacing. The wider
spacing reads a lower IIP3, which is the pessimistic side of the -10 dBm limit, but it does not
match the 10 MHz figure within 0.3 dB.

## Run time on the 48-finger layout

With M0 redrawn as 48 fingers of 2.25 um, the rc netlist of `lna_top` grows from 1642 to 18381
resistors, about 15,700 of them on VSS, and the linearity benches slow down by far more than the
short decks saved. The runs below were made on the work tree at 02:56 on 24 December 2026, with the
48-finger M0 in `design/lna_params.*` and `layout/lna_core.tcl`, `parasitics = "rc"` on all three
cells, the gate resistor and the decks of this page. The machine was loaded beyond its eight cores
for much of the time.

| bench | solver | run | figure (dBm) | run time |
| --- | --- | --- | --- | --- |
| `ip3_dect` | SPARSE 1.3 (the default) | `signoff sim signoff/lna.toml ip3_dect --corner tt --samples 0` | -1.544 | 22 min 44 s |
| `ip3_dect` | KLU | `ngspice -b` on that run's `run.sp`, with `option klu` at the head of the control block | -1.544 | 4 min 37 s |
| `p1db_dect` | SPARSE 1.3 | `signoff sim signoff/lna.toml p1db_dect --corner tt --samples 0` | none, stopped by the 30 minute limit after 8 of 16 steps | 30 min |
| `p1db_dect` | KLU | `ngspice -b` on that run's `run.sp`, with `option klu` | -11.193 | 13 min 22 s |

KLU reads exactly the figures of SPARSE 1.3. Each transient deck sets `.options klu` itself,
because ngspice 45 stops a .noise analysis under KLU ("Noise simulation is not (yet) supported with
'option KLU'"), so the solver can't be set for every bench in `signoff/lna.toml`. On the 1642-resistor netlist of commit 2204e53 the short
`ip3_dect` read -2.4026 dBm with either solver, and through `signoff sim` with `options = "klu"`
under `[spice]` it took 36 s.

## Benches on the 48-finger layout

The final settings of the table above were chosen on the 48-finger layout with CF of 7.2 um and VG of
0.8468 V and 0.7786 V, at tt with `parasitics = "rc"` and the KLU solver. Every figure below was
read with `signoff sim signoff/lna.toml BENCH --corner tt --samples 0` on the work tree at about
04:00 on 24 December 2026, in scratch copies that differed only in the deck under test. The run
times are wall times with up to seven other simulations on the eight-core machine.

| bench | reference deck | reference (dBm) | time | deck kept | kept (dBm) | time | kept minus reference |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `ip3_dect` | fc ± 25 MHz, 5 ps cap | -2.512 | 3 min 44 s | the same | -2.512 | 3 min 44 s | 0 |
| `ip3_bt` | fc ± 5 MHz, 200 ns, 5 ps cap (the long bench) | -1.893 | 15 min 21 s | fc ± 10 MHz, 100 ns, 10 ps cap | -2.177 | 4 min 40 s | -0.28 dB |
| `p1db_dect` | 1 dB steps from -21 dBm, 5 ps cap | -12.987 | 9 min 50 s | 2 dB steps from -22 dBm, 10 ps cap | -13.125 | 4 min 1 s | -0.14 dB |

`ip3_bt` at fc ± 10 MHz with a 5 ps cap read -2.053 dBm in 8 min 28 s, 0.16 dB under the long
bench. The 10 ps cap is kept, at 0.28 dB under the long bench, because the CI must finish within
60 minutes on two cores and the three corner runs of this bench were its longest item. With a 10 ps
cap `ip3_dect` read -2.500 dBm in 3 min 34 s, which saved no time, so it keeps the 5 ps cap.

Every bench other than the noise benches sets `.options klu`. On the rc netlist a `gm_dect` run at tt
took 10 s with KLU and 21 s without, and a `sparam_dect` run 15 s and 33 s, extraction included, with
the same figures to every printed digit.

## M0 gate resistance

The kit models set rgatemod = 0, and with `parasitics = "c"` the extraction has no resistance under
a gate. With `parasitics = "rc"` Magic's extraction does hold the gate poly of every M0 finger: it
ties each gate terminal to the middle of the finger and joins it to the straps at both ends through
the poly, about 500 ohm a side, so each finger counts as about W / (4 L) squares where the
distributed line is W / (12 L). The extracted gate path of `lna_core` is 7.4 ohm from the RFIN pin
with equal current in every finger, of which the straps, contacts and metal 2 bus make about 2 ohm.
The benches therefore add no gate resistor. A resistor of the distributed value in series with RFIN
would count the poly a second time.

`benches/gate_resistance.tcl` writes the distributed value to `benches/gate_resistance.spice`, from
`m0_wf`, `m0_l` and `m0_nf` in `design/lna_params.tcl` and the poly resistivity of the default
extract style in the kit's Magic tech file, for the solver's noise budget. Each finger is fed from
both ends, so it counts as W / (12 L) squares, and the fingers are in parallel.

    Rg = Rsh m0_wf / (12 m0_l) / m0_nf

With the typical 48.2 ohm/sq, 48 fingers of 2.25 um at L = 0.15 um give 1.255 ohm, and the former
24 fingers of 4.5 um gave 5.02 ohm. You must rerun `make benches/gate_resistance.spice` whenever the
M0 sizes change, and `tests/gate_resistance.test` fails while the committed file is stale. Its case
`network`, written when the plan was to place the resistor in the input network, fails and is
listed in `tests/misses`.

The kit's rescap files give the poly sheet resistance `rp1` as 53.52 ohm/sq at the ss corner and
44 ohm/sq at the ff corner, +11 % and -9 % on the typical figure.
