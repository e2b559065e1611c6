# Hakos: one-stage SSHC piezo rectifier IP (SKY130)

Hakos is a one-stage SSHC (synchronized switch harvesting on capacitor) rectifier for piezoelectric vibration
harvesting, in SKY130 (sky130A). A gate cross-coupled bridge rectifies the piezo into the storage rail V_S through
SPASS, an active-diode pass switch whose turn-off marks the zero crossing of the piezo current. At each crossing
a SystemVerilog sequencer flips V_PT = V_P - V_N through one switched capacitor C_T in three non-overlapping
phases (phi_p, phi_0, phi_n, ordered by polarity). Two ranges are served: MEMS (100 pF piezo, on-chip 100 pF C_T,
10 kHz) and bulk (4.7 nF piezo, external 470 nF C_T on pad CTX, 200 Hz). The lossless limits are 1/3 and 100/201.

```
   piezo: I_P || C_P || R_P
   VP,VN ──┬── bridge (4T, gate x-coupled) ── VR ── SPASS / DCS ── VS (C_S off chip)
           │                                  ▲ gate: ZC (regulates SPASS's drop) ── COND ─┐
           ├── S1 VP-CTA*  S5 VN-CTA*  S2 VN-GND  S4 VP-GND  S3 VP-VN                       │
           │   CTA ── 100 pF MIM bank ── GND;   CTA ── SR* ── CTX pad (bulk: 470 nF)        │ down-shifters
           │   (* bootstrapped NMOS drivers, boost on CTA clamped near 2.4 V)                 ▼
   bias (nA) ─► ZC, POL, VDDL-good    up-shifters + drivers ◄── sequencer (VDDL, sky130_fd_sc_hd) ◄── CLK EN RANGE
```

## 1. Results

The switch core (up-shifters, drivers, boosted drivers, S1-S5, SR and the C_T bank) is drawn in Magic
(`layout/sshc_core.tcl`, 331.6 x 589.9 um, picture in `doc/sshc_core_layout.png`). It has no DRC error in Magic
or KLayout and matches its schematic in LVS. Every whole-circuit bench simulates its extracted netlist
(capacitance only); the other blocks are schematics (xschem leaves with junction areas and estimated wire loads,
hand-written SPICE above them). "CI" is `signoff run` on a clean clone (commit 1031472, see section 3 for its
time); "sim" is `signoff sim signoff/sshc.toml BENCH --corner CORNER --samples 0` on the same circuit. The model
rows come from the real-number model with its parameters from block simulations at the same corner. Every flip
bench starts with VDDL ramping from 0 V, so the VDDL-good detector must rise by itself in every run and sample.

The table below gives each row of the specification, the project's own rows and the figures that the model is
compared with.

