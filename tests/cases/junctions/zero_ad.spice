* Planted netlist for oroma/tests/junctions.test: XM0 gives ad=0
.subckt planted D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=108 nf=48 ad=0 as=33.48 pd=123.84 ps=245.76 m=1
.ends
