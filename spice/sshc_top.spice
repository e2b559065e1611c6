* ============================================================================
* sshc_top.spice   SSHC rectifier: analog front end and sequencer
* ============================================================================
.include ../build/xschem/sshc_bridge.spice
.include ../build/xschem/sshc_pass.spice
.include ../build/xschem/sshc_zc.spice
.include ../build/xschem/sshc_pol.spice
.include ../build/xschem/sshc_bias.spice
.include ../build/xschem/sshc_vddlok.spice
.include ../build/xschem/sshc_lsdn.spice
.include ../build/xschem/sshc_rtimer.spice
.include sshc_core.spice
.include ../build/seq/sshc_seq.spice

* ---- analog front end: every block but the sequencer ------------------------------------
* The sequencer side is VDDL-domain: PHI_P..FLIP in, COND POL VDDL_OK RESTART out, and the
* pins EN and RANGE in for the restart timer.
.subckt sshc_afe VP VN VS GND VDDL CTX PHI_P PHI_0 PHI_N SR FLIP COND POL VDDL_OK RESTART EN RANGE

* rectifier and pass switch
xbr   VP VN VR GND                               sshc_bridge
xpass VR VSP SPG VMAX GND                        sshc_pass
* ammeter on SPASS's output, so a bench can split the V_S pin current from the harvest
vprobe_pass VSP VS 0

* bias and comparators
xbias VS GND IBZC IBPOL IBOK IBVB IBRT           sshc_bias
xzc   VRZ VS VMAX SPG CONDH FLIPH IBZC GND       sshc_zc
* ammeter on the ZC's draw from VR
vprobe_zcvr VR VRZ 0
xpol  VP VN VS POLH IBPOL GND                    sshc_pol
xok   VDDL VS OKH IBOK_P GND                     sshc_vddlok
* ammeter on one bias output, for the benches' bias-alive checks
vprobe_ibok IBOK IBOK_P 0

* restart timer, off while EN or VDDL-good is low
xup_e EN       ENH     VDDL VS OKH GND           sshc_lsup
xup_r RANGE    RANGEH  VDDL VS OKH GND           sshc_lsup
xrt   IBRT CONDH ENH RANGEH WAKE VS GND          sshc_rtimer

* down-shifters
xdn_c CONDH    COND    VDDL GND                  sshc_lsdn
xdn_p POLH     POL     VDDL GND                  sshc_lsdn
xdn_o OKH      VDDL_OK VDDL GND                  sshc_lsdn
xdn_r WAKE     RESTART VDDL GND                  sshc_lsdn

* switch core
xcore VP VN CTA CTX VS GND VDDL OKH IBVB PHI_P PHI_0 PHI_N SR FLIP FLIPH sshc_core

* wire-load estimates: pads with their ESD on VP, VN and CTX, long runs on VR and VS
cw_vp  VP  GND 1p
cw_vn  VN  GND 1p
cw_ctx CTX GND 1p
cw_vr  VR  GND 0.3p
* the wake runs from the comparator block to the down-shifters
cw_wk  WAKE GND 10f
.ends sshc_afe

* ---- whole IP with the kit-cell sequencer --------------------------------------------------
.subckt sshc_top VP VN VS GND VDDL CTX CLK EN RANGE
xafe VP VN VS GND VDDL CTX PHI_P PHI_0 PHI_N SR FLIP COND POL VDDL_OK RESTART EN RANGE sshc_afe
xseq CLK EN RANGE COND POL VDDL_OK RESTART PHI_P PHI_0 PHI_N SR FLIP VDDL GND sshc_seq
.ends sshc_top
