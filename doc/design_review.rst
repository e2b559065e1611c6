.. ============================================================================
.. design_review.rst   review findings of the plan and where each stands
.. ============================================================================

=====================
Hakos design review
=====================

1. Findings
===========

The plan was read three times before design work: a first round (R1-R9), a second reading of the
plan (C1-C4) and a review of the plan as changed by C1-C4 (D1-D5). The landed circuit was then read
once more, leaf by leaf and bench by bench (E1-E8). Each finding is a failing case
worked by hand. No limit was eased for any of them. The table below gives, for each finding, the
fix taken, the test or run that covers it and its status in this repository. "Open" means the part
or its run is not built yet, and the item stands in ``signoff/pending``. Faults found later, on the
drawn core and in the corner runs, are kept in the design failure notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Cold start through SPASS's body diode stalls near 1.94 V at ss 0 C, and in silicon the
       p+/n-well junction is a vertical PNP that sends most of the current to the substrate.
     - serious
     - SPASS's n-well on max(VR, VS); a deep-n-well diode-connected NMOS (DCS) carries cold-start
       current until the ZC is alive.
     - ``cold_start`` at every corner, printing the V_S at which the ZC takes over and the largest
       p+/n-well forward bias (project row at 0.4 V)
     - see section 2
   * - R2
     - With V_S at or above the piezo's 2.99 V swing no conduction comes after a missed crossing,
       so flipping never starts from rest.
     - serious
     - Restart timer; flip benches start conducting with I_P at its peak and fail themselves if
       COND never rose or the flip count is wrong.
     - ``mems_flip`` self-checks; ``restart`` bench
     - built; see section 2
   * - R3
     - No power-on reset: as VDDL ramps or sags, shifters freeze and flops power up at random.
     - serious
     - VDDL-good detector in the V_S domain forces every up-shifter output low and resets the
       sequencer; unused states decode to IDLE.
     - ``restart`` bench; logic bench from X; ``cold_start`` with VDDL at 0 V; the Icarus check
       (``make seq-check``) drops VDDL_OK mid-flip; the Icarus reset test
     - built; see section 2
   * - R4
     - A two-sided 1 uA trip window is finer than the ZC's offset: early trips flip twice, late
       trips leave SPASS on to drain C_S.
     - serious
     - ZC turns off on the forward side; FLIP holds SPASS off and masks COND through the flip;
       arming only after blanking.
     - mismatch rows; ``restart`` bench; logic bench with a chattering COND
     - built; see section 2
   * - R5
     - Transmission gates for S1/S5 have a dead zone around V_S/2 at 2.0 V, which caps bulk
       flip efficiency near 0.42-0.445.
     - serious
     - S1, S5 and SR are NMOS with bootstrapped gates; the model takes R_on against the source
       voltage.
     - ``bulk_flip`` at every corner against the model; the model's characterisation of each
       switch over 0 to V_S
     - built; see section 2
   * - R6
     - In the last MEMS phase below about 2.5 V no bridge NMOS holds the low terminal; the
       floating common mode cuts S1/S5's overdrive.
     - serious
     - C_T's low plate is ground: S2 is VN-GND, S4 is VP-GND, the bank's bottom plate is GND.
     - ``mems_flip`` at ss_2v0_0c and its mismatch rows
     - built; see section 2
   * - R7
     - ``quiescent`` from reset would miss a clock gate left open after a flip.
     - serious
     - Two flips first, then I_P = 0.
     - ``quiescent``
     - see section 2
   * - R8
     - Transistor flip runs with a free-running clock would take hours of CI.
     - serious
     - 2 MHz clock, gated; ``mems_flip`` runs the sequencer's RTL through d_cosim.
     - run time of one ``mems_flip``
     - see section 2
   * - R9
     - Bias start-up shown only on a fast ramp; a dV/dt start-up can stay in its zero state.
     - serious
     - Start-up senses the zero-current state.
     - ``bias_startup`` (1 ms, 20 ms, static)
     - see section 2
   * - C1
     - SPASS's drop (5.6 mV at 300 ohm and 18.8 uA) is below the ZC's offset: chatter at the peak
       or reverse current.
     - serious
     - The ZC regulates the drop to about 40 mV, raises COND at about 30 mV and drops it below
       about 20 mV, all from one input stage.
     - ``zc_loop`` (row ``zc_stability``); mismatch at ff_3v6_70c as a project row
     - see section 2
   * - C2
     - An asynchronous wake can clip the first gated clock: some flops take the runt, the flip
       runs in the wrong order.
     - serious
     - Two-flop start synchroniser; state, POL and RANGE hold until it is set; the gate stays
       open until the synchroniser is flushed, so a COND pulse shorter than two clocks leaves
       nothing half set.
     - ``make seq-check`` (a 1.2 us COND pulse, then a flip); ``seq_sweep``, the kit-cell sweep
       of COND's edges in 10 ps steps (project row ``seq_sweep_misflips``)
     - built; see section 2
   * - C3
     - Boosting by V_S on CTA puts the gate at 6.0 V at V_S = 3.6 V.
     - serious
     - Boost rides on CTA and is charged to min(V_S, about 2.6 V).
     - ``mems_flip`` and ``bulk_flip`` print ``gate_max_v``
     - see section 2
   * - C4
     - CTX wired to CTA flips 470.1 nF in MEMS on a board with the bulk capacitor fitted.
     - serious
     - 100 pF bank always on CTA; SR in series from CTA to CTX, closed only in bulk flips.
     - ``mems_flip`` runs with 470 nF on CTX
     - built
   * - D1
     - The loop's overshoot at conduction onset can drop COND inside or after blanking, and a
       rise threshold above the set point never comes back.
     - serious
     - COND rises at about 30 mV; arming only if COND is high at the end of blanking; each rise
       restarts the 16-clock MEMS blanking.
     - ``zc_loop`` onset transient; ``make seq-check`` (a dip inside blanking, a conduction
       shorter than blanking); logic bench (dips inside and after blanking); ``mems_flip``
       order_ok
     - built; see section 2
   * - D2
     - In bulk, S1 leading SR dumps C_P into the 100 pF bank and lifts the boosted gates to
       about 6.4 V.
     - serious
     - SR closes one clock before the first phase and opens at the end of the last gap.
     - ``make seq-check`` and the logic bench (SR leads by a clock, falls after the last gap);
       ``bulk_flip`` gate_max_v at ff_3v6_70c with 50 ns skew
     - built; see section 2
   * - D3
     - A ZC that is stable with 100 pF can ring with 4.7 nF.
     - serious
     - ``zc_loop`` runs both piezo loads and takes the worst.
     - ``zc_loop``
     - see section 2
   * - D4
     - COND's rise also opens the gate asynchronously from IDLE.
     - serious
     - Both edges pass the start synchroniser.
     - ``seq_sweep``, both edges
     - built; see section 2
   * - D5
     - After bulk flips the first MEMS phase takes CTA to 2.8 V; a 2.9 V boost gives 5.7 V.
     - minor
     - V_BMAX about 2.6 V.
     - ``mems_flip`` gate_max_v with a range change
     - built; see section 2
   * - E1
     - ``zc_loop`` broke the loop at the ZC's VR pin, which also carries the reference of SPASS's
       gate mirror, so the heavy-current gain read 12-14 dB low and a case with no crossover
       printed 180 deg: the stability row could not fail.
     - serious
     - The loop is broken between the ZC's output and SPASS's gate with a two-injection probe;
       each load prints its crossover and margin, or its largest gain.
     - ``zc_loop`` (row ``zc_stability``)
     - built; see section 2
   * - E2
     - Every whole-circuit bench set VDDL_OK high by ``.nodeset``, and the detector rose at
       1.51-1.54 V at ss 0 C against VDDL = 1.6 V, so a sample that could never start passed.
     - serious
     - Flip benches start with VDDL ramping from 0 V and no nodeset; the rising threshold moves
       down.
     - every flip bench and the 40 mismatch samples; ``vddlok`` over 20 seeds at ss_2v0_0c
       (project row ``vddlok_margin``)
     - built; see section 2
   * - E3
     - While SPASS conducts the ZC drew about 0.9 uA from VR against its 200 nA budget, and
       ``quiescent`` cuts I_P before it measures.
     - serious
     - The COND comparator's sense copy and sink are scaled down.
     - ``control`` (project row ``control_current``); ``zc_trip``
     - control row met; the ZC's draw still over its 200 nA budget (open)
   * - E4
     - OKH fell about 12 us after VDDL was lost, with the up-shifters holding their phases;
       ``restart_long`` never finished on the extracted core.
     - medium
     - A fast path from VDDL pulls OKH low; ``restart_long`` with KLU.
     - ``fast_reset`` (project row); ``make restart-long`` at tt and ff
     - built; a 100 us VDDL fall opens the switches in 1.41 us (open)
   * - E5
     - The model's bulk flips were never compared with the transistors', though the bulk row is
       judged on the model.
     - medium
     - ``model_agree`` also runs the model from ``bulk_flip``'s preset.
     - ``model_agree.delta_bulk`` (project row at 0.01)
     - built; see section 2
   * - E6
     - The locked ``cold_start`` row gave no reason for a deck without a V_S source, and the
       sign-off refused it.
     - lock fault
     - The locked row carries its reason.
     - ``cold_start`` judged by ``signoff run`` at every corner
     - built
   * - E7
     - CI took 45-62 min (377 CPU-min) against its 30 min aim.
     - medium
     - KLU, longer maximum steps where no edge is read, default tolerance where the kit cells
       are absent, shorter bulk lead-ins.
     - the README's clean-clone CI time
     - see section 2
   * - E8
     - A COND fall in the last two clocks of blanking left the trigger armed with COND low, so the
       next onset dip flipped at the start of conduction.
     - serious
     - A second fall flop watches the last clocks of blanking and ARMED; a caught fall with no
       flip returns the state to IDLE.
     - logic bench and ``make seq-check`` with falls stepped over the last clocks of blanking;
       ``seq_sweep`` with a fall either side of the arming edge
     - built; see section 2

