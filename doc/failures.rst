.. ============================================================================
.. failures.rst   design failures met, with cause, fix and run
.. ============================================================================

=======================
Hakos design failures
=======================

Each failure met while building Hakos is kept here with its symptom, its cause, the fix and the run
that showed it. Runs named ``build/<helper>/...`` were made outside the committed benches while a
block was designed; they are not reproducible from the repository alone.

1. Measurement and ideal netlists
=================================

1.1 Ideal netlist: switches seen on at a phase edge
---------------------------------------------------

:Symptom: On the ideal MEMS netlist the measurement gave order_ok = 0 (flips read as "np0p"), though
          the efficiency was 1/3.
:Cause: With every ideal switch at 10 ohm, S5 moving 1 V onto C_P pulled VP below ground for about
        1 ns before S4 held it, so S1 and S3 had V_GS above 10 % of V_S to their lower terminal. By
        the measurement's definition they were on, as a real NMOS would be.
:Fix: S1 and S5 at 1 kohm in the ideal netlist (tau 50 ns against 1 us phases), ground switches at
      10 ohm.
:Run: ``ngspice -b tests/cases/ideal_mems.sp``, then ``tclsh tools/flipfe.tcl ideal_mems.txt --each``.

1.2 Ideal netlist: common mode undefined
----------------------------------------

:Symptom: Switches read as on at 2.5 us, when every switch was open.
:Cause: With all switches open, VP and VN had no path to ground and their common mode drifted.
:Fix: 1 fF from each terminal to ground in the ideal netlist.
:Run: as above.

1.3 Record cut short after the last flip
----------------------------------------

:Symptom: The first full ``mems_flip`` run ended 9.9 us after its tenth flip, and the repaired
          measurement refused it ("less than the join window").
:Cause: The record was 490 us long; switch activity within the 10 us join window after it could
        still have belonged to the tenth flip.
:Fix: The record runs to 500 us.
:Run: ``signoff sim ... mems_flip --corner tt_3v0_27c --samples 0``.

2. Sequencer
============

2.1 Short COND pulse leaves the start synchroniser half set
-----------------------------------------------------------

:Symptom: A COND pulse shorter than about two clocks in IDLE closed the clock gate with sync1/sync2
          at 11 or 10, so the next wake moved the state on its first, possibly clipped, gated clock.
:Cause: The gate's enable was wake or busy only, and wake fell with COND.
:Fix: The gate also stays open while the state is IDLE and either synchroniser flop is set, so the
      synchroniser is flushed (or the state leaves IDLE) before it closes.
:Run: ``make seq-check`` (case "runt"); with the fix taken out the case fails.

2.2 Clock-gate hold against a data input
----------------------------------------

:Symptom: OpenSTA at ss gave a hold slack of -0.61 ns from POL to the POL flop.
:Cause: The input's minimum delay is taken against the ungated clock, while the flop is clocked
        0.78 ns later through the gate. POL and RANGE only move at a crossing, two clocks before
        they are sampled.
:Fix: No hold check from POL and RANGE (a false path for hold only); flop-to-flop hold is met at
      ss (0.82 ns), tt (0.37 ns) and ff (0.24 ns) with the 5 % derate.
:Run: ``make sta``.

3. Switches, bank and drivers
=============================

Runs named ``sw_flip`` and ``sw_ron`` are the committed block benches; the others were hand runs in
``build/power`` while the block was designed.

3.1 Inrush pushed VN below ground (MEMS)
----------------------------------------

:Symptom: The measurement read a flip as "pn0n": VN went to -0.55 V at the start of phi_p, so S5
          and S3 counted as on.
:Cause: S1 and S2 closed together and C_P's inrush split across them.
:Fix: A weak pull-up (MTOP) in the boosted driver, so the gate ramps over about 100 ns.
:Run: ``sw_flip`` at tt.

3.2 Channel charge of S3 on the floating pair
---------------------------------------------

:Symptom: Flips read as "n0pnp0p": the common mode went to -0.30 V when S3 opened, against a
          0.30 V on-threshold.
:Cause: S3's channel charge lands on the floating VP/VN pair.
:Fix: S3 from 60 um to 30 um wide, a compromise with bulk settling.
:Run: ``sw_flip`` at tt.

3.3 Terminal undershoot at ss
-----------------------------

:Symptom: At the end of the last phase the terminals went to -0.155 V against a 0.202 V threshold.
:Cause: S4/S5 gate charge kicks the floating pair.
:Fix: Weak pull-downs in both drivers (-0.118 V now).
:Run: ``sw_flip`` at ss_2v0_0c.

3.4 Boosted V_GS short of VB, and VB pumped up
----------------------------------------------

:Symptom: The boosted V_GS was 0.83-0.96 of VB, and VB rose after each flip.
:Cause: The slow output also drove the charge switch, which opened while the boost capacitor's top
        plate was high and returned charge into VB.
:Fix: A separate fast node (GI) for the charge switch, and the boost capacitor from 5 to 10 pF.
:Run: ``sw_ron`` at the three corners.

3.5 VB overshoot and clamp spread
---------------------------------

:Symptom: VB overshot by 0.1 V for about 50 us after a 2 pC draw, and the gate stress reached
          5.49 V at ss with V_S = 3.6 V.
:Cause: The pass device sources current but only nA sink it; the stacked-diode clamp spreads about
        0.25 V with process.
:Fix: 0.45 pF from VB to the pass gate; wider sense devices, which lowered VB by 0.13 V (about 2.4 V
      at tt).
:Run: hand runs ``vbstep`` and ``x_ss36``.