| figure | tt_3v0_27c | ss_2v0_0c | ff_3v6_70c | limit | run |
|---|---|---|---|---|---|
| MEMS flip efficiency, worse of flips 9 and 10 (`mems_flip.fe`) | 0.332 | 0.344 | 0.319 | >= 0.28 | CI |
| MEMS flips, order correct (`flips`, `order_ok`) | 10, 1 | 10, 1 | 10, 1 | 10, 1 | CI |
| MEMS mismatch, 20 fixed seeds: order, flip efficiency (`mc_phase_order`, `mc_mems_fe`) | | all 1, 0.341-0.346 | all 1, 0.317-0.320 (own rows) | 1, >= 0.25 | CI |
| least gap between phases at the switch gates, core extracted (`gap.min_gap_ns`) | 482.5 ns | 468.2 ns | 484.8 ns | >= 5 ns | CI |
| least gap, drawn core alone (`sshc_core`: `core_gap.min_gap_ns`) | 483.1 ns | 466.6 ns | 485.4 ns | >= 5 ns | CI |
| quiescent current, V_S and VDDL, piezo stopped at a crossing just after a flip (`quiescent.iq_ua`) | 0.411 uA | | | <= 1 uA | CI |
| supply draw with the piezo running: V_S pin, VDDL and the ZC's draw from VR (`control.control_ua`) | 0.841 uA | | | <= 1 uA (own row) | CI |
| cold start to 2.0 V, 10 nF (`cold_start.t_2v0_ms`) | 3.28 ms | 3.34 ms | 3.20 ms | <= 6 ms | CI |
| largest p+/n-well forward bias in cold start (`pwell_fwd_max_v`) | 0.33 V | 0.53 V | 0.27 V | <= 0.4 V (own row, open) | CI |
| V_S at which the ZC takes SPASS over (`vs_zc_alive_v`) | 1.00 V | 1.10 V | 0.84 V | | CI |
| bias current after start-up, worst of three starts (`bias_startup.ibias_na`) | 11.8 nA | 9.1 nA | 15.1 nA | >= 5 nA | CI |
| bias settling (`bias_startup.t_settle_us`) | 24.5 us | 29.7 us | 20.9 us | <= 200 us | CI |
| phase margin of the ZC loop, worst load with a crossover (`zc_loop.pm_deg`) | 72.0 deg | 79.6 deg | 67.3 deg | >= 45 deg | CI |
| VDDL less VDDL-good's rising threshold, 20 fixed seeds (`vddlok.margin_mv`) | | 222-302 mV | | >= 150 mV (own row) | CI |
| switches open after VDDL falls through the falling threshold in 1 us (`fast_reset.reset_delay_us`) | 0.089 us | | 0.097 us | <= 1 us (own row) | CI |
| largest gate voltage, MEMS, range change, bulk with SR 50 ns late (`gate_max_v`) | 4.38, 4.57, 4.13 V | 3.25, 3.41, 3.14 V | 4.52, 4.78, 4.13 V | <= 5.5 V (own rows) | CI |
| restart from rest: flips, hang, two phases at once (`restart`) | 3, 0, 0 | | 2, 0, 0 | >= 1, 0, 0 (own rows) | CI |
| V_S current after I_P is cut mid-conduction (`restart.iq_cut_ua`) | 0.140 uA | | 0.208 uA | <= 1 uA (own row) | CI |
| bulk flip efficiency, flip 1 and 2 from near steady state (`bulk_flip`) | 0.491, 0.488 | 0.488, 0.483 | 0.492, 0.490 | model rows below | CI |
| ideal MEMS and bulk flip efficiency (`ideal_flip`) | 0.333333, 0.497318 | | | 1/3, 100/201 +- 0.005 | CI |
| bulk flip efficiency after 300 flips, model (`model.bulk_fe`) | 0.496 | 0.496 | 0.496 | >= 0.42 (stretch 0.45) | CI |
| model against transistors, MEMS (`model_agree.delta_fe`) | 0.0014 | | | <= 0.02 | CI |
| model against transistors, two bulk flips from the same preset (`model_agree.delta_bulk`) | 0.0073 | | | <= 0.01 (own row) | CI |
| kit-cell sequencer: COND edges stepped by 10 ps across the clock gate's point and a fall either side of the arming edge, mis-sequenced flips (`seq_sweep`) | 0 of 8 | 0 of 8 | 0 of 8 | 0 (own row) | CI |

The sequencer's own figures do not depend on the analog corner. The stock OpenROAD flow (sky130hd, 158 cells)
routes it with no violation, and the worst slacks with a 5 % derate are 396.05 ns setup and 0.718 ns hold at
the slow Liberty corner and 398.91 ns and 0.221 ns at the fast one (`flow`, CI). The logic bench around the
model fails none of its checks (`logic_bench`), and the Icarus reset test leaves none of 80 outputs unknown
(`logic_reset`). The datasheet (`doc/datasheet.rst`) gives the modes, the operating range, the model's
parameters at each corner and the plots.

The regulated drop of SPASS at 18.8 uA is 77 to 86 mV. COND rises at 2.9 to 3.9 uA and falls at 0.8 to 2.2 uA
of SPASS current on a slow ramp (`zc_trip`, sim). The restart timer wakes a flip 166 to 364 us (MEMS) or 8.8 to
19.5 ms (bulk) after the last COND fall, over the three corners (sim) and the five crossings below (`rtimer`,
schematic; the bulk wake is timed from EN's rise, which starts the same ramp). The restart cases too long
for CI (`make restart-long`: EN toggled, a VDDL dip in each phase, VDDL ramps of 10 us and 1 ms) gave no hang
and no two phases at once at tt and ff; their figures are in `doc/design_review.rst`, section 2. Each block's
shortest bench was also run at five corner crossings (`make -j4 crossings`, results in `doc/crossings.rst`, before
the changes of the review of the landed circuit). Planted faults: a ZC input wired to V_S (caught by `range_change_flips`), the boost capacitor of the
S1, S5 and SR drivers drawn at a tenth of its side (caught by the model's bulk row through the
characterisation), S3 drawn with the 1.8 V generator (caught by LVS of the core), blanking not restarted by a
COND rise (caught by the logic bench) and the measurement with before and after swapped (caught by both ideal
rows).

Open items, each in `signoff/pending` with its figure: the SPASS-well forward bias in cold start (own row, three
attempts), the ZC's mean draw while conducting (267 to 599 nA against its 200 nA budget, though the control row
is met), COND falling after the current reverses in 15 of 20 mismatch samples of `zc_trip` at ss, the fast reset
for a 100 us VDDL fall (1.41 us), the CI time (section 3), and the drawn front end of the next step.

