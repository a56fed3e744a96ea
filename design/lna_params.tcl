# LNA parameters
# Hand-written from doc/first_sizing.md until `oroma emit` writes this file.
# Every name here has the same value in design/lna_params.spice.

# Input device and replica (lna_core)
set n_units 3
set unit_nf 16
set m0_wf 2.25
set m0_l 0.15
set m0_nf 48
set m0_w 108
set ma_nf 16
set ma_w 36

# Cascodes
set m1_l 0.15
set m1_nf 24
set m1_w 108
set mac_nf 8
set mac_w 36

# Load and gate bias resistors (res_high_po)
set rd_w 2.85
set rd_l 1.0
set rb_w 0.35
set rb_l 19

# Band switch
set cf_w 7.2
set cf_l 7.2
set cx_w 11.84
set cx_l 11.84
set msw_l 0.15
set msw_nf 24
set msw_w 72
set rp_w 0.35
set rp_l 19

# Cascode bias divider and bypass capacitors (lna_top)
set rcas_w 0.35
set rcas_top_l 9.42
set rcas_bot_l 33.79
set cbyp_w 20
set cbyp_l 20
set ccas_n 1
set cvg_n 1
set cdd_n 4
