v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=resistor
format="@spiceprefix@name @pinlist pd_res_xhigh_po W=@W L=@L mult=@mult"
template="name=R1
W=0.35
L=1
spiceprefix=X
mult=1"
}
V {}
S {}
E {}
L 4 0 20 0 30 {}
L 4 0 20 7.5 17.5 {}
L 4 -7.5 12.5 7.5 17.5 {}
L 4 -7.5 12.5 7.5 7.5 {}
L 4 -7.5 2.5 7.5 7.5 {}
L 4 -7.5 2.5 7.5 -2.5 {}
L 4 -7.5 -7.5 7.5 -2.5 {}
L 4 -7.5 -7.5 7.5 -12.5 {}
L 4 -7.5 -17.5 7.5 -12.5 {}
L 4 -7.5 -17.5 0 -20 {}
L 4 0 -30 0 -20 {}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=inout}
T {@name} 15 -27.5 0 0 0.2 0.2 {}
T {pd_res_xhigh_po} 15 -13.75 0 0 0.2 0.2 {}
T {@mult * @W / @L} 15 13.75 0 0 0.2 0.2 {layer=13}
T {B} -15 -12.5 0 1 0.15 0.15 {layer=7}
