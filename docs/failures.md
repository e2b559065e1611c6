# Design failures

Each: symptom, cause, fix, and the run that showed it.

## Ideal netlist: switches seen on at a phase edge
- Symptom: on the ideal MEMS netlist the measurement gave order_ok = 0 (flips read as "np0p"), though the
  efficiency was 1/3.
- Cause: with every ideal switch at 10 ohm, S5 moving 1 V onto C_P pulled VP below ground for about 1 ns
  before S4 held it, so S1 and S3 had V_GS above 10 % of V_S to their lower terminal: by the measurement's
  definition they were on (a real NMOS would conduct there too).
- Fix: S1/S5 at 1 kohm in the ideal netlist (tau 50 ns against 1 us phases), ground switches at 10 ohm.
- Run: `ngspice -b tests/cases/ideal_mems.sp`, then `tools/flipfe.py ideal_mems.txt --each`.

## Ideal netlist: common mode undefined
- Symptom: switches read as on at 2.5 us, when every switch was open.
- Cause: with all switches open, VP and VN had no path to ground; their common mode drifted in the solver.
- Fix: 1 fF from each terminal to ground in the ideal netlist.
- Run: as above.

## First block cuts not delivered
- Symptom: none of the analog leaf cells was handed back in this session.
- Cause: three helpers, a block each, lost their time to interrupted sessions and handed back sizing notes
  only (scratch runs outside the repository, not reproducible from it; no figure from them is used here).
- Fix: the analog cells stay open in signoff/pending; the next session builds them.
