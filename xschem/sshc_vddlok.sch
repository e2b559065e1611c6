v {xschem version=3.4.7 file_version=1.2}
T {sshc_vddlok.sch  VDDL-good detector with hysteresis, V_S domain} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VS}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OKH}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MB W=2 L=8 nf=1 mult=4}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=GND}
T {sinks the 10 nA bias, 4 x 2/8, long for matching} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MNM W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=GND}
T {2.5 nA into the PMOS mirror} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MPD W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 320 -370 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 320 -430 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VS}
T {mirror diode, as MPR} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MPR W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 620 -370 0 0 {name=l13 lab=C}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -430 0 0 {name=l15 lab=VS}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=VS}
T {reference current 2.5 nA into C} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPA W=0.84 L=5 nf=1 mult=4}
C {lab_pin.sym} 920 -370 0 0 {name=l17 lab=A}
C {lab_pin.sym} 880 -400 0 0 {name=l18 lab=A}
C {lab_pin.sym} 920 -430 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 920 -400 0 0 {name=l20 lab=VDDL}
T {threshold = V_SG + V_GS: standard Vt and four units keep it well under 1.6 V at ss} 940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNA W=0.84 L=5 nf=1 mult=1}
C {lab_pin.sym} 920 -230 0 0 {name=l21 lab=A}
C {lab_pin.sym} 880 -200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 920 -170 0 0 {name=l23 lab=L}
C {lab_pin.sym} 920 -200 0 0 {name=l24 lab=GND}
T {pairs with MPA in the threshold} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MNL W=2 L=8 nf=1 mult=2}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=L}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=GND}
T {limits the stack to 5 nA above the threshold} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNB W=0.42 L=5 nf=1 mult=1}
C {lab_pin.sym} 1220 -230 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 1220 -170 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 1220 -200 0 0 {name=l32 lab=GND}
T {mirror of the stack current at half size: light node A for a fast fall} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MNH W=0.63 L=5 nf=1 mult=1}
C {lab_pin.sym} 1520 -230 0 0 {name=l33 lab=E}
C {lab_pin.sym} 1480 -200 0 0 {name=l34 lab=A}
C {lab_pin.sym} 1520 -170 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 1520 -200 0 0 {name=l36 lab=GND}
T {hysteresis: 1.5 x MNB added while OKH is high} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MNS W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1520 -430 0 0 {name=l37 lab=D}
C {lab_pin.sym} 1480 -400 0 0 {name=l38 lab=OKH}
C {lab_pin.sym} 1520 -370 0 0 {name=l39 lab=E}
C {lab_pin.sym} 1520 -400 0 0 {name=l40 lab=GND}
T {hysteresis switch, minimum} 1540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=MNC W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 -430 0 0 {name=l41 lab=C}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 lab=VDDL}
C {lab_pin.sym} 1220 -370 0 0 {name=l43 lab=D}
C {lab_pin.sym} 1220 -400 0 0 {name=l44 lab=GND}
T {cascode: keeps V_S off the thin drains} 1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MCS W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 620 -70 0 0 {name=l45 lab=VS}
C {lab_pin.sym} 580 -100 0 0 {name=l46 lab=C}
C {lab_pin.sym} 620 -130 0 0 {name=l47 lab=VS}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=VS}
T {pulls C up with V_S while the bias is dead} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MPL W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 920 -70 0 0 {name=l49 lab=C}
C {lab_pin.sym} 880 -100 0 0 {name=l50 lab=VS}
C {lab_pin.sym} 920 -130 0 0 {name=l51 lab=VS}
C {lab_pin.sym} 920 -100 0 0 {name=l52 lab=VS}
T {off-state leak outweighs MNC, so C rests high on a slow V_S ramp} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 230 0 0 {name=l53 lab=N1}
C {lab_pin.sym} -20 200 0 0 {name=l54 lab=C}
C {lab_pin.sym} 20 170 0 0 {name=l55 lab=VS}
C {lab_pin.sym} 20 200 0 0 {name=l56 lab=VS}
T {small first stage: C slews at 2.5 nA} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l57 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l58 lab=C}
C {lab_pin.sym} 20 330 0 0 {name=l59 lab=GND}
C {lab_pin.sym} 20 300 0 0 {name=l60 lab=GND}
T {as MP1} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MP2 W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 320 230 0 0 {name=l61 lab=N2}
C {lab_pin.sym} 280 200 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 320 170 0 0 {name=l63 lab=VS}
C {lab_pin.sym} 320 200 0 0 {name=l64 lab=VS}
T {minimum} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MN2 W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 320 270 0 0 {name=l65 lab=N2}
C {lab_pin.sym} 280 300 0 0 {name=l66 lab=N1}
C {lab_pin.sym} 320 330 0 0 {name=l67 lab=GND}
C {lab_pin.sym} 320 300 0 0 {name=l68 lab=GND}
T {minimum} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MP3 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 620 230 0 0 {name=l69 lab=OKH}
C {lab_pin.sym} 580 200 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 620 170 0 0 {name=l71 lab=VS}
C {lab_pin.sym} 620 200 0 0 {name=l72 lab=VS}
T {drives five up-shifters and a down-shifter} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 620 270 0 0 {name=l73 lab=OKH}
C {lab_pin.sym} 580 300 0 0 {name=l74 lab=N2}
C {lab_pin.sym} 620 330 0 0 {name=l75 lab=GND}
C {lab_pin.sym} 620 300 0 0 {name=l76 lab=GND}
T {as MP3} 640 280 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=CWC value=1f m=1}
C {lab_pin.sym} 900 270 0 0 {name=l77 lab=C}
C {lab_pin.sym} 900 330 0 0 {name=l78 lab=GND}
T {wire-load estimate} 920 290 0 0 0.2 0.2 {}
C {capa.sym} 1000 300 0 0 {name=CWO value=20f m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l79 lab=OKH}
C {lab_pin.sym} 1000 330 0 0 {name=l80 lab=GND}
T {wire-load estimate, OKH runs to every channel} 1020 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPG W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=VG}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=VS}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=VS}
T {2.5 nA into the fast path's reference} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNR W=2 L=1 nf=1 mult=1}
C {lab_pin.sym} 320 670 0 0 {name=l85 lab=VG}
C {lab_pin.sym} 280 700 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 320 730 0 0 {name=l87 lab=R}
C {lab_pin.sym} 320 700 0 0 {name=l88 lab=GND}
T {replica of MNF, lvt for headroom at V_S = 2.0 V} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPE W=0.84 L=5 nf=1 mult=4}
C {lab_pin.sym} 620 670 0 0 {name=l89 lab=R}
C {lab_pin.sym} 580 700 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 620 730 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 620 700 0 0 {name=l92 lab=R}
T {as MPA, own well on R} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MNE W=0.84 L=5 nf=1 mult=2}
C {lab_pin.sym} 920 670 0 0 {name=l93 lab=Q}
C {lab_pin.sym} 880 700 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 920 730 0 0 {name=l95 lab=GND}
C {lab_pin.sym} 920 700 0 0 {name=l96 lab=GND}
T {twice MNA: R sits about 50 mV under the rising threshold} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MNF W=2 L=1 nf=1 mult=1}
C {lab_pin.sym} 1220 670 0 0 {name=l97 lab=FS}
C {lab_pin.sym} 1180 700 0 0 {name=l98 lab=VG}
C {lab_pin.sym} 1220 730 0 0 {name=l99 lab=VDDL}
C {lab_pin.sym} 1220 700 0 0 {name=l100 lab=GND}
T {common gate: VDDL under R sinks FG's charge into VDDL} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 500 0 0 {name=MNK W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 1220 470 0 0 {name=l101 lab=FG}
C {lab_pin.sym} 1180 500 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 1220 530 0 0 {name=l103 lab=FS}
C {lab_pin.sym} 1220 500 0 0 {name=l104 lab=GND}
T {native cascode: conducts with VDDL a little under R, keeps V_S off MNF} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 500 0 0 {name=MPU W=2 L=8 nf=1 mult=2}
C {lab_pin.sym} 1520 530 0 0 {name=l105 lab=FG}
C {lab_pin.sym} 1480 500 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1520 470 0 0 {name=l107 lab=VS}
C {lab_pin.sym} 1520 500 0 0 {name=l108 lab=VS}
T {5 nA: twice the reference, so MNF trips under R} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 500 0 0 {name=MPF W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1820 530 0 0 {name=l109 lab=C}
C {lab_pin.sym} 1780 500 0 0 {name=l110 lab=FG}
C {lab_pin.sym} 1820 470 0 0 {name=l111 lab=VS}
C {lab_pin.sym} 1820 500 0 0 {name=l112 lab=VS}
T {fast reset: lifts C over MNB and MNH} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MCG W=5 L=5 nf=1 mult=1}
C {lab_pin.sym} 320 870 0 0 {name=l113 lab=GND}
C {lab_pin.sym} 280 900 0 0 {name=l114 lab=VG}
C {lab_pin.sym} 320 930 0 0 {name=l115 lab=GND}
C {lab_pin.sym} 320 900 0 0 {name=l116 lab=GND}
T {about 200 fF: holds VG while MNF's gate follows VDDL down} 340 880 0 0 0.2 0.2 {}
