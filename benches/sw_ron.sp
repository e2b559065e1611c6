* sw_ron: switch on-resistance at the budget points, driven by the real drivers
* ============================================================================
* sw_ron.sp  on-resistance of S1..S5, SR and bridge drops
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bridge.spice
.include ../build/xschem/sshc_sw.spice
.include ../build/xschem/sshc_drv.spice
.include ../build/xschem/sshc_bootdrv.spice
.include ../build/xschem/sshc_vbgen.spice
.include ../build/xschem/sshc_ctbank.spice
.param vdd = 3.0
.param dv = 10m

* ---- supplies and drive ----------------------------------------------------------
vsup  vs 0 {vdd}
xv    vs vb ib 0 sshc_vbgen
ib    vs ib 10n
* the boost capacitors charge while IN is low, so the gates switch on at 1 us
von   son 0 pulse(0 {vdd} 1u 2n 2n 10u 20u)
ron   son in 200
vlo   lo 0 0

* ---- S1 at the MEMS point, both terminals at 2/3 V_S ------------------------------
xba   in  g1a ctaa vb vs 0 sshc_bootdrv
xsa   vpa lo ctaa lo g1a lo lo lo lo lo 0 sshc_sw
vpa   vpa 0 {2*vdd/3 + dv}
vca   ctaa 0 {2*vdd/3}

* ---- S2 with its drain at ground ------------------------------------------------------
xdb   in  g2b vs 0 sshc_drv
xsb   lo vnb lo lo lo g2b lo lo lo lo 0 sshc_sw
vnb   vnb 0 {dv}

* ---- S1 and SR at the bulk point, V_S/2 -------------------------------------------
xbc   in  g1c ctac vb vs 0 sshc_bootdrv
xsc   vpc lo ctac lo g1c lo lo lo lo lo 0 sshc_sw
vpc   vpc 0 {vdd/2 + dv}
vcc   ctac 0 {vdd/2}
xbd   in  grd ctad vb vs 0 sshc_bootdrv
xsd   lo lo ctad ctxd lo lo lo lo lo grd 0 sshc_sw
vxd   ctxd 0 {vdd/2 + dv}
vcd   ctad 0 {vdd/2}

* ---- S3 with the common mode at V_S/3 ----------------------------------------------
xde   in  g3e vs 0 sshc_drv
xse   vpe vne lo lo lo lo g3e lo lo lo 0 sshc_sw
vpe   vpe 0 {vdd/3 + dv}
vne   vne 0 {vdd/3}

* ---- off leakage, VP and VN at V_S, CTA at 2/3 V_S --------------------------------
xsf   vpf vpf ctaf lo lo lo lo lo lo lo 0 sshc_sw
vpf   vpf 0 {vdd}
vcf   ctaf 0 {2*vdd/3}

* ---- C_T bank at this corner's capacitors --------------------------------------
xct   ctg 0 sshc_ctbank
vct   ctg 0 dc 0 ac 1

* ---- bridge, 20 uA through MP1 and through MN2 ---------------------------------
* one instance per device with the other terminal held, so the latch has one state
xbp   vpg lo vs 0 sshc_bridge
ipin  0 vpg 20u
xbn   vs vng vs 0 sshc_bridge
ipout vng 0 20u

.save i(vct) v(vs) v(g1a) v(g1c) v(grd) v(vb) v(vpg) v(vng) i(vpa) i(vnb) i(vpc) i(vxd) i(vpe) i(vne) i(vpf)

.control
set num_threads=1
ac lin 1 100k 100k
let ct_pf = imag(-i(vct)) / (2 * pi * 100e3) * 1e12
echo ct_pf = $&ct_pf
tran 2n 3u 0 20n

* a failed meas keeps the old value, so every figure starts far out of range
let ia = 0
let ib2 = 0
let ic = 0
let id = 0
let ie = 0
let ine = 0
let ilk = 1
let vg1a = 0
let vg1c = 0
let vgrd = 0
let vbt = 0
let vpt = 0
let vnt = 0
let vdd = 0
meas tran ia   find i(vpa) at=2.9u
meas tran ib2  find i(vnb) at=2.9u
meas tran ic   find i(vpc) at=2.9u
meas tran id   find i(vxd) at=2.9u
meas tran ie   find i(vpe) at=2.9u
meas tran ine  find i(vne) at=2.9u
meas tran ilk  find i(vpf) at=0.9u
meas tran vg1a find v(g1a) at=2.9u
meas tran vg1c find v(g1c) at=2.9u
meas tran vgrd find v(grd) at=2.9u
meas tran vbt  find v(vb) at=2.9u
meas tran vpt  find v(vpg) at=2.9u
meas tran vnt  find v(vng) at=2.9u
meas tran vdd  find v(vs) at=2.9u

* ---- figures ----------------------------------------------------------------------
let dv = 0.01
let s1_mems_ohm = dv / abs(ia)
let s2_ohm = dv / abs(ib2)
let s1_bulk_ohm = dv / abs(ic)
let sr_ohm = dv / abs(id)
* the two S3 terminal currents differ by a common-mode part in this transient
* (not in an operating point of S3 alone), so their mean is taken
let s3_ohm = 2 * dv / (abs(ie) + abs(ine))
let mems_s1s2_ohm = s1_mems_ohm + s2_ohm
let bulk_path_ohm = s1_bulk_ohm + sr_ohm + s2_ohm
let sr_share = sr_ohm / bulk_path_ohm
let vgs_boost_mems_v = vg1a - 2 * vdd / 3
let vgs_boost_bulk_v = vg1c - vdd / 2
let vgs_boost_sr_v = vgrd - vdd / 2
let vb_v = vbt
let ileak_na = abs(ilk) * 1e9
let bridge_mp_mv = (vpt - vdd) * 1000
let bridge_mn_mv = -vnt * 1000
echo s1_mems_ohm = $&s1_mems_ohm
echo s2_ohm = $&s2_ohm
echo s1_bulk_ohm = $&s1_bulk_ohm
echo sr_ohm = $&sr_ohm
echo s3_ohm = $&s3_ohm
echo mems_s1s2_ohm = $&mems_s1s2_ohm
echo bulk_path_ohm = $&bulk_path_ohm
echo sr_share = $&sr_share
echo vb_v = $&vb_v
echo vgs_boost_mems_v = $&vgs_boost_mems_v
echo vgs_boost_bulk_v = $&vgs_boost_bulk_v
echo vgs_boost_sr_v = $&vgs_boost_sr_v
echo ileak_na = $&ileak_na
echo bridge_mp_mv = $&bridge_mp_mv
echo bridge_mn_mv = $&bridge_mn_mv
.endc
.end
