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

RESULTS_TABLE

## 2. Two commands on a fresh machine

```
bash .ci/run          # installs what it uses, builds, runs the tests and the sign-off, prints the open list
make run              # the main job: the whole circuit flipping a MEMS piezo at tt, 10 flips
```

`make run` prints the flip efficiency of each flip and the figures of `mems_flip`. `bash tools/test.sh` is the
test command that `.ci/run` calls: the measurement's tests, the sequencer's Icarus check (`make seq-check`) and
the ideal bench.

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
| `benches/` | ngspice benches and their post-processing (`flip_post.tcl`) |
| `tools/flipfe.py` | the flip-efficiency and gap measurement (product code); `tools/seq2spice.py` the kit-cell writer |
| `tests/` | measurement tests, ideal netlists (`tests/cases`), the sequencer's Icarus bench, planted faults |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `doc/` | design review table (`design_review.rst`) and design failure notes (`failures.rst`) |