2. Status of the runs
=====================

The runs that cover the findings gave the figures below. The switch core is simulated from its
extracted layout (capacitance only) in every whole-circuit bench, and the other blocks from their
schematics. "CI" is the sign-off run of a clean clone of commit db26a20 for the R, C and D rows
and of commit 1031472 for the E rows; "sim" is one ``signoff sim`` run of the bench at the corner
named (the logic and flow rows on commit b3c4f6b, the model's on 60c4654, the E rows' on the
circuits of 1031472).

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Id
     - Figure
     - Run
   * - R1
     - Cold start to 2.0 V in 3.34 ms (tt), 3.44 ms (ss), 3.30 ms (ff); the ZC takes SPASS over at
       1.02, 1.11 and 0.87 V. The largest p+/n-well forward bias is 0.48 V (tt), 0.52 V (ss) and
       0.38 V (ff), at SPASS's well for about 2 us as the ZC takes over, over the project's 0.4 V
       row: open, with its attempts in the design failure notes.
     - ``cold_start``, sim (signoff refuses the deck in CI, listed as a tool row)
   * - R2, R3, R4
     - From rest with V_S above the swing, the restart timer woke a flip after 250.6 us (tt) and
       167.6 us (ff), with no hang and no two phases on at once; after I_P is cut mid-conduction
       SPASS opens and the V_S current falls to 0.136 uA (tt) and 0.201 uA (ff). With a 1 ms VDDL
       ramp, VDDL_OK rose at 1.41 V and five flips followed, none before it, with no hang and no
       overlap (tt). The EN toggle, a VDDL dip in each phase and the 10 us ramp gave no hang and no
       overlap at tt on the schematic core with the earlier bias; their rerun with the extracted
       core was stopped after 27 min at 74 us of its record and is open. COND falls 0.4 to 1.2 us
       ahead of the reversal at every crossing.
     - ``restart``, CI; ``restart_ramp`` and ``restart_long`` at tt, sim; ``zc_trip`` at the
       crossings
   * - R2, R7, R9
     - ``mems_flip`` fails itself unless COND rose before the first crossing and the bias current
       stays above 5 nA; both checks held at the three corners and in all 40 mismatch samples.
       Quiescent 0.407 uA after two flips. Bias start-up met at every corner and crossing (9.1 nA
       and 29.0 us at ss, the worst corner).
     - ``mems_flip``, ``quiescent``, ``bias_startup``, CI
   * - R5, D2
     - Bulk flips from near steady state with SR 50 ns behind the phases: 0.491 and 0.489 (tt),
       0.488 and 0.484 (ss), 0.493 and 0.491 (ff), order correct; largest gate voltage 4.13 V.
       The switch row's bulk path is 71-126 ohm over the crossings with SR at 0.35-0.37 of it.
       The model, with each switch characterised over 0 to V_S on the extracted core, gives
       0.496 after 300 bulk flips at all three corners.
     - ``bulk_flip``, CI; ``sw_ron`` at the crossings; ``model``, sim
   * - R3, R4, D1, D2
     - The logic bench around the model fails none of its checks: normal flips in both ranges
       and polarities, COND dips inside and after blanking, COND chattering while armed, POL and
       RANGE changing mid-flip, EN and VDDL_OK dropping mid-flip, restart wakes and a start from
       unknown inputs and flops. The Icarus reset test leaves none of 80 outputs unknown.
     - ``logic_bench``, ``logic_reset``, sim
   * - R6, C4
     - MEMS flip efficiency 0.332, 0.344 and 0.320 at tt, ss and ff with 470 nF fitted on CTX;
       0.341-0.346 over the 20 mismatch samples at ss_2v0_0c, order correct in every one.
     - ``mems_flip``, CI
   * - R8
     - One ``mems_flip`` in about 3 min; the whole CI run in 49.6 min, of which the 40 mismatch
       samples take the largest share.
     - CI
   * - C1, D1, D3
     - Loop phase margin 59.6, 66.9 and 53.9 deg (worst of the four loads), 53.5 deg at the worst
       crossing; the drop is held at 76-85 mV at 18.8 uA, above the planned 40 mV. Mismatch at
       ff_3v6_70c, where the drop is smallest: all 20 samples in order, flip efficiency
       0.318-0.320.
     - ``zc_loop``, ``mems_flip`` mismatch at ss and ff, CI
   * - C3, D5
     - Largest gate voltage of any switch or boosted-driver device: MEMS 4.37, 3.26, 4.51 V; first
       MEMS flips after the bulk range 4.57, 3.41, 4.77 V (tt, ss, ff); 5.21 V in the switch row
       at the ss, 3.6 V, 0 C crossing.
     - ``mems_flip``, ``range_change``, CI; ``sw_flip`` at the crossings
   * - C2, D4
     - The synchroniser passes the Icarus check. On the kit cells, COND's rise and its armed fall
       were each stepped in 10 ps across the point where the clock gate's GATE meets CLK's rise,
       found by bisection at each corner (the rise 243 to 282 ps and the fall 476 to 685 ps ahead
       of CLK's edge at the pins, because of the delay to GATE). Every step gave one flip in POL's
       order with one-clock phases and gaps and 28 gated clocks, at all three corners: one step
       either side of each point in CI, and ten either side (42 steps a corner, 71 to 78 min)
       outside it.
     - ``make seq-check``; ``seq_sweep``, sim; ``make -j3 seq-sweep``
   * - E1
     - ``zc_loop`` breaks the loop between the ZC's output and SPASS's gate with two injections.
       The 1 uA loads cross 0 dB with margins of 72.0, 79.6 and 67.3 deg (tt, ss, ff, worst of
       MEMS and bulk); the 18.8 and 17.7 uA loads never reach 0 dB (largest gain -2.1 and
       -1.9 dB at tt, printed by the bench). The drop at 18.8 uA is 77 to 86 mV.
     - ``zc_loop``, CI
   * - E2
     - Every flip bench starts with VDDL ramping from 0 V in 3 us and no nodeset on VDDL_OK; all
       40 mismatch samples flipped in order (0.341-0.346 at ss, 0.317-0.320 at ff). The rising
       threshold is 1.23, 1.34 and 1.08 V at tt, ss and ff, and 222 to 302 mV under VDDL over 20
       seeds at ss_2v0_0c; the falling threshold is 1.14, 1.25 and 1.00 V.
     - ``mems_flip`` and its mismatch rows, ``vddlok``, CI
   * - E3
     - ``control`` gives 0.841 uA at tt (V_S 0.589, VDDL 0.034, ZC from VR 0.217 uA; 1.129 uA
       before the change). The ZC's own mean draw over a conducting MEMS half cycle is 467, 267
       and 599 nA (tt, ss, ff), over its 200 nA budget: open. Over 20 seeds at ss COND falls after
       the current has reversed in 15 samples (16 before the change): open, in
       ``signoff/pending``.
     - ``control``, CI; ``zc_trip`` with 20 seeds at ss and ff, sim
   * - E4
     - With VDDL falling to 0 V in 1 us during phi_p and SR, the last switch opens 0.089 us (tt)
       and 0.097 us (ff) after VDDL crosses the falling threshold; 0.38 us for a 10 us fall and
       1.41 us for a 100 us fall (open). ``make restart-long`` now finishes: ``restart_long`` (EN
       toggled, a VDDL dip in each phase, a 10 us VDDL ramp, I_P cut) gave no hang and no two
       phases at once, with 3 and 2 flips from rest, 11 flips after the EN toggle, 7 and 6 after
       the VDDL dips and 2 after the cut, V_S current after the cut 0.140 and 0.205 uA (tt, ff;
       about 27 min a corner). ``restart_ramp`` (1 ms VDDL ramp): VDDL_OK rose at 1.247 V (tt)
       and 1.103 V (ff), 7 and 11 flips, none before it, no hang and no overlap.
     - ``fast_reset``, CI; ``make restart-long`` at tt and ff
   * - E5
     - From ``bulk_flip``'s preset the model gives 0.4836 and 0.4838 on the two bulk flips and
       the transistors 0.4909 and 0.4880: ``delta_bulk`` 0.0073 at tt.
     - ``model_agree``, sim and CI
   * - E6
     - The cold-start row is judged by the sign-off at every corner: 3.28, 3.34 and 3.20 ms.
     - ``cold_start``, CI
   * - E7
     - KLU, longer steps, default tolerance where no kit-cell logic runs and a shorter bulk
       lead-in in ``gap``: clean-clone CI runs took 35.5 and 31.6 min (247 CPU-min in the
       sign-off's runs), from 45-62 min. The 43 ``mems_flip`` runs take 92 CPU-min and the kit-cell sweep
       57 (19.9 min at ss, the longest run). The 30 min aim is still missed: open.
     - CI
   * - E8
     - Falls stepped over the last three clocks of blanking and around the arming edge in the
       logic bench and the Icarus check: none leaves the trigger armed with COND low, none flips
       at the next onset dip. The kit-cell sweep's late falls 5 ps either side of the arming edge
       end in IDLE with the gate closed at every corner; the old netlist failed both at tt.
     - ``logic_bench``, ``make seq-check``, ``seq_sweep``, CI
