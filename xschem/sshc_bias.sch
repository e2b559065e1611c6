v {xschem version=3.4.7 file_version=1.2}
T {sshc_bias.sch  nA beta-multiplier current reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VS}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=GND}
C {opin.sym} -400 -220 0 0 {name=p3 lab=IBZC}
C {opin.sym} -400 -180 0 0 {name=p4 lab=IBPOL}
C {opin.sym} -400 -140 0 0 {name=p5 lab=IBOK}
C {opin.sym} -400 -100 0 0 {name=p6 lab=IBVB}
C {opin.sym} -400 -60 0 0 {name=p7 lab=IBRT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=G1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VS}
T {L = 16 for a flat output against V_S; V_SG about 1.05 V at ss 0 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP2 W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VS}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VS}
T {mirror diode, same size as every output} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN1 W=4 L=16 nf=1 mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=G1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=GND}
T {unit device, weak inversion at 10 nA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MN2 W=4 L=16 nf=1 mult=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=G1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=GND}
T {8 x MN1, body on ground: V(X) = U_T ln 8 plus DIBL, about 82 mV at tt} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPS W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VS}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=SU}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VS}
T {start-up sense: a copy of the leg, so zero in the zero state} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MCS W=10 L=5 nf=1 mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=GND}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=GND}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=SU}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=GND}
T {MOS capacitor, about 100 fF: a V_S step must not couple SU up} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MNL W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=SU}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=GND}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=GND}
T {leaker, wide and short: holds SU at ground in the zero state} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 240 0 0 {name=MPI W=0.5 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=VS}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=G1}
C {lab_pin.sym} 380 240 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=VS}
T {injector into G1 while SU is low, off once the core runs} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=MPZ W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=VS}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=IBZC}
C {lab_pin.sym} 780 240 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=VS}
T {output to the ZC} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=MPP W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=VS}
C {lab_pin.sym} 1220 270 0 0 {name=l38 lab=IBPOL}
C {lab_pin.sym} 1180 240 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=VS}
T {output to the POL comparator} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 240 0 0 {name=MPO W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=VS}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=IBOK}
C {lab_pin.sym} 1580 240 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=VS}
T {output to the VDDL-good detector} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 240 0 0 {name=MPV W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 2020 210 0 0 {name=l45 lab=VS}
C {lab_pin.sym} 2020 270 0 0 {name=l46 lab=IBVB}
C {lab_pin.sym} 1980 240 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 2020 240 0 0 {name=l48 lab=VS}
T {output to the boost supply} 2040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPR W=2 L=16 nf=1 mult=1}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=VS}
C {lab_pin.sym} 20 510 0 0 {name=l50 lab=IBRT}
C {lab_pin.sym} -20 480 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=VS}
T {output to the restart timer} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 480 0 0 {name=R1 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 450 0 0 {name=l53 lab=X}
C {lab_pin.sym} 400 510 0 0 {name=l54 lab=R1}
C {lab_pin.sym} 380 480 0 0 {name=l55 lab=GND}
T {ten 750 um strips in series, 8.3 Mohm, set about 12 nA at tt, 9 nA at ss; res_high_po keeps its temperature coefficient in ngspice} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 480 0 0 {name=R2 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 450 0 0 {name=l56 lab=R1}
C {lab_pin.sym} 800 510 0 0 {name=l57 lab=R2}
C {lab_pin.sym} 780 480 0 0 {name=l58 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 480 0 0 {name=R3 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 450 0 0 {name=l59 lab=R2}
C {lab_pin.sym} 1200 510 0 0 {name=l60 lab=R3}
C {lab_pin.sym} 1180 480 0 0 {name=l61 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 480 0 0 {name=R4 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 450 0 0 {name=l62 lab=R3}
C {lab_pin.sym} 1600 510 0 0 {name=l63 lab=R4}
C {lab_pin.sym} 1580 480 0 0 {name=l64 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 480 0 0 {name=R5 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 450 0 0 {name=l65 lab=R4}
C {lab_pin.sym} 2000 510 0 0 {name=l66 lab=R5}
C {lab_pin.sym} 1980 480 0 0 {name=l67 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=R6 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 0 {name=l68 lab=R5}
C {lab_pin.sym} 0 750 0 0 {name=l69 lab=R6}
C {lab_pin.sym} -20 720 0 0 {name=l70 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 720 0 0 {name=R7 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 690 0 0 {name=l71 lab=R6}
C {lab_pin.sym} 400 750 0 0 {name=l72 lab=R7}
C {lab_pin.sym} 380 720 0 0 {name=l73 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 720 0 0 {name=R8 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 690 0 0 {name=l74 lab=R7}
C {lab_pin.sym} 800 750 0 0 {name=l75 lab=R8}
C {lab_pin.sym} 780 720 0 0 {name=l76 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 720 0 0 {name=R9 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 690 0 0 {name=l77 lab=R8}
C {lab_pin.sym} 1200 750 0 0 {name=l78 lab=R9}
C {lab_pin.sym} 1180 720 0 0 {name=l79 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 720 0 0 {name=R10 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 690 0 0 {name=l80 lab=R9}
C {lab_pin.sym} 1600 750 0 0 {name=l81 lab=GND}
C {lab_pin.sym} 1580 720 0 0 {name=l82 lab=GND}
C {capa.sym} 0 1060 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 0 1030 0 0 {name=l83 lab=PG}
C {lab_pin.sym} 0 1090 0 0 {name=l84 lab=GND}
C {capa.sym} 200 1060 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 200 1030 0 0 {name=l85 lab=G1}
C {lab_pin.sym} 200 1090 0 0 {name=l86 lab=GND}
C {capa.sym} 400 1060 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 400 1030 0 0 {name=l87 lab=X}
C {lab_pin.sym} 400 1090 0 0 {name=l88 lab=GND}
C {capa.sym} 600 1060 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 600 1030 0 0 {name=l89 lab=SU}
C {lab_pin.sym} 600 1090 0 0 {name=l90 lab=GND}
T {wire-load estimates} 0 1120 0 0 0.2 0.2 {}
