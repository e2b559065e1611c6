v {xschem version=3.4.7 file_version=1.2}
T {sshc_vbgen.sch  boost supply, VB = min(V_S, about 2.4 V)} 0 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VS}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VB}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MIB W=4 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MNB W=1 L=4 nf=1 mult=1}
T {a quarter of IB pulls the pass gate down} 540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=NG}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPASS W=10 L=0.5 nf=1 mult=1}
T {fully on below the clamp level, VB follows V_S} 1040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MD1 W=3 L=10 nf=1 mult=1}
T {sense stack: clamp at 2.43 V tt, 2.67 V ss 0 C, 2.09 V ff 70 C, held low so that ss at 3.6 V keeps gates under 5.5 V} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=VB}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MD2 W=3 L=10 nf=1 mult=1}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=K}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=K}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=N1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=MK W=3 L=10 nf=1 mult=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=K}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=K}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MM W=3 L=10 nf=1 mult=1}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=Z}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=K}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 300 0 0 {name=MZD W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 520 330 0 0 {name=l29 lab=Z}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=Z}
C {lab_pin.sym} 520 270 0 0 {name=l31 lab=VS}
C {lab_pin.sym} 520 300 0 0 {name=l32 lab=VS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 300 0 0 {name=MZU W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1020 330 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=Z}
C {lab_pin.sym} 1020 270 0 0 {name=l35 lab=VS}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=VS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CM model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {0.45 pF: NG follows VB, which cuts the overshoot after each recharge} 1540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 0 {name=l37 lab=VB}
C {lab_pin.sym} 1500 330 0 0 {name=l38 lab=NG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CR1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {VB reservoir, 20 pF} 2040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 270 0 0 {name=l39 lab=VB}
C {lab_pin.sym} 2000 330 0 0 {name=l40 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 300 0 0 {name=CR2 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l41 lab=GND}
C {lab_pin.sym} 2500 330 0 0 {name=l42 lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CR3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 0 630 0 0 {name=l44 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 600 0 0 {name=CR4 model=cap_mim_m3_2 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l45 lab=GND}
C {lab_pin.sym} 500 630 0 0 {name=l46 lab=VB}
C {capa.sym} 1000 600 0 0 {name=CW1 value=20f m=1}
T {wire-load estimate} 1040 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 570 0 0 {name=l47 lab=VB}
C {lab_pin.sym} 1000 630 0 0 {name=l48 lab=GND}
C {capa.sym} 1500 600 0 0 {name=CW2 value=5f m=1}
T {wire-load estimate} 1540 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 1500 630 0 0 {name=l50 lab=GND}
