v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 20 120 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RFIN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RFSRC dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=RFOUT dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=MODE dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VG dir=in}
B 5 117.5 17.5 122.5 22.5 {name=REPL dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {RFIN} -95 -66 0 0 0.2 0.2 {}
T {RFSRC} -95 -26 0 0 0.2 0.2 {}
T {RFOUT} 95 -26 0 1 0.2 0.2 {}
T {MODE} -95 14 0 0 0.2 0.2 {}
T {VG} -95 54 0 0 0.2 0.2 {}
T {REPL} 95 14 0 1 0.2 0.2 {}
T {VDD} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 74 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -110 0 0 0.2 0.2 {}
