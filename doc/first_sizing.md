# Sizing

The sizes in `design/lna_params.tcl` and `design/lna_params.spice` are written by `oroma emit` from the
result of `oroma solve` and the trim result `design/lna_trim.tcl` (README, sections Sizing and Trim and
parameter files). The solver's study, noise budget and checks are in `doc/n_study.md`. This page gives
the sized block and its sign-off figures, and keeps the hand sizing that came before as history.

## Sized block

| Part | Size |
|---|---|
| M0 | 3 units of 16 fingers of 2.25 um, 108 um at L = 0.15 um |
| MA | one unit, 36 um |
| M1 and MAC | 24 and 8 fingers of 4.5 um |
| RD | res_high_po 2.85 by 0.8 um |
| VCAS | 0.80 VDD from the divider |
| MSW | 32 fingers of 3 um, 96 um |
| CF and CX | MiM squares of 6.26 and 12.04 um |
| gm_dect and gm_bt | 19.16 and 12.01 mS |
| Ls, Lg and Cin | 1.353 nH, 12.18 nH (n = 9) and 11 pF |
| VG stand-in | 0.8346 V (DECT) and 0.7706 V (Bluetooth) |

The solver took n = 9 and this M0 because the extracted layout adds about 69 fF across the gate and
50 fF at the CX bottom plate beyond its model (`extra_gs` and `extra_cxb` of the solve inputs, fitted
again in `design/lna_trim.tcl`), which leaves no CF for a larger n or a wider M0. It predicts
nf_dect = 4.08 dB at ss, 85 C and 1.62 V with gm held, without the wiring resistance of the layout
(`doc/n_study.md`).

`oroma trim` set VG for gm within 0.07 % at tt on the extracted block. The solver's own CF and CX put
the extracted S11 minima at 1899.2 MHz and 2399.7 MHz, inside the trim's 0.3 %, so the trim moved
neither. The History section below gives the rounds of solve, trim and layout that led here.

## Figures of the extracted block

These figures come from `signoff run signoff/lna.toml` on 2026-12-24 (rc extraction, VG fixed at the
trimmed values). It ran first through `make design` on the work tree that became commit d6cc740, and
then in the CI run of a fresh clone of commit 9a96528, on the same design files, which gave every
figure again to within 0.001.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| s11_dect (dB) | -20.92 | -15.40 | -12.17 | at most -10 |
| s11_bt (dB) | -27.00 | -18.08 | -15.37 | at most -10 |
| gain_dect (dB) | 19.12 | 18.01 | 19.46 | at least 15 |
| gain_bt (dB) | 17.41 | 16.44 | 18.17 | at least 10 |
| nf_dect (dB) | 3.39 | 4.77 | 2.33 | at most 4 |
| nf_bt (dB) | 3.50 | 4.64 | 2.49 | at most 5 |
| iip3_dect (dBm) | -2.21 | -2.60 | -3.27 | at least -10 |
| iip3_bt (dBm) | -1.88 | -2.23 | -5.38 | at least -10 |
| idd_dect at 1.8 V (mA) | 2.56 | 2.24 | 2.95 | at most 5 |
| idd_bt at 1.8 V (mA) | 1.27 | 1.16 | 1.36 | at most 2 |
| gm_dect (%) | -0.05 | -21.65 | +34.08 | within 5 |
| gm_bt (%) | -0.07 | -21.10 | +34.33 | within 5 |
| p1db_dect (dBm, stretch) | -12.25 | -12.57 | -12.63 | at least -20 |
| p1db_bt (dBm, stretch) | -9.21 | -9.40 | -10.42 | at least -20 |
| k_dect (stretch) | 9.07 | 12.64 | 6.60 | above 1 |
| k_bt (stretch) | 11.71 | 15.09 | 9.69 | above 1 |

The 40-sample mismatch rows read gm_dect -2.29 to +2.51 % and gm_bt -3.44 to +4.41 % at tt. The ss
and ff columns show a block whose gm is not held, because the servo is not built, and nf_dect misses
at ss. With VG set at ss to hold the DECT gm (0.8935 V, gm_error_pct -0.02 %, the runs are in the
History section), nf_dect still reads 4.34 dB, so the servo alone will not meet the row. The fault
input_w_half_s11 reads s11_dect -8.47 dB at ff and is caught, and switch_drain_open is caught.
input_w_half_gain is not: gain_dect reads 16.66, 16.05 and 16.41 dB at tt, ss and ff.

