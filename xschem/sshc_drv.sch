v {xschem version=3.4.7 file_version=1.2}
T {sshc_drv.sch  gate driver for S2, S3 and S4} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=GND}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP2 W=12 L=0.5 nf=2 mult=1}
T {12/0.5: S2 gate at 10 % of V_S 2 ns after IN, ss 0 C} 1040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MN2 W=1 L=1 nf=1 mult=1}
T {weak: a slow falling edge lets the channel charge leave to ground} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=GND}
C {capa.sym} 2000 0 0 0 {name=CW1 value=10f m=1}
T {wire-load estimate} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=INB}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=GND}
C {capa.sym} 2500 0 0 0 {name=CW2 value=10f m=1}
T {wire-load estimate} 2540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -30 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 2500 30 0 0 {name=l20 lab=GND}
