* Hand-written test case for the layout check: cg_clean with 4 um of gate beside INP as drawn and 3.9 um beside INN
.subckt cg_clean INP INN VDD
X0 INP VCG XD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 m=2
X1 X VCG INN__label0xt1 VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 nf=4
X2 DUMMY VDD DUMMY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
X3 OUT INP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
R0 INN INN__label0xt1 8.2
.ends cg_clean
