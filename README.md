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

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads,
hand-written SPICE above them), at the typical corner tt_3v0_27c unless stated, and from the run named beside it.
No block is drawn yet, so no figure comes from an extracted layout.

The table below gives each row of the specification that has a transistor bench, and the figures of the
whole-circuit benches that serve the later model. "CI" is `signoff run signoff/sshc.toml` on a clean clone;
"sim" is `signoff sim signoff/sshc.toml BENCH --corner CORNER --samples 0`.

| figure | tt_3v0_27c | ss_2v0_0c | ff_3v6_70c | limit | run |
|---|---|---|---|---|---|
| MEMS flip efficiency, worse of flips 9 and 10 (`mems_flip.fe`) | 0.331 | 0.353 | 0.313 | >= 0.28 | CI |
| MEMS flips, order correct (`flips`, `order_ok`) | 10, 1 | 10, 1 | 10, 1 | 10, 1 | CI |
| largest gate voltage of any switch or boosted-driver device (`gate_max_v`) | 4.50 V | 3.32 V | 4.73 V | <= 5.5 V | CI |
| least gap between phases at the switch gates (`gap.min_gap_ns`) | 489.6 ns | 482.6 ns | 490.6 ns | >= 5 ns | CI |
| quiescent current, V_S and VDDL (`quiescent.iq_ua`) | 0.244 uA | | | <= 1 uA | CI |
| cold start to 2.0 V, 10 nF (`cold_start.t_2v0_ms`) | 3.24 ms | 3.34 ms | 3.20 ms | <= 6 ms | sim |
| V_S at which the ZC takes SPASS over (`vs_zc_alive_v`) | 0.97 V | 1.08 V | 0.80 V | | sim |
| largest p+/n-well forward bias in cold start (`pwell_fwd_max_v`) | 0.48 V | 0.48 V | 0.39 V | <= 0.4 V (own row) | sim |
| bias current after start-up, worst ramp (`bias_startup.ibias_na`) | 13.8 nA | 6.2 nA | 21.8 nA | >= 5 nA | CI |
| bias settling, worst ramp (`bias_startup.t_settle_us`) | 9.2 us | 21.7 us | 6.7 us | <= 200 us | CI |
| phase margin of the ZC loop, worst of four loads (`zc_loop.pm_deg`) | 61.8 deg | 80.7 deg | 51.5 deg | >= 45 deg | CI |
| bulk flip efficiency, flip 1 and flip 2 from near steady state (`bulk_flip`) | 0.489, 0.487 | | | model row later | sim |
| MEMS mismatch, 20 fixed seeds (`mc_phase_order`, `mc_mems_fe`) | | 5 of 20 met | | order 1, fe >= 0.25 | CI |
| ideal MEMS and bulk flip efficiency (`ideal_flip`) | 0.333333, 0.497318 | | | 1/3, 100/201 +- 0.005 | CI |

Of the 20 mismatch samples, 11 flipped in order with flip efficiency 0.357 to 0.378 but failed the bench's own
bias-alive check (bias current under 5 nA), and 4 found no flip; the cause, a reference current that spreads from
0.15 to 22 nA in mismatch, is open and listed in `signoff/pending` with every other unmet row. The regulated drop
of SPASS at 18.8 uA is 71 to 93 mV against the planned 40 mV, and at high current the ZC loop's gain stays under
0 dB (no crossover, printed as 180 deg). One `mems_flip` run (500 us, RTL sequencer) takes 2 min 38 s at tt on
one thread; the whole CI run took 29 min on 8 shared cores. The sequencer synthesises to 117 kit cells
(1186 um2). Not yet built: the real-number model, the logic bench and reset test, the OpenROAD flow, the restart
timer, the drawn core and the planted faults of circuits, layout and logic.

## 2. Two commands on a fresh machine

```
bash .ci/run          # checks its tools, builds, runs the tests and the sign-off, prints the open list
make run              # the main job: the whole circuit flipping a MEMS piezo at tt, 10 flips
```

`make run` prints the flip efficiency of each flip and the figures of `mems_flip`. `make test` builds what is
missing and runs `tclsh tools/test.tcl`, the test command that `.ci/run` calls. It runs the measurement's tcltest
suite (`tests/flipfe.test`), the sequencer's Icarus check (`make seq-check`) and the ideal bench, and its last line
gives the passed and failed counts over all three. A test that can't run counts as failed.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI runs
`signoff run signoff/sshc.toml` whole. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints with the reason and,
for a row that was run, its figure. The limits are the specification's, in `signoff/sshc.limits.toml`, an equal
copy of the locked file.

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
| `flow/synth.tcl`, `flow/sshc_seq.sdc`, `flow/sta_hold.tcl` | synthesis to sky130_fd_sc_hd, constraints, timing check |
| `benches/` | ngspice benches, their post-processing (`flip_post.tcl`) and the ideal command bench (`ideal_flip.tcl`) |
| `tools/flipfe.tcl` | the flip-efficiency and gap measurement (product code); `tools/seq2spice.tcl` the kit-cell writer, `tools/test.tcl` the test command |
| `tests/` | measurement tests (tcltest), ideal netlists (`tests/cases`), the sequencer's Icarus bench, planted faults |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `doc/` | design review table (`design_review.rst`) and design failure notes (`failures.rst`) |
