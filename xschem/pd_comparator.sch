v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=SIGP}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=SIGN}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=THR}
C {ipin.sym} -400 -700 0 0 {name=p5 lab=REF}
C {ipin.sym} -400 -680 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -660 0 0 {name=p7 lab=OUT}
T {Signal pair} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSP W=50 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SIGP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SIGTAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {W/L 5: V_GS 0.29 V at ss 0 C leaves the tail and the drain 2U_T at SIGP = VDD - 0.18 V} -40 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MSN W=50 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=SIGTAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {same as MSP, 500 um2 each} 160 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MTS1 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l213 sig_type=std_logic lab=SIGTAIL}
C {lab_pin.sym} 380 0 0 0 {name=l214 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l215 sig_type=std_logic lab=SIGTAIL1}
C {lab_pin.sym} 420 0 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {tail: 4 in series of 4 VBN unit fingers for 10 nA, 16 units because the tail ratio sets the gain ratio (2.4 % sigma)} 360 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MTS2 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l217 sig_type=std_logic lab=SIGTAIL1}
C {lab_pin.sym} 580 0 0 0 {name=l218 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 0 {name=l219 sig_type=std_logic lab=SIGTAIL2}
C {lab_pin.sym} 620 0 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MTS3 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l221 sig_type=std_logic lab=SIGTAIL2}
C {lab_pin.sym} 780 0 0 0 {name=l222 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l223 sig_type=std_logic lab=SIGTAIL3}
C {lab_pin.sym} 820 0 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MTS4 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l225 sig_type=std_logic lab=SIGTAIL3}
C {lab_pin.sym} 980 0 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {Threshold pair} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MTR W=400 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} -20 500 0 0 {name=l26 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 530 0 0 {name=l27 sig_type=std_logic lab=THRTAIL}
C {lab_pin.sym} 20 500 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W/L 200: V_GS below 0.21 V at ss 0 C, so the tail keeps 2U_T with REF at VDD/2 - 10 mV} -40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MTH W=400 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l29 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 180 500 0 0 {name=l30 sig_type=std_logic lab=THR}
C {lab_pin.sym} 220 530 0 0 {name=l31 sig_type=std_logic lab=THRTAIL}
C {lab_pin.sym} 220 500 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {same as MTR, 800 um2 each} 160 560 0 0 0.15 0.15 {}
T {gain within 1.5 % of the signal pair's at tt, ss_cold and ff_hot as drawn, so no common L or own p-wells} -40 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MTT1 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l229 sig_type=std_logic lab=THRTAIL}
C {lab_pin.sym} 380 500 0 0 {name=l230 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 530 0 0 {name=l231 sig_type=std_logic lab=THRTAIL1}
C {lab_pin.sym} 420 500 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {same as the signal tail} 360 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MTT2 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l233 sig_type=std_logic lab=THRTAIL1}
C {lab_pin.sym} 580 500 0 0 {name=l234 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 530 0 0 {name=l235 sig_type=std_logic lab=THRTAIL2}
C {lab_pin.sym} 620 500 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MTT3 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l237 sig_type=std_logic lab=THRTAIL2}
C {lab_pin.sym} 780 500 0 0 {name=l238 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 530 0 0 {name=l239 sig_type=std_logic lab=THRTAIL3}
C {lab_pin.sym} 820 500 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MTT4 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l241 sig_type=std_logic lab=THRTAIL3}
C {lab_pin.sym} 980 500 0 0 {name=l242 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 530 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {Load} -40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MLD1 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l50 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 1030 0 0 {name=l51 sig_type=std_logic lab=DIODEMID}
C {lab_pin.sym} 20 1000 0 0 {name=l52 sig_type=std_logic lab=DIODE}
T {DTMOS diode, well on DIODE: V_SG 0.37 V at ss 0 C, 4.8U_T at ff 70 C} -40 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MLD2 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l53 sig_type=std_logic lab=DIODEMID}
C {lab_pin.sym} 180 1000 0 0 {name=l54 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 220 1030 0 0 {name=l55 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 220 1000 0 0 {name=l56 sig_type=std_logic lab=DIODE}
T {second half: W/L 0.8 and 1280 um2 in all, for matching} 160 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MLM1 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l58 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 420 1030 0 0 {name=l59 sig_type=std_logic lab=FIRSTMID}
C {lab_pin.sym} 420 1000 0 0 {name=l60 sig_type=std_logic lab=DIODE}
T {mirror, same as MLD1} 360 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MLM2 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l61 sig_type=std_logic lab=FIRSTMID}
C {lab_pin.sym} 580 1000 0 0 {name=l62 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 1030 0 0 {name=l63 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 620 1000 0 0 {name=l64 sig_type=std_logic lab=DIODE}
T {same as MLD2} 560 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 800 1000 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=4600 perim=270 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l65 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 800 1030 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {n-well of the load, MH and M2 on DIODE, ps2dn for ps2nw} 760 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 1000 1000 0 0 {name=DNWF model=model__parasitic__diode_ps2dn area=4600 perim=270 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l67 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1000 1030 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {dummy n-well on FIRST, same size: cancels DNW's leakage at ff 70 C, keeps FIRST below DIODE at power-up} 960 1060 0 0 0.15 0.15 {}
T {Hysteresis} -40 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MH1 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l70 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 1530 0 0 {name=l71 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 20 1500 0 0 {name=l72 sig_type=std_logic lab=DIODE}
T {12 load fingers in series: 1/96 of the load current, hysteresis near 4nU_T/96} -40 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MH2 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l73 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 180 1500 0 0 {name=l74 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 220 1530 0 0 {name=l75 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 220 1500 0 0 {name=l76 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MH3 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l77 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 380 1500 0 0 {name=l78 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 420 1530 0 0 {name=l79 sig_type=std_logic lab=STACK3}
C {lab_pin.sym} 420 1500 0 0 {name=l80 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MH4 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l81 sig_type=std_logic lab=STACK3}
C {lab_pin.sym} 580 1500 0 0 {name=l82 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 1530 0 0 {name=l83 sig_type=std_logic lab=STACK4}
C {lab_pin.sym} 620 1500 0 0 {name=l84 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MH5 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l85 sig_type=std_logic lab=STACK4}
C {lab_pin.sym} 780 1500 0 0 {name=l86 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 820 1530 0 0 {name=l87 sig_type=std_logic lab=STACK5}
C {lab_pin.sym} 820 1500 0 0 {name=l88 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=MH6 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l89 sig_type=std_logic lab=STACK5}
C {lab_pin.sym} 980 1500 0 0 {name=l90 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1020 1530 0 0 {name=l91 sig_type=std_logic lab=STACK6}
C {lab_pin.sym} 1020 1500 0 0 {name=l92 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MH7 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l93 sig_type=std_logic lab=STACK6}
C {lab_pin.sym} 1180 1500 0 0 {name=l94 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1220 1530 0 0 {name=l95 sig_type=std_logic lab=STACK7}
C {lab_pin.sym} 1220 1500 0 0 {name=l96 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MH8 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l97 sig_type=std_logic lab=STACK7}
C {lab_pin.sym} 1380 1500 0 0 {name=l98 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1420 1530 0 0 {name=l99 sig_type=std_logic lab=STACK8}
C {lab_pin.sym} 1420 1500 0 0 {name=l100 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MH9 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l101 sig_type=std_logic lab=STACK8}
C {lab_pin.sym} 1580 1500 0 0 {name=l102 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1620 1530 0 0 {name=l103 sig_type=std_logic lab=STACK9}
C {lab_pin.sym} 1620 1500 0 0 {name=l104 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MH10 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l105 sig_type=std_logic lab=STACK9}
C {lab_pin.sym} 1780 1500 0 0 {name=l106 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1820 1530 0 0 {name=l107 sig_type=std_logic lab=STACK10}
C {lab_pin.sym} 1820 1500 0 0 {name=l108 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MH11 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l109 sig_type=std_logic lab=STACK10}
C {lab_pin.sym} 1980 1500 0 0 {name=l110 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2020 1530 0 0 {name=l111 sig_type=std_logic lab=STACK11}
C {lab_pin.sym} 2020 1500 0 0 {name=l112 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1500 0 0 {name=MH12 W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l113 sig_type=std_logic lab=STACK11}
C {lab_pin.sym} 2180 1500 0 0 {name=l114 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2220 1530 0 0 {name=l115 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 2220 1500 0 0 {name=l116 sig_type=std_logic lab=DIODE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MHFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l117 sig_type=std_logic lab=STEER}
C {lab_pin.sym} -20 1800 0 0 {name=l118 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 20 1830 0 0 {name=l119 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 20 1800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {OUT high: the current goes into FIRST and holds it high} -40 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MHFP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l121 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 180 1800 0 0 {name=l122 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 220 1830 0 0 {name=l123 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 220 1800 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {p side, conducts at ff 70 C, long so it leaks little when off} 160 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MHDN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l125 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 380 1800 0 0 {name=l126 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 420 1830 0 0 {name=l127 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 420 1800 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {OUT low: the current goes into DIODE and holds FIRST low} 360 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=MHDP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l129 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 580 1800 0 0 {name=l130 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 620 1830 0 0 {name=l131 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 1800 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {same as MHFP} 560 1860 0 0 0.15 0.15 {}
T {Second stage and output} -40 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=M2D W=4 L=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2300 0 0 {name=l134 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 2330 0 0 {name=l135 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 2300 0 0 {name=l136 sig_type=std_logic lab=DIODE}
T {two load fingers in the load's well, about 2.5 nA, 80 um2 for matching} -40 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2300 0 0 {name=M2F W=4 L=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2300 0 0 {name=l138 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 220 2330 0 0 {name=l139 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 220 2300 0 0 {name=l140 sig_type=std_logic lab=DIODE}
T {same as M2D: SECOND switches where FIRST crosses DIODE} 160 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2300 0 0 {name=MN2DA1 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l141 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 380 2300 0 0 {name=l142 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 420 2330 0 0 {name=l143 sig_type=std_logic lab=MIRRORMID}
C {lab_pin.sym} 420 2300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {mirror, 2 x 2 units each side for matching} 360 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2300 0 0 {name=MN2DA2 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l145 sig_type=std_logic lab=MIRRORMID}
C {lab_pin.sym} 580 2300 0 0 {name=l146 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 620 2330 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2300 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2300 0 0 {name=MN2DB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l149 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 780 2300 0 0 {name=l150 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 820 2330 0 0 {name=l151 sig_type=std_logic lab=MIRRORMID}
C {lab_pin.sym} 820 2300 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2300 0 0 {name=MN2DB2 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l153 sig_type=std_logic lab=MIRRORMID}
C {lab_pin.sym} 980 2300 0 0 {name=l154 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1020 2330 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2300 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2300 0 0 {name=MN2FA1 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l157 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 1180 2300 0 0 {name=l158 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1220 2330 0 0 {name=l159 sig_type=std_logic lab=SECONDMID}
C {lab_pin.sym} 1220 2300 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2300 0 0 {name=MN2FA2 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l161 sig_type=std_logic lab=SECONDMID}
C {lab_pin.sym} 1380 2300 0 0 {name=l162 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1420 2330 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2300 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2300 0 0 {name=MN2FB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2270 0 0 {name=l165 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 1580 2300 0 0 {name=l166 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1620 2330 0 0 {name=l167 sig_type=std_logic lab=SECONDMID}
C {lab_pin.sym} 1620 2300 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2300 0 0 {name=MN2FB2 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=l169 sig_type=std_logic lab=SECONDMID}
C {lab_pin.sym} 1780 2300 0 0 {name=l170 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1820 2330 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2300 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2300 0 0 {name=MINP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2300 0 0 {name=l174 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 2020 2330 0 0 {name=l175 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 2300 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {weak and long: leaks below 0.1 nA at ff 70 C} 1960 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 2300 0 0 {name=MINN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=l177 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2180 2300 0 0 {name=l178 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 2220 2330 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2300 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {strong, so OUT stays low while SECOND rises with the supply} 2160 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MS1P W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l182 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 20 2630 0 0 {name=l183 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 20 2600 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {STATE and STATEB drive the transmission gates, so OUT carries only FLAG} -40 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2600 0 0 {name=MS1N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l185 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 180 2600 0 0 {name=l186 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 220 2630 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {same} 160 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2600 0 0 {name=MS2P W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=l190 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 420 2630 0 0 {name=l191 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 420 2600 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {same} 360 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2600 0 0 {name=MS2N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l193 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 580 2600 0 0 {name=l194 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 620 2630 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {same} 560 2660 0 0 0.15 0.15 {}
T {Estimated wire loads} -40 3000 0 0 0.3 0.3 {}
C {capa.sym} 0 3100 0 0 {name=Cw0 m=1 value=5f}
C {lab_pin.sym} 0 3070 0 0 {name=l197 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 0 3130 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {capa.sym} 100 3100 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 100 3070 0 0 {name=l199 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 100 3130 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {capa.sym} 200 3100 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 200 3070 0 0 {name=l201 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 200 3130 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {capa.sym} 300 3100 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 300 3070 0 0 {name=l203 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 300 3130 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {capa.sym} 400 3100 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 400 3070 0 0 {name=l205 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 400 3130 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {capa.sym} 500 3100 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 500 3070 0 0 {name=l207 sig_type=std_logic lab=SIGTAIL}
C {lab_pin.sym} 500 3130 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {capa.sym} 600 3100 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 600 3070 0 0 {name=l209 sig_type=std_logic lab=THRTAIL}
C {lab_pin.sym} 600 3130 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {capa.sym} 700 3100 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 700 3070 0 0 {name=l211 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 700 3130 0 0 {name=l212 sig_type=std_logic lab=VSS}
