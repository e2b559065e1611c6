* ============================================================================
* ideal_sshc.cir   ideal lossless SSHC, switches and capacitors only
* ============================================================================
.param v0=3.0 cp=100p
.model swm sw vt=2.5 vh=0.1 ron=10 roff=1e15
* S1/S5 at 1 kohm (tau 50 ns against 1 us phases) so that the 10 ohm ground switch holds the low terminal
* while charge moves: an ideal pair of equal switches would pull that terminal below ground for a ns.
.model swt sw vt=2.5 vh=0.1 ron=1k roff=1e15
CP vp vn {cp}
* 1 fF from each terminal to ground only defines the common mode while every switch is open
Cgp vp 0 1f
Cgn vn 0 1f
CT cta 0 {ct}
V0 vsrc 0 {v0}
Vvs vs 0 {v0}
* ideal rectifier (not a flip switch: its controls are not measured)
SCP1 vp vsrc cpos 0 swm
SCP2 vn 0 cpos 0 swm
SCN1 vn vsrc cneg 0 swm
SCN2 vp 0 cneg 0 swm
* the five flip switches
S1 vp cta g1 0 swt
S2 vn 0 g2 0 swm
S3 vp vn g3 0 swm
S4 vp 0 g4 0 swm
S5 vn cta g5 0 swt
* Each 40 us period: the ideal rectifier sets V_PT = +V0 (0.5-2.5 us), flip A (phi_p 3-4 us,
* phi_0 4.5-5.5 us, phi_n 6-7 us), then V_PT = -V0 (20.5-22.5 us), flip B (phi_n, phi_0, phi_p).
* ct (C_T) and nper (periods) come from the including deck.
Vcpos cpos 0 PWL(0 0 0.5u 0 0.51u 5 2.5u 5 2.51u 0 40u 0) r=0
Vcneg cneg 0 PWL(0 0 20.5u 0 20.51u 5 22.5u 5 22.51u 0 40u 0) r=0
* phi_p (S1, S2): flip A first phase, flip B last phase
Vg1 g1 0 PWL(0 0 3u 0 3.01u 5 4u 5 4.01u 0 26u 0 26.01u 5 27u 5 27.01u 0 40u 0) r=0
Vg2 g2 0 PWL(0 0 3u 0 3.01u 5 4u 5 4.01u 0 26u 0 26.01u 5 27u 5 27.01u 0 40u 0) r=0
* phi_0 (S3)
Vg3 g3 0 PWL(0 0 4.5u 0 4.51u 5 5.5u 5 5.51u 0 24.5u 0 24.51u 5 25.5u 5 25.51u 0 40u 0) r=0
* phi_n (S4, S5): flip A last phase, flip B first phase
Vg4 g4 0 PWL(0 0 6u 0 6.01u 5 7u 5 7.01u 0 23u 0 23.01u 5 24u 5 24.01u 0 40u 0) r=0
Vg5 g5 0 PWL(0 0 6u 0 6.01u 5 7u 5 7.01u 0 23u 0 23.01u 5 24u 5 24.01u 0 40u 0) r=0
.ic v(vp)=0 v(vn)=0 v(cta)=0
