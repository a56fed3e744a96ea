v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -290 300 -230 {lab=RFOUT}
N 300 -170 300 -150 {lab=D0}
N 300 -150 300 -130 {lab=D0}
N 600 -170 600 -150 {lab=DA}
N 600 -150 600 -130 {lab=DA}
N 140 -100 180 -100 {lab=RFIN}
N 180 -100 260 -100 {lab=RFIN}
N 180 -100 180 -70 {lab=RFIN}
N 180 -10 180 20 {lab=VG}
N 300 -70 300 -40 {lab=RFSRC}
N 600 -70 600 -40 {lab=RFSRC}
N 600 -260 600 -230 {lab=REPL}
N 300 -380 300 -350 {lab=VDD}
N 300 -260 380 -260 {lab=RFOUT}
N 300 -200 340 -200 {lab=VSS}
N 300 -100 340 -100 {lab=VSS}
N 600 -200 640 -200 {lab=VSS}
N 600 -100 640 -100 {lab=VSS}
N 320 -320 340 -320 {lab=VSS}
N 140 -40 160 -40 {lab=VSS}
N 230 -200 260 -200 {lab=VCAS}
N 530 -200 560 -200 {lab=VCAS}
N 530 -100 560 -100 {lab=VG}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=RFIN}
C {iopin.sym} 0 -350 2 0 {name=p2 lab=RFSRC}
C {opin.sym} 0 -320 2 0 {name=p3 lab=RFOUT}
C {ipin.sym} 0 -290 0 0 {name=p4 lab=VG}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=VCAS}
C {iopin.sym} 0 -230 2 0 {name=p6 lab=REPL}
C {iopin.sym} 0 -200 2 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -170 2 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -100 0 0 {name=M0
L=tcleval($m0_l)
W=tcleval($m0_w)
nf=tcleval($m0_nf)
mult=1
ad="tcleval([diffusion::value pairs ad $m0_w $m0_nf $m0_l])"
pd="tcleval([diffusion::value pairs pd $m0_w $m0_nf $m0_l])"
as="tcleval([diffusion::value pairs as $m0_w $m0_nf $m0_l])"
ps="tcleval([diffusion::value pairs ps $m0_w $m0_nf $m0_l])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 -200 0 0 {name=M1
L=tcleval($m1_l)
W=tcleval($m1_w)
nf=tcleval($m1_nf)
mult=1
ad="tcleval([diffusion::value generator ad $m1_w $m1_nf $m1_l])"
pd="tcleval([diffusion::value generator pd $m1_w $m1_nf $m1_l])"
as="tcleval([diffusion::value generator as $m1_w $m1_nf $m1_l])"
ps="tcleval([diffusion::value generator ps $m1_w $m1_nf $m1_l])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=MA
L=tcleval($m0_l)
W=tcleval($ma_w)
nf=tcleval($ma_nf)
mult=1
ad="tcleval([diffusion::value pairs ad $ma_w $ma_nf $m0_l])"
pd="tcleval([diffusion::value pairs pd $ma_w $ma_nf $m0_l])"
as="tcleval([diffusion::value pairs as $ma_w $ma_nf $m0_l])"
ps="tcleval([diffusion::value pairs ps $ma_w $ma_nf $m0_l])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 0 {name=MAC
L=tcleval($m1_l)
W=tcleval($mac_w)
nf=tcleval($mac_nf)
mult=1
ad="tcleval([diffusion::value generator ad $mac_w $mac_nf $m1_l])"
pd="tcleval([diffusion::value generator pd $mac_w $mac_nf $m1_l])"
as="tcleval([diffusion::value generator as $mac_w $mac_nf $m1_l])"
ps="tcleval([diffusion::value generator ps $mac_w $mac_nf $m1_l])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 300 -320 2 0 {name=RD
W=tcleval($rd_w)
L=tcleval($rd_l)
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -40 0 0 {name=RB
W=tcleval($rb_w)
L=tcleval($rb_l)
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -380 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -260 2 0 {name=l2 lab=RFOUT}
C {lab_pin.sym} 340 -320 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 340 -200 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 340 -100 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 640 -200 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 640 -100 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 140 -40 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 230 -200 0 0 {name=l9 lab=VCAS}
C {lab_pin.sym} 530 -200 0 0 {name=l10 lab=VCAS}
C {lab_pin.sym} 530 -100 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 140 -100 0 0 {name=l12 lab=RFIN}
C {lab_pin.sym} 180 20 2 0 {name=l13 lab=VG}
C {lab_pin.sym} 300 -40 2 0 {name=l14 lab=RFSRC}
C {lab_pin.sym} 600 -40 2 0 {name=l15 lab=RFSRC}
C {lab_pin.sym} 600 -260 2 0 {name=l16 lab=REPL}
C {lab_pin.sym} 300 -150 2 0 {name=l17 lab=D0}
C {lab_pin.sym} 600 -150 2 0 {name=l18 lab=DA}
