* Hand-written test case for the layout check: cg_clean with INN on gates alone, never on a source or drain
.subckt cg_clean INP INN VDD
X0 INP VCG XD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 m=2
X3 OUT INN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
R0 INN INN__label0xt1 8.2
.ends cg_clean
