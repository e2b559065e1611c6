.. ============================================================================
.. datasheet.rst   Hakos one-stage SSHC rectifier datasheet
.. ============================================================================

==============================================
Hakos one-stage SSHC piezo rectifier (SKY130)
==============================================

1. Design
=========

Hakos rectifies a piezoelectric harvester into a storage rail V_S and, at each zero crossing of
the piezo current, flips the piezo voltage V_PT = V_P - V_N through one switched capacitor C_T
(synchronized switch harvesting on capacitor). A gate cross-coupled four-transistor bridge feeds
V_S through SPASS, an active-diode pass switch. The zero-crossing comparator (ZC) holds SPASS's
drop at about 80 mV while it conducts and raises COND, and SPASS's turn-off as the current falls
to zero marks the crossing. The sequencer then closes the flip switches in three non-overlapping
phases whose order follows the polarity of V_PT:

* phi_p closes S1 (VP to CTA) and S2 (VN to ground),
* phi_0 closes S3 (VP to VN),
* phi_n closes S4 (VP to ground) and S5 (VN to CTA).

With V_PT > 0 the order is phi_p, phi_0, phi_n, and the reverse with V_PT < 0. C_T's low plate is
ground. S1, S5 and the range switch SR are NMOS devices whose gates are bootstrapped on CTA, so
their on-resistance is nearly flat over the source voltage. The lossless flip efficiency
(|V_PT| just after a flip over |V_PT| just before it) settles at C_T / (C_P + 2 C_T), which is 1/3
in the MEMS range and 100/201 = 0.4975 in the bulk range.

The IP is built from the blocks in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Content
   * - ``sshc_bridge``
     - gate cross-coupled bridge, g5v0d10v5 devices, wells at VR
   * - ``sshc_pass``
     - SPASS (PMOS, n-well on max(VR, V_S)) and the deep-n-well cold-start device DCS
   * - ``sshc_bias``
     - beta-multiplier nA reference with a zero-current start-up
   * - ``sshc_zc``, ``sshc_pol``
     - ZC amplifier with COND; V_PT polarity comparator POL
   * - ``sshc_vddlok``, ``sshc_rtimer``
     - VDDL-good detector; restart timer that wakes one flip when no COND rise comes
   * - ``sshc_lsup``, ``sshc_lsdn``
     - level shifters between VDDL and V_S
   * - ``sshc_core``
     - drawn switch core: up-shifters, drivers, boosted drivers, S1-S5, SR, 100 pF MIM bank
   * - ``sshc_seq``
     - SystemVerilog sequencer on VDDL, sky130_fd_sc_hd cells, gated clock

2. Pins
=======

The pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Domain
     - Function
   * - VP, VN
     - 0 to V_S
     - piezo terminals
   * - VS
     - 2.0 to 3.6 V
     - storage rail (C_S off chip), supply of the bias, comparators, shifters and drivers
   * - GND
     - 0 V
     - ground and substrate
   * - VDDL
     - 1.8 V
     - logic rail; 0 V during cold start
   * - CLK
     - VDDL
     - 2 MHz clock; it must run while EN = 1, because a stopped clock would hold a phase on
   * - EN
     - VDDL
     - 1 enables flipping; 0 holds the sequencer in reset
   * - RANGE
     - VDDL
     - 0 selects MEMS (internal C_T, one-clock phases), 1 bulk (C_T on CTX, 16-clock phases)
   * - CTX
     - 0 to V_S
     - C_T pad: 470 nF to ground in the bulk range

3. Modes
========

In the MEMS range (RANGE = 0) the piezo is 100 pF and the 100 pF bank on CTA is C_T. SR stays open,
so a board that carries the bulk capacitor on CTX still flips 100 pF. In the bulk range (RANGE = 1)
the piezo is 4.7 nF, and SR joins the external 470 nF to CTA from one clock before the first phase
to the end of the last gap. With EN = 0 the sequencer is held in reset and the IP is an active
full-bridge rectifier: the bridge and SPASS charge V_S with no flips. Reset is asserted by EN = 0 or
by VDDL below its good level, and it forces every switch open at once. The VDDL-good detector rises
at 1.23 V (tt), 1.34 V (ss) and 1.08 V (ff) and falls at 1.14, 1.25 and 1.00 V (``vddlok``,
schematic). The kit's flops hold their state well below the falling threshold. A fast path from
VDDL opens every switch within 0.1 us of VDDL falling through the falling threshold in 1 us
(``fast_reset``, tt and ff), 0.38 us when the fall takes 10 us and 1.41 us when it takes 100 us.

