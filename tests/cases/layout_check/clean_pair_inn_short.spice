* Hand-written test case for the layout check: clean_pair with 4 um of gate on INP as drawn and 3.9 um on INN
.subckt clean_pair INP INN LOAD VSS
X0 DA INN S VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 nf=2 m=2
X1 DB INP S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
X2 S DUMMY S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
X3 LOAD_D LOAD LOAD_S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
.ends clean_pair
