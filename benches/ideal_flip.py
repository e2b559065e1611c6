#!/usr/bin/env python3
# ============================================================================
# ideal_flip.py  ideal netlists through the flip measurement
# ============================================================================
"""Command bench ideal_flip: the flip-efficiency measurement on the ideal lossless netlists.

Runs tests/cases/ideal_mems.sp (C_T = C_P, 10 flips) and tests/cases/ideal_bulk.sp (C_T = 100 C_P,
400 flips, converged) in ngspice, in $SIGNOFF_DIR (or a fresh temporary folder), measures each with
tools/flipfe.py and prints fe_mems, fe_bulk and their flip counts and order checks.
Exits non-zero when a simulation or a measurement fails.
"""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import flipfe  # noqa: E402

CASES = (("mems", "ideal_mems", 10), ("bulk", "ideal_bulk", 400))


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ideal_flip.")
    for f in ("ideal_sshc.cir", "ideal_mems.sp", "ideal_bulk.sp"):
        shutil.copy(os.path.join(ROOT, "tests", "cases", f), work)
    for name, deck, n in CASES:
        log = os.path.join(work, deck + ".log")
        with open(log, "w") as lf:
            r = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=work, stdout=lf, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            print("ideal_flip: ngspice failed on %s (see %s)" % (deck, log), file=sys.stderr)
            return 1
        try:
            fig = flipfe.figures(flipfe.measure(flipfe.read_table(os.path.join(work, deck + ".txt"))), n)
        except flipfe.FlipDataError as e:
            print("ideal_flip: %s: %s" % (deck, e), file=sys.stderr)
            return 1
        print("fe_%s = %.6f" % (name, fig["fe"]))
        print("flips_%s = %d" % (name, fig["flips"]))
        print("order_ok_%s = %d" % (name, fig["order_ok"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