The sequence timing is given in the following table, in periods of the 2 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - MEMS
     - Bulk
     - Note
   * - start synchroniser after each wake
     - 2
     - 2
     - asynchronous wake
   * - blanking after a COND rise
     - 16
     - 32
     - restarted by every rise
   * - SR ahead of the first phase
     - open
     - 1
     -
   * - each phase
     - 1
     - 16
     -
   * - gap after each phase
     - 1
     - 1
     -

A flip is armed only if COND is still high at the end of blanking, so a dip of COND at the onset of
conduction is ignored. The armed COND fall raises FLIP at once, which holds SPASS off and masks COND
through the flip. A COND fall in the last three clocks of blanking is caught as it happens, so the
trigger is never left armed with COND low, and the next COND rise starts a new blanking. If no COND
rise comes within 166 to 364 us (MEMS, 10 kHz) or 8.8 to 19.5 ms (bulk, 200 Hz) of the last COND fall
with EN = 1, the restart timer wakes one flip (``rtimer`` at the three corners and the five crossings
of the crossings notes, schematic; the bulk wake is timed from EN's rise, which starts the same
ramp). This matters when V_S is at or above the piezo's open-circuit amplitude (2.99 V), where a
missed crossing would otherwise stop flipping.

4. Operating range
==================

The conditions of use are given in the following table. The three corners of the results are
tt_3v0_27c (tt, V_S 3.0 V, VDDL 1.8 V, 27 C), ss_2v0_0c (ss, 2.0 V, 1.6 V, 0 C, resistors and
capacitors high) and ff_3v6_70c (ff, 3.6 V, 1.95 V, 70 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - V_S
     - 2.0 V
     - 3.0 V
     - 3.6 V
   * - VDDL
     - 1.6 V
     - 1.8 V
     - 1.95 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - CLK frequency
     -
     - 2 MHz
     -
   * - MEMS piezo: C_P, I_P at 10 kHz
     -
     - 100 pF, 18.8 uA
     -
   * - bulk piezo: C_P, I_P at 200 Hz
     -
     - 4.7 nF, 17.7 uA
     -

5. Results
==========

Every figure below names the run that made it and what it was simulated on. "Extracted" means the
whole circuit with the drawn switch core from its extracted layout (capacitance only) and the
other blocks as schematics. "Model" is the real-number model of section 6 with parameters from
block simulations at the same corner. "CI" is the sign-off run of a clean clone of commit 1031472;
"sim" is ``signoff sim signoff/sshc.toml BENCH --corner CORNER --samples 0`` on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 13 20

   * - Figure
     - tt_3v0_27c
     - ss_2v0_0c
     - ff_3v6_70c
     - Limit
     - Run, source
   * - MEMS flip efficiency after 10 flips
     - 0.332
     - 0.344
     - 0.319
     - >= 0.28
     - ``mems_flip``, CI, extracted
   * - bulk flip efficiency after 300 flips
     - 0.496
     - 0.496
     - 0.496
     - >= 0.42 (stretch 0.45)
     - ``model``, CI, model
   * - MEMS flip efficiency, model
     - 0.331
     - 0.341
     - 0.319
     -
     - ``model``, CI, model
   * - model against transistors, two bulk flips from one preset
     - 0.0073
     -
     -
     - <= 0.01 (own row)
     - ``model_agree``, CI, model and extracted
   * - model against transistors, MEMS
     - 0.0014
     -
     -
     - <= 0.02
     - ``model_agree``, CI, model and extracted
   * - bulk flips 1 and 2 from near steady state
     - 0.491, 0.488
     - 0.488, 0.483
     - 0.492, 0.490
     -
     - ``bulk_flip``, CI, extracted
   * - least gap between phases at the switch gates
     - 482.5 ns
     - 468.2 ns
     - 484.8 ns
     - >= 5 ns
     - ``gap``, CI, extracted
   * - mismatch, 20 fixed seeds: order, MEMS flip efficiency
     -
     - all correct, 0.341-0.346
     - all correct, 0.317-0.320
     - correct, >= 0.25
     - ``mems_flip``, CI, extracted
   * - quiescent current, V_S and VDDL, piezo stopped at a crossing just after a flip
     - 0.411 uA
     -
     -
     - <= 1 uA
     - ``quiescent``, CI, extracted
   * - supply draw with the piezo running (V_S pin, VDDL, ZC from VR)
     - 0.841 uA
     -
     -
     - <= 1 uA (own row)
     - ``control``, CI, extracted
   * - cold start of 10 nF to 2.0 V, sequencer off
     - 3.28 ms
     - 3.34 ms
     - 3.20 ms
     - <= 6 ms
     - ``cold_start``, CI, extracted
   * - bias current, worst of three start-ups
     - 11.8 nA
     - 9.1 nA
     - 15.1 nA
     -
     - ``bias_startup``, CI, schematic
   * - ZC loop phase margin, worst load with a crossover
     - 72.0 deg
     - 79.6 deg
     - 67.3 deg
     - >= 45 deg
     - ``zc_loop``, CI, schematic
   * - VDDL less VDDL-good's rising threshold, 20 seeds
     -
     - 222-302 mV
     -
     - >= 150 mV (own row)
     - ``vddlok``, CI, schematic
   * - switches open after VDDL falls through its falling threshold
     - 0.089 us
     -
     - 0.097 us
     - <= 1 us (own row)
     - ``fast_reset``, CI, extracted
   * - largest gate voltage (MEMS, range change, bulk)
     - 4.38, 4.57, 4.13 V
     - 3.25, 3.41, 3.14 V
     - 4.52, 4.78, 4.13 V
     - <= 5.5 V
     - ``mems_flip``, ``range_change``, ``bulk_flip``, CI, extracted
   * - largest p+/n-well forward bias in cold start
     - 0.33 V
     - 0.53 V
     - 0.27 V
     - <= 0.4 V (open)
     - ``cold_start``, CI, extracted

The p+/n-well forward bias is over its limit at ss for about 2 us, as the ZC takes SPASS over and
pulls SPASS's floating well down through the gate capacitance. It stands in ``signoff/pending``. The
ZC's mean draw while SPASS conducts is 267 to 599 nA over a MEMS half cycle (``zc_trip``, sim), over
its 200 nA budget although the control row is met, and over 20 fixed seeds at ss COND falls after the
current has reversed in 15 samples. Both stand in ``signoff/pending`` too.

With the piezo at rest, POL's output settles by leakage over several milliseconds after V_S rises or
the vibration stops, and until it has settled the IP draws more than the specification's 1 uA; no
bench of the project measures that draw.

The sequencer's figures are given in the following table. They do not depend on the analog corner.

.. list-table::
   :header-rows: 1
   :widths: 50 18 12 20

   * - Figure
     - Value
     - Limit
     - Run
   * - detailed-route violations
     - 0
     - 0
     - ``flow``, CI
   * - worst setup slack, slow (ss, 100 C, 1.60 V), 5 % derate
     - 396.05 ns
     - >= 0
     - ``flow``, CI
   * - worst hold slack, slow
     - 0.718 ns
     - >= 0
     - ``flow``, CI
   * - worst setup slack, fast (ff, -40 C, 1.95 V), 5 % derate
     - 398.91 ns
     - >= 0
     - ``flow``, CI
   * - worst hold slack, fast
     - 0.221 ns
     - >= 0
     - ``flow``, CI
   * - failed checks of the logic bench around the model
     - 0
     - 0
     - ``logic_bench``, CI
   * - outputs unknown after reset in Icarus
     - 0 of 80
     - 0
     - ``logic_reset``, CI
   * - mis-sequenced flips, kit-cell sweep (each corner)
     - 0 of 8
     - 0
     - ``seq_sweep``, CI
   * - mis-sequenced flips, wide kit-cell sweep (each corner)
     - 0 of 42
     - 0
     - ``make seq-sweep``

6. Real-number model
====================

The model (``model/sshc_afe_rn.sv``) is one analog loop in SystemVerilog reals that runs beside the
sequencer's own RTL (``rtl/sshc_seq.sv``) in Icarus. It steps the piezo (I_P, C_P, R_P), the bridge
and SPASS as a clamp of |V_PT| at V_S + v_on that is released while FLIP is high, the ZC as a
hysteresis on SPASS's current with a delay on each edge, POL as a comparator with its offset, and
the switches and capacitors. A closed switch pair shares charge between C_P and C_T exactly for
each step, with the time constant R C_P C_T / (C_P + C_T), where R is the sum of the pair's
on-resistances read from tables against the source voltage over 0 to V_S (8 points). In the bulk
range SR joins the 470 nF behind S1 or S5. At each edge of S1, S5 and SR the model takes from CTA
the charge that the switch's boosted driver draws (its boost capacitor's lower plate and the gate
are lifted from ground to CTA), from a table against the CTA voltage. The step is 10 ns while any
phase, SR or FLIP is high and 100 ns (MEMS) or 1 us (bulk) otherwise, and it is shortened to land
on each COND edge. The record
that the model writes is measured by the same flip-efficiency measurement as the transistor
benches (``tools/flipfe.tcl``).