## History

The first sizes were worked out from the thesis equations with a few single-device ngspice runs
and typed into both parameter files, then changed from stepped runs on the extracted block. They are
kept here with their reasons and the figures of that design, followed by the rounds of the sizing
loop that replaced them and the figures of its first round.

### Matching equations

With Lg = n Ls, the input impedance of the inductively degenerated stage is

    Re(Zin) = gm Ls / Ct = Rs = 50 ohm
    w0^2 (Lg + Ls) Ct = 1

where Ct is the whole capacitance from gate to source (M0's Cgg, CF, and CX in DECT mode). Solving the
two for Ct gives Ct = sqrt(gm / (Rs (n + 1))) / w0, and then Ls = Rs Ct / gm.

| Quantity | DECT (1.9 GHz) | Bluetooth (2.4 GHz) |
|---|---|---|
| gm target | 20 mS | 12.54 mS (0.627 of DECT) |
| Ct | 530 fF | 332 fF |
| Ls | 1.32 nH | 1.32 nH |
| Lg (n = 9) | 11.9 nH | 11.9 nH |
| Re(Zin) | 50 ohm | 50 ohm |

Because L = Lg + Ls is shared by both modes, Ct must scale by (1.9/2.4)^2 = 0.627, and with Ls shared
the gm must scale by the same ratio to keep Re(Zin) at 50 ohm (thesis section 7.5).

### Input device

M0 is 3 units (N = 3) of 16 fingers of 2.25 um at L = 0.15 um, 108 um in all, and the replica MA is one
unit. The first sizing used 8 fingers of 4.5 um a unit, and a single-device run of that M0 with
VDS = 0.5 V gave these points:

| VGS | ID | gm |
|---|---|---|
| 0.75 V | 0.74 mA | 11.4 mS |
| 0.80 V | 1.49 mA | 19.1 mS |
| 0.85 V | 2.62 mA | 27.0 mS |

so the DECT target needs VGS of about 0.81 V and the Bluetooth target about 0.765 V. The Cgg of M0,
taken from the AC gate current at 1 GHz, is 120 fF at VGS = 0.64 V and about 135 fF at the DECT bias.
The cascode M1 has the same size as M0 and MAC the same as MA, in 24 and 8 fingers of 4.5 um.

The fingers of M0 and MA were narrowed to 2.25 um so that the gate poly of M0 adds about 1.26 ohm
(48.2 ohm/sq x 2.25 / (12 x 0.15) per finger, 48 fingers, from `tclsh benches/gate_resistance.tcl`),
where 24 fingers of 4.5 um gave 5.0 ohm. At the same VG the narrower fingers gave about 10 % less gm
on the schematic.

### Band switch

The MiM capacitor cap_mim_m3_1 gave 206 fF for 10 x 10 um and 812 fF for 20 x 20 um, about 2.0 fF/um^2
plus 0.15 fF/um of edge. A first switch MSW of 24 um (L = 0.15 um) has an on-resistance of 38 ohm
at VGS = 1.8 V and an off capacitance of 17 fF at 2.4 GHz.

| Part | Sum | Size |
|---|---|---|
| CF | 332 fF - 135 fF (M0) - about 20 fF (CX off path) - about 10 fF (wiring) = 167 fF | 9 x 9 um |
| CX | 530 fF - 332 fF + about 20 fF (the off path it replaces) = 218 fF | 10.3 x 10.3 um |

w CX Ron is about 0.1 at 1.9 GHz. RP (20 kohm) holds the CX bottom plate at VSS when the switch is off.
The CF and CX of this table were the starting point only; the sizes in use come from the trim below.

### Load and bias

RD is res_high_po 2.85 x 1.0 um, about 257 ohm. With Gm = 1 / (w0 Ls) when matched (63 mS in DECT,
50 mS in Bluetooth) and about 180 fF at RFOUT, the voltage gain from the input port is about 24 dB in
DECT mode and 21 dB in Bluetooth mode, against limits of 15 and 10 dB. The gate bias resistor RB is
20 kohm. The VCAS divider (10.4 and 34.7 kohm) sets VCAS = 0.77 VDD, 1.39 V at 1.8 V, and draws 40 uA.

### Bench parts

| Part | Value | Series resistance, DECT | Series resistance, Bluetooth |
|---|---|---|---|
| Lg, Q = 10 | 11.9 nH | 14.2 ohm | 17.9 ohm |
| Ls, Q = 10 | 1.32 nH | 1.58 ohm | 1.99 ohm |
| Cin, Q = 20 | 10 pF | 0.42 ohm | 0.33 ohm |

Cin is about 19 times the DECT total of 530 fF.

### Changes made in simulation

These changes were chosen from stepped ngspice runs through `signoff sim` on the extracted `lna_top`
(capacitance only), with the sizes of the table typed into both parameter files.

| Change | Reason | Run that showed it |
|---|---|---|
| VCAS from 0.667 VDD to 0.75 VDD | At ss, 85 C and 1.62 V, M0 left saturation before gm reached 20 mS: raising VG from 0.87 to 0.90 V lowered gm from 17.5 to 17.1 mS with VCAS at 1.08 V. With VCAS at 1.215 V the target is reached at VG = 0.864 V. | `gm_dect` at ss with VG stepped |
| MSW from 24 um to 72 um (24 fingers of 3 um) | A noise breakdown of `noise_dect` at ss with gm held at 20 mS gave the switch about 18 % of the output noise. On the schematic, NF at tt fell from 3.22 to 2.93 dB. | `.noise` with per-device output in the run folder of `noise_dect`, and `noise_dect --schematic` at tt for 24, 48, 72 and 96 um |
| VCAS from 0.75 VDD to 0.77 VDD | At ss, 1.62 V and 85 C, with VG set from stepped runs of `gm_dect` to hold gm at 20 mS and a one-tone input of -20 dBm, M0 kept 63 mV and M1 136 mV above saturation. A higher VCAS moves margin from M1 to M0, and 0.77 VDD was estimated to leave about 100 mV on each by moving the 32 mV rise of VCAS at 1.62 V from the margin of M1 to that of M0. The margins at 0.77 VDD were not simulated. | one-tone transient of `p1db_dect` on the schematic, with vds - vdsat of M0 and M1 at the worst instant |
| VG 0.8187 V (DECT) and 0.7626 V (Bluetooth) | The gm figure is the AC drain current over the gate-source voltage, which reads 8 % below the device gm of M0 at the first VG because of M0's output conductance through the cascode. VG now gives gm_error_pct within 0.13 % at tt. | `gm_dect` and `gm_bt` at tt |
| CF 7.9 um and CX 11.84 um (W = L) | The extracted block adds the MiM plate fringe and wiring to RFIN and to the CX bottom plate, and the wider switch adds off capacitance, so the Bluetooth minimum sat at 2.31 GHz. With these sizes the minima sit at 1897.5 MHz (-21.7 dB) and 2395 MHz (-25.7 dB). | a 281-point .sp sweep from 1.8 to 2.5 GHz at tt, in a scratch copy of `sparam_dect` and `sparam_bt` |

| M0 and MA in fingers of 2.25 um (16 a unit) | The gate poly of 24 fingers of 4.5 um gave about 5 ohm, which raised NF at tt by about 0.37 dB in a copy of the noise deck. | `tclsh benches/gate_resistance.tcl`, and the rc extraction of `lna_top` |
| VG 0.8468 V (DECT) and 0.7786 V (Bluetooth) | On the rc netlist of the new row gm_dect read -5.65 % and gm_bt -3.83 % at the VG that centred the schematic. A 10 mV step of VG moved the bench gm by 1.02 mS in DECT mode and 1.08 mS in Bluetooth mode, and the two VG values were interpolated from those steps. They read +0.01 % and -0.05 %. | `gm_dect` and `gm_bt` at tt on the rc netlist, at two VG values each |
| CF 7.2 um (W = L) | The narrower, longer row added wiring capacitance on RFIN, and on the rc netlist the minima sat at 1862 MHz and 2322 MHz, both 21 fF of total capacitance too high. CF was cut by that amount (2.0 fF/um^2 and 0.15 fF/um of edge), and CX kept. The minima now sit at 1902 MHz (-21.8 dB) and 2394 MHz (-28.0 dB). | a 351-point .sp sweep from 1.8 to 2.5 GHz at tt on the rc netlist, in a scratch copy of `sparam_dect` and `sparam_bt` |

`oroma trim` now makes the last of these steps on the extracted block.

### Figures of the hand-sized block

These figures come from `signoff run signoff/lna.toml` on commit 487865b (2026-12-24), on the
extracted `lna_top` with wiring resistance and capacitance (rc), VG fixed at 0.8468 V (DECT) and
0.7786 V (Bluetooth). The c columns come from `signoff run signoff/lna.toml --only spec` on the same
layout and VG with `parasitics = "rc"` taken out of a scratch copy, on the work tree of commit
c9a70f4, whose `ip3_bt` capped the step at 5 ps. The limits are those of `signoff/lna.limits.toml`,
and every figure that misses its limit stands in `signoff/pending` with its reason.

| Figure | tt rc | tt c | ss rc | ss c | ff rc | ff c | Limit |
|---|---|---|---|---|---|---|---|
| s11_dect (dB) | -21.21 | -20.76 | -15.76 | -15.78 | -12.29 | -11.72 | at most -10 |
| s11_bt (dB) | -25.24 | -26.00 | -17.13 | -17.16 | -15.29 | -14.89 | at most -10 |
| gain_dect (dB) | 19.88 | 20.03 | 18.73 | 18.99 | 20.20 | 20.21 | at least 15 |
| gain_bt (dB) | 17.93 | 18.10 | 16.93 | 17.18 | 18.69 | 18.72 | at least 10 |
| nf_dect (dB) | 3.38 | 3.07 | 4.77 | 4.41 | 2.32 | 2.07 | at most 4 |
| nf_bt (dB) | 3.45 | 3.22 | 4.58 | 4.32 | 2.45 | 2.27 | at most 5 |
| iip3_dect (dBm) | -2.51 | -2.30 | -3.37 | -3.08 | -3.26 | -3.06 | at least -10 |
| iip3_bt (dBm) | -2.18 | -0.55 | -2.07 | -0.85 | -5.10 | -4.50 | at least -10 |
| idd_dect at 1.8 V (mA) | 2.79 | 2.90 | 2.44 | 2.52 | 3.22 | 3.38 | at most 5 |
| idd_bt at 1.8 V (mA) | 1.35 | 1.38 | 1.23 | 1.26 | 1.46 | 1.50 | at most 2 |
| gm_dect (%) | +0.01 | +6.30 | -21.74 | -17.77 | +33.22 | +44.19 | within 5 |
| gm_bt (%) | -0.05 | +4.12 | -20.87 | -18.21 | +33.67 | +40.93 | within 5 |
| p1db_dect (dBm, stretch) | -13.13 | -12.97 | -13.59 | -13.39 | -13.13 | -12.95 | at least -20 |
| p1db_bt (dBm, stretch) | -9.96 | -9.67 | -10.47 | -9.95 | -11.25 | -10.74 | at least -20 |
| k_dect (stretch) | 8.13 | 8.04 | 11.36 | 11.22 | 5.85 | 5.77 | above 1 |
| k_bt (stretch) | 10.97 | 11.04 | 14.04 | 14.11 | 9.18 | 9.26 | above 1 |

VG was set on the rc netlist, so the c columns read the gm 4 to 6 % high at tt, and with it a higher
current. The wiring resistance costs about 0.3 dB of NF in both modes at every corner, 0.15 to
0.25 dB of gain and 0.2 to 0.3 dB of IIP3 in DECT mode. The Bluetooth IIP3 of the rc column is also
the 10 ps step cap's, about 0.12 dB under the 5 ps cap of the c column (`doc/linearity_benches.md`).

The ss and ff columns show a block whose gm is not held, because the servo is not built. In an
earlier run of the first layout on the capacitance-only netlist, with VG set from stepped runs of
`gm_dect` to hold the DECT gm at ss, NF still read 4.16 dB, so the noise row needs more than the
servo. The 40-sample mismatch rows pass at tt with the ideal VG source (gm_dect -2.59 to +2.60 %,
gm_bt -4.09 to +4.54 % as mean minus and plus three sigma on the rc netlist); they measure M0 alone
until the servo exists, and gm_bt_mc is marginal.

In this run the fault input_w_half_s11 (half the M0 and MA fingers) moves s11_dect to -8.64 dB at ff
and switch_drain_open (the via from MSW to CX cut) to -3.15 to -2.62 dB, so both are caught.
input_w_half_gain is not: gain_dect reads 17.49, 16.75 and 17.27 dB at tt, ss and ff.

### Rounds of the sizing loop

The solve takes the capacitance that the extracted layout adds beyond its model as inputs, and the
trim fits it again to the layout that the solve's sizes draw, so the loop ran until a solve gave the
sizes of the layout it was fitted to.

| Round | Extras in the solve (gate, CX plate) | Sizes | Trim steps of CF and CX | Extras fitted to the layout | nf_dect at ss, VG fixed | nf_dect at ss, gm held |
|---|---|---|---|---|---|---|
| 1, commit ecd4361 | 67.6 and 40.0 fF, fitted to the hand-sized layout | M0 120 um in fingers of 2.5 um, M1 135 um, RD 0.9 um, CF 5.93 and CX 12.15 um after the trim | 1 | 67.5 and 53.3 fF | 4.72 dB | 4.33 dB |
| 2, not committed | 67.5 and 53.3 fF | M0 108 um in fingers of 2.25 um, M1 108 um, RD 0.8 um, CF 6.26 and CX 12.06 um | 0 | 68.75 and 50.28 fF | 4.78 dB | 4.35 dB |
| 3, the sized block above | 68.75 and 50.28 fF | as round 2, but CX 12.04 um | 0 | 68.74 and 50.33 fF | 4.77 dB | 4.34 dB |

The figures with VG fixed come from `signoff run signoff/lna.toml` on each round's design. The figures
with gm held come from `signoff sim signoff/lna.toml gm_dect --corner ss`, with vg_dect of a scratch
copy of `design/lna_params.spice` moved by secant steps until gm_error_pct lay within 0.4 %, and then
`signoff sim signoff/lna.toml noise_dect --corner ss` at that VG. The VG that held gm was 0.8797 V in
round 1 and 0.8935 V in rounds 2 and 3.

Round 2 reads 0.03 dB more at ss with gm held than round 1, and its solve predicted 4.09 dB against
the 4.03 dB of the first. The first solve's prediction used the smaller extra at the CX plate, which the
layout of its own sizes did not have. With the fitted extras the solver ranks the 120 um device of
round 1 below the 108 um one, so the loop keeps the solver's pick, and both miss the 4 dB row.

### Figures of the first emitted design

These figures come from `signoff run signoff/lna.toml` on 2026-12-24, on the design files of commit
ecd4361 (round 1 above; rc extraction, VG fixed at 0.8274 V and 0.7656 V).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| s11_dect (dB) | -21.78 | -15.73 | -12.68 | at most -10 |
| s11_bt (dB) | -27.62 | -18.77 | -16.20 | at most -10 |
| gain_dect (dB) | 19.38 | 18.24 | 19.81 | at least 15 |
| gain_bt (dB) | 17.45 | 16.43 | 18.32 | at least 10 |
| nf_dect (dB) | 3.36 | 4.72 | 2.31 | at most 4 |
| nf_bt (dB) | 3.49 | 4.62 | 2.49 | at most 5 |
| iip3_dect (dBm) | -2.33 | -2.82 | -3.60 | at least -10 |
| iip3_bt (dBm) | -2.36 | -3.50 | -5.50 | at least -10 |
| idd_dect at 1.8 V (mA) | 2.56 | 2.27 | 2.90 | at most 5 |
| idd_bt at 1.8 V (mA) | 1.28 | 1.19 | 1.35 | at most 2 |
| gm_dect (%) | -0.05 | -20.97 | +32.11 | within 5 |
| gm_bt (%) | -0.03 | -20.23 | +31.86 | within 5 |
| p1db_dect (dBm, stretch) | -12.48 | -12.86 | -12.88 | at least -20 |
| p1db_bt (dBm, stretch) | -9.32 | -9.53 | -10.40 | at least -20 |

The 40-sample mismatch rows read gm_dect -2.77 to +2.47 % and gm_bt -4.07 to +4.25 % at tt.
input_w_half_s11 read s11_dect -8.37 dB at ff, and input_w_half_gain read gain_dect 17.00, 16.39 and
16.81 dB at tt, ss and ff.
