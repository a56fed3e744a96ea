* Planted netlist for oroma/tests/junctions.test: XM0 gives no ad
.subckt planted D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=108 nf=48 as=33.48 pd=123.84 ps=245.76 m=1
XMSW D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=72 nf=24 ad=11.88 as=12.75 pd=79.92 ps=86.5 m=1
.ends