The ``model`` command bench characterises the blocks at the corner it runs at, through the
sign-off's models and cells: the switches of the extracted core with their own drivers, the boosted
drivers' charge from CTA at each edge, the node capacitances at VP and CTA, and the ZC and POL with
the bias, bridge and SPASS. The COND thresholds are fitted from a half MEMS cycle that starts 30 mV
short of conduction, as the piezo current one step-response delay before each COND edge, so they
differ from the currents at the edges themselves. It writes the parameters in its run folder and
then runs 300 bulk flips and 10 MEMS flips from an empty C_T. The parameters it
found in the clean-clone CI run are given in the following table (the switch rows are unchanged
since the ZC and the VDDL-good detector were last changed).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt_3v0_27c
     - ss_2v0_0c
     - ff_3v6_70c
   * - S1 at source 0 V and V_S
     - 34.7, 48.4 ohm
     - 42.0, 62.8 ohm
     - 43.9, 74.1 ohm
   * - S5 at source 0 V and V_S
     - 35.8, 50.4 ohm
     - 41.9, 61.8 ohm
     - 45.5, 77.9 ohm
   * - SR at source 0 V and V_S
     - 23.8, 33.9 ohm
     - 28.4, 42.9 ohm
     - 30.4, 53.2 ohm
   * - S2, S4
     - 9.0 ohm
     - 12.9 ohm
     - 8.8 ohm
   * - S3 at source 0 V
     - 75.3 ohm
     - 107.7 ohm
     - 73.3 ohm
   * - S1 driver's charge from CTA at turn-on, CTA at 0 V and V_S
     - 0.46, 4.16 pC
     - 0.38, 4.53 pC
     - 0.40, 3.43 pC
   * - C_T at CTA (bank, junctions)
     - 104.4 pF
     - 116.5 pF
     - 92.9 pF
   * - added capacitance at VP
     - 1.83 pF
     - 1.81 pF
     - 1.83 pF
   * - clamp above V_S at 18.8 uA (v_on)
     - 87.5 mV
     - 106.9 mV
     - 81.9 mV
   * - COND rise, fall threshold (piezo current one delay before the edge)
     - 7.3, 1.31 uA
     - 7.0, 0.12 uA
     - 7.9, 2.08 uA
   * - COND rise, fall delay
     - 0.86, 0.24 us
     - 0.95, 0.28 us
     - 0.73, 0.21 us
   * - POL offset
     - 14.3 mV
     - 7.9 mV
     - 18.9 mV

