* Planted netlist for oroma/tests/junctions.test: no MOS line
.subckt planted A B
XRD A B B sky130_fd_pr__res_high_po W=2.85 L=1.0 mult=1 m=1
.ends
