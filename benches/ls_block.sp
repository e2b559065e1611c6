Shifters: up- and down-shifter delays, static current, OKH gating
* ============================================================================
* ls_block.sp   shifter delays, static current and OKH gating
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/sshc_lsup.spice
.include ../build/xschem/sshc_lsdn.spice
.param vdd = 3.0
.param vddl = 1.8
.option reltol=1e-4 trtol=1

* ---- supplies: one source each for the kit cells, lsup and lsdn ----
* VDDL drops to 0 at 15 us for the unpowered checks.
vs     vs     0  {vdd}
vk     vksrc  0  pwl(0 {vddl}  15u {vddl}  16u 0)
rk     vksrc  vddk  10
vlu    vlusrc 0  pwl(0 {vddl}  15u {vddl}  16u 0)
rlu    vlusrc vddu  10
vld    vldsrc 0  pwl(0 {vddl}  15u {vddl}  16u 0)
rld    vldsrc vddd  10

* ---- up-shifter: kit buf_2 on VDDL into IN, 50 fF driver input on OUT
vclk   clk    0  pwl(0 0  1u 0  1.002u {vddl}  2u {vddl}  2.002u 0
+                      5u 0  5.002u {vddl}  7u {vddl}  7.002u 0
+                      9u 0  9.002u {vddl}  11u {vddl}  11.002u 0
+                      17u 0  17.002u {vddl}  18u {vddl}  18.002u 0)
rclk   clk    clkin  50
xbuf   clkin  0 0 vddk vddk upin sky130_fd_sc_hd__buf_2
vok    oksrc  0  pwl(0 0  3u 0  3.01u {vdd}  13u {vdd}  13.01u 0)
rok    oksrc  okh  2k
xup    upin   upout vddu vs okh 0 sshc_lsup
cdrv   upout  0  50f

* ---- down-shifter: V_S-domain input with 2 ns edges, kit inv_1 as load
vdn    dnsrc  0  pwl(0 0  5u 0  5.002u {vdd}  7u {vdd}  7.002u 0  9u 0  9.002u {vdd}  17u {vdd})
rdn    dnsrc  dnin  1k
xdn    dnin   dnout vddd 0 sshc_lsdn
xload  dnout  0 0 vddk vddk loadout sky130_fd_sc_hd__inv_1

bin    inn    0  v = v(upin)/{vddl}
bout   outn   0  v = v(upout)/{vdd}
bdi    dinn   0  v = v(dnin)/{vdd}
bdo    doutn  0  v = v(dnout)/{vddl}
.save upin upout okh dnin dnout inn outn dinn doutn vddu vddd i(vs) i(vlu) i(vld)

.control
set num_threads=1
tran 0.05n 20u 0 2n

* delays (a failed meas leaves the -1 s marker, and the figure is then not printed)
* The down-shifter's rise can read slightly negative: its thick inverter trips near 0.7 V,
* before IN reaches V_S/2.
let tpd_up_rise = -1
let tpd_up_fall = -1
let tpd_dn_rise = -1
let tpd_dn_fall = -1
meas tran tpd_up_rise trig v(inn) val=0.5 rise=1 td=4u targ v(outn) val=0.5 rise=1 td=4u
meas tran tpd_up_fall trig v(inn) val=0.5 fall=1 td=6u targ v(outn) val=0.5 fall=1 td=6u
meas tran tpd_dn_rise trig v(dinn) val=0.5 rise=1 td=4u targ v(doutn) val=0.5 rise=1 td=4u
meas tran tpd_dn_fall trig v(dinn) val=0.5 fall=1 td=6u targ v(doutn) val=0.5 fall=1 td=6u

* static currents, settled windows
meas tran ivs_hi  avg i(vs)  from=6.5u to=7u
meas tran ivl_hi  avg i(vlu) from=6.5u to=7u
meas tran ivs_lo  avg i(vs)  from=8.5u to=9u
meas tran ivl_lo  avg i(vlu) from=8.5u to=9u
meas tran idn_hi  avg i(vld) from=6.5u to=7u
meas tran idn_lo  avg i(vld) from=8.5u to=9u
meas tran ivs_off avg i(vs)  from=19u to=20u
meas tran ivl_off avg i(vlu) from=19u to=20u
meas tran idn_off avg i(vld) from=19u to=20u

* OUT with OKH low: VDDL up (0-3 us) and VDDL at 0 (16-20 us)
* With VDDL at 0 a few tens of pA flow back into the VDDL sources. That is charge left on
* INB and the down-shifter's OUT (about 0.25 V) draining through the thin PMOS; neither
* leaf has a path from V_S to VDDL.
meas tran out_okl_on  max v(upout) from=0.5u to=3u
meas tran out_okl_off max v(upout) from=16u to=20u

if tpd_up_rise > -0.5
  let tpd_up_rise_ns = 1e9 * tpd_up_rise
  echo tpd_up_rise_ns = $&tpd_up_rise_ns
end
if tpd_up_fall > -0.5
  let tpd_up_fall_ns = 1e9 * tpd_up_fall
  echo tpd_up_fall_ns = $&tpd_up_fall_ns
end
if tpd_up_rise > -0.5
  if tpd_up_fall > -0.5
    let skew_up_ns = 1e9 * abs(tpd_up_rise - tpd_up_fall)
    echo up_rise_fall_diff_ns = $&skew_up_ns
  end
end
if tpd_dn_rise > -0.5
  let tpd_dn_rise_ns = 1e9 * tpd_dn_rise
  echo tpd_dn_rise_ns = $&tpd_dn_rise_ns
end
if tpd_dn_fall > -0.5
  let tpd_dn_fall_ns = 1e9 * tpd_dn_fall
  echo tpd_dn_fall_ns = $&tpd_dn_fall_ns
end
let up_vs_high_na = -1e9 * ivs_hi
let up_vs_low_na = -1e9 * ivs_lo
let up_vddl_high_na = -1e9 * ivl_hi
let up_vddl_low_na = -1e9 * ivl_lo
let dn_vddl_high_na = -1e9 * idn_hi
let dn_vddl_low_na = -1e9 * idn_lo
let up_vs_vddl0_na = -1e9 * ivs_off
let up_vddl_vddl0_na = -1e9 * ivl_off
let dn_vddl_vddl0_na = -1e9 * idn_off
echo up_vs_high_na = $&up_vs_high_na
echo up_vs_low_na = $&up_vs_low_na
echo up_vddl_high_na = $&up_vddl_high_na
echo up_vddl_low_na = $&up_vddl_low_na
echo dn_vddl_high_na = $&dn_vddl_high_na
echo dn_vddl_low_na = $&dn_vddl_low_na
echo up_vs_vddl0_na = $&up_vs_vddl0_na
echo up_vddl_vddl0_na = $&up_vddl_vddl0_na
echo dn_vddl_vddl0_na = $&dn_vddl_vddl0_na
echo out_okh_low_max_v = $&out_okl_on
echo out_vddl0_max_v = $&out_okl_off
.endc
.end
