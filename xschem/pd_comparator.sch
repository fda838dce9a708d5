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
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=SIGTAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=SIGTAIL1}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail: 4 in series of 4 VBN unit fingers for 10 nA, 16 units because the tail ratio sets the gain ratio (2.4 % sigma)} 360 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MTS2 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=SIGTAIL1}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=SIGTAIL2}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MTS3 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=SIGTAIL2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=SIGTAIL3}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MTS4 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=SIGTAIL3}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MTT1 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l33 sig_type=std_logic lab=THRTAIL}
C {lab_pin.sym} 380 500 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 530 0 0 {name=l35 sig_type=std_logic lab=THRTAIL1}
C {lab_pin.sym} 420 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {same as the signal tail} 360 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MTT2 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l37 sig_type=std_logic lab=THRTAIL1}
C {lab_pin.sym} 580 500 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 530 0 0 {name=l39 sig_type=std_logic lab=THRTAIL2}
C {lab_pin.sym} 620 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MTT3 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l41 sig_type=std_logic lab=THRTAIL2}
C {lab_pin.sym} 780 500 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 530 0 0 {name=l43 sig_type=std_logic lab=THRTAIL3}
C {lab_pin.sym} 820 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MTT4 W=8 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l45 sig_type=std_logic lab=THRTAIL3}
C {lab_pin.sym} 980 500 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Load} -40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MLD1 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l49 sig_type=std_logic lab=DIODEMID}
C {lab_pin.sym} -20 1000 0 0 {name=l50 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 970 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l52 sig_type=std_logic lab=WELL}
T {diode, two in series of 16 fingers 2/20: V_SD 0.35 V at ss 0.54 V 0 C, 4U_T at ff 70 C} -40 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MLD2 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l53 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 180 1000 0 0 {name=l54 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 220 970 0 0 {name=l55 sig_type=std_logic lab=DIODEMID}
C {lab_pin.sym} 220 1000 0 0 {name=l56 sig_type=std_logic lab=WELL}
T {1280 um2 a side for matching} 160 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MLF1 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l57 sig_type=std_logic lab=FIRSTMID}
C {lab_pin.sym} 380 1000 0 0 {name=l58 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 420 970 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l60 sig_type=std_logic lab=WELL}
T {same as MLD1} 360 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MLF2 W=32 L=20 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l61 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 580 1000 0 0 {name=l62 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 620 970 0 0 {name=l63 sig_type=std_logic lab=FIRSTMID}
C {lab_pin.sym} 620 1000 0 0 {name=l64 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MXD1 W=24 L=20 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l65 sig_type=std_logic lab=CROSSDMID}
C {lab_pin.sym} 780 1000 0 0 {name=l66 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 820 970 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l68 sig_type=std_logic lab=WELL}
T {cross-coupled, 12 fingers: 3/4 of the diode, so the pair stays clearly below latching} 760 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MXD2 W=24 L=20 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l69 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 980 1000 0 0 {name=l70 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1020 970 0 0 {name=l71 sig_type=std_logic lab=CROSSDMID}
C {lab_pin.sym} 1020 1000 0 0 {name=l72 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MXF1 W=24 L=20 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l73 sig_type=std_logic lab=CROSSFMID}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1220 970 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l76 sig_type=std_logic lab=WELL}
T {same as MXD1} 1160 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MXF2 W=24 L=20 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l77 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1380 1000 0 0 {name=l78 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1420 970 0 0 {name=l79 sig_type=std_logic lab=CROSSFMID}
C {lab_pin.sym} 1420 1000 0 0 {name=l80 sig_type=std_logic lab=WELL}
T {Load well} -40 1400 0 0 0.3 0.3 {}
T {The load, M2D and M2F sit in one n-well on WELL, so their forward source junctions feed the replica, never DIODE or FIRST} -40 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MWR1 W=16 L=20 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l81 sig_type=std_logic lab=WELLMID}
C {lab_pin.sym} -20 1500 0 0 {name=l82 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 20 1470 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l84 sig_type=std_logic lab=WELL}
T {replica DTMOS diode, 8 fingers at 2.5 nA: WELL sits 5 to 25 mV above the load drains} -40 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MWR2 W=16 L=20 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l85 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 180 1500 0 0 {name=l86 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 220 1470 0 0 {name=l87 sig_type=std_logic lab=WELLMID}
C {lab_pin.sym} 220 1500 0 0 {name=l88 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MWS1 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l89 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 380 1500 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 1530 0 0 {name=l91 sig_type=std_logic lab=WELLSINK1}
C {lab_pin.sym} 420 1500 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {four VBN units in series, 2.5 nA} 360 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=MWS2 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l93 sig_type=std_logic lab=WELLSINK1}
C {lab_pin.sym} 580 1500 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1530 0 0 {name=l95 sig_type=std_logic lab=WELLSINK2}
C {lab_pin.sym} 620 1500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=MWS3 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l97 sig_type=std_logic lab=WELLSINK2}
C {lab_pin.sym} 780 1500 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1530 0 0 {name=l99 sig_type=std_logic lab=WELLSINK3}
C {lab_pin.sym} 820 1500 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MWS4 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l101 sig_type=std_logic lab=WELLSINK3}
C {lab_pin.sym} 980 1500 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 1530 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1500 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Hysteresis} -40 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MHF W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l105 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} -20 2000 0 0 {name=l106 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 20 2030 0 0 {name=l107 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 20 2000 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {OUT low: the sink holds FIRST low} -40 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2000 0 0 {name=MHD W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l109 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 180 2000 0 0 {name=l110 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 220 2030 0 0 {name=l111 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 220 2000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {OUT high: the sink pulls DIODE, so FIRST stays high} 160 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MHS1 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l113 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 380 2000 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 2030 0 0 {name=l115 sig_type=std_logic lab=STEER1}
C {lab_pin.sym} 420 2000 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {sink: five 0.5/20 in series, 1/100 of the VBN unit, about 0.1 nA} 360 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2000 0 0 {name=MHS2 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l117 sig_type=std_logic lab=STEER1}
C {lab_pin.sym} 580 2000 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 2030 0 0 {name=l119 sig_type=std_logic lab=STEER2}
C {lab_pin.sym} 620 2000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=MHS3 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l121 sig_type=std_logic lab=STEER2}
C {lab_pin.sym} 780 2000 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 2030 0 0 {name=l123 sig_type=std_logic lab=STEER3}
C {lab_pin.sym} 820 2000 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2000 0 0 {name=MHS4 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l125 sig_type=std_logic lab=STEER3}
C {lab_pin.sym} 980 2000 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 2030 0 0 {name=l127 sig_type=std_logic lab=STEER4}
C {lab_pin.sym} 1020 2000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=MHS5 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l129 sig_type=std_logic lab=STEER4}
C {lab_pin.sym} 1180 2000 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 2030 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {Second stage and output} -40 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=M2D1 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l133 sig_type=std_logic lab=MIRRORHIGH1}
C {lab_pin.sym} -20 2500 0 0 {name=l134 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 2470 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2500 0 0 {name=l136 sig_type=std_logic lab=WELL}
T {10 load fingers 20/20, four in series: 5/16 of the diode current, 1600 um2 for matching} -40 2560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2500 0 0 {name=M2D2 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l137 sig_type=std_logic lab=MIRRORHIGH2}
C {lab_pin.sym} 180 2500 0 0 {name=l138 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 220 2470 0 0 {name=l139 sig_type=std_logic lab=MIRRORHIGH1}
C {lab_pin.sym} 220 2500 0 0 {name=l140 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2500 0 0 {name=M2D3 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2530 0 0 {name=l141 sig_type=std_logic lab=MIRRORHIGH3}
C {lab_pin.sym} 380 2500 0 0 {name=l142 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 420 2470 0 0 {name=l143 sig_type=std_logic lab=MIRRORHIGH2}
C {lab_pin.sym} 420 2500 0 0 {name=l144 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2500 0 0 {name=M2D4 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l145 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 580 2500 0 0 {name=l146 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 2470 0 0 {name=l147 sig_type=std_logic lab=MIRRORHIGH3}
C {lab_pin.sym} 620 2500 0 0 {name=l148 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2500 0 0 {name=M2F1 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2530 0 0 {name=l149 sig_type=std_logic lab=SECONDHIGH1}
C {lab_pin.sym} 780 2500 0 0 {name=l150 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 820 2470 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2500 0 0 {name=l152 sig_type=std_logic lab=WELL}
T {same as M2D1: SECOND switches where FIRST crosses DIODE} 760 2560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2500 0 0 {name=M2F2 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2530 0 0 {name=l153 sig_type=std_logic lab=SECONDHIGH2}
C {lab_pin.sym} 980 2500 0 0 {name=l154 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1020 2470 0 0 {name=l155 sig_type=std_logic lab=SECONDHIGH1}
C {lab_pin.sym} 1020 2500 0 0 {name=l156 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2500 0 0 {name=M2F3 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 0 {name=l157 sig_type=std_logic lab=SECONDHIGH3}
C {lab_pin.sym} 1180 2500 0 0 {name=l158 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1220 2470 0 0 {name=l159 sig_type=std_logic lab=SECONDHIGH2}
C {lab_pin.sym} 1220 2500 0 0 {name=l160 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2500 0 0 {name=M2F4 W=20 L=20 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2530 0 0 {name=l161 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 1380 2500 0 0 {name=l162 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1420 2470 0 0 {name=l163 sig_type=std_logic lab=SECONDHIGH3}
C {lab_pin.sym} 1420 2500 0 0 {name=l164 sig_type=std_logic lab=WELL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2500 0 0 {name=MN2D1 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 0 {name=l165 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1580 2500 0 0 {name=l166 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1620 2530 0 0 {name=l167 sig_type=std_logic lab=MIRRORLOW1}
C {lab_pin.sym} 1620 2500 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {mirror, four 8/20 in series each side, 640 um2 for matching} 1560 2560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2500 0 0 {name=MN2D2 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l169 sig_type=std_logic lab=MIRRORLOW1}
C {lab_pin.sym} 1780 2500 0 0 {name=l170 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1820 2530 0 0 {name=l171 sig_type=std_logic lab=MIRRORLOW2}
C {lab_pin.sym} 1820 2500 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2500 0 0 {name=MN2D3 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2470 0 0 {name=l173 sig_type=std_logic lab=MIRRORLOW2}
C {lab_pin.sym} 1980 2500 0 0 {name=l174 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2020 2530 0 0 {name=l175 sig_type=std_logic lab=MIRRORLOW3}
C {lab_pin.sym} 2020 2500 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 2500 0 0 {name=MN2D4 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2470 0 0 {name=l177 sig_type=std_logic lab=MIRRORLOW3}
C {lab_pin.sym} 2180 2500 0 0 {name=l178 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2220 2530 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2500 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2500 0 0 {name=MN2F1 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2470 0 0 {name=l181 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 2380 2500 0 0 {name=l182 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2420 2530 0 0 {name=l183 sig_type=std_logic lab=SECONDLOW1}
C {lab_pin.sym} 2420 2500 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2500 0 0 {name=MN2F2 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2470 0 0 {name=l185 sig_type=std_logic lab=SECONDLOW1}
C {lab_pin.sym} 2580 2500 0 0 {name=l186 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2620 2530 0 0 {name=l187 sig_type=std_logic lab=SECONDLOW2}
C {lab_pin.sym} 2620 2500 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 2500 0 0 {name=MN2F3 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 2470 0 0 {name=l189 sig_type=std_logic lab=SECONDLOW2}
C {lab_pin.sym} 2780 2500 0 0 {name=l190 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2820 2530 0 0 {name=l191 sig_type=std_logic lab=SECONDLOW3}
C {lab_pin.sym} 2820 2500 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2500 0 0 {name=MN2F4 W=8 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 0 {name=l193 sig_type=std_logic lab=SECONDLOW3}
C {lab_pin.sym} 2980 2500 0 0 {name=l194 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 3020 2530 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 2500 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2900 0 0 {name=CSTART model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2870 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2930 0 0 {name=l198 sig_type=std_logic lab=SECOND}
T {MIM 8 x 8 um to VDD: SECOND follows the supply ramp, so OUT starts low} 1360 2960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2900 0 0 {name=MINP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l199 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 2900 0 0 {name=l200 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 20 2870 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2900 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {driven by STATEB, so OUT switches with the steering state} -40 2960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2900 0 0 {name=MINN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l203 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 2900 0 0 {name=l204 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 220 2930 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2900 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {strong, so OUT stays low while the supply ramps} 160 2960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2900 0 0 {name=MS1P W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2930 0 0 {name=l207 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 380 2900 0 0 {name=l208 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 420 2870 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2900 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {STATE and STATEB drive the steering switches and OUT} 360 2960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2900 0 0 {name=MS1N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2870 0 0 {name=l211 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 580 2900 0 0 {name=l212 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 620 2930 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2900 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {same} 560 2960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2900 0 0 {name=MS2P W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2930 0 0 {name=l215 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 780 2900 0 0 {name=l216 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 820 2870 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2900 0 0 {name=l218 sig_type=std_logic lab=VDD}
T {same} 760 2960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2900 0 0 {name=MS2N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2870 0 0 {name=l219 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 980 2900 0 0 {name=l220 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 1020 2930 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2900 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {same} 960 2960 0 0 0.15 0.15 {}
T {Estimated wire loads} -40 3300 0 0 0.3 0.3 {}
C {capa.sym} 0 3400 0 0 {name=Cw0 m=1 value=5f}
C {lab_pin.sym} 0 3370 0 0 {name=l223 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 0 3430 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 100 3400 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 100 3370 0 0 {name=l225 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 100 3430 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 200 3400 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 200 3370 0 0 {name=l227 sig_type=std_logic lab=SECOND}
C {lab_pin.sym} 200 3430 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 300 3400 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 300 3370 0 0 {name=l229 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 300 3430 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 400 3400 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 400 3370 0 0 {name=l231 sig_type=std_logic lab=STATEB}
C {lab_pin.sym} 400 3430 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 500 3400 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 500 3370 0 0 {name=l233 sig_type=std_logic lab=SIGTAIL}
C {lab_pin.sym} 500 3430 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 600 3400 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 600 3370 0 0 {name=l235 sig_type=std_logic lab=THRTAIL}
C {lab_pin.sym} 600 3430 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 700 3400 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 700 3370 0 0 {name=l237 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 700 3430 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {capa.sym} 800 3400 0 0 {name=Cw8 m=1 value=10f}
C {lab_pin.sym} 800 3370 0 0 {name=l239 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 800 3430 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {capa.sym} 900 3400 0 0 {name=Cw9 m=1 value=3f}
C {lab_pin.sym} 900 3370 0 0 {name=l241 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 900 3430 0 0 {name=l242 sig_type=std_logic lab=VSS}
