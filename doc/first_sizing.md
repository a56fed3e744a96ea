# First sizing

The first sizes of `lna_core`, `lna_band_switch` and the VCAS divider come from the equations of the
multistandard adaptive LNA thesis, sections 7.2 and 7.5, evaluated by hand with a few single-device
ngspice runs at tt, 27 C. They stand in `design/lna_params.tcl` and `design/lna_params.spice` until
`oroma solve`, `oroma trim` and `oroma emit` exist.

## Matching equations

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

## Input device

M0 is 3 units (N = 3) of 8 fingers of 4.5 um at L = 0.15 um, 108 um in all, and the replica MA is one
unit. A single-device run with VDS = 0.5 V gave these points:

| VGS | ID | gm |
|---|---|---|
| 0.75 V | 0.74 mA | 11.4 mS |
| 0.80 V | 1.49 mA | 19.1 mS |
| 0.85 V | 2.62 mA | 27.0 mS |

so the DECT target needs VGS of about 0.81 V and the Bluetooth target about 0.765 V. The Cgg of M0,
taken from the AC gate current at 1 GHz, is 120 fF at VGS = 0.64 V and about 135 fF at the DECT bias.
The cascode M1 has the same size as M0, and MAC the same as MA.

## Band switch

The MiM capacitor cap_mim_m3_1 gave 206 fF for 10 x 10 um and 812 fF for 20 x 20 um, about 2.0 fF/um^2
plus 0.15 fF/um of edge. A first switch MSW of 24 um (L = 0.15 um) has an on-resistance of 38 ohm
at VGS = 1.8 V and an off capacitance of 17 fF at 2.4 GHz.

| Part | Sum | Size |
|---|---|---|
| CF | 332 fF - 135 fF (M0) - about 20 fF (CX off path) - about 10 fF (wiring) = 167 fF | 9 x 9 um |
| CX | 530 fF - 332 fF + about 20 fF (the off path it replaces) = 218 fF | 10.3 x 10.3 um |

w CX Ron is about 0.1 at 1.9 GHz. RP (20 kohm) holds the CX bottom plate at VSS when the switch is off.
The CF and CX of this table were the starting point only; the sizes in use come from the trim below.

## Load and bias

RD is res_high_po 2.85 x 1.0 um, about 257 ohm. With Gm = 1 / (w0 Ls) when matched (63 mS in DECT,
50 mS in Bluetooth) and about 180 fF at RFOUT, the voltage gain from the input port is about 24 dB in
DECT mode and 21 dB in Bluetooth mode, against limits of 15 and 10 dB. The gate bias resistor RB is
20 kohm. The VCAS divider (10.4 and 34.7 kohm) sets VCAS = 0.77 VDD, 1.39 V at 1.8 V, and draws 40 uA.

## Bench parts

| Part | Value | Series resistance, DECT | Series resistance, Bluetooth |
|---|---|---|---|
| Lg, Q = 10 | 11.9 nH | 14.2 ohm | 17.9 ohm |
| Ls, Q = 10 | 1.32 nH | 1.58 ohm | 1.99 ohm |
| Cin, Q = 20 | 10 pF | 0.42 ohm | 0.33 ohm |

Cin is about 19 times the DECT total of 530 fF.

## Changes made in simulation

These changes were made by hand in ngspice runs through `signoff sim` on the extracted `lna_top`
(capacitance only), with the sizes of the table typed into both parameter files.

