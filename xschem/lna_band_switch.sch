v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 160 -260 200 -260 {lab=RFIN}
N 200 -260 400 -260 {lab=RFIN}
N 200 -260 200 -230 {lab=RFIN}
N 400 -260 400 -230 {lab=RFIN}
N 160 -40 200 -40 {lab=RFSRC}
N 200 -40 400 -40 {lab=RFSRC}
N 200 -170 200 -40 {lab=RFSRC}
N 400 -70 400 -40 {lab=RFSRC}
N 400 -170 400 -150 {lab=CXB}
N 400 -150 400 -130 {lab=CXB}
N 400 -150 500 -150 {lab=CXB}
N 500 -150 600 -150 {lab=CXB}
N 600 -150 600 -130 {lab=CXB}
N 320 -100 360 -100 {lab=MODE}
N 400 -100 420 -100 {lab=VSS}
N 600 -70 600 -40 {lab=VSS}
N 620 -100 640 -100 {lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=RFIN}
C {iopin.sym} 0 -230 2 0 {name=p2 lab=RFSRC}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=MODE}
C {iopin.sym} 0 -170 2 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CF
model=cap_mim_m3_1
W=tcleval($cf_w)
L=tcleval($cf_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CX
model=cap_mim_m3_1
W=tcleval($cx_w)
L=tcleval($cx_l)
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=MSW
L=tcleval($msw_l)
W=tcleval($msw_w)
nf=tcleval($msw_nf)
mult=1
ad="tcleval([diffusion::value generator ad $msw_w $msw_nf $msw_l])"
pd="tcleval([diffusion::value generator pd $msw_w $msw_nf $msw_l])"
as="tcleval([diffusion::value generator as $msw_w $msw_nf $msw_l])"
ps="tcleval([diffusion::value generator ps $msw_w $msw_nf $msw_l])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 600 -100 2 0 {name=RP
W=tcleval($rp_w)
L=tcleval($rp_l)
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 -260 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} 160 -40 0 0 {name=l2 lab=RFSRC}
C {lab_pin.sym} 500 -150 0 0 {name=l3 lab=CXB}
C {lab_pin.sym} 320 -100 0 0 {name=l4 lab=MODE}
C {lab_pin.sym} 420 -100 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 600 -40 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 640 -100 2 0 {name=l7 lab=VSS}