3.6 Bulk inrush pushes the grounded terminal below ground
---------------------------------------------------------

:Symptom: In ``bulk_flip`` at tt the measurement refused the first flip as "pn0n": VN reached
          -0.337 V at the start of phi_p, so S5 and S3 had 0.34 V of V_GS to their lower terminal.
:Cause: C_P at 3.0 V dumps into CTA (470 nF at 1.5 V) through S1, SR and S2, about 11 mA at first;
        S2's share of the path puts its drop on VN, and the 100 ns gate ramp is short against the
        bulk time constant (0.6 us).
:Fix: S2 and S4 from 50 to 250 um, so their share of the path drop stays near 0.13 even at ss;
      SR from 80 to 120 um to keep its share of the bulk path under 0.4 (0.35-0.37). ``sw_bulk``
      then shows VN and VP no lower than -0.095 V at every corner and both crossings.
:Run: ``signoff sim ... bulk_flip --corner tt_3v0_27c --samples 0``; ``sw_bulk`` and ``sw_ron`` at
      the three corners.

4. Bias, SPASS and comparators
==============================

Runs named ``zc_loop``, ``bias_startup`` and ``zc_trip`` are the committed block benches; the others
were hand runs in ``build/sense``.

4.1 Model bins of long devices
------------------------------

:Symptom: "could not find a valid modelname" for nfet_g5v0d10v5 at L = 34 and 36.
:Cause: The kit's bins stop at L = 20 in ngspice.
:Fix: Every device at L <= 20.
:Run: hand run ``b_tt_3.0.sp``.

4.2 Bias stuck near zero, then dead at 1.3 V
--------------------------------------------

:Symptom: With the start-up injecting into one gate the core held 0.012 nA while the injector drew
          249 nA; later, at 1.3 V and ss 0 C, the start-up node sat at 0.6 V and the bias stayed off.
:Cause: The resistor device's gate got no current; the V_S step coupled the start-up node up through
        junctions, and its leaker is weak at 0 C.
