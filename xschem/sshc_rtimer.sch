v {xschem version=3.4.7 file_version=1.2}
T {sshc_rtimer.sch  restart timer, V_S domain} 0 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=IBRT}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=CONDH}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=ENH}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=RANGEH}
C {opin.sym} -400 -340 0 0 {name=p5 lab=WAKE}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VS}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNB W=1 L=4 nf=1 mult=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBRT}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBRT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
T {takes IBRT, four units so that each unit leg is IBRT/4} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MNC W=1 L=16 nf=1 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=RAMP}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IBRT}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=GND}
T {ramp current IBRT/16, about 0.9 nA at tt} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNL W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=D}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=IBRT}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=GND}
T {detector load IBRT/4} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPD W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VS}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=RAMP}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VS}
T {trips at V_S - V_RAMP = V_SG at IBRT/4, about 0.9 V at tt} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPH2 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VS}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=H}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=RAMP}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VS}
T {twin of MPD, switched in once tripped} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPH W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=H}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=X}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VS}
T {strong, so the hysteresis is in before WAKE rises} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPI1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VS}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=D}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MNI1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=X}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=S1}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=D}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MNS1 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=GND}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=IBRT}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=GND}
T {starves the crossbar current to IBRT/4} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MPI2 W=0.42 L=4 nf=1 mult=1}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=VS}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=WAKE}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VS}
T {weak and long: WAKE rises only well after MPH is on} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MNI2 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=WAKE}
C {lab_pin.sym} 1620 330 0 0 {name=l42 lab=S2}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=X}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MNS2 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 2020 330 0 0 {name=l46 lab=GND}
C {lab_pin.sym} 1980 300 0 0 {name=l47 lab=IBRT}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=GND}
T {starved as MNS1} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPI3 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VS}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=WB}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=WAKE}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MNI3 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=WB}
C {lab_pin.sym} 420 630 0 0 {name=l54 lab=S3}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=WAKE}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MNS3 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=S3}
C {lab_pin.sym} 820 630 0 0 {name=l58 lab=GND}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=IBRT}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=GND}
T {starved as MNS1} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MPRW W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=VS}
C {lab_pin.sym} 1220 630 0 0 {name=l62 lab=RAMP}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=WB}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VS}
T {refills 12 pF in about a microsecond} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MPRC W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=VS}
C {lab_pin.sym} 1620 630 0 0 {name=l66 lab=RAMP}
C {lab_pin.sym} 1580 600 0 0 {name=l67 lab=CONDB}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=VS}
T {holds the ramp at V_S while COND is high} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=MPRE W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=VS}
C {lab_pin.sym} 2020 630 0 0 {name=l70 lab=RAMP}
C {lab_pin.sym} 1980 600 0 0 {name=l71 lab=ENH}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=VS}
T {holds the ramp at V_S while EN or VDDL-good is low} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MPC W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=VS}
C {lab_pin.sym} 20 930 0 0 {name=l74 lab=CONDB}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=CONDH}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MNCI W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=CONDB}
C {lab_pin.sym} 420 930 0 0 {name=l78 lab=S4}
C {lab_pin.sym} 380 900 0 0 {name=l79 lab=CONDH}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MNS4 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=S4}
C {lab_pin.sym} 820 930 0 0 {name=l82 lab=GND}
C {lab_pin.sym} 780 900 0 0 {name=l83 lab=IBRT}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=GND}
T {starved: COND edges are slow} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=MPG W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=VS}
C {lab_pin.sym} 1220 930 0 0 {name=l86 lab=RANGEB}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=RANGEH}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 900 0 0 {name=MNG W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=RANGEB}
C {lab_pin.sym} 1620 930 0 0 {name=l90 lab=GND}
C {lab_pin.sym} 1580 900 0 0 {name=l91 lab=RANGEH}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=GND}
T {RANGEH is a full-swing static level} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 900 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=CB}
C {lab_pin.sym} 2020 930 0 0 {name=l94 lab=RAMP}
C {lab_pin.sym} 1980 900 0 0 {name=l95 lab=RANGEB}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=VS}
T {bulk: adds CB; the gate at 0 keeps it on down to V_S = 2.0 V} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l97 lab=RAMP}
C {lab_pin.sym} 0 1330 0 0 {name=l98 lab=VS}
T {0.2 pF MIM, 0.25 pF with the gates on RAMP: MEMS period 215 us at tt, 117 us at ff} 40 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=CB1 model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l99 lab=CB}
C {lab_pin.sym} 400 1330 0 0 {name=l100 lab=VS}
T {6 x 2.0 pF, 50 x the MEMS period; metal3 on V_S} 440 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CB2 model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l101 lab=CB}
C {lab_pin.sym} 800 1330 0 0 {name=l102 lab=VS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=CB3 model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l103 lab=CB}
C {lab_pin.sym} 1200 1330 0 0 {name=l104 lab=VS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=CB4 model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l105 lab=CB}
C {lab_pin.sym} 1600 1330 0 0 {name=l106 lab=VS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=CB5 model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l107 lab=CB}
C {lab_pin.sym} 2000 1330 0 0 {name=l108 lab=VS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1300 0 0 {name=CB6 model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 0 {name=l109 lab=CB}
C {lab_pin.sym} 2400 1330 0 0 {name=l110 lab=VS}
C {capa.sym} 2800 1300 0 0 {name=CWW value=2f m=1}
C {lab_pin.sym} 2800 1270 0 0 {name=l111 lab=WAKE}
C {lab_pin.sym} 2800 1330 0 0 {name=l112 lab=GND}
T {wire-load estimate} 2820 1290 0 0 0.2 0.2 {}
