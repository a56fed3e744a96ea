v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {VG and REPL are temporary pins until lna_servo exists.
The testbenches drive VG and tie REPL to VDD.} 0 -560 0 0 0.4 0.4 {}
N 240 -360 280 -360 {lab=RFIN}
N 240 -320 280 -320 {lab=RFSRC}
N 240 -280 280 -280 {lab=VG}
N 240 -240 280 -240 {lab=VCAS}
N 520 -320 560 -320 {lab=RFOUT}
N 520 -280 560 -280 {lab=REPL}
N 400 -440 400 -410 {lab=VDD}
N 400 -190 400 -160 {lab=VSS}
N 260 -60 300 -60 {lab=RFIN}
N 260 -20 300 -20 {lab=RFSRC}
N 500 -40 540 -40 {lab=MODE}
N 400 30 400 60 {lab=VSS}
N 720 -440 720 -410 {lab=VDD}
N 740 -380 780 -380 {lab=VSS}
N 740 -260 780 -260 {lab=VSS}
N 720 -230 720 -200 {lab=VSS}
N 720 -350 720 -320 {lab=VCAS}
N 720 -320 720 -290 {lab=VCAS}
N 720 -320 780 -320 {lab=VCAS}
N 720 -100 720 -70 {lab=VCAS}
N 720 -10 720 20 {lab=VSS}
N 880 -100 880 -70 {lab=VG}
N 880 -10 880 20 {lab=VSS}
N 1080 -100 1080 -70 {lab=VDD}
N 1080 -10 1080 20 {lab=VSS}
N 1240 -100 1240 -70 {lab=VDD}
N 1240 -10 1240 20 {lab=VSS}
N 1400 -100 1400 -70 {lab=VDD}
N 1400 -10 1400 20 {lab=VSS}
N 1560 -100 1560 -70 {lab=VDD}
N 1560 -10 1560 20 {lab=VSS}
N 1040 -100 1080 -100 {lab=VDD}
N 1040 20 1080 20 {lab=VSS}
N 1080 -100 1240 -100 {lab=VDD}
N 1080 20 1240 20 {lab=VSS}
N 1240 -100 1400 -100 {lab=VDD}
N 1240 20 1400 20 {lab=VSS}
N 1400 -100 1560 -100 {lab=VDD}
N 1400 20 1560 20 {lab=VSS}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=RFIN}
C {iopin.sym} 0 -410 2 0 {name=p2 lab=RFSRC}
C {opin.sym} 0 -380 2 0 {name=p3 lab=RFOUT}
C {ipin.sym} 0 -350 0 0 {name=p4 lab=MODE}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=VG}
C {iopin.sym} 0 -290 2 0 {name=p6 lab=REPL}
C {iopin.sym} 0 -260 2 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -230 2 0 {name=p8 lab=VSS}
C {lna_core.sym} 400 -300 0 0 {name=xcore}
C {lna_band_switch.sym} 400 -40 0 0 {name=xsw}
C {sky130_fd_pr/res_high_po.sym} 720 -380 2 0 {name=RCT
W=tcleval($rcas_w)
L=tcleval($rcas_top_l)
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -260 2 0 {name=RCB
W=tcleval($rcas_w)
L=tcleval($rcas_bot_l)
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -40 0 0 {name=CCAS
model=cap_mim_m3_1
W=tcleval($cbyp_w)
L=tcleval($cbyp_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -40 0 0 {name=CVG
model=cap_mim_m3_1
W=tcleval($cbyp_w)
L=tcleval($cbyp_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -40 0 0 {name=CDD1
model=cap_mim_m3_1
W=tcleval($cbyp_w)
L=tcleval($cbyp_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -40 0 0 {name=CDD2
model=cap_mim_m3_1
W=tcleval($cbyp_w)
L=tcleval($cbyp_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -40 0 0 {name=CDD3
model=cap_mim_m3_1
W=tcleval($cbyp_w)
L=tcleval($cbyp_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -40 0 0 {name=CDD4
model=cap_mim_m3_1
W=tcleval($cbyp_w)
L=tcleval($cbyp_l)
MF=1
spiceprefix=X}
C {lab_pin.sym} 240 -360 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} 240 -320 0 0 {name=l2 lab=RFSRC}
C {lab_pin.sym} 240 -280 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 240 -240 0 0 {name=l4 lab=VCAS}
C {lab_pin.sym} 560 -320 2 0 {name=l5 lab=RFOUT}
C {lab_pin.sym} 560 -280 2 0 {name=l6 lab=REPL}
C {lab_pin.sym} 400 -440 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 400 -160 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l9 lab=RFIN}
C {lab_pin.sym} 260 -20 0 0 {name=l10 lab=RFSRC}
C {lab_pin.sym} 540 -40 2 0 {name=l11 lab=MODE}
C {lab_pin.sym} 400 60 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} 720 -440 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -380 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 780 -260 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -200 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 780 -320 2 0 {name=l17 lab=VCAS}
C {lab_pin.sym} 720 -100 2 0 {name=l18 lab=VCAS}
C {lab_pin.sym} 720 20 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 880 -100 2 0 {name=l20 lab=VG}
C {lab_pin.sym} 880 20 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1040 -100 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1040 20 0 0 {name=l23 lab=VSS}
