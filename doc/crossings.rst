.. ============================================================================
.. crossings.rst   block benches at the corner crossings
.. ============================================================================

=======================
Hakos corner crossings
=======================

1. Crossings
============

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high
supply and hot. Each block's shortest bench was run once more at the crossings that the ranges of
V_S (2.0-3.6 V), temperature (0-70 C) and the passives allow. The crossings are corners of
``signoff/crossings/sshc_crossings.toml``, which includes the sign-off configuration, so every
row that a bench serves is judged there too. ``make -j4 crossings`` runs them outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 14 22

   * - Crossing
     - Devices
     - V_S
     - Temp.
     - VDDL
     - R and C
     - Case
   * - ``ss_2v0_70c``
     - ss
     - 2.0 V
     - 70 C
     - 1.6 V
     - high
     - slow and hot
   * - ``ff_2v0_70c``
     - ff
     - 2.0 V
     - 70 C
     - 1.95 V
     - low
     - fast and hot at low supply
   * - ``ss_3v6_0c``
     - ss
     - 3.6 V
     - 0 C
     - 1.6 V
     - high
     - up-shifters' worst case
   * - ``ss_2v0_0c_rclow``
     - ss
     - 2.0 V
     - 0 C
     - 1.6 V
     - low
     - passives low with slow devices
   * - ``ff_3v6_70c_rchigh``
     - ff
     - 3.6 V
     - 70 C
     - 1.95 V
     - high
     - passives high with fast devices

2. Results
==========

Every figure below is from the schematic, one run of each bench at each crossing, made by
``make -j4 crossings`` with the leaves of commit db26a20. Each bench ran to its end and no block
stopped working. The rows ``bias_starts``, ``bias_start_time`` and ``zc_stability`` were met at
every crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - ss_2v0_70c
     - ff_2v0_70c
     - ss_3v6_0c
     - ss_2v0_0c_rclow
     - ff_3v6_70c_rchigh
   * - bias current, worst start (``bias_startup.ibias_na``)
     - 10.7 nA
     - 13.5 nA
     - 10.5 nA
     - 12.1 nA
     - 11.4 nA
   * - bias settling (``t_settle_us``)
     - 30.3 us
     - 24.1 us
     - 25.3 us
     - 24.6 us
     - 26.5 us
   * - I_P when COND falls (``zc_trip.ip_at_fall_ua``)
     - 0.48 uA
     - 1.44 uA
     - 0.57 uA
     - 0.62 uA
     - 0.75 uA
   * - COND fall ahead of the reversal (``fall_lead_us``)
     - 0.41 us
     - 1.22 us
     - 0.49 us
     - 0.53 us
     - 0.64 us
   * - COND rise delay (``delay_rise_us``)
     - 1.07 us
     - 0.95 us
     - 1.19 us
     - 0.93 us
     - 1.02 us
   * - POL offset (``pol_offset_mv``)
     - 9.4 mV
     - 9.5 mV
     - 16.1 mV
     - 6.5 mV
     - 20.7 mV
   * - ZC loop phase margin, worst load (``zc_loop.pm_deg``)
     - 64.9 deg
     - 53.5 deg
     - 146.4 deg
     - 64.1 deg
     - 59.5 deg
   * - SPASS drop at 18.8 uA (``drop_mv``)
     - 95.7 mV
     - 87.5 mV
     - 78.7 mV
     - 80.2 mV
     - 81.6 mV
   * - switch row, MEMS flip efficiency (``sw_flip.fe``)
     - 0.348
     - 0.322
     - 0.346
     - 0.322
     - 0.347
   * - channel skew (``sw_flip.skew_ns``)
     - 16.3 ns
     - 13.8 ns
     - 6.6 ns
     - 13.9 ns
     - 10.5 ns
   * - largest gate voltage (``sw_flip.gate_max_v``)
     - 3.46 V
     - 3.47 V
     - 5.21 V
     - 3.59 V
     - 4.54 V
   * - S1 + S2, MEMS (``sw_ron.mems_s1s2_ohm``)
     - 86 ohm
     - 73 ohm
     - 48 ohm
     - 69 ohm
     - 71 ohm
   * - S1 + SR + S2, bulk (``bulk_path_ohm``)
     - 126 ohm
     - 108 ohm
     - 71 ohm
     - 101 ohm
     - 105 ohm
   * - up-shifter delay, rise and fall (``ls_block``)
     - 1.9, 3.3 ns
     - 1.4, 2.3 ns
     - 0.8, 1.4 ns
     - 1.9, 3.1 ns
     - 0.7, 1.1 ns
   * - VDDL-good thresholds, rising and falling (``vddlok``)
     - 1.31, 1.20 V
     - 1.20, 1.10 V
     - 1.52, 1.42 V
     - 1.51, 1.41 V
     - 1.23, 1.12 V
   * - restart wake, MEMS (``rtimer.t_wake_us``)
     - 291 us
     - 186 us
     - 315 us
     - 219 us
     - 276 us
   * - restart wake, bulk (``t_wake_bulk_ms``)
     - 15.6 ms
     - 10.0 ms
     - 16.8 ms
     - 11.7 ms
     - 14.6 ms
   * - restart timer's own current (``iq_own_na``)
     - 1.3 nA
     - 1.8 nA
     - 1.5 nA
     - 1.4 nA
     - 1.8 nA

Two figures come closest to a limit. At ``ss_3v6_0c`` the boost supply sits higher (slow devices
raise its clamp), and the largest gate voltage in the switch row is 5.21 V against the 5.5 V of the
project's gate-stress rows. At the same crossing the VDDL-good detector rises at 1.52 V with
VDDL at 1.6 V, which leaves 80 mV. Neither misses a limit, and neither crossing is a sign-off
corner, so both margins are recorded here only. The ZC loop at ``ss_3v6_0c`` has only 1.2 dB of gain at 1 uA, so it
regulates loosely there, but the drop still follows the current and COND falls ahead of the
reversal.

3. Not run
==========

The drawn core's ``core_gap`` bench and the whole-circuit benches were not run at the crossings.
The leaves of the core were run through their own block benches (``sw_flip``, ``sw_ron``,
``ls_block``), on the schematic.