At the typical corner the model gives a MEMS flip efficiency of 0.331 against 0.332 from the
transistors on the same 500 us record, a difference of 0.0014. From ``bulk_flip``'s preset (C_T at
0.4975 V_S, conduction 420 us before the crossing) the model gives 0.4836 and 0.4838 on the two bulk
flips against 0.4909 and 0.4880 from the transistors, a largest difference of 0.0073
(``model_agree``, CI). The model reads low here and its 300-flip figure sits above these, because
the preset is not the steady state. The model runs the MEMS record in 0.15 s, against about 2 min
for the transistors with the sequencer's RTL in d_cosim. The 300 bulk flips take 24 to 25 s. Without the drivers'
charge the model read 0.007 to 0.015 high. The bulk figures are far from their limit because the
bulk path (S1 + SR + S2, 68 to 136 ohm) settles with a time constant of 0.3 to 0.6 us against the
8 us phase.

The planted fault ``boost_cap_small`` draws and netlists the boost capacitor of the S1, S5 and SR
drivers at 5 um on a side instead of 50. The characterisation then finds the boosted switches
nearly open, and the model's bulk flip efficiency falls to 0.0006 at tt, which the bulk row
catches.

7. Sequencer verification
=========================

The logic bench (``tests/rtl/logic_tb.sv``) puts the real-number model in the loop, so that COND and
POL come from the model, and overrides them from the bench for the special cases. Every flip is
compared clock by clock with the expected sequence: FLIP at the COND fall, phase order from POL,
phase widths, one-clock gaps, SR ahead of the first bulk phase and through the last gap, and every
output low as FLIP falls. The cases are normal flips in both ranges and both polarities, COND dips
inside and just after blanking, COND chattering while armed, POL and RANGE changing mid-flip, EN and
VDDL_OK dropping mid-flip, restart wakes from rest and while armed, a start with every input
and flop unknown, and COND falls stepped every 130 ns over the last three clocks of blanking and
every 1 ns around the arming edge, each followed by a conduction with an onset dip that must not
flip. The clean RTL fails none of its checks. The planted fault
``blanking_not_restarted`` (a COND rise no longer restarts blanking) fails one.

