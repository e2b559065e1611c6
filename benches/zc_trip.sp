ZC and POL: COND and POLH thresholds, delays and idle currents
* ============================================================================
* zc_trip.sp   comparator function of the ZC and POL
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sshc_bias.spice
.include ../build/xschem/sshc_zc.spice
.include ../build/xschem/sshc_pol.spice
.include ../build/xschem/sshc_pass.spice
.include ../build/xschem/sshc_bridge.spice
.param vdd = 3.0

vsup sup 0 {vdd}

* ---- half a MEMS cycle through bridge and SPASS ------------------------------------
* The current starts at 40 us, once the bias is up, from VP 1.2 V below V_S.
rst   sup tvs 1k
cst   tvs 0 1u
xtb   tvs 0 tzb tpb tok tvb trt sshc_bias
vtzr  tvr tvrz 0
vtzs  tvs tvsz 0
xtz   tvrz tvsz tvmax tspg tcond 0 tzb 0 sshc_zc
xtp   tvr tvs tspg tvmax 0 sshc_pass
xtbr  tvp tvn tvr 0 sshc_bridge
xtpol tvp tvn tvs tpolh tpb 0 sshc_pol
ctc   tcond 0 5f
ctpl  tpolh 0 5f
xtok  tok tok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xtvb  tvb tvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xtrt  trt trt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
ctp   tvp tvn 100p
rtp   tvp tvn 10meg
itp   tvn tvp dc 0 sin(0 18.8u 10k 40u)
.ic v(tvs)={vdd} v(tvp)={vdd-1.2} v(tvn)=0 v(tvr)={vdd-1.2} v(tspg)={vdd} v(tvmax)={vdd}

* ---- comparator step: VR through 10 kohm, SPG loaded by the SPASS gate -------------
* FLIPH is pulsed high from 70 to 75 us, inside the +100 mV step.
rsst  sup svs 1k
csst  svs 0 1n
xsb   svs 0 szb spb sok svb srt sshc_bias
xsz   svr svs svr sspg scond sflip szb 0 sshc_zc
rsfl  sflipsrc sflip 1k
vsfl  sflipsrc 0 pwl(0 0 70u 0 70.01u {vdd} 75u {vdd} 75.01u 0)
xsp   sdummy svs sspg svr 0 sshc_pass
csc   scond 0 5f
rsvr  sstep svr 10k
vstep sstep 0 pwl(0 {vdd-0.05} 60u {vdd-0.05} 60.1u {vdd+0.1} 80u {vdd+0.1} 80.1u {vdd-0.05})
rsdm  sdummy svs 1meg
xsok  sok sok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xspb  spb spb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xsvb  svb svb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xsrt  srt srt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1

* ---- POL: steps of 2 V, then a 100 mV ramp through VN = V_S / 2 ---------------------
rpst  sup pvs 1k
cpst  pvs 0 1n
xpb   pvs 0 pzb ppb pok pvb prt sshc_bias
xpp   pvp pvn pvs ppolh ppb 0 sshc_pol
cpp   ppolh 0 5f
xpzb  pzb pzb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xpok  pok pok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xpvb  pvb pvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xprt  prt prt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
rpvn  pvnsrc pvn 10k
rpvp  pvpsrc pvp 10k
vpvn  pvnsrc 0 {vdd/2}
vpvp  pvpsrc 0 pwl(0 {vdd/2-1} 60u {vdd/2-1} 60.01u {vdd/2+1} 80u {vdd/2+1} 80.01u {vdd/2-1} 100u {vdd/2-0.05} 150u {vdd/2+0.05})

* ---- thresholds in SPASS current: a slow ramp into VR --------------------------------
* 4.7 nF on VR as in bulk; 0 to 6 uA and back over 200 us each way, so the ZC's
* delay moves the edges by a few nanoamps only. VR's current is read at COND's edges.
rrst  sup rvs 1k
crst  rvs 0 1u
xrb   rvs 0 rzb rpb rok rvb rrt sshc_bias
vrzr  rvr rvrz 0
vrzs  rvs rvsz 0
xrz   rvrz rvsz rvmax rspg rcond 0 rzb 0 sshc_zc
xrp   rvr rvs rspg rvmax 0 sshc_pass
crvr  rvr 0 4.7n
crc   rcond 0 5f
irmp  0 rvr dc 0 pwl(0 0 40u 0 240u 6u 440u 0)
xrpb  rpb rpb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xrok  rok rok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xrvb  rvb rvb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xrrt  rrt rrt 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
.ic v(rvs)={vdd} v(rvr)={vdd+0.02} v(rspg)={vdd} v(rvmax)={vdd}

* ---- idle currents: each block on its own ammeter ----------------------------------
rqst  sup qvs 1k
cqst  qvs 0 1n
viqb  qvs qvsb 0
viqz  qvs qvsz 0
viqp  qvs qvsp 0
viqzb qzb qzbz 0
viqpb qpb qpbp 0
viqok qok qokd 0
viqvb qvb qvbd 0
viqrt qrt qrtd 0
xqb   qvsb 0 qzb qpb qok qvb qrt sshc_bias
xqz   qvsz qvsz qvsz qspg qcond 0 qzbz 0 sshc_zc
xqp   qvsp 0 qvsp qpolh qpbp 0 sshc_pol
cqs   qspg 0 50f
xqok  qokd qokd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xqvb  qvbd qvbd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1
xqrt  qrtd qrtd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1

