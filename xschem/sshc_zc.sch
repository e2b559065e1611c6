v {xschem version=3.4.7 file_version=1.2}
T {sshc_zc.sch  SPASS drop regulator and COND comparator} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VR}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VS}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VMAX}
C {opin.sym} -400 -180 0 0 {name=p4 lab=SPG}
C {opin.sym} -400 -140 0 0 {name=p5 lab=COND}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=FLIPH}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNB W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
T {bias diode, I_b from sshc_bias} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN1 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=GND}
T {I_b into the common-gate reference} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPA W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VS}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=A}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VMAX}
T {common-gate input, VS side} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPB W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VR}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=S}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=A}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VMAX}
T {common-gate input, VR side: I_b exp(drop / U_T)} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNS W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=S}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=GND}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=S}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=GND}
T {sense diode} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MNX W=1 L=4 nf=1 mult=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=SPG}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=XS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=S}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=GND}
T {two sense copies into SPG: the count sets the loop gain} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MNXS W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=XS}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=GND}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=FLB}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=GND}
T {cuts the sense current during FLIP, so the pull-up draws nothing from the well} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=MNP W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=GND}
C {lab_pin.sym} 380 240 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=GND}
T {I_b into the VS-side reference} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=MPRF W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=VS}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 780 240 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=VMAX}
T {reference diode for I_src} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=MPSRC W=1 L=4 nf=1 mult=4}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=VS}
C {lab_pin.sym} 1220 270 0 0 {name=l38 lab=SPG}
C {lab_pin.sym} 1180 240 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=VMAX}
T {I_src = 4 I_b against 2 I_sense: SPASS opens below a drop of about U_T ln 2} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 240 0 0 {name=MPD W=0.42 L=2 nf=1 mult=1}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=VR}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=SPG}
C {lab_pin.sym} 1580 240 0 0 {name=l43 lab=SPG}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=VMAX}
T {SPASS mirror diode, I_d = 2 I_sense - I_src; L = 2 keeps the 1 uA loop gain under 17 dB} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 240 0 0 {name=MPDC W=0.42 L=2 nf=1 mult=16}
C {lab_pin.sym} 2020 210 0 0 {name=l45 lab=VR}
C {lab_pin.sym} 2020 270 0 0 {name=l46 lab=C}
C {lab_pin.sym} 1980 240 0 0 {name=l47 lab=SPG}
C {lab_pin.sym} 2020 240 0 0 {name=l48 lab=VMAX}
T {16 exact copies of MPD, 16 I_d into C: the old gate area at a quarter of the current. A PMOS ratio drifts with L, so the copy keeps L = 2} 2040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MNTH W=1 L=4 nf=1 mult=19}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=T}
C {lab_pin.sym} 20 510 0 0 {name=l50 lab=GND}
C {lab_pin.sym} -20 480 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=GND}
T {fall at 19 I_b against 16 I_d, 0.8-2.2 uA of VR current: above the C_P discharge at zero I_P. This sink is all the comparator draws while SPASS conducts} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MNH W=1 L=4 nf=1 mult=2}
C {lab_pin.sym} 420 450 0 0 {name=l53 lab=H}
C {lab_pin.sym} 420 510 0 0 {name=l54 lab=GND}
C {lab_pin.sym} 380 480 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=GND}
T {hysteresis: rise at 21 I_b, 2.9-3.9 uA of VR current} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MNHS W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=T}
C {lab_pin.sym} 820 510 0 0 {name=l58 lab=H}
C {lab_pin.sym} 780 480 0 0 {name=l59 lab=CB}
C {lab_pin.sym} 820 480 0 0 {name=l60 lab=GND}
T {hysteresis switch} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 480 0 0 {name=MNC0 W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=GND}
C {lab_pin.sym} 1220 510 0 0 {name=l62 lab=C}
C {lab_pin.sym} 1180 480 0 0 {name=l63 lab=ALB}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=GND}
T {holds COND low while the bias is dead} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 480 0 0 {name=MPC1 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1620 450 0 0 {name=l65 lab=VS}
C {lab_pin.sym} 1620 510 0 0 {name=l66 lab=CB}
C {lab_pin.sym} 1580 480 0 0 {name=l67 lab=C}
C {lab_pin.sym} 1620 480 0 0 {name=l68 lab=VS}
T {strong PMOS, weak NMOS: trips near the top, so C swings less and COND falls sooner} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 480 0 0 {name=MNC1 W=0.42 L=4 nf=1 mult=1}
C {lab_pin.sym} 2020 450 0 0 {name=l69 lab=CB}
C {lab_pin.sym} 2020 510 0 0 {name=l70 lab=GND}
C {lab_pin.sym} 1980 480 0 0 {name=l71 lab=C}
C {lab_pin.sym} 2020 480 0 0 {name=l72 lab=GND}
T {long L also limits the crowbar current} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 480 0 0 {name=MNTC W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2420 450 0 0 {name=l137 lab=C}
C {lab_pin.sym} 2420 510 0 0 {name=l138 lab=T}
C {lab_pin.sym} 2380 480 0 0 {name=l139 lab=VS}
C {lab_pin.sym} 2420 480 0 0 {name=l140 lab=GND}
T {cascode: without it the swing of C couples through the sinks' Cgd into IB and cuts I_b by half as COND falls} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=MPC2 W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=VS}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=COND}
C {lab_pin.sym} -20 720 0 0 {name=l75 lab=CB}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=VS}
T {COND driver} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 720 0 0 {name=MNC2 W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 420 690 0 0 {name=l77 lab=COND}
C {lab_pin.sym} 420 750 0 0 {name=l78 lab=GND}
C {lab_pin.sym} 380 720 0 0 {name=l79 lab=CB}
C {lab_pin.sym} 420 720 0 0 {name=l80 lab=GND}
T {COND driver} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 720 0 0 {name=MPAL W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 690 0 0 {name=l81 lab=VS}
C {lab_pin.sym} 820 750 0 0 {name=l82 lab=AL}
C {lab_pin.sym} 780 720 0 0 {name=l83 lab=PB}
C {lab_pin.sym} 820 720 0 0 {name=l84 lab=VMAX}
T {alive sense: a copy of I_b} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=MNAL W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 690 0 0 {name=l85 lab=AL}
C {lab_pin.sym} 1220 750 0 0 {name=l86 lab=GND}
C {lab_pin.sym} 1180 720 0 0 {name=l87 lab=GND}
C {lab_pin.sym} 1220 720 0 0 {name=l88 lab=GND}
T {leaker: AL at ground in the zero state} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 720 0 0 {name=MCAL W=10 L=5 nf=1 mult=1}
C {lab_pin.sym} 1620 690 0 0 {name=l89 lab=GND}
C {lab_pin.sym} 1620 750 0 0 {name=l90 lab=GND}
C {lab_pin.sym} 1580 720 0 0 {name=l91 lab=AL}
C {lab_pin.sym} 1620 720 0 0 {name=l92 lab=GND}
T {MOS capacitor, about 100 fF: a V_S step must not couple AL up} 1640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 720 0 0 {name=MPA1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2020 690 0 0 {name=l93 lab=VS}
C {lab_pin.sym} 2020 750 0 0 {name=l94 lab=ALB}
C {lab_pin.sym} 1980 720 0 0 {name=l95 lab=AL}
C {lab_pin.sym} 2020 720 0 0 {name=l96 lab=VS}
T {alive inverter} 2040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MNA1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=ALB}
C {lab_pin.sym} 20 990 0 0 {name=l98 lab=GND}
C {lab_pin.sym} -20 960 0 0 {name=l99 lab=AL}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=GND}
T {alive inverter} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 960 0 0 {name=MPA2 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 420 930 0 0 {name=l101 lab=VS}
C {lab_pin.sym} 420 990 0 0 {name=l102 lab=ALV}
C {lab_pin.sym} 380 960 0 0 {name=l103 lab=ALB}
C {lab_pin.sym} 420 960 0 0 {name=l104 lab=VS}
T {alive buffer} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 960 0 0 {name=MNA2 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 820 930 0 0 {name=l105 lab=ALV}
C {lab_pin.sym} 820 990 0 0 {name=l106 lab=GND}
C {lab_pin.sym} 780 960 0 0 {name=l107 lab=ALB}
C {lab_pin.sym} 820 960 0 0 {name=l108 lab=GND}
T {alive buffer} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 960 0 0 {name=MPU2 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1220 930 0 0 {name=l109 lab=VMAX}
C {lab_pin.sym} 1220 990 0 0 {name=l110 lab=SPG}
C {lab_pin.sym} 1180 960 0 0 {name=l111 lab=ALV}
C {lab_pin.sym} 1220 960 0 0 {name=l112 lab=VMAX}
T {SPASS off until the bias runs: DCS carries cold start} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=MPF1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1620 930 0 0 {name=l113 lab=VS}
C {lab_pin.sym} 1620 990 0 0 {name=l114 lab=FLB}
C {lab_pin.sym} 1580 960 0 0 {name=l115 lab=FLIPH}
C {lab_pin.sym} 1620 960 0 0 {name=l116 lab=VS}
T {FLIPH inverter} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 960 0 0 {name=MNF1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2020 930 0 0 {name=l117 lab=FLB}
C {lab_pin.sym} 2020 990 0 0 {name=l118 lab=GND}
C {lab_pin.sym} 1980 960 0 0 {name=l119 lab=FLIPH}
C {lab_pin.sym} 2020 960 0 0 {name=l120 lab=GND}
T {FLIPH inverter} 2040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MPU1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=VMAX}
C {lab_pin.sym} 20 1230 0 0 {name=l122 lab=SPG}
C {lab_pin.sym} -20 1200 0 0 {name=l123 lab=FLB}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=VMAX}
T {FLIPH high forces SPASS off} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=C1 m=1 value=15f}
C {lab_pin.sym} 0 1510 0 0 {name=l125 lab=SPG}
C {lab_pin.sym} 0 1570 0 0 {name=l126 lab=GND}
C {capa.sym} 200 1540 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 200 1510 0 0 {name=l127 lab=S}
C {lab_pin.sym} 200 1570 0 0 {name=l128 lab=GND}
C {capa.sym} 400 1540 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 400 1510 0 0 {name=l129 lab=A}
C {lab_pin.sym} 400 1570 0 0 {name=l130 lab=GND}
C {capa.sym} 600 1540 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 600 1510 0 0 {name=l131 lab=C}
C {lab_pin.sym} 600 1570 0 0 {name=l132 lab=GND}
C {capa.sym} 800 1540 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 800 1510 0 0 {name=l133 lab=PB}
C {lab_pin.sym} 800 1570 0 0 {name=l134 lab=GND}
T {wire-load estimates} 0 1600 0 0 0.2 0.2 {}
