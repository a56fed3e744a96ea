# M0 of 48 fingers of 2.25 um
set m0_wf 2.25
set m0_l 0.15
set m0_nf 48
