* Hand-written test case for the layout check: clean_single whose RFIN device lost the + of its continuation line
.subckt clean_single RFIN LOAD VSS
X0 D0 RFIN S0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15 nf=2
X1 D0 RFIN__label0xt1 S0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
as=0.29 ps=2.58 w = 2 l = 0.15 nf=2 m=2
X2 LOAD_D LOAD LOAD_S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
X3 RFIN VG VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
X4 RFIN VG VSS sky130_fd_pr__res_high_po_0p35 l=19
R0 RFIN RFIN__label0xt1 12.5
C0 RFIN VSS 0.8
.ends clean_single
