* Hand-written test case for the layout check: clean_single with no gate on RFIN
.subckt clean_single RFIN LOAD VSS
X2 LOAD_D LOAD LOAD_S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4
X3 RFIN VG VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
R0 RFIN RFIN__label0xt1 12.5
.ends clean_single
