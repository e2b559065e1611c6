v {xschem version=3.4.7 file_version=1.2}
T {sshc_bridge.sch  gate cross-coupled full bridge} 0 -360 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VR}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=GND}
T {wells at VR: VP and VN go below ground at cold start, guard rings in layout} -300 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1 W=60 L=0.5 nf=12 mult=1}
T {60/0.5: 4.3 mV at 20 uA, ss 0 C, V_SG 2.0 V (50 mV allowed)} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VN}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VR}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VR}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=VP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2 W=60 L=0.5 nf=12 mult=1}
T {mirror of MP1} 340 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -100 0 0 {name=l5 lab=VP}
C {lab_pin.sym} 320 -130 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 320 -100 0 0 {name=l7 lab=VR}
C {lab_pin.sym} 320 -70 0 0 {name=l8 lab=VN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN1 W=20 L=0.5 nf=4 mult=1}
T {20/0.5: 3.4 mV at 20 uA, ss 0 C, V_GS 2.0 V} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=VN}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=VP}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN2 W=20 L=0.5 nf=4 mult=1}
T {mirror of MN1} 340 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 320 70 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 320 100 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 320 130 0 0 {name=l16 lab=GND}
