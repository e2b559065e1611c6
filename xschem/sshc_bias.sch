v {xschem version=3.4.7 file_version=1.2}
T {sshc_bias.sch  nA self-biased current reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VS}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=GND}
C {opin.sym} -400 -220 0 0 {name=p3 lab=IBZC}
C {opin.sym} -400 -180 0 0 {name=p4 lab=IBPOL}
C {opin.sym} -400 -140 0 0 {name=p5 lab=IBOK}
C {opin.sym} -400 -100 0 0 {name=p6 lab=IBVB}
C {opin.sym} -400 -60 0 0 {name=p7 lab=IBRT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=G1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VS}
T {unit mirror leg, L = 4 for matching at 10 nA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP2 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VS}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VS}
T {mirror diode on the degenerated leg} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP3 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VS}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=G2}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VS}
T {feeds the triode-gate diode MN4} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MN1 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=G1}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=G1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=GND}
T {unit weak-inversion device} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MN2 W=1 L=4 nf=1 mult=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=G1}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=GND}
T {4 x MN1: X = n U_T ln 4, about 48 mV} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MR W=0.5 L=11 nf=1 mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=GND}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=G2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=GND}
T {triode resistor; its length sets the current} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MN4 W=0.5 L=16 nf=1 mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=G2}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=GND}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=G2}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=GND}
T {saturated twin of MR, about 1.5 x its length} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 240 0 0 {name=MPS W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=VS}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=SU}
C {lab_pin.sym} 380 240 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=VS}
T {start-up sense, half a leg: carries current only when the core runs} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 240 0 0 {name=MCS W=10 L=5 nf=1 mult=1}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=GND}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=GND}
C {lab_pin.sym} 780 240 0 0 {name=l35 lab=SU}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=GND}
T {MOS capacitor, about 100 fF: a V_S step must not couple SU up} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 240 0 0 {name=MNL W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=SU}
C {lab_pin.sym} 1220 270 0 0 {name=l38 lab=GND}
C {lab_pin.sym} 1180 240 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=GND}
T {leaker, wide and short: holds SU at ground in the zero state} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 240 0 0 {name=MPI1 W=0.5 L=4 nf=1 mult=1}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=VS}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 1580 240 0 0 {name=l43 lab=SU}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=VS}
T {injector into G1 while SU is low} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 240 0 0 {name=MPI2 W=0.5 L=4 nf=1 mult=1}
C {lab_pin.sym} 2020 210 0 0 {name=l45 lab=VS}
C {lab_pin.sym} 2020 270 0 0 {name=l46 lab=G2}
C {lab_pin.sym} 1980 240 0 0 {name=l47 lab=SU}
C {lab_pin.sym} 2020 240 0 0 {name=l48 lab=VS}
T {injector into G2: MR must conduct before MN2 can} 2040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPZ W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=VS}
C {lab_pin.sym} 20 510 0 0 {name=l50 lab=IBZC}
C {lab_pin.sym} -20 480 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=VS}
T {output to the ZC} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 480 0 0 {name=MPP W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 450 0 0 {name=l53 lab=VS}
C {lab_pin.sym} 420 510 0 0 {name=l54 lab=IBPOL}
C {lab_pin.sym} 380 480 0 0 {name=l55 lab=PG}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=VS}
T {output to the POL comparator} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=MPO W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=VS}
C {lab_pin.sym} 820 510 0 0 {name=l58 lab=IBOK}
C {lab_pin.sym} 780 480 0 0 {name=l59 lab=PG}
C {lab_pin.sym} 820 480 0 0 {name=l60 lab=VS}
T {output to the VDDL-good detector} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 480 0 0 {name=MPV W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=VS}
C {lab_pin.sym} 1220 510 0 0 {name=l62 lab=IBVB}
C {lab_pin.sym} 1180 480 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=VS}
T {output to the boost supply} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 480 0 0 {name=MPR W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 1620 450 0 0 {name=l65 lab=VS}
C {lab_pin.sym} 1620 510 0 0 {name=l66 lab=IBRT}
C {lab_pin.sym} 1580 480 0 0 {name=l67 lab=PG}
C {lab_pin.sym} 1620 480 0 0 {name=l68 lab=VS}
T {output to the restart timer} 1640 520 0 0 0.2 0.2 {}
C {capa.sym} 0 820 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 0 790 0 0 {name=l69 lab=PG}
C {lab_pin.sym} 0 850 0 0 {name=l70 lab=GND}
C {capa.sym} 200 820 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 200 790 0 0 {name=l71 lab=G1}
C {lab_pin.sym} 200 850 0 0 {name=l72 lab=GND}
C {capa.sym} 400 820 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 400 790 0 0 {name=l73 lab=G2}
C {lab_pin.sym} 400 850 0 0 {name=l74 lab=GND}
C {capa.sym} 600 820 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 600 790 0 0 {name=l75 lab=X}
C {lab_pin.sym} 600 850 0 0 {name=l76 lab=GND}
C {capa.sym} 800 820 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 800 790 0 0 {name=l77 lab=SU}
C {lab_pin.sym} 800 850 0 0 {name=l78 lab=GND}
T {wire-load estimates} 0 880 0 0 0.2 0.2 {}
