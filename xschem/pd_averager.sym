v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INA dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INB dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=AVGA dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=AVGB dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {INA} -55 -36 0 0 0.15 0.15 {}
T {INB} -55 -16 0 0 0.15 0.15 {}
T {AVGA} 55 -36 0 1 0.15 0.15 {}
T {AVGB} 55 -16 0 1 0.15 0.15 {}
T {VSS} 4 40 0 0 0.15 0.15 {}
