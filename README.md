# OROMA

OROMA sizes an adaptive band-switched low-noise amplifier on the SKY130 1.8 V devices. The block,
`lna_top`, is a single-ended cascode with inductive source degeneration that serves a 1.9 GHz DECT band
and a 2.4 GHz Bluetooth band. A fixed MiM capacitor CF across the gate and source of the input device sets
the Bluetooth match, and in DECT mode a triode switch adds a second MiM capacitor CX, which moves the match
down to 1.9 GHz. Lg, Ls, the input DC block and the load live off the block, in the testbenches.

The sizes stand once, in `design/lna_params.tcl` (schematics and layout scripts) and
`design/lna_params.spice` (testbenches), which `oroma emit` writes from the results of `oroma solve` and
`oroma trim`. The xschem schematics, the Magic layout scripts and the ngspice benches all read them.
`doc/first_sizing.md` gives the sized block, its sign-off figures and the hand sizes that came before.
`doc/servo_study.md` compares the two cores of the gm servo; no attempt meets every limit, and the core it takes forward is not drawn yet. It also sizes the servo op-amp `servo_opamp`, which is drawn and signed off as a cell of its own (`doc/servo_opamp.md`).

## Set-up and use

You need a machine with the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`), xschem 3.4, Magic 8.3,
netgen, KLayout, ngspice 45, Tcl 8.6, python3 with the `klayout` module (for the layout check) and the
`signoff` command. Two commands do all the work from a fresh
clone:

| Command | What it does |
|---|---|
| `make design` | netlists the schematics into `build/xschem`, draws the layouts into `build/gds`, and runs `signoff run signoff/lna.toml` |
| `make test` | builds the same views and runs the project's tests (`tclsh tests/run.tcl`), ending with an `N passed, N failed` line |

`.ci/run` installs the Debian packages it uses, runs both, prints `signoff/pending` and ends with its own
`N passed, N failed` line.

## Device tables

The solver reads the SKY130 devices from tables, never from typed coefficients. `make tables` remakes every
committed table with the two OROMA commands below, in parallel under `make -j`. Each run has its own folder
in `build/oroma/`, and every ngspice run uses one thread.

| Command | What it writes |
|---|---|
| `tclsh oroma/oroma.tcl characterise DEVICE PROCESS TEMP` | `tests/cases/gmid/DEVICE_PROCESS_TEMP.tsv`: ID/W, gm/ID, fT, Cgg/W, gds/ID, the drain noise over 4 k T gm at 2 GHz and the model's vdsat of nfet_01v8 or pfet_01v8 over VGS, VDS from 0.1 to 1.8 V and L from 0.15 to 1 um, so that the cascode's drain voltage in Bluetooth mode at 1.8 V lies inside the tables |
| `tclsh oroma/oroma.tcl characterise --list` | the table names that the corners of `signoff/lna.limits.toml` call for |
| `tclsh oroma/oroma.tcl fit-avt` | `tests/cases/mismatch/avt.tsv`: the Pelgrom fit of both devices from fixed-seed mismatch runs |

The tables are made at tt, ss and ff at the temperature of each corner, and at tt also at -40 C and
85 C for the crossing runs. Cgg is taken from the AC gate current with the drain and source at AC ground,
because the operating-point cgg of the models leaves out overlap and fringe. `doc/device_tables.md` gives
the method, a few figures and the fitted AVT. `make test` remakes `nfet_01v8_tt_27` and the fit and
requires both to equal the committed files byte for byte.

## Sizing

`make solve` sizes the LNA core and band switch for both modes from `signoff/lna.limits.toml`, the
device tables and the solve inputs in `oroma/inputs/lna.tcl`. It runs
`tclsh oroma/oroma.tcl solve`, which needs the schematic netlists of `make netlists`.

The solver follows the multistandard adaptive LNA thesis (sections 7.2 and 7.5 and Appendix B). For
each M0 width and finger width it takes the largest gm_dect that both supply rows allow at every corner
with gm 5 % above its target, then scores every n and switch width by the DECT noise figure at ss, 85 C
with gm held. Each candidate is a small-signal network of the block and its bench parts, with M0, M1, MA
and MAC from the tables at their own drain voltage and corner, and the switch, the MiM capacitors, the
poly resistors and M1's body effect from small ngspice runs of the kit. The best five candidates are
then biased (VCAS and RD for 50 mV of headroom at ss with RFOUT swinging at the P1dB bar), centred at
tt and held to the headroom by a one-tone transient of their own sizes on the schematic, and the best
of them is taken. The n study then confirms n. A sizing that needs CF below zero or below the wiring
allowance, breaks a supply or gain row, or leaves less headroom is rejected. The predicted noise figure
is reported against its row, not used to reject.

| Output | Contents |
|---|---|
| `build/oroma/solve/lna.tcl` | the result as a Tcl dict: sizes, predictions, budgets, the study and the checks |
| `doc/n_study.md` and `doc/n_study.svg` | the n study, the noise budget, the ngspice checks, headroom and supply |

The solver also checks its model against ngspice on the schematic: the noise terms of the committed
design at tt and ss, its noise figure at three n with ideal parts, its headroom against a one-tone
transient, and the noise figure and gm of the solver's own sizing at ss. `make test` runs the first two
at tt in `oroma/tests/solve.test`. `make solve` takes about 100 s on one core.

## Trim and parameter files

`make trim` centres the match on the extracted block and sets the stand-in gate bias. It runs
`tclsh oroma/oroma.tcl trim`, which starts from the solve result in `build/oroma/solve/lna.tcl`. It first
steps VG of each mode until `gm_dect` and `gm_bt` read within 0.5 % of their targets at tt, then moves CF
and CX until the S11 minimum of each mode lies within 0.3 % of its centre, by the two-by-two slopes of the
solver's model. Every step writes the parameter files, builds the netlists and layout, checks LVS, and
reads the benches `s11min_dect`, `s11min_bt`, `gm_dect` and `gm_bt` of `signoff/trim.toml` through
`signoff sim` at tt. A trim that does not converge within its step limit (`--limit`, 6 by default), or
that needs a CF below zero or a capacitor the layout can't draw, fails with the figures it reached and
puts the parameter files back as they were. It writes `design/lna_trim.tcl`, with the capacitance that
the extraction adds beyond the model, fitted to the last minima, for the next solve's `extra_gs` and
`extra_cxb`, and the CRC-32 of the solve's sizes that it started from. A trim takes a few minutes.

When the fitted capacitance differs from the solve inputs, copy it into `oroma/inputs/lna.tcl` and run
`make solve` and `make trim` again, until the trim needs no step and the fit matches the inputs. The
rounds that led to the committed design are in `doc/first_sizing.md`.

`make params` writes `design/lna_params.tcl` and `design/lna_params.spice` from the solve result and
`design/lna_trim.tcl` with `tclsh oroma/oroma.tcl emit`. It fails on a trim result made from other sizes
or one whose minima lie more than 0.3 % from the solve's centres. The committed files are exactly what it
writes: `oroma/tests/emit.test` runs the solver on the committed inputs, emits with the committed trim
result and requires both files to match byte for byte.

## Solver check

`make check-solver` puts the sizing of `build/oroma/solve/lna.tcl` on the schematic at tt and compares
the solver's untrimmed predictions with ngspice. It runs `tclsh oroma/oroma.tcl check-solver`, and you can
give it another result with `--result FILE` and another run folder with `--work DIR`. The schematic has
none of the capacitance that the extracted layout adds, so the check predicts the result's design again
with `extra_gs` and `extra_cxb` at zero and compares that with ngspice, while the predictions in the
result keep the extras for the layout. In each mode the schematic gets the sizes and bench parts of the
result's design and the VG that the solver predicts for the gm target. An .ac sweep from 0.8 to 1.25 times
the mode centre, driven at PIN without the 50 ohm source, gives Re(Zin) at the centre and the frequency
nearest the centre where Im(Zin) rises through zero, the series resonance that the solver finds. The gm
is the bench gm of `benches/gm_dect.sp` and `benches/gm_bt.sp` at 100 MHz.

The command prints every prediction that lies more than 15 % from ngspice, the largest difference
first, then a table of all six figures, and writes both to `build/oroma/check_solver/misses.tcl`. A miss
does not fail the command. It exits 0 whenever it ran, and fails only when a run fails, a figure is
missing or the result file is missing or garbled. It takes a few seconds. `make test` runs it on the
committed design in `oroma/tests/check_solver.test`.

## Servo study

`make servo` sizes both cores of the gm servo for the design in `build/oroma/solve/lna.tcl` (made by
`tclsh oroma/oroma.tcl solve --doc ""` when it is missing) and writes `doc/servo_study.md` and
`build/oroma/servo/servo.tcl`. It runs `tclsh oroma/oroma.tcl servo`, which takes `--result`, `--out`,
`--work` and `--doc`, and takes about 4 minutes on one core. For each attempt it prints the Monte Carlo
figures of both modes, the ideal corner spread and whether the supply rows hold.

Each core is sized from the gm/ID tables and the AVT fit. RREF_DECT and RREF_BT are set at tt so that
the bench gm of M0 meets its target in each mode, with the MODE switch counted, and each switch is
sized below 1 % of its reference at ss. The model takes each device at its own drain voltage and
branch B's threshold at its own source-body voltage, from an ngspice sweep at branch B's current
density. The mismatch budget steps each device's threshold by 1 mV, each load resistor by 1 % and the
op-amp input by 1 mV, and multiplies each sensitivity by its sigma: the AVT fit with its length term
for the devices, 200 res_high_po instances for each RD unit, and 1.5 mV for the op-amp until it is
sized. The core decks then run each core with an ideal op-amp at tt, ss and ff at -40, 27 and 85 C,
at both ends of the supply at tt, and as 40 mismatch samples in each mode at tt with fixed seeds.

The study runs three attempts: the replica core with the largest replica that the supply rows allow,
the direct core at K = 4 and K = 8, and the attempt with the least Bluetooth figure with its largest
budget term cut. It picks the attempt with the least Bluetooth figure among those that meet both
Monte Carlo rows, every supply row, the gm rows at the corners with the op-amp ideal and the noise
rows in the model. When none does, it takes forward the attempt with the least Bluetooth figure among
those that meet both Monte Carlo rows and every supply row, and says which limit each misses. It gives
the op-amp's input pair, sensed-node range, offset and current for the attempt picked or taken forward.

For the attempt picked or taken forward, `make servo` then sizes the servo op-amp
(`oroma/lib/opamp.tcl`). It runs the loop's other part in ngspice at each corner in both modes (VG
driven by an AC source, the sensed difference read), sets the gain-bandwidth so that the loop crosses
where that part keeps its phase, and sizes two topologies from the gm/ID tables and the AVT fit: an
nfet pair on a pfet mirror, and a common-gate pfet input whose sources take the sensed nodes. Each is
run as a follower swept across its input and open loop at its load at tt, ss and ff at -40, 27 and
85 C, at ss, 85 C and 1.8 V for its current, and as 40 followers with mismatch; the whole loop's phase
margin is the product of its open-loop response and the other part. A sizing is rejected, with the
reason, when its input range misses the sensed nodes at any run, it draws more than the supply rows
count, its offset puts a Monte Carlo row past 5 %, or the loop keeps less than 60 degrees. The first
topology that passes is written to `design/servo_params.tcl` and `design/servo_params.spice`, which the
schematic, layout and benches of `servo_opamp` read; `--params STEM` moves them, and `--params ""`
writes none.

`make check-servo` reads `build/oroma/servo/servo.tcl` and fails when an attempt's predicted sigma
of either gm row lies more than a factor of 1.5 from its 40 samples, either way. It runs
`tclsh oroma/oroma.tcl check-servo ?--study FILE?`. `.ci/run` runs both targets.

## Testbenches

Every bench is a plain ngspice deck in `benches/` that signoff runs on the extracted `lna_top` at the
corners of the specification. The off-block parts (the 50 ohm source, the DC block Cin, Lg and Ls with
their series losses, the 100 fF load and the supply) are ideal elements in `benches/lna_network.spice`,
which every bench includes. Until the gm servo exists, the benches drive the temporary VG pin from an
ideal source at `vg_dect` or `vg_bt` and tie the temporary REPL pin to VDD, so the gm is held only at tt.

| Bench | Analysis | Figures |
|---|---|---|
| sparam_dect, sparam_bt | .sp across the band and from 0.1 to 10 GHz | s11_max_db, k_min |
| gain_dect, gain_bt | .ac into the 100 fF load | av_min_db |
| noise_dect, noise_bt | .noise, NF by `benches/nf.tcl` with the source at 290 K | nf_max_db |
| ip3_dect, ip3_bt | two-tone .tran, DFT by `benches/linearity.tcl` | iip3_dbm |
| p1db_dect, p1db_bt | stepped one-tone .tran | p1db_dbm |
| gm_dect, gm_bt | .ac at 100 MHz with RFOUT shorted through 1 nF | gm_error_pct |
| supply_dect, supply_bt | .op at 1.8 V | idd_ma |
| offset | .op of `servo_opamp` as a follower at 0.8 VDD | vos_mv (and the stretch row opamp_offset over 40 samples) |
| opamp_ac | .ac of `servo_opamp` open loop at its loop load, its DC point held by an ideal buffer from a 1 Gohm, 1 F low-pass | gain_db, ugf_khz, pm_deg, idd_ua |
| layout_check, layout_check_opamp | `python3 oroma/layout_check.py`, the project's layout check, once | faults |

The layout check reads a GDS and finds by connectivity, from the port labels only, that a closed tap
ring surrounds every gate on RFIN in `lna_top` (M0), and in `servo_opamp` every device with a source on
INP or INN, and that the op-amp's input row reads dummy, M1, M2, M2, M1, dummy. It holds the gate (or
source) width it finds on each net to the extracted netlist within 1 %, prints a line for each finding
and `faults = N`, and exits non-zero when it can't decide (a missing file, cell or label, or a netlist
line it can't read). Its own rows `layout_faults` and `opamp_layout_faults` must read 0, and the faults
`guard_ring_deleted` and `opamp_dummy_deleted` remove the ring around M0 and a dummy of the op-amp's
input row. Run it by hand with `python3 oroma/layout_check.py --help`.

`make benches/gate_resistance.spice` computes the distributed gate resistance of the M0 fingers from
`design/lna_params.tcl` and the kit's poly resistivity, for the noise budget. No bench adds it, because
the rc extraction already holds the gate poly of every finger.

You can run one bench while you design, for example
`signoff sim signoff/lna.toml noise_dect --corner ss` (add `--schematic` to simulate the schematic).

## Sign-off

`signoff` is a tool the project needs, and it is not part of this repository. `signoff run
signoff/lna.toml` runs DRC, LVS and extraction of every cell, with wiring resistance and capacitance
(`parasitics = "rc"`), and every testbench on the extracted netlist at the corners of the locked
specification (`signoff/lna.limits.toml`, copied unchanged from the lock). The rc netlist of `lna_top`
holds about 18,000 resistors, so every bench but the noise benches sets the KLU solver (`.options klu`),
and the transient benches are kept short (`doc/linearity_benches.md`). The noise benches keep the
default solver, because ngspice 45 refuses .noise under KLU. Only its last line
`SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending` with its reason, so the design is not finished.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | the parameter files that `oroma emit` writes, and the trim result |
| xschem/ | schematics, symbols and the xschemrc |
| layout/ | Magic Tcl scripts that draw each cell |
| benches/ | ngspice testbenches |
| signoff/ | lna.toml, the locked limits and the pending list |
| oroma/ | the Tcl tool, its solve inputs and its tcltest suite |
| tests/ | project tests, their cases and fixtures |
| doc/ | the sizing notes, the n study and the design review table |

Everything that is built goes into `build/`, which is never committed.
