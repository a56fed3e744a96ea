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
L 4 -100 -100 -100 100 {}
L 4 -100 -100 100 0 {}
L 4 -100 100 100 0 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -85 -40 -75 -40 {}
L 4 -80 -45 -80 -35 {}
L 4 -85 40 -75 40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -70 -46 0 0 0.2 0.2 {}
T {INN} -70 34 0 0 0.2 0.2 {}
T {OUT} 95 -20 0 1 0.2 0.2 {}
T {VDD} 5 -66 0 0 0.2 0.2 {}
T {VSS} 5 52 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