## 2. Two commands on a fresh machine

```
bash .ci/run          # checks its tools, builds, runs the tests and the sign-off, prints the open list
make run              # the main job: the whole circuit flipping a MEMS piezo at tt, 10 flips
```

`make run` prints the flip efficiency of each flip and the figures of `mems_flip`. `make test` builds what is
missing and runs `tclsh tools/test.tcl`, the test command that `.ci/run` calls. It runs the tcltest suites of the
measurement and the model (`tests/*.test`), the sequencer's Icarus check (`make seq-check`) and the ideal bench, and its last line
gives the passed and failed counts over all four. A test that can't run counts as failed. The model's tests
(`tests/model.test`) run it on lossless parameter sets with known answers and on missing or garbled parameter
files.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI runs
`signoff run signoff/sshc.toml` whole. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints with the reason and,
for a row that was run, its figure. The limits are the specification's, in `signoff/sshc.limits.toml`, an equal
copy of the locked file.

A clean-clone `bash .ci/run` with an empty HOME took 31.6 min on 8 cores on commit b673aa7 (docs changed since 1031472) and 35.5 min on commit 1031472 (247 CPU-min in the sign-off's runs; `sshc` and `sshc_core` both ended in SIGNOFF PASS, and the test command ended with 52 passed, 0 failed. That is over the 30 min aim, and the gap stands in `signoff/pending`).
The 43 `mems_flip` runs take the largest share, and the kit-cell sweep (`seq_sweep`, about 19 min a corner
under full load) is the longest single run. On a machine that runs the decks about 1.8 times slower, the clean-clone run of commit
a994713 took 72.9 min with every bench time-out doubled (`patience = 2` in `signoff/sshc.toml`): `seq_sweep` took
30.4-33.0 min a corner and `bulk_flip` 20.0-21.0 min, and both configurations ended in SIGNOFF PASS. The run
of commit 7c52213 (a comment changed), cloned beside `../shared` so that the lock was compared, took 82.5 min on
the same machine with the same verdicts (lock passed, test command 52 passed, 0 failed).

## 4. How the sequencer is simulated

The kit-cell sequencer simulates at about 1.3 s per simulated microsecond in gated idle, and three times slower at
the tolerances (`reltol=1e-4 trtol=1`) without which its flops settle wrong. The long whole-circuit benches
(`mems_flip`, `bulk_flip`) therefore run the sequencer's RTL through ngspice d_cosim (Icarus), its outputs passing
through kit buf_2 cells on VDDL into the up-shifters (`benches/seq_rtl.inc`). The kit-cell netlist of the sequencer
(Yosys, `make seq`) runs in `cold_start`, unpowered, and in the short benches. Its gated clock meets hold at ss
(0.82 ns), tt and ff in OpenSTA with ideal wires (`make sta`).

## 5. Repository

The files are arranged as in the following table.

| path | content |
|---|---|
| `xschem/` | leaf cells, one block a file; `make netlist` writes them to `build/xschem` |
| `spice/sshc_core.spice`, `spice/sshc_top.spice` | SPICE above the leaves: switch core, analog front end, top |
| `rtl/sshc_seq.sv` | the sequencer (synthesisable SystemVerilog); `rtl/sshc_seq_cosim.sv` its d_cosim wrapper |
| `flow/synth.tcl`, `flow/sshc_seq.sdc`, `flow/sta_hold.tcl` | synthesis to sky130_fd_sc_hd for the benches, constraints, timing check |
| `flow/config.mk`, `flow/run_flow.tcl`, `flow/flow_figures.tcl` | the stock OpenROAD flow (`make flow`) and its figures at the slow and fast corners |
| `model/` | the real-number model (`sshc_afe_rn.sv`, `sshc_model.sv`), its characterisation and the `model` and `model_agree` command benches |
| `benches/` | ngspice benches, their post-processing (`flip_post.tcl`) and the ideal command bench (`ideal_flip.tcl`) |
| `tools/flipfe.tcl` | the flip-efficiency and gap measurement (product code); `tools/seq2spice.tcl` the kit-cell writer, `tools/test.tcl` the test command |
| `tests/` | measurement and model tests (tcltest), ideal netlists and the logic bench's parameters (`tests/cases`), the sequencer's Icarus benches (`tests/rtl`: check, logic bench, reset test), planted faults |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `doc/` | datasheet (`datasheet.rst`), design review table (`design_review.rst`), design failure notes (`failures.rst`), crossings (`crossings.rst`) and the plots |
