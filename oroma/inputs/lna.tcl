# LNA solve inputs

# Mode centres and source
set f_dect 1.9e9
set f_bt 2.4e9
set source_ohms 50

# Off-block parts of the benches
set q_ind 10
set q_cap 20
set cin_ratio 20
set cload 100e-15
set cblock_out 1e-9

# Input row, M0 in n_units units and the replica MA as one unit. The tables hold fingers of
# 2.5 um, and a schematic M0 of 3 um fingers drew 4.7 % more gm than they predict, so the
# finger widths stay near theirs. layout/lna_core.tcl draws fingers of 2 um with open drain
# columns and straps below the metal width rules, so the search starts at 2.25 um.
set n_units 3
set m0_l 0.15
set finger_widths {2.25 2.5}
set unit_fingers {12 16 20 24 28 32}

# Gate inductor over source inductor, for the study and the pick
set n_values {1 2 4 6 9 12 16 20 24 32}

# Cascode row, of the same width as the input row
set m1_l 0.15
set m1_wf 4.5

# Band switch, fingers of msw_wf
set msw_l 0.15
set msw_wf 3.0
set msw_widths {24 48 72 96}

# Bias resistors and load (res_high_po)
set rb_w 0.35
set rb_l 19
set rp_w 0.35
set rp_l 19
set rd_w 2.85
set rd_lengths {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6}

# Cascode bias divider and the bypass capacitors, in MiM units of cbyp_w by cbyp_l
set rcas_w 0.35
set cbyp_w 20
set cbyp_l 20
set ccas_n 1
set cvg_n 1
set cdd_n 4
set divider_current 40e-6
set vcas_fractions {0.70 0.72 0.74 0.76 0.77 0.78 0.80 0.82 0.84}

# Supply budget of the servo and bias, beside M0
set opamp_current 0.1e-3
set bias_current 0.05e-3
set gm_tolerance 0.05

# Margins
set headroom 0.05
set cf_allowance 40e-15

# Capacitance that the extracted layout adds beyond the model of the devices, across the gate
# and at the CX bottom plate. trim::fit_extras took these from the S11 minima of the extracted
# layout at tt (1897.6 and 2399.5 MHz, s11min benches through signoff sim) of the sizes that a
# solve on the fit to commit ecd4361's layout (67.51 and 53.33 fF) gave. This solve gives the same
# sizes but for CX of 12.04 instead of 12.06 um, and the trim of its layout fits 68.74 and 50.33 fF
# (design/lna_trim.tcl), so the loop has settled (doc/first_sizing.md, History).
set extra_gs 68.75e-15
set extra_cxb 50.28e-15
