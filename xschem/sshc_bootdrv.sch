v {xschem version=3.4.7 file_version=1.2}
T {sshc_bootdrv.sch  bootstrapped gate driver for S1, S5 and SR} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=CTA}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VB}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VS}
C {iopin.sym} -400 0 0 0 {name=p6 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=ON}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=ON}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MP3 W=1 L=2 nf=1 mult=1}
T {long L: bottom plate released after the gate} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=DLY}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=INB}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=VS}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=MN3 W=0.5 L=2 nf=1 mult=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=DLY}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP4 W=1 L=2 nf=1 mult=1}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=OFFD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=DLY}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VS}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=MN4 W=0.5 L=2 nf=1 mult=1}
C {lab_pin.sym} 520 270 0 0 {name=l29 lab=OFFD}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=DLY}
C {lab_pin.sym} 520 330 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 520 300 0 0 {name=l32 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MPD W=2 L=0.5 nf=1 mult=1}
T {2/0.5: outpulls MTOP, and the gate falls slowly enough for the channel charge to leave} 1040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=INB}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MPDF W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1520 270 0 0 {name=l37 lab=GI}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=INB}
C {lab_pin.sym} 1520 330 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 1520 300 0 0 {name=l40 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MBOT W=2 L=0.5 nf=1 mult=1}
T {bottom plate to ground while off} 2040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=BB}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=OFFD}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=GND}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 300 0 0 {name=MCHG W=4 L=0.5 nf=1 mult=1}
T {charges the boost capacitor to VB while GI is low} 2540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 330 0 0 {name=l45 lab=VB}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=GI}
C {lab_pin.sym} 2520 270 0 0 {name=l47 lab=BT}
C {lab_pin.sym} 2520 300 0 0 {name=l48 lab=BT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MTOP W=0.42 L=2 nf=1 mult=1}
T {weak on purpose: the gate ramps over about 100 ns, so the inrush from C_P cannot pull the grounded terminal below ground} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=X}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=BT}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=BT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 600 0 0 {name=MTOPF W=4 L=0.5 nf=1 mult=1}
T {GI follows BT at once, so MCHG stays off while OUT is still rising} 540 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=GI}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=X}
C {lab_pin.sym} 520 570 0 0 {name=l55 lab=BT}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=BT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=MX W=0.42 L=2 nf=1 mult=1}
T {weak: MXK must overcome it at turn-on} 1040 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 630 0 0 {name=l57 lab=X}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=GI}
C {lab_pin.sym} 1020 570 0 0 {name=l59 lab=BT}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=BT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MXK W=4 L=0.5 nf=1 mult=1}
T {starts the turn-on} 1540 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=X}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=ON}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=BB}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=MXB W=2 L=0.5 nf=1 mult=1}
T {holds MTOP on, V_SG = VB} 2040 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=GI}
C {lab_pin.sym} 2020 630 0 0 {name=l67 lab=BB}
C {lab_pin.sym} 2020 600 0 0 {name=l68 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 600 0 0 {name=MBB W=4 L=0.5 nf=1 mult=1}
T {bottom plate onto CTA} 2540 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 570 0 0 {name=l69 lab=CTA}
C {lab_pin.sym} 2480 600 0 0 {name=l70 lab=GI}
C {lab_pin.sym} 2520 630 0 0 {name=l71 lab=BB}
C {lab_pin.sym} 2520 600 0 0 {name=l72 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CB1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {CB1 + CB2 = 10 pF: the switch V_GS comes within 5 % of VB at every corner} 40 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l73 lab=BT}
C {lab_pin.sym} 0 930 0 0 {name=l74 lab=BB}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 900 0 0 {name=CB2 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l75 lab=BB}
C {lab_pin.sym} 500 930 0 0 {name=l76 lab=BT}
C {capa.sym} 1000 900 0 0 {name=CW1 value=20f m=1}
T {wire-load estimate} 1040 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 870 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1000 930 0 0 {name=l78 lab=GND}
C {capa.sym} 1500 900 0 0 {name=CW2 value=50f m=1}
T {wire-load and n-well estimate} 1540 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 0 {name=l79 lab=BT}
C {lab_pin.sym} 1500 930 0 0 {name=l80 lab=GND}
C {capa.sym} 2000 900 0 0 {name=CW3 value=100f m=1}
T {wire-load and metal3 bottom-plate estimate} 2040 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 870 0 0 {name=l81 lab=BB}
C {lab_pin.sym} 2000 930 0 0 {name=l82 lab=GND}
C {capa.sym} 2500 900 0 0 {name=CW4 value=5f m=1}
T {wire-load estimate} 2540 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 870 0 0 {name=l83 lab=X}
C {lab_pin.sym} 2500 930 0 0 {name=l84 lab=GND}
C {capa.sym} 0 1200 0 0 {name=CW5 value=5f m=1}
T {wire-load estimate} 40 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l85 lab=GI}
C {lab_pin.sym} 0 1230 0 0 {name=l86 lab=GND}