.save v(rcond) v(rvs) i(vrzr) i(vrzs) i(vtzr) i(vtzs)
.save v(sspg) v(tvr) v(tvs) v(tcond) v(tpolh) v(scond) v(svr) v(svs) v(ppolh) v(pvp) v(pvn) v(pvs)
.save i(viqb) i(viqz) i(viqp) i(viqzb) i(viqpb) i(viqok) i(viqvb) i(viqrt)

.control
set num_threads=1
tran 5n 450u 0 20n uic

* half cycle: COND rises, then falls before the current reverses at 90 us
* (edges are counted up to 95 us, before the other terminal can conduct)
* A dip right after the first rise is the onset overshoot, which blanking
* masks, so the crossing is timed on the last fall.
let dr = 1000*(v(tvr) - v(tvs))
let half = v(tvs)/2
let tr1 = -1
meas tran tr1 when v(tcond)=half rise=1 td=40u
let m = length(time) - 1
let high = v(tcond) gt half
let edge = (high[1,m] - high[0,m-1]) gt 0.5
let fedge = (high[0,m-1] - high[1,m]) gt 0.5
let late = (time[1,m] gt 40u)*(time[1,m] lt 95u)
let cond_rises = mean(edge*late)*m
let cond_falls = mean(fedge*late)*m
let tf1 = vecmax(time[1,m]*fedge*late)
if cond_falls lt 0.5
  let tf1 = -1
end
echo cond_falls = $&cond_falls
let cond_rise_mv = -1e3
let cond_fall_mv = -1e3
let drop_peak_mv = -1e3
meas tran cond_rise_mv find dr at=tr1
meas tran cond_fall_mv find dr at=tf1
meas tran drop_peak_mv find dr at=65u
let ip_at_fall_ua = 18.8*sin(2*pi*10k*(tf1 - 40u))
let fall_lead_us = 1e6*(90u - tf1)
echo cond_rises = $&cond_rises
echo ip_at_fall_ua = $&ip_at_fall_ua
echo fall_lead_us = $&fall_lead_us

* comparator delays, step of the drop from -50 to +100 mV and back
let shalf = v(svs)/2
let tsr = -1
let tsf = -1
meas tran tsr when v(scond)=shalf rise=1 td=60u
meas tran tsf when v(scond)=shalf fall=1 td=80u
let delay_rise_us = 1e6*(tsr - 60.05u)
let delay_fall_us = 1e6*(tsf - 80.05u)
echo delay_rise_us = $&delay_rise_us
echo delay_fall_us = $&delay_fall_us

* FLIPH: SPG must sit at or above VR, so SPASS is off
let spgdiff = 1000*(v(sspg) - v(svr))
let flip_spg_mv = -1e3
let run_spg_mv = -1e3
meas tran flip_spg_mv find spgdiff at=74u
meas tran run_spg_mv find spgdiff at=69u

* POL: delays of 2 V steps, threshold on the ramp
let phalf = v(pvs)/2
let tpr = -1
let tpf = -1
let tpt = -1
meas tran tpr when v(ppolh)=phalf rise=1 td=60u
meas tran tpf when v(ppolh)=phalf fall=1 td=80u
meas tran tpt when v(ppolh)=phalf rise=1 td=100u
let pol_delay_rise_us = 1e6*(tpr - 60u)
let pol_delay_fall_us = 1e6*(tpf - 80u)
let pol_offset_mv = -1e3
let pdiff = 1000*(v(pvp) - v(pvn))
meas tran pol_offset_mv find pdiff at=tpt
echo pol_delay_rise_us = $&pol_delay_rise_us
echo pol_delay_fall_us = $&pol_delay_fall_us

* thresholds: ramp current at COND's rise and fall
let rhalf = v(rvs)/2
let trr = -1
let trf = -1
meas tran trr when v(rcond)=rhalf rise=1 td=40u
meas tran trf when v(rcond)=rhalf fall=1 td=$&trr
let cond_rise_ua = 6*(trr - 40u)/200u
let cond_fall_ua = 6*(440u - trf)/200u
echo cond_rise_ua = $&cond_rise_ua
echo cond_fall_ua = $&cond_fall_ua

* the ZC's own draw (VR and VS pins) while SPASS conducts: at 6 uA on the ramp, and
* the mean over the MEMS half cycle from COND's rise to its fall
let izc_ramp = i(vrzr) + i(vrzs)
let izc_half = i(vtzr) + i(vtzs)
let zc_draw_6u_na = -1
meas tran zc_draw_6u_na find izc_ramp at=240u
let zc_draw_6u_na = 1e9*zc_draw_6u_na
let zc_mean_cond_na = -1
meas tran zc_mean_cond_na avg izc_half from=tr1 to=tf1
let zc_mean_cond_na = 1e9*zc_mean_cond_na
meas tran zc_peak_cond_na max izc_half from=tr1 to=tf1
let zc_peak_cond_na = 1e9*zc_peak_cond_na
echo zc_draw_6u_na = $&zc_draw_6u_na
echo zc_mean_cond_na = $&zc_mean_cond_na
echo zc_peak_cond_na = $&zc_peak_cond_na

* idle currents at the end of the run
let n = length(time) - 1
let ibias_out = i(viqzb) + i(viqpb) + i(viqok) + i(viqvb) + i(viqrt)
let iq_bias_na = 1e9*(i(viqb)[n] - ibias_out[n])
let iq_zc_na = 1e9*(i(viqz)[n] + i(viqzb)[n])
let iq_pol_na = 1e9*(i(viqp)[n] + i(viqpb)[n])
let ib_zc_na = 1e9*i(viqzb)[n]
echo iq_bias_na = $&iq_bias_na
echo iq_zc_na = $&iq_zc_na
echo iq_pol_na = $&iq_pol_na
echo ib_zc_na = $&ib_zc_na
.endc
.end
