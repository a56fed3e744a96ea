# M0 with a unit on the finger width
set m0_wf 2.25um
set m0_l 0.15
set m0_nf 48
