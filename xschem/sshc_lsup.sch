v {xschem version=3.4.7 file_version=1.2}
T {sshc_lsup.sch  VDDL to V_S up-shifter, gated by OKH} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VS}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=OKH}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=GND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
T {hvt as in the kit cells: the standard pfet leaks 20 nA at ff 70 C} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=GND}
T {minimum, thin} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 420 -170 0 0 {name=l9 lab=X}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 420 -230 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VS}
T {weak pull-ups: 1.6 V on the NMOS must win against V_SG 3.6 V at ss} 440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 720 -170 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=X}
C {lab_pin.sym} 720 -230 0 0 {name=l15 lab=VS}
C {lab_pin.sym} 720 -200 0 0 {name=l16 lab=VS}
T {as MP1} 740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN1 W=4 L=0.5 nf=2 mult=1}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=X}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=GND}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=GND}
T {pull-downs 4/0.5, nf=2} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=MN2 W=4 L=0.5 nf=2 mult=1}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 720 -70 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 720 -100 0 0 {name=l24 lab=GND}
T {as MN1} 740 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MNR W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1020 -130 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=OKL}
C {lab_pin.sym} 1020 -70 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 1020 -100 0 0 {name=l28 lab=GND}
T {clears the latch while OKH is low} 1040 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=MPO W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 420 130 0 0 {name=l29 lab=OKL}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=OKH}
C {lab_pin.sym} 420 70 0 0 {name=l31 lab=VS}
C {lab_pin.sym} 420 100 0 0 {name=l32 lab=VS}
T {minimum: OKH moves only on VDDL events} 440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MNO W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=OKL}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=OKH}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=GND}
T {minimum} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 720 130 0 0 {name=l37 lab=OUTM}
C {lab_pin.sym} 680 100 0 0 {name=l38 lab=OKL}
C {lab_pin.sym} 720 70 0 0 {name=l39 lab=VS}
C {lab_pin.sym} 720 100 0 0 {name=l40 lab=VS}
T {series pull-up 2/0.5 for 50 fF of driver input} 740 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 720 230 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 680 200 0 0 {name=l42 lab=X}
C {lab_pin.sym} 720 170 0 0 {name=l43 lab=OUTM}
C {lab_pin.sym} 720 200 0 0 {name=l44 lab=VS}
T {as MPA} 740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MNA W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=GND}
T {1/0.5: OUT falls in about 1 ns into 50 fF} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=OKL}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=GND}
T {as MNA} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MPD W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1020 430 0 0 {name=l53 lab=VS}
C {lab_pin.sym} 980 400 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=VS}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=VS}
T {dummy: matches the load of X on Y, so both edges match} 1040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MND W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=GND}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=GND}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=GND}
T {as MNA} 1240 380 0 0 0.2 0.2 {}
C {capa.sym} 1400 -100 0 0 {name=CWX value=1f m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l61 lab=X}
C {lab_pin.sym} 1400 -70 0 0 {name=l62 lab=GND}
T {wire-load estimate} 1420 -110 0 0 0.2 0.2 {}
C {capa.sym} 1500 -100 0 0 {name=CWY value=1f m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 1500 -70 0 0 {name=l64 lab=GND}
T {wire-load estimate} 1520 -110 0 0 0.2 0.2 {}
C {capa.sym} 1600 -100 0 0 {name=CWO value=5f m=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1600 -70 0 0 {name=l66 lab=GND}
T {wire-load estimate, to the driver} 1620 -110 0 0 0.2 0.2 {}
