v {xschem version=3.4.7 file_version=1.2}
T {sshc_pass.sch  SPASS with well switch, DCS cold-start diode} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VR}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=SPG}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VMAX}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSP W=30 L=0.5 nf=6 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VR}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SPG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VMAX}
T {SPASS: 431 ohm fully on at 2.0 V, ss 0 C; its gate is mirrored from MPD in the ZC} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPW1 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VMAX}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VMAX}
T {well switch, VR side: carries only well leakage} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPW2 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VS}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=VMAX}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=VR}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VMAX}
T {well switch, VS side} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPW3 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VR}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VMAX}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=SPG}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VMAX}
T {ties the well to VR while SPASS conducts, where the drop is far below a threshold} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MDCS W=20 L=0.5 nf=4 mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VR}
T {DCS in deep n-well (p-well and DNW at VR): cold-start current enters VS through n+, never p+ in n-well} 1640 40 0 0 0.2 0.2 {}
C {capa.sym} 0 340 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 0 310 0 0 {name=l21 lab=VR}
C {lab_pin.sym} 0 370 0 0 {name=l22 lab=GND}
C {capa.sym} 200 340 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 200 310 0 0 {name=l23 lab=SPG}
C {lab_pin.sym} 200 370 0 0 {name=l24 lab=GND}
C {capa.sym} 400 340 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 400 310 0 0 {name=l25 lab=VMAX}
C {lab_pin.sym} 400 370 0 0 {name=l26 lab=GND}
T {wire-load estimates} 0 400 0 0 0.2 0.2 {}
