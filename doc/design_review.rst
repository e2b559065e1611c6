# Design review table

Findings of the plan's design review (R1-R9) and of the second review of the plan (C1-C4), each with the test
or run that covers it and its status in this repository now. "Not built" means that neither the part nor its
test exists yet; each such item stands in `signoff/pending`.

| id | finding, in short | fix taken | test or run | status |
|---|---|---|---|---|
| R1 | cold start through SPASS's p+/n-well junction misses 6 ms and feeds the substrate | SPASS well on max(VR, VS); DCS carries cold-start current; ZC and bias alive by 1.4 V | `cold_start` bench, every corner, printing the ZC take-over voltage and the largest p+/n-well forward bias | not built |
| R2 | no flip can start from rest when V_S is above the piezo swing | restart timer; flip benches start conducting and check themselves | `mems_flip` self-checks; `restart` bench | sequencer has the RESTART input (tied low); timer and benches not built |
| R3 | no power-on reset of VDDL | VDDL-good detector; reset = !EN or !VDDL_OK; unused states to IDLE | `restart` bench; logic bench from X; `cold_start` with VDDL = 0 | in the RTL (asynchronous reset, default branch to IDLE); detector and benches not built |
| R4 | ZC trip too fine against offset; early or late trips | asymmetric ZC; FLIP holds SPASS off; blanking before arming | mismatch rows; `restart` bench; logic bench with chattering COND | blanking, arming and FLIP in the RTL (FLIP rises at the COND fall itself); ZC and benches not built |
| R5 | transmission-gate dead zone at 2.0 V | S1/S5 NMOS with bootstrapped gates; model takes R_on against source voltage | `bulk_flip` at every corner against the model | not built |
| R6 | floating common mode in the last MEMS phase | C_T's low plate is ground; S2/S4 ground the low terminal | `mems_flip` at ss_2v0_0c and its mismatch rows | not built |
| R7 | quiescent measured after reset, not after a flip | two flips first, then I_P = 0 | `quiescent` bench | not built |
| R8 | CI time of transistor flip runs | 2 MHz clock; gated clock; time one `mems_flip` first | first `mems_flip` run time | not built (no run time yet) |
| R9 | bias start-up shown only on a fast ramp | zero-state sensing start-up; worst of 1 ms, 20 ms, static | `bias_startup` bench; bias checks in flip benches | not built |
| C1 | SPASS's forward drop (5.6 mV at 300 ohm) is below the ZC's offset: chatter or reverse current | ZC regulates SPASS's drop to about 40 mV, turns off near 20 mV; loop stability shown; mismatch also at 3.6 V fast | ZC block bench; mismatch runs at 3.6 V fast | not built (in the ZC's task; listed) |
| C2 | asynchronous wake can clip the first gated clock (runt pulse) | two-flop start synchroniser advanced by the first gated clocks; state, POL, RANGE held by enables until it is set; wake held until then | logic bench (not built); the structure is in `rtl/sshc_seq.sv` | built in the RTL, not simulated yet |
| C3 | bootstrapped gates reach 6.0 V at 3.6 V | boost limited so that no gate exceeds 5.5 V to ground or a channel terminal | `mems_flip` prints the largest gate voltage at 3.6 V | not built |
| C4 | range switch leaves the external C_T on CTA in the MEMS range | 100 pF bank permanently on CTA; SR in series with CTX (bulk only), counted in the 340 ohm budget; SR closed through each bulk flip | `mems_flip` with 470 nF fitted | in the RTL (SR = bulk and in a flip); switch and bench not built |
