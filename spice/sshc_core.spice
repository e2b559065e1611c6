* ============================================================================
* sshc_core.spice   switch core: shifters, drivers, switches, C_T bank
* ============================================================================
.include ../build/xschem/sshc_lsup.spice
.include ../build/xschem/sshc_drv.spice
.include ../build/xschem/sshc_bootdrv.spice
.include ../build/xschem/sshc_vbgen.spice
.include ../build/xschem/sshc_sw.spice
.include ../build/xschem/sshc_ctbank.spice

.subckt sshc_core VP VN CTA CTX VS GND VDDL OKH IBVB PHI_P PHI_0 PHI_N SR FLIP FLIPH

* up-shifters, one per channel, all alike so the channels keep the same delay
xup_p PHI_P php   VDDL VS OKH GND sshc_lsup
xup_0 PHI_0 ph0   VDDL VS OKH GND sshc_lsup
xup_n PHI_N phn   VDDL VS OKH GND sshc_lsup
xup_s SR    srh   VDDL VS OKH GND sshc_lsup
xup_f FLIP  FLIPH VDDL VS OKH GND sshc_lsup

* drivers
xvb   VS VB IBVB GND                sshc_vbgen
xd1   php G1  CTA VB VS GND         sshc_bootdrv
xd2   php G2  VS GND                sshc_drv
xd3   ph0 G3  VS GND                sshc_drv
xd4   phn G4  VS GND                sshc_drv
xd5   phn G5  CTA VB VS GND         sshc_bootdrv
xdr   srh GSR CTA VB VS GND         sshc_bootdrv

* switches and bank
xsw   VP VN CTA CTX G1 G2 G3 G4 G5 GSR GND sshc_sw
xbank CTA GND                       sshc_ctbank
.ends sshc_core
