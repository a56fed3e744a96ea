# M0 without its length
set m0_wf 2.25
set m0_nf 48
