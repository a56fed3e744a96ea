* LNA parameters
* Hand-written from doc/first_sizing.md until oroma emit writes this file.
* The cell sizes have the same values in design/lna_params.tcl.

* Input device and replica (lna_core)
.param n_units = 3
.param unit_nf = 16
.param m0_wf = 2.25
.param m0_l = 0.15
.param m0_nf = 48
.param m0_w = 108
.param ma_nf = 16
.param ma_w = 36

* Cascodes
.param m1_l = 0.15
.param m1_nf = 24
.param m1_w = 108
.param mac_nf = 8
.param mac_w = 36

* Load and gate bias resistors (res_high_po)
.param rd_w = 2.85
.param rd_l = 1.0
.param rb_w = 0.35
.param rb_l = 19

* Band switch
.param cf_w = 7.2
.param cf_l = 7.2
.param cx_w = 11.84
.param cx_l = 11.84
.param msw_l = 0.15
.param msw_nf = 24
.param msw_w = 72
.param rp_w = 0.35
.param rp_l = 19

* Cascode bias divider and bypass capacitors (lna_top)
.param rcas_w = 0.35
.param rcas_top_l = 9.42
.param rcas_bot_l = 33.79
.param cbyp_w = 20
.param cbyp_l = 20
.param ccas_n = 1
.param cvg_n = 1
.param cdd_n = 4

* Targets and mode centres
.param gm_dect = 20m
.param gm_bt = 12.54m
.param f_dect = 1.9g
.param f_bt = 2.4g

* Off-block parts, benches only
.param ls = 1.32n
.param lg = 11.9n
.param cin = 10p
.param q_ind = 10
.param q_cap = 20
.param cload = 100f
.param cblock_out = 1n

* Gate bias that stands in for the servo until lna_servo exists
.param vg_dect = 0.8468
.param vg_bt = 0.7786
