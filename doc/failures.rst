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
:Run: ``ngspice -b tests/cases/ideal_mems.sp``, then ``tools/flipfe.py ideal_mems.txt --each``.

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
