v {xschem version=3.4.7 file_version=1.2}
T {sshc_pol.sch  polarity comparator, VP against VN} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VS}
C {opin.sym} -400 -180 0 0 {name=p4 lab=POLH}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNB W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
T {bias diode, I_b from sshc_bias} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MNT W=1 L=4 nf=1 mult=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=T}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=GND}
T {tail, 2 I_b} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN1 W=2 L=1 nf=1 mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=O}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=T}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=VP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=GND}
T {input, VP: it only has to resolve about V_S} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MN2 W=2 L=1 nf=1 mult=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=D2}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=T}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=GND}
T {input, VN} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MP3 W=1 L=2 nf=1 mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VS}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VS}
T {load diode} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MP4 W=1 L=2 nf=1 mult=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VS}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=O}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=D2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VS}
T {load mirror} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=VS}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=POLH}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=O}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VS}
T {output inverter} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=MNI W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=POLH}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=GND}
C {lab_pin.sym} 380 240 0 0 {name=l31 lab=O}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=GND}
T {output inverter} 440 280 0 0 0.2 0.2 {}
C {capa.sym} 0 580 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 550 0 0 {name=l33 lab=O}
C {lab_pin.sym} 0 610 0 0 {name=l34 lab=GND}
C {capa.sym} 200 580 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 200 550 0 0 {name=l35 lab=POLH}
C {lab_pin.sym} 200 610 0 0 {name=l36 lab=GND}
T {wire-load estimates} 0 640 0 0 0.2 0.2 {}
