v {xschem version=3.4.7 file_version=1.2}
T {sshc_lsdn.sch  V_S to VDDL down-shifter} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
T {thick gate takes V_S and is cut off while IN is above VDDL} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=GND}
T {minimum: the input comes from V_S logic} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -200 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 420 -170 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 420 -230 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDDL}
T {hvt as in the kit cells: the standard pfet leaks 20 nA at ff 70 C} 440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=GND}
T {minimum, thin} 440 -120 0 0 0.2 0.2 {}
C {capa.sym} 700 -100 0 0 {name=CWO value=2f m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 700 -70 0 0 {name=l18 lab=GND}
T {wire-load estimate} 720 -110 0 0 0.2 0.2 {}
