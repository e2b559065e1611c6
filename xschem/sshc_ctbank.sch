v {xschem version=3.4.7 file_version=1.2}
T {sshc_ctbank.sch  100 pF MIM bank on CTA} 0 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=CTA}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
T {25 stacked units of 2 x 2.0 pF, 100 pF} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CTA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 0 0 0 {name=C1b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
T {metal4 on CTA, metal5 on GND} 540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=CTA}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 0 0 0 {name=C2b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C3a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l9 lab=CTA}
C {lab_pin.sym} 2000 30 0 0 {name=l10 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 0 0 0 {name=C3b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 2500 30 0 0 {name=l12 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C4a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l13 lab=CTA}
C {lab_pin.sym} 3000 30 0 0 {name=l14 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3500 0 0 0 {name=C4b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 3500 30 0 0 {name=l16 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=C5a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l17 lab=CTA}
C {lab_pin.sym} 4000 30 0 0 {name=l18 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4500 0 0 0 {name=C5b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 0 {name=l19 lab=GND}
C {lab_pin.sym} 4500 30 0 0 {name=l20 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C6a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=CTA}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 300 0 0 {name=C6b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 500 330 0 0 {name=l24 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C7a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l25 lab=CTA}
C {lab_pin.sym} 1000 330 0 0 {name=l26 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 300 0 0 {name=C7b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 1500 330 0 0 {name=l28 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C8a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l29 lab=CTA}
C {lab_pin.sym} 2000 330 0 0 {name=l30 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 300 0 0 {name=C8b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 2500 330 0 0 {name=l32 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=C9a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l33 lab=CTA}
C {lab_pin.sym} 3000 330 0 0 {name=l34 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3500 300 0 0 {name=C9b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 3500 330 0 0 {name=l36 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 300 0 0 {name=C10a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 270 0 0 {name=l37 lab=CTA}
C {lab_pin.sym} 4000 330 0 0 {name=l38 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4500 300 0 0 {name=C10b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 4500 330 0 0 {name=l40 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C11a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=CTA}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 600 0 0 {name=C11b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l43 lab=GND}
C {lab_pin.sym} 500 630 0 0 {name=l44 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C12a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=CTA}
C {lab_pin.sym} 1000 630 0 0 {name=l46 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 600 0 0 {name=C12b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 1500 630 0 0 {name=l48 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C13a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l49 lab=CTA}
C {lab_pin.sym} 2000 630 0 0 {name=l50 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 600 0 0 {name=C13b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 2500 630 0 0 {name=l52 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=C14a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l53 lab=CTA}
C {lab_pin.sym} 3000 630 0 0 {name=l54 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3500 600 0 0 {name=C14b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 3500 630 0 0 {name=l56 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 600 0 0 {name=C15a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 570 0 0 {name=l57 lab=CTA}
C {lab_pin.sym} 4000 630 0 0 {name=l58 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4500 600 0 0 {name=C15b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 570 0 0 {name=l59 lab=GND}
C {lab_pin.sym} 4500 630 0 0 {name=l60 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C16a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l61 lab=CTA}
C {lab_pin.sym} 0 930 0 0 {name=l62 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 900 0 0 {name=C16b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l63 lab=GND}
C {lab_pin.sym} 500 930 0 0 {name=l64 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C17a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l65 lab=CTA}
C {lab_pin.sym} 1000 930 0 0 {name=l66 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 900 0 0 {name=C17b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l67 lab=GND}
C {lab_pin.sym} 1500 930 0 0 {name=l68 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=C18a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l69 lab=CTA}
C {lab_pin.sym} 2000 930 0 0 {name=l70 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 900 0 0 {name=C18b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 870 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 2500 930 0 0 {name=l72 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 900 0 0 {name=C19a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l73 lab=CTA}
C {lab_pin.sym} 3000 930 0 0 {name=l74 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3500 900 0 0 {name=C19b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l75 lab=GND}
C {lab_pin.sym} 3500 930 0 0 {name=l76 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 900 0 0 {name=C20a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 870 0 0 {name=l77 lab=CTA}
C {lab_pin.sym} 4000 930 0 0 {name=l78 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4500 900 0 0 {name=C20b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 870 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 4500 930 0 0 {name=l80 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C21a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l81 lab=CTA}
C {lab_pin.sym} 0 1230 0 0 {name=l82 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 1200 0 0 {name=C21b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 500 1230 0 0 {name=l84 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C22a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l85 lab=CTA}
C {lab_pin.sym} 1000 1230 0 0 {name=l86 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 1200 0 0 {name=C22b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l87 lab=GND}
C {lab_pin.sym} 1500 1230 0 0 {name=l88 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C23a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l89 lab=CTA}
C {lab_pin.sym} 2000 1230 0 0 {name=l90 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 1200 0 0 {name=C23b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l91 lab=GND}
C {lab_pin.sym} 2500 1230 0 0 {name=l92 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1200 0 0 {name=C24a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l93 lab=CTA}
C {lab_pin.sym} 3000 1230 0 0 {name=l94 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3500 1200 0 0 {name=C24b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 1170 0 0 {name=l95 lab=GND}
C {lab_pin.sym} 3500 1230 0 0 {name=l96 lab=CTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1200 0 0 {name=C25a model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 1170 0 0 {name=l97 lab=CTA}
C {lab_pin.sym} 4000 1230 0 0 {name=l98 lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 4500 1200 0 0 {name=C25b model=cap_mim_m3_2 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 1170 0 0 {name=l99 lab=GND}
C {lab_pin.sym} 4500 1230 0 0 {name=l100 lab=CTA}
C {capa.sym} 0 1500 0 0 {name=CW1 value=50f m=1}
T {wire-load estimate} 40 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1470 0 0 {name=l101 lab=CTA}
C {lab_pin.sym} 0 1530 0 0 {name=l102 lab=GND}
