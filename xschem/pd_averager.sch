v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_xhigh_po W=0.35: narrowest poly, least area per ohm} 40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=1000 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=INA}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=AVGA}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l4 lab=AVGA}
C {lab_pin.sym} 100 -70 0 0 {name=l5 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INA}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=INB}
C {opin.sym} -150 -200 0 0 {name=p3 lab=AVGA}
C {opin.sym} -150 -180 0 0 {name=p4 lab=AVGB}
C {iopin.sym} -150 -160 0 0 {name=p5 lab=VSS}
