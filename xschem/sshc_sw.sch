v {xschem version=3.4.7 file_version=1.2}
T {sshc_sw.sch  flip switches and range switch} 0 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=CTA}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=CTX}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=G1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=G2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=G3}
C {ipin.sym} -400 80 0 0 {name=p8 lab=G4}
C {ipin.sym} -400 120 0 0 {name=p9 lab=G5}
C {ipin.sym} -400 160 0 0 {name=p10 lab=GSR}
C {iopin.sym} -400 200 0 0 {name=p11 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=S1 W=80 L=0.5 nf=8 mult=1}
T {80/0.5: bulk S1+SR+S2 under 340 ohm at V_S/2, ss 0 C, body effect} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CTA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=S2 W=250 L=0.5 nf=25 mult=1}
T {250/0.5: 13 ohm at ss 0 C, so the bulk inrush through S1 and SR drops under 0.1 V_S here and VN stays above -0.1 V} 540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VN}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=S3 W=30 L=0.5 nf=3 mult=1}
T {30/0.5: its channel charge lands on the floating common mode at turn-off, so no wider than bulk settling needs} 1040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VP}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=G3}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VN}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=S4 W=250 L=0.5 nf=25 mult=1}
T {as S2} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=G4}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=S5 W=80 L=0.5 nf=8 mult=1}
T {as S1} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VN}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=G5}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=CTA}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=SR W=120 L=0.5 nf=12 mult=1}
T {120/0.5: 0.35-0.37 of the bulk path with the wide S2, which keeps CTA and the boosted gates low in the inrush} 2540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=CTX}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=GSR}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=CTA}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=GND}
C {capa.sym} 0 300 0 0 {name=CW1 value=50f m=1}
T {wire-load estimate} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=CTA}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=GND}
C {capa.sym} 500 300 0 0 {name=CW2 value=30f m=1}
T {wire-load estimate} 540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 270 0 0 {name=l27 lab=VP}
C {lab_pin.sym} 500 330 0 0 {name=l28 lab=GND}
C {capa.sym} 1000 300 0 0 {name=CW3 value=30f m=1}
T {wire-load estimate} 1040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 270 0 0 {name=l29 lab=VN}
C {lab_pin.sym} 1000 330 0 0 {name=l30 lab=GND}
C {capa.sym} 1500 300 0 0 {name=CW4 value=50f m=1}
T {wire-load estimate} 1540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 0 {name=l31 lab=CTX}
C {lab_pin.sym} 1500 330 0 0 {name=l32 lab=GND}
C {capa.sym} 2000 300 0 0 {name=CW5 value=10f m=1}
T {wire-load estimate} 2040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 270 0 0 {name=l33 lab=G1}
C {lab_pin.sym} 2000 330 0 0 {name=l34 lab=GND}
C {capa.sym} 2500 300 0 0 {name=CW6 value=10f m=1}
T {wire-load estimate} 2540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 270 0 0 {name=l35 lab=G2}
C {lab_pin.sym} 2500 330 0 0 {name=l36 lab=GND}
C {capa.sym} 0 600 0 0 {name=CW7 value=10f m=1}
T {wire-load estimate} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=G3}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=GND}
C {capa.sym} 500 600 0 0 {name=CW8 value=10f m=1}
T {wire-load estimate} 540 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 570 0 0 {name=l39 lab=G4}
C {lab_pin.sym} 500 630 0 0 {name=l40 lab=GND}
C {capa.sym} 1000 600 0 0 {name=CW9 value=10f m=1}
T {wire-load estimate} 1040 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 570 0 0 {name=l41 lab=G5}
C {lab_pin.sym} 1000 630 0 0 {name=l42 lab=GND}
C {capa.sym} 1500 600 0 0 {name=CW10 value=10f m=1}
T {wire-load estimate} 1540 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 0 {name=l43 lab=GSR}
C {lab_pin.sym} 1500 630 0 0 {name=l44 lab=GND}