| Change | Reason | Run that showed it |
|---|---|---|
| VCAS from 0.667 VDD to 0.75 VDD | At ss, 85 C and 1.62 V, M0 left saturation before gm reached 20 mS: raising VG from 0.87 to 0.90 V lowered gm from 17.5 to 17.1 mS with VCAS at 1.08 V. With VCAS at 1.215 V the target is reached at VG = 0.864 V. | `gm_dect` at ss with VG stepped |
| MSW from 24 um to 72 um (24 fingers of 3 um) | A noise breakdown of `noise_dect` at ss with gm held at 20 mS gave the switch about 18 % of the output noise. On the schematic, NF at tt fell from 3.22 to 2.93 dB. | `.noise` with per-device output in the run folder of `noise_dect`, and `noise_dect --schematic` at tt for 24, 48, 72 and 96 um |
| VCAS from 0.75 VDD to 0.77 VDD | At ss, 1.62 V and 85 C, with gm held by hand at 20 mS and a one-tone input of -20 dBm, M0 kept 63 mV and M1 136 mV above saturation. A higher VCAS moves margin from M1 to M0, and 0.77 VDD was estimated by hand to leave about 100 mV on each. The margins at 0.77 VDD were not simulated. | one-tone transient of `p1db_dect` on the schematic, with vds - vdsat of M0 and M1 at the worst instant |
| VG 0.8187 V (DECT) and 0.7626 V (Bluetooth) | The gm figure is the AC drain current over the gate-source voltage, which reads 8 % below the device gm of M0 at the first VG because of M0's output conductance through the cascode. VG now gives gm_error_pct within 0.13 % at tt. | `gm_dect` and `gm_bt` at tt |
| CF 7.9 um and CX 11.84 um (W = L) | The extracted block adds the MiM plate fringe and wiring to RFIN and to the CX bottom plate, and the wider switch adds off capacitance, so the Bluetooth minimum sat at 2.31 GHz. With these sizes the minima sit at 1897.5 MHz (-21.7 dB) and 2395 MHz (-25.7 dB). | a 281-point .sp sweep from 1.8 to 2.5 GHz at tt, in a scratch copy of `sparam_dect` and `sparam_bt` |

`oroma trim` will make the last of these steps once it exists.

## Figures of the extracted block

These figures come from `signoff run signoff/lna.toml` on commit b0db760 (2026-12-23), on the
extracted `lna_top` with capacitance only, VG fixed at 0.8187 V (DECT) and 0.7626 V (Bluetooth). The
limits are those of `signoff/lna.limits.toml`, and every figure that misses its limit stands in
`signoff/pending` with its reason.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| s11_dect (dB) | -21.08 | -15.05 | -9.61 | at most -10 |
| s11_bt (dB) | -24.13 | -16.37 | -10.16 | at most -10 |
| gain_dect (dB) | 19.73 | 18.73 | 20.39 | at least 15 |
| gain_bt (dB) | 17.78 | 16.71 | 19.48 | at least 10 |
| nf_dect (dB) | 3.18 | 4.56 | 2.02 | at most 4 |
| nf_bt (dB) | 3.30 | 4.48 | 2.09 | at most 5 |
| iip3_dect (dBm) | -1.99 | -2.32 | -2.65 | at least -10 |
| iip3_bt (dBm) | 2.73 | -5.03 | -5.99 | at least -10 |
| idd_dect at 1.8 V (mA) | 2.44 | 2.08 | 4.09 | at most 5 |
| idd_bt at 1.8 V (mA) | 1.26 | 1.09 | 2.18 | at most 2 |
| gm_dect (%) | -0.08 | -20.3 | +72.3 | within 5 |
| gm_bt (%) | 0.13 | -21.6 | +102.2 | within 5 |
| p1db_dect (dBm, stretch) | -12.28 | -12.69 | -13.76 | at least -20 |
| p1db_bt (dBm, stretch) | -9.04 | -9.10 | -14.06 | at least -20 |
| k_dect (stretch) | 10.2 | 14.4 | 5.3 | above 1 |
| k_bt (stretch) | 13.8 | 18.1 | 7.9 | above 1 |

The ss and ff columns show a block whose gm is not held, because the servo is not built. With VG set by
hand to hold the DECT gm at ss, NF read 4.16 dB, so the noise row needs more than the servo. The 40-sample
mismatch rows pass at tt with the ideal VG source (gm_dect -3.05 to +2.99 %, gm_bt -4.23 to +4.90 % as
mean minus and plus three sigma); they measure M0 alone until the servo exists. In an earlier run on a
stale layout gm_bt_mc read -5.81 %, so that row is marginal.
