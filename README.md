# Hakos: one-stage SSHC piezo rectifier IP (SKY130)

Hakos is a one-stage SSHC (synchronized switch harvesting on capacitor) rectifier for piezoelectric
vibration harvesting, in SKY130 (sky130A). A gate cross-coupled bridge rectifies into the storage rail V_S
through an active-diode pass switch (SPASS) whose turn-off marks the piezo current's zero crossing; there a
SystemVerilog sequencer flips V_PT = V_P - V_N through one switched capacitor C_T in three non-overlapping
phases (phi_p, phi_0, phi_n, order by polarity). Two ranges: MEMS (100 pF piezo, on-chip 100 pF C_T, 10 kHz)
and bulk (4.7 nF piezo, external 470 nF C_T on pad CTX, 200 Hz). Lossless limits: 1/3 and 100/201.

**State: early.** Built so far: the flip-efficiency measurement (product code) with its ideal netlists and
tests, and the sequencer's RTL with its synthesis to sky130_fd_sc_hd cells and their SPICE. No analog
block exists yet: every transistor row of the specification is open and listed in `signoff/pending`.

```
   piezo: I_P || C_P || R_P
   VP,VN ──┬── bridge (4T, gate x-coupled) ── VR ── SPASS / DCS ── VS (C_S off chip)
           │                                  ▲ gate: ZC comparator (VS domain) ── COND ─┐
           ├── S1 VP-CTA*  S5 VN-CTA*  S2 VN-GND  S4 VP-GND  S3 VP-VN                    │
           │   CTA ── 100 pF MIM bank ── GND;   CTA ── SR* ── CTX pad (bulk: 470 nF)     │ down-shifters
           │   (* bootstrapped NMOS drivers)                                              ▼
   bias (nA) ─► comparators        up-shifters + drivers ◄── sequencer (VDDL, sky130_fd_sc_hd) ◄── CLK EN RANGE
```

## Results
| figure | value | limit | from | run |
|---|---|---|---|---|
| ideal MEMS flip efficiency (C_T = C_P, 10 flips) | 0.333333 | 1/3 +- 0.005 | ideal netlist (no kit device) | `python3 benches/ideal_flip.py` (bench ideal_flip) |
| ideal bulk flip efficiency (C_T = 100 C_P, 400 flips) | 0.497318 | 100/201 +- 0.005 | ideal netlist (no kit device) | same |
| sequencer cells after synthesis | 99 cells, 1040 um2 | | Yosys, tt Liberty | `make seq` (build/seq/synth.log) |
| every transistor row (MEMS and bulk flip efficiency, gap, quiescent current, cold start, bias start-up, model agreement, logic and flow) | not measured | see the specification | not built | listed in `signoff/pending` |

## Two commands on a fresh machine
```
bash .ci/run          # installs what it uses, builds, runs the tests and signoff, prints the open list
make run              # the main job; today the ideal flip bench, printing the flip efficiency of each range
```
`bash tools/test.sh` is the test command that `.ci/run` calls (the measurement's tests, then the ideal bench).
The main job is meant to be the MEMS flip at the typical corner, printing the flip efficiency of each flip;
that bench (`mems_flip`) needs the transistor top and is not built yet.

## Sign-off
The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI runs
`signoff run signoff/sshc.toml`, whole. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.
The limits are the specification's, in `signoff/sshc.limits.toml`, an equal copy of the locked file.

## Layout of the repository
| path | what |
|---|---|
| `rtl/sshc_seq.sv` | the sequencer (synthesisable SystemVerilog) |
| `flow/synth.ys`, `tools/seq2spice.py` | synthesis to sky130_fd_sc_hd and the kit-cell SPICE writer (make seq) |
| `tools/flipfe.py` | the flip-efficiency measurement (product code) |
| `tests/cases/` | ideal lossless switched-capacitor netlists; `tests/test_flipfe.py` the measurement's tests |
| `tests/faults/` | planted faults (deliberate test bugs, applied by signoff to a copy) |
| `benches/` | benches (ideal_flip) |
| `xschem/` | leaf cells (none yet); `make netlist` writes their netlists to build/xschem |
| `signoff/` | sign-off configuration, locked limits copy, pending list |
| `docs/` | design review table and failure notes |