The reset test (``tests/rtl/reset_tb.sv``) runs eight sequencers in Icarus from unknown inputs and
flops, reset by EN or by VDDL_OK with the clock running, stopped low, stopped high or unknown, and
checks each output net after reset and after release. No output is left unknown.

The start synchroniser is also checked on the kit cells (``benches/seq_sweep.sp``, the synthesised
netlist in ngspice). The first gated clock can only be clipped where GATE of the clock gate meets
CLK's rise, so the bench finds that point by bisection at each corner and steps COND's rise and its
armed fall across it in 10 ps steps. The point lies 243 to 282 ps (rise) and 476 to 685 ps (fall)
ahead of CLK's edge at the pins, because of the delay from COND to GATE. Each step must give exactly
one flip in POL's order, one-clock phases and gaps, and no output moving outside the flip. No step
failed, neither of the three at each edge and corner that CI runs (``seq_sweep``, CI) nor of the
21 at each edge and corner of ``make -j3 seq-sweep`` (ten steps either side of each point, 71 to
78 min a corner, run before the late records were added). Two more records put a COND fall 5 ps
either side of the gated clock's arming edge, followed by a new rise and an onset dip. Each must end
in IDLE with the gate closed, or in one correct flip at the fall, and never flip at the dip. Both
passed at every corner (``seq_sweep``, CI).

The flow script (``flow/run_flow.tcl``) takes the RTL through the kit's stock OpenROAD flow for
sky130hd (158 cells) in about 2 minutes. The figure script (``flow/flow_figures.tcl``) times the
final database again at the slow and fast Liberty corners with the 5 % derate of the SDC. Both
corners use the flow's one extraction model.

8. Plots
========

The plots below are made by ``make plots``, which reruns every bench that they take from, two at a
time, and draws them with gnuplot. They were drawn before the repairs of the landed circuit's review
(the ZC's comparator, the VDDL-good detector, the deck tolerances) and were not redrawn since, so
their figures differ from section 5 by up to 0.001 in flip efficiency and 0.1 ms in cold start. The flip efficiency against the flip number comes from the
model at tt_3v0_27c, with the bulk range's whole record of 300 flips. From an empty C_T the bulk
figure reaches 0.43 after 100 flips and 0.496 after 300.

.. image:: fe_flips.png
   :width: 640

The flip efficiency against V_S is taken at the three corners (V_S of 2.0, 3.0 and 3.6 V), from the
model in both ranges and from the transistors (``mems_flip``, extracted core) in the MEMS range.

.. image:: fe_vs.png
   :width: 640

The cold-start curve is V_S of an empty 10 nF C_S charged by the bridge alone with the sequencer
unpowered, from ``cold_start`` on the extracted core.

.. image:: cold_start.png
   :width: 640

The drawn switch core (331.6 x 589.9 um) is shown in the kit's layer colours.

.. image:: sshc_core_layout.png
   :width: 320

9. Sign-off
===========

The sign-off command (``signoff``) judges every row of this datasheet against the specification's
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While an item stands in
``signoff/pending`` the verdict is at best SIGNOFF OPEN. The items open at this revision are the
project's p+/n-well forward-bias row, the ZC's draw while conducting against its block budget, the
ZC's COND fall after the current's reversal in mismatch at ss, the fast reset for a slow VDDL fall,
and the drawn front end, which is not built yet.