:Fix: A second injector; a 100 fF MOS capacitor on the start-up node (and on the ZC's alive node).
:Run: hand runs ``b_tt_3.0.sp`` and ``b_ss_1.3.sp``.

4.3 Bias current too low at ff
------------------------------

:Symptom: 1.45 nA at ff with stacked devices.
:Fix: Single devices (L = 11 and 16).
:Run: hand run ``b_ff_3.6.sp``.

4.4 Loop gain against phase margin
----------------------------------

:Symptom: The first cut regulated the drop to 116 mV at 18.8 uA (-13.8 dB loop gain); more gain
          cut the 1 uA MEMS margin to 27-43 deg.
:Cause: The mirror-output regulator's gain follows I_sense/I_d, and the loop gain at 1 uA moves
        about 10 dB with the bias current across corners.
:Fix: Two sense copies and MPD at L = 2: worst margin 55.9 deg (ff), drop 72-93 mV at 18.8 uA.
:Run: ``zc_loop`` at tt and ff.

4.5 Well of SPASS floating
--------------------------

:Symptom: VMAX sat 0.35 V below VR at the operating point.
:Cause: A cross-coupled well switch cannot act while the difference of VR and VS is under a threshold, and the ZC's
        pull-ups drew sense current out of the well.
:Fix: MPW3 (gate on SPG) ties the well to VR while SPASS conducts; MNXS cuts the sense sink during
      FLIP.
:Run: hand runs ``op.sp`` and ``h_loop.sp``.

4.6 COND falling after the reversal
-----------------------------------

:Symptom: At tt COND fell 1.66 us after the current reversed (I_P = -1.95 uA).
:Cause: Threshold at I_b/2 and a slow comparator node; the thresholds scale with I_b, which spreads
        3.5 times over the corners.
:Fix: COND falls at I_d = 3 I_b and rises at 4 I_b. At ff it now falls 8.2 us early, with 9.3 uA
      still flowing (open).
:Run: ``zc_trip`` at ss and tt.

4.7 Bench traps
---------------

:Symptom: The 1e9 H loop-breaking inductor froze the onset transient; a SIN source drove current
          before its delay; a second COND rise that was not found voided ``zc_trip``; trapezoidal
          ringing gave a false 1 ms settling time at ss.
:Fix: No break in the onset case; PWL sources; rises counted by vector; ``method=gear`` in
      ``bias_startup``.
:Run: ``h_loop.sp``, ``zc_trip``, ``bias_startup`` at ss.

5. Shifters and VDDL-good detector
==================================

Runs named ``ls_block`` and ``vddlok`` are the committed block benches; the others were hand runs
in ``build/shift``.

5.1 Thin-oxide inverter leakage
-------------------------------

:Symptom: 19.7 nA per thin inverter at ff.
:Cause: The standard pfet_01v8 leaks at ff 70 C.
:Fix: pfet_01v8_hvt, as the kit cells use (0.03-0.1 nA now).
:Run: ``ls_block`` at ff_3v6_70c.

5.2 Slow OKH fall after a VDDL dip
----------------------------------

:Symptom: OKH fell 22.8 us after VDDL stepped from 1.8 to 1.0 V.
:Cause: About 230 fF of thin gates discharged by a 5 nA limited stack.
:Fix: Smaller mirror legs and stack, a smaller first inverter: 12.0 us (still open).
:Run: hand run ``okdelay.sp`` at tt.

5.3 OKH high during cold start
------------------------------

:Symptom: OKH rose to 0.58 V (with V_S at 0.58 V) at ff.
:Cause: The comparator node did not follow V_S before the bias was alive.
:Fix: A larger coupling device and an off PMOS leaker: OKH at or below 69 mV at every corner.
:Run: ``vddlok`` at ff_3v6_70c.

5.4 Threshold against stack size
--------------------------------

:Symptom: A wider stack raised the rising threshold by 40 mV, to 1.573 V at ss with V_S = 3.6 V,
          and the first sizing spread to 1.557 V over 10 mismatch seeds.
:Cause: Narrow- and short-channel effects.
:Fix: Sized by simulation to 0.84/5; 1.51-1.54 V over 10 seeds.
:Run: ``vddlok`` at ss, hand mismatch runs in ``build/shift/mc``.

6. Whole circuit and its benches
================================

6.1 Gate-stress list named a port as an inner node
--------------------------------------------------

:Symptom: Every ``mems_flip`` run in the first full sign-off run gave no value ("RHS
          v(xafe.xcore.xd1.out) invalid"), so ``mems_fe_typical`` could not be judged.
:Cause: OUT is a port of the boosted driver; from the top its node is the switch gate (g1, g5, gsr).
        The deck had been changed after its last test run.
:Fix: The driver terms use the switch gates; every deck change is run once before it is
      committed.
:Run: ``bash .ci/run`` on a clean clone (first full run).

6.2 COND self-check sampled too late at ff
------------------------------------------

:Symptom: ``mems_flip`` at ff_3v6_70c printed fe = 0: its check found COND low at 20 us.
:Cause: At ff the ZC drops COND about 6 us before the crossing at 25 us, so the sample at 20 us
        fell after COND's legitimate fall.
:Fix: The check takes COND's maximum over the whole lead-in (5 us to the first crossing).
:Run: ``signoff sim signoff/sshc.toml mems_flip --corner ff_3v6_70c --samples 0`` (fe 0.313 after).

6.3 Bulk lead-in too short for the ZC's COND threshold
------------------------------------------------------

:Symptom: ``bulk_flip`` and the bulk cases of ``gap`` found no flip when conduction started 70 or
          100 us before the crossing (1.5 to 2.2 uA).
:Cause: The ZC's COND thresholds are multiples of the bias current; with 4.7 nF on VR, COND falls
        at a few microamps, and a lead-in that starts there never raises COND, so the sequencer never
        arms. In the whole circuit at tt the bulk flip then comes about 190 us before the crossing.
:Fix: The bulk benches start at about 8.7 uA (420 us before the crossing). The early bulk flip is
      open: COND thresholds that do not follow the bias current need a redesigned bias (see 6.5).
:Run: ``signoff sim ... bulk_flip --corner tt_3v0_27c --samples 0``; ``build/shift/bulkdiag2.sp``.

6.4 d_cosim runs once in an ngspice process
-------------------------------------------

:Symptom: In a deck that ran its cases one after another (``alterparam`` and ``reset``), every case
          after the first got no flip, with "mismatched XSPICE/co-simulator input counts: 7/0"; a
          second d_cosim instance in the same deck printed "This VVP simulation has already run and
          can not be reused".
:Cause: The Icarus engine behind d_cosim is started once for each ngspice process.
:Fix: ``gap`` runs its three cases side by side in one transient, with one d_cosim instance that
      holds three sequencers (``rtl/sshc_seq_cosim3.sv``); ``bulk_flip`` takes both flips from one
      record.
:Run: first ``gap`` runs in ``build/shift``; ``bulk_flip`` with two runs.

6.5 Mismatch at ss: samples with no flip
----------------------------------------

:Symptom: 6 of the 20 fixed-seed ``mems_flip`` samples at ss_2v0_0c found no flip.
:Cause: The self-biased reference holds a triode device in weak inversion, where its current is
        poorly defined: over 10 mismatch samples at ss the bias current spread from 0.15 to 22 nA,
        and the ZC's alive detector then holds SPASS off or its thresholds move far.
:Fix: Open (corners issue). A first attempt is described in 6.6: it met every mismatch sample but
      broke the bulk range at ff, and was reverted.
:Run: ``bash .ci/run`` (row ``mc_mems_fe``); ``zc_trip`` and ``bias_startup`` with ``--samples 10``.

6.6 Beta-multiplier reference: mismatch met, bulk at ff lost (attempt 1, reverted)
------------------------------------------------------------------------------------

The reference was rebuilt as a beta multiplier (MN1, W = 4, L = 16, against eight MN2, about 82 mV
across ten res_high_po_0p35 strips of 750 um, 8.3 Mohm; PMOS mirrors W = 2, L = 16; start-up that
senses the zero-current state) and the ZC's COND fall moved to 3.25 I_b (MNTH 52 units). Commit
18e72f1 holds it. Its bias current was 9.1-15.1 nA over the corners and 7.9-9.3 nA over 10 ss
mismatch samples, and all 20 fixed-seed ``mems_flip`` samples at ss_2v0_0c met both mismatch rows
(fe 0.339-0.346, order correct), with mems_fe 0.327 (tt), 0.343 (ss), 0.310 (ff) and quiescent
0.195 uA. But at ff_3v6_70c the bulk cases of ``gap`` never raised COND from the 8.7 uA lead-in, so
``non_overlap_gap``, met before, gave no value there, and the change was reverted (commit 99ba49a).
The bulk lead-in must start at a higher current, or the COND thresholds must sit lower at ff,
before it can come back.

:Symptom: The first beta multiplier gave 18.9 nA at tt instead of 10 nA, and its current rises
          20-25 % from V_S = 1.4 to 3.6 V; with the fall threshold at 2 I_b, COND fell only 0.24 us
          before the reversal at ss, and at 2.75 I_b one of 10 ss samples fell after it; at 3.75 I_b
          one sample never rose.
:Cause: DIBL and moderate inversion of MN2 put about 84 mV, not U_T ln 8, across the resistor; the
        COND rise delay grows steeply with the threshold.
:Fix: 750 um resistor strips (about 20 % more current, so the lowest mismatch sample stays 7.2 nA
      above the benches' 5 nA check); threshold at 3.25 I_b. Still open in that attempt: COND fell
      5.3 us (tt) and 7.0 us (ff) before the reversal, the ZC's rise delay was 2.4-3.9 us against
      its 2 us budget, and the bias drew 106 nA at ff against 100 nA.
:Run: ``signoff sim`` runs of ``bias_startup``, ``zc_trip`` (``--samples 10``) and ``mems_flip``
      (``--samples 5``) in ``build/sense``; ``bash .ci/run`` on a clean clone of 18e72f1 (gap at
      ff_3v6_70c: "case bp did not conduct before its crossing", no value).

6.7 Run times
-------------

One ``mems_flip`` (500 us, 10 flips, RTL sequencer in d_cosim, one thread) takes 2 min 38 s at tt
and 2 min 53 s at ff; ``bulk_flip`` (2.95 ms) 6 min; ``gap`` (three circuits, 460 us) 14 min;
``quiescent`` 15 min; ``cold_start`` about 3.5 min of CPU. These are wall times on a shared
machine, from ``signoff sim`` runs.

7. Corners and mismatch
=======================

7.1 COND thresholds microamps above the crossing (mismatch attempt 2)
---------------------------------------------------------------------

The beta-multiplier reference of 6.6 was brought back with a lower COND threshold in SPASS current.

:Symptom: With the beta multiplier, the bulk cases of ``gap`` at ff_3v6_70c never raised COND from
          the 8.7 uA lead-in (6.6).
:Cause: COND compares the sense copy MPDC of the ZC's mirror diode MPD against a multiple of I_b, so
        its thresholds sit at a fixed SPASS current. With MPDC at 16 copies of MPD, a current ramped
        into VR raised COND at 7.8 uA (ss) to 9.9 uA (ff) of SPASS current and dropped it at 4.7 to
        7.8 uA. At V_S = 3.6 V bulk conduction begins near 11 uA, so COND would also have risen
        only just in service, and every flip started well ahead of the crossing.
:Fix: MPDC is 16 copies of W = 0.84, L = 1 (four times MPD's W/L at the same gate area, so the load
      on SPG is unchanged) while MPD stays at W = 0.42, L = 2. COND now rises at 3.0 to 3.4 uA and
      falls at 1.06 to 1.73 uA. A first try that scaled MPD too raised the regulated drop at
      18.8 uA from about 80 mV to 135-157 mV, because the amplifier then has to sink four times the
      current, and was dropped. With the fix the drop is 76-85 mV and ``zc_stability`` is
      59.6 deg (tt), 66.9 deg (ss), 53.9 deg (ff). All 20 fixed-seed ``mems_flip`` samples at
      ss_2v0_0c meet both mismatch rows (fe 0.350-0.355, order correct), the bias current is 6.9 to
      9.8 nA over them, and the bulk cases of ``gap`` flip at ff (491.2 ns).
:Run: a ramp deck outside the repository (current into VR through SPASS, 4.7 nF on VR, SPASS
      current read at COND's edges, three corners) and ``signoff sim`` runs of ``zc_loop``,
      ``mems_flip`` (``--samples 20`` at ss_2v0_0c), ``gap``, ``bulk_flip``, ``bias_startup`` and
      ``cold_start`` in ``build/b``.

7.2 Restart timer period under one MEMS period at ff
----------------------------------------------------

:Symptom: With its first sizing (ramp capacitor 9 x 9 um, five bulk units) the restart timer woke
          after 99.5 us at ff_3v6_70c, under the 100 us MEMS vibration period.
:Cause: The period goes as C dV / I. IBRT was 21.9 nA at ff against 13.8 nA at tt with the
        earlier bias, and the trip V_SG is smaller hot, so the period was 0.54 of the tt one.
:Fix: Ramp capacitor 10 x 10 um and six bulk units: 117 us and 6.2 ms at ff, 523 us and 28.1 ms
      at ss with that bias. With the beta-multiplier bias the spread is narrower (186-315 us at
      the crossings, ``doc/crossings.rst``).
:Run: ``signoff sim`` of ``rtimer`` at each corner in ``build/rtimer``.

7.3 Restart bench run time
--------------------------

:Symptom: The first ``rtimer`` deck took 8 min 52 s, and a ``restart`` deck holding three
          circuits took 21 min at tt.
:Cause: The MEMS cases woke every 0.2 ms through the whole 45 ms bulk record; three whole
        circuits share one time step.
:Fix: The MEMS cases of ``rtimer`` stop at 3 ms. ``restart`` keeps one circuit in CI (3.5 to 4 min)
      and the EN toggle, the VDDL dips and the slow VDDL ramp move to ``make restart-long``.
:Run: ``signoff sim`` of ``rtimer`` and ``restart`` at tt in ``build/rtimer``.

8. Drawn switch core
====================

8.1 Stacked MIM bank against the metal4 rules
---------------------------------------------

:Symptom: The first drawn core matched in LVS but failed DRC in met4.2, met4.5b and m4.5ab (tens of
          thousands of Magic errors), cap2m.8 and via3 spacing, all in the C_T bank.
:Cause: The upper MIM (m3_2) of each unit was placed over the lower one so that its metal4 plate
        came 0.38 um from the lower MIM's via3 strip, under the rule for wide metal4, and the
        upper contact crossed the lower one.
:Fix: The upper MIM is placed mirrored, so that its via4 strip sits on the other side. Its metal4
      is then 0.96 um from the via3 strip and its edge lies on the lower contact's edge, which
      puts that contact inside the upper capacitor (cap2m.8) and keeps 1.36 um to the via3 metal4
      (cap2m.11, 1.34 um). Wires join the plates only at their rims.
:Run: ``signoff run signoff/sshc_core.toml`` in ``build/core``.

8.2 Bias line beside a phase line
---------------------------------

:Symptom: With the core simulated extracted, ``mems_flip`` at tt failed its bias-alive check: the
          bias current dipped to -0.56 nA (10 nA with the schematic core), so fe was printed as 0.
:Cause: The core's metal4 bus put IBVB (a few nA into the boost supply's mirror) beside PHI_P,
        with 41 fF between them over the bus's length. Each phase edge kicked the shared bias
        mirror.
:Fix: IBVB runs between the GND and VS lines of the bus. The bias current then stays at 10.0 nA.
:Run: ``signoff sim signoff/sshc.toml mems_flip --corner tt_3v0_27c`` and ``range_change`` in
      ``build/m``.

8.3 Gate lines beside each other
--------------------------------

:Symptom: With IBVB moved, ``mems_flip`` at tt stopped in the measurement: "the flip at 25.6 us
          has 6 phase segments (p0pn0n): flips merged".
:Cause: The switch gate lines G1 to G5 and GSR ran side by side on the bus (52 fF between
        neighbours), and on the second bus each gate line lay beside another channel's phase line.
        When G2 rose, G3 rose to 0.32 V, over the 10 % of V_S at which the measurement counts a
        switch as on. S3 stays off at 0.32 V, but the gap between phases is defined by that
        threshold.
:Fix: Both bus orders are now explicit in the drawing script: every gate line lies between lines
      that are quiet while it is off (OKH, VB, VDDL, GND, VS, CTX). ``mems_flip`` at tt then gives
      fe 0.332 with ten flips in order.
:Run: ``signoff sim signoff/sshc.toml mems_flip --corner tt_3v0_27c`` in ``build/m``, reading
      the gate columns of ``mems_flip.txt`` around the first flip.

8.4 core_gap stimulus out of order
----------------------------------

:Symptom: The first ``core_gap`` runs printed ``min_gap_ns = -1E+09`` (edges missing) at every
          corner.
:Cause: In both N, 0, P sequences the bench's 0 and P pulses came two clocks apart, and SR fell at
        the start of the last phase instead of after the last gap. The core was not at fault.
:Fix: Pulse times and SR windows as the sequencer makes them, and FLIP during the bulk flips.
:Run: ``signoff sim signoff/sshc_core.toml core_gap --corner tt_3v0_27c`` in ``build/core``.

9. Open rows
============

9.1 SPASS well forward-biased as the ZC takes over (three attempts)
-------------------------------------------------------------------

:Symptom: ``cold_start`` prints a largest p+/n-well forward bias of 0.48 V (tt), 0.52 V (ss) and
          0.38 V (ff) with the drawn core (0.44, 0.51 and 0.40 V with its schematic), over the
          project's 0.4 V row at tt and ss, at SPASS's well.
:Cause: A saved record at ss_2v0_0c puts the peak exactly where the ZC comes alive
        (1.578 ms, V_S = 1.11 V). SPG falls from 1.5 to 0.8 V in about 1 us and pulls the floating
        well (VMAX) down through SPASS's gate capacitance, from 1.54 to 1.30 V, while VR is at
        1.73 V; MPW3 then ties the well back to VR within about 2 us. Before that moment the well
        sits above V_S and VR - VMAX stays under 0.2 V.
:Fix: Not found; the row stays open with its best figure. Attempt 1 added a small NMOS follower
      from VR to the well in DCS's deep n-well (W = 1, L = 0.5), on the view that the well lagged
      VR: 0.44 V (tt) and 0.52 V (ss), against 0.44 and 0.51 V before. Attempt 2 put a 200 fF MIM
      capacitor from the well to VS, so that SPG's fall moves the well less, with a W = 10 follower
      to charge it: 0.45 V (tt) and 0.49 V (ss), against 0.48 and 0.52 V before with the drawn
      core. Attempt 3 made DCS five times wider (W = 100), so that VR rises less above VS: 0.31 V
      (tt) but 0.55 V (ss). None was kept. The charge that crosses the junction is that of the
      coupling (tens of fC a take-over), not the cold-start current of the design review's case
      R1. A well switch that acts below a threshold of |VR - VS| is the remaining way.
:Run: ``signoff sim`` of ``cold_start`` at tt and ss in scratch trees, and a copy of its deck
      writing VR, VS, VMAX and SPG.

10. Model, logic bench and flow
===============================

Runs named ``build/model/t`` were hand runs of the compiled model with a hand-written parameter
set; the others are ``signoff sim`` runs of the committed command benches.

10.1 Model stepped by 1 ps from an unknown reset
------------------------------------------------

:Symptom: The first MEMS run of the model wrote a 5 GB record in 11 minutes and reached only
          43.7 us, with V_PT at 3.98 V, above the clamp.
:Cause: EN was declared with an initial value of 0, which makes no edge, so the sequencer's flops
        and outputs stayed unknown. An unknown FLIP disabled the clamp, and an unknown phase in the
        step's condition gave a step of 0, which the loop's lower bound turned into 1 ps.
:Fix: The model's top drives EN from X to 0 at 1 ns and to 1 at 2 us. The analog loop starts at
      5 ns and stops with a fatal error on any unknown sequencer output, checked one net at a time,
      because Icarus reports a concatenation of known nets as unknown.
:Run: ``vvp -n m.vvp +params=hand.par +range=mems`` in ``build/model/t``.

10.2 Record starting on a crossing at ss
----------------------------------------

:Symptom: ``model`` at ss_2v0_0c stopped with "a flip at 0.7238 s lies within 20 ns of the start
          of the record", while tt and ff ran.
:Cause: The bulk record began 10.5 half periods before the end of the run, which is exactly a
        zero crossing. At ss COND falls within 0.25 us of the crossing, so the flip started at the
        first line.
:Fix: The record begins ten half periods before the end, midway between two crossings.
:Run: ``signoff sim signoff/sshc.toml model --corner ss_2v0_0c`` in ``build/model``.

10.3 Open switch points failing the characterisation
----------------------------------------------------

:Symptom: The first ``model`` run at tt stopped with "s3 carries no current at level 5".
:Cause: S3's gate is driven to V_S without a boost, so S3 opens once its source is within a
        threshold of V_S. The characterisation took every table point that carried under 0.1 uA as
        a broken deck.
:Fix: Every point is kept as measured (floored at 1 pA), so that an open or weak switch reaches
      the model and shows in its figures. The model reads S3 at its source near ground, as in the
      circuit. This is also what lets the planted boost-capacitor fault show as a low bulk figure
      instead of a failed run.
:Run: ``signoff sim signoff/sshc.toml model --corner tt_3v0_27c`` in ``build/model``.

10.4 Model reading high on MEMS flips
-------------------------------------

:Symptom: The first model gave a MEMS flip efficiency of 0.342 (tt), 0.359 (ss) and 0.327 (ff),
          against 0.332, 0.344 and 0.320 from the transistors. The typical difference (0.0094)
          met the agreement row with half of its margin used.
:Cause: Each boosted driver takes charge from CTA at every edge of its switch, because its boost
        capacitor's lower plate and the gate are lifted from ground to CTA. A deck with every
        terminal held at V_S/3 (1.0 V) measured 2.8 pC from CTA at S1's turn-on and 0.4 pC at its
        turn-off, about 3 % of the bank's charge at each phase. The model had left it out.
:Fix: The characterisation pulses each boosted driver at eight CTA levels and integrates the
      charge from CTA over each edge (``char_boost``). The model takes that charge from CTA, or
      from CTA and CTX together while SR is closed, at each edge. The typical difference fell to
      0.0014.
:Run: hand decks in ``build/model/boost``; ``model`` and ``model_agree`` by ``signoff sim`` in
      ``build/model``.

10.5 Flow script able to empty the project
------------------------------------------

:Symptom: While its guard was tested, the first version of ``flow/run_flow.tcl`` reached
          ``file delete -force`` on the root folder when it was given ``/`` as its work folder.
          The system refused the delete and nothing was lost.
:Cause: The guard compared the work folder with the project's root as strings, not as paths.
:Fix: The script compares path components and refuses any folder that holds the project.
:Run: ``tclsh flow/run_flow.tcl /`` in a test of the guard.

10.6 Icarus traps in the logic bench
------------------------------------

:Symptom: The logic bench did not compile with names ``checker`` and ``until``, and vvp crashed
          with a segmentation fault on a failing flip.
:Cause: Both names are SystemVerilog keywords. The crash came from a string function that
        returned from inside nested loops.
:Fix: Other names, and the function returns only at its end.
:Run: ``tclsh tests/rtl/logic_bench.tcl build/logicwork/run``.

10.7 Drivers' charge window taking the bank's charge
----------------------------------------------------

:Symptom: The first ``char_boost`` run gave 45 pC for SR's turn-off edge at every CTA level but the
          last, against 0.6 to 0.8 pC for the other edges, and the model's bulk figure fell from
          0.496 to 0.494.
:Cause: The integration window ran 0.5 us past each edge and so took in the 20 ns ramp of the CTA
        source to the next level, which charges the 104 pF bank.
:Fix: The window ends 0.4 us after each edge, before the next ramp.
:Run: ``signoff sim signoff/sshc.toml model --corner tt_3v0_27c`` in ``build/model/sim2_tt``.

10.8 Wide synchroniser sweep stopped by the bench's time-out
------------------------------------------------------------

:Symptom: The first ``make seq-sweep`` runs stopped at every corner with "ngspice had not finished
          after 30 minutes", about two thirds through their records.
:Cause: Ten steps either side take 34 records in one ngspice run, about 75 minutes a corner, and
        the bench allows 30 minutes, which CI's one-step run needs.
:Fix: The wide sweep runs from ``signoff/sweep/sshc_sweep.toml``, which includes the project's
      configuration with every time-out four times as long, and the three corners run together.
:Run: ``make -j3 seq-sweep`` in ``build/sweep/wide``.

11. Review repairs
==================

11.1 ZC draw while conducting (attempt 1 not kept, attempt 2 kept)
------------------------------------------------------------------

:Symptom: The ``control`` bench gave 1.129 uA at tt against its 1 uA row: 0.589 uA from V_S,
          0.034 uA from VDDL and 0.506 uA taken by the ZC from VR. A DC run at 18.8 uA showed
          the ZC drawing 796 nA from VR and 73 nA from V_S.
:Cause: The COND comparator sinks the smaller of 64 times the sense current and its threshold
        sink of 52 to 56 I_b, so it takes about 0.6 uA from VR as soon as SPASS carries about
        2 uA.
:Fix: Attempt 1 cut the sense copy MPDC from 16 units to one (W 0.84, L 1) and the threshold
      sinks to quarter-current units (W 1, L 16). It met ``control`` (0.762 uA), ``zc_loop``
      (69.8 deg worst) and ``mems_flip`` at tt, but over 20 seeds of ``zc_trip`` at ss_2v0_0c
      COND fell after the current reversed in 16 samples, the rise delay reached 8.6 us and one
      sample never raised COND, because one small copy unit matches far worse than sixteen. It
      was not kept. Attempt 2 keeps MPDC's gate area and makes it 16 exact copies of MPD (W 0.42,
      L 2), so it carries 16 I_d, with the fall sink MNTH at 19 I_b and MNH at 2 units. A stack
      of PMOS copies in series carried far less than its share, and a sink scaled with the copy
      (13 I_b) put COND's fall at 0.15 uA, because the ramp threshold seen from the piezo
      includes the ZC's own draw. Attempt 2 gives ``control`` 0.841 uA at tt (ZC from VR
      0.217 uA), thresholds of 3.37/1.45 uA (tt), 2.93/0.76 uA (ss) and 3.88/2.15 uA (ff), a rise
      delay of 1.35 us at worst over 20 seeds at ss and 1.07 us at ff (the earlier ZC reached
      2.13 us at ff), ``zc_loop`` 72.0, 79.6 and 67.3 deg, a drop of 77 to 86 mV and ``mems_flip``
      0.332, 0.344 and 0.319. It is kept. The ZC's mean draw over a conducting half cycle is still
      267 to 599 nA against its 200 nA budget, mostly MPB's and MPD's current, and stands in
      ``signoff/pending``.
:Run: ``signoff sim signoff/sshc.toml control --corner tt_3v0_27c``; ``zc_trip`` with
      ``--samples 20`` at ss_2v0_0c and ff_3v6_70c; hand decks in ``build/zc/hand`` and
      ``build/zc2``.

11.2 Loop gain of the ZC measured low
-------------------------------------

:Symptom: ``zc_loop`` printed 180 deg for cases with no crossover, and the gain of the heavy-current
          cases was 12 to 14 dB below a hand estimate.
:Cause: The loop was broken at the ZC's VR pin, which also carries MPD's source, the reference of
        SPASS's gate mirror. The injected signal moved that reference with VR.
:Fix: The loop is broken between the ZC's output and SPASS's gate, with MPD on the real VR, and
      measured with two injections (voltage and current). A case with no crossover prints its
      largest loop gain and is left out of ``pm_deg``; the bench prints a failing margin when no
      case crosses. With the honest break the heavy-current cases never reach 0 dB (largest gain
      -1.9 to -2.8 dB), and the 1 uA cases give 91.5, 105.1 and 82.6 deg at tt, ss and ff.
:Run: ``signoff sim signoff/sshc.toml zc_loop`` at each corner; a hand deck with a known loop
      in ``build/zc/probe``.

11.3 Trigger armed with COND already low
----------------------------------------

:Symptom: In the logic bench's new cases, COND falls from 980 to 70 ns before the arming edge left
          the state ARMED with COND low, in MEMS and in bulk. The next conduction's rise was
          ignored, its onset dip flipped 1.5 us into the conduction, and the real crossing gave
          no flip (48 failed checks; ``make seq-check`` failed 3 of 14). The old kit-cell netlist
          did the same in the new late records of the sweep at tt (falls 387 and 397 ps from the
          gated clock's edge 19).
:Cause: The arming decision read ``cond2``, COND as sampled two clocks earlier, and the fall flop
        ``ev_fall`` is held in reset until ``armed_r`` rises. A fall in the last two clocks of
        blanking was seen by neither.
:Fix: A second fall flop, ``ev_late``, opened by the flop ``watch_r`` from three clocks before the
      end of blanking until the state leaves ARMED, catches the fall and wakes the clock gate
      without raising FLIP. ARMED then flips only if the trigger is set and otherwise returns to
      IDLE, clearing the start synchroniser on the way. The logic bench steps the fall every
      130 ns from 1500 ns before arming to 190 ns after, and every 1 ns around the edge; the
      kit-cell sweep puts a fall 5 ps either side of the arming edge. Both pass at every corner.
:Run: ``make logic-check`` and ``make seq-check`` on the old and new RTL; ``seq_sweep`` by
      ``signoff sim`` at each corner; the old netlist by hand in ``build/logic/old_late``.

11.4 VDDL-good rising threshold close to the logic rail
-------------------------------------------------------

:Symptom: At ss_2v0_0c the detector rose at 1.454 to 1.536 V over 20 seeds against VDDL = 1.6 V.
          The flip benches set VDDL_OK high by ``.nodeset``, so a sample whose threshold lay above
          1.6 V would still have flipped in simulation.
:Cause: The threshold stack used a high-threshold PMOS (MPA, pfet_01v8_hvt, one unit).
:Fix: MPA is a standard pfet_01v8 of four units: the rising threshold is 1.228 V (tt), 1.344 V
      (ss) and 1.075 V (ff), 1.298 to 1.378 V over the 20 seeds at ss (margin 222 to 302 mV), and
      the falling threshold 1.142, 1.248 and 0.996 V. Two kit flops (dfxtp_1) kept their state
      through a 20 us VDDL dip to 0.4 V at ss 0 C and ff 70 C. Sizing MNA, MNB and MNH up as well
      moved the falling threshold at ff to 0.93 V and was not kept. Every flip bench now starts
      with VDDL ramping from 0 V and no nodeset on VDDL_OK.
:Run: ``vddlok`` by ``signoff sim`` at each corner and with ``--samples 20`` at ss_2v0_0c; the
      flop hold check by hand in ``build/vddl/flop``.

11.5 Fast reset path on VDDL loss
---------------------------------

:Symptom: OKH fell about 12 us after VDDL was lost, and the up-shifters held their phase levels
          meanwhile. The first fast path tripped only near 0.4 V instead of 1.15 V, and a 5 V
          cascode moved the trip to 0.6 to 0.8 V.
:Cause: The detector runs on nanoamps. In the fast path the reference node VG (2.5 nA) was pulled
        down with VDDL through MNF's gate capacitance, and the 5 V cascode's threshold rises to
        about 1 V with its source near 1.1 V.
:Fix: A common-gate comparator with its source on VDDL (MNF) against a replica of the threshold
      stack pulls node C up through MPF, so OKH falls through the detector's own inverters and
      the drawn core is unchanged. VG holds about 200 fF (MCG) and the cascode is a native
      nfet_05v0_nvt. With VDDL falling in 1 us during phi_p and SR, the last switch opens
      0.089 us (tt) and 0.097 us (ff) after VDDL crosses the falling threshold; a 10 us fall gives
      0.38 us. A 100 us fall gives 1.41 us, over the 1 us aim, because the path needs about 25 mV
      of overdrive; it is listed in ``signoff/pending``. The path adds about 2.8 nA while VDDL is
      good (quiescent 0.411 uA at tt).
:Run: ``fast_reset`` by ``signoff sim`` at tt and ff; hand copies in ``build/vddl/fr_hand`` and
      ``build/vddl/fr_slow``; ``quiescent`` at tt.

11.6 ``restart_long`` crawling on the extracted core
----------------------------------------------------

:Symptom: ``restart_long`` was stopped after 27 min at 74 us of its 640 us record.
:Cause: It and ``restart_ramp`` were the whole-circuit decks left without ``.option klu``. The same
        deck stopped at 60 us failed without KLU with "Timestep too small" at 5.35 us, and ran the
        60 us in 149 s with it.
:Fix: KLU and a 25 ns maximum step in both decks (their figures are counts and overlaps, not edge
      times), VDDL ramping from 0 V and no nodeset on VDDL_OK. Both now finish at tt and ff
      (``make restart-long``, results in the design review's section 2), ``restart_long`` in about
      27 min a corner.
:Run: ``make restart-long`` in ``build/vddl/rlong``; hand decks in ``build/vddl/rl_hand``.

11.7 Whole-circuit run time
---------------------------

:Symptom: A clean-clone CI run took 377 CPU-min (62 min on 8 cores). One ``mems_flip`` took about
          6 min, ``gap`` 26 min a corner, ``bulk_flip`` 14 and ``quiescent`` 14.
:Cause: The decks ran with ngspice's default sparse solver and a 10 ns maximum step, and
        ``mems_flip`` kept the tight ``reltol=1e-4`` that the kit-cell sequencer once needed,
        though it now runs the RTL through d_cosim. ``gap`` and ``bulk_flip`` started 420 us
        before their bulk crossing. Between flips a record is set by the clock's edges (about 20
        time points an edge), not by the maximum step.
:Fix: KLU in every whole-circuit deck, a 25 ns maximum step where no edge time is read between
      flips, ``mems_flip`` at the default tolerance (fe 0.332152, 0.344485 and 0.319878 against
      0.332171, 0.344493 and 0.319889 at tt, ss and ff), and the bulk lead-in at 260 us (about
      5.7 uA) in ``gap``. ``bulk_flip`` keeps its 420 us lead-in: from 260 us the model, which
      fits COND's rise at 7.3 uA from a MEMS half cycle, never raised COND in ``model_agree``'s
      bulk preset run ("made 0 flips, not 2" in a clean-clone CI run). ``gap`` and ``bulk_flip``
      also run at the default tolerance, and ``mems_flip`` with a 50 ns maximum step (the same
      figures to four digits at the three corners). ``mems_flip`` then takes about 1.8 min,
      ``gap`` 6 to 7 and ``bulk_flip`` about 7 on a loaded machine. The kit-cell decks
      (``quiescent``, ``seq_sweep``) keep ``reltol=1e-4 trtol=1``.
:Run: ``signoff sim`` of each bench at one corner before and after; hand copies of the ss deck
      with the committed cells in ``build/lead/exp_ss`` and ``build/lead/exp_ff``.

11.8 ZC falling after the reversal in mismatch at ss
----------------------------------------------------

:Symptom: Over 20 seeds of ``zc_trip`` at ss_2v0_0c COND fell after the piezo current had reversed
          in 15 samples (16 before attempt 2 of 11.1), with I_P from -1.23 to +0.91 uA at the
          fall. In seed 16 the ramp COND was already high at zero ramp current and stayed high
          after the ramp returned to zero; at ff the same seed fell 0.8 us after zero.
:Cause: The input offset of the sample, not the comparator's ratio: the ZC before and after
        attempt 2 fail alike. At ss the nominal fall already comes at -0.2 uA.
:Fix: Open. SPASS's regulated drop keeps the reverse current small, and every whole-circuit
      mismatch sample flips in order, but the design review's R4 asks for a fall on the forward
      side in every sample. The item stands in ``signoff/pending``.
:Run: ``zc_trip`` with ``--samples 20`` at ss_2v0_0c and ff_3v6_70c; probe deck in
      ``build/zc2/probe16``.
