#!/usr/bin/env python3
# ============================================================================
# flipfe.py      flip-efficiency and gap measurement
# ============================================================================
"""Flip-efficiency measurement of the Hakos SSHC rectifier (product code).

Definitions (architecture, section 5):
  * A switch is on while its V_GS, taken to the lower of its two channel terminals, exceeds 10 % of V_S.
      S1 VP-CTA (g1), S2 VN-GND (g2), S3 VP-VN (g3), S4 VP-GND (g4), S5 VN-CTA (g5).
  * Phases: phi_p = S1, S2; phi_0 = S3; phi_n = S4, S5.
  * A flip is one cluster of phase activity: switch-on intervals closer than `join_s` belong to one flip.
  * Flip efficiency = |V_PT| 20 ns after the last switch of the flip goes off
                      / |V_PT| 20 ns before the first switch goes on,   V_PT = VP - VN.
  * Order: with V_PT > 0 before the flip the phases must come phi_p, phi_0, phi_n; with V_PT < 0,
    phi_n, phi_0, phi_p; and V_PT must change sign.

Input: an ngspice `wrdata` table written with `set wr_singlescale` and `set wr_vecnames`: a header line
naming the columns (time, then vp vn cta g1 g2 g3 g4 g5 vs, in any order; v(...) wrappers are accepted),
then rows of numbers. A missing, empty or garbled table raises FlipDataError.
"""
import argparse
import bisect
import math
import sys

COLUMNS = ("vp", "vn", "cta", "g1", "g2", "g3", "g4", "g5", "vs")
ON_FRACTION = 0.10          # V_GS above 10 % of V_S counts as on
EDGE_S = 20e-9              # before/after instants, 20 ns from the first on and the last off
PHASE_OF = {"g1": "p", "g2": "p", "g3": "0", "g4": "n", "g5": "n"}


class FlipDataError(Exception):
    """The waveform table can't be measured."""


def _name(col):
    c = col.strip().lower()
    if c.startswith("v(") and c.endswith(")"):
        c = c[2:-1]
    return c


def read_table(path):
    """Read a wrdata table into {column: list of floats}. Raises FlipDataError."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise FlipDataError("cannot read %s: %s" % (path, e))
    if not lines:
        raise FlipDataError("%s is empty" % path)
    head = [_name(c) for c in lines[0].split()]
    repeated = sorted({c for c in head if head.count(c) > 1})
    if repeated:
        raise FlipDataError("%s: column names repeated: %s" % (path, " ".join(repeated)))
    if not head or head[0] != "time":
        raise FlipDataError("%s: the first line must name the columns, starting with time" % path)
    missing = [c for c in COLUMNS if c not in head]
    if missing:
        raise FlipDataError("%s: columns missing: %s" % (path, " ".join(missing)))
    data = {c: [] for c in head}
    for n, ln in enumerate(lines[1:], start=2):
        w = ln.split()
        if len(w) != len(head):
            raise FlipDataError("%s line %d: %d fields where the header has %d" % (path, n, len(w), len(head)))
        try:
            vals = [float(x) for x in w]
        except ValueError:
            raise FlipDataError("%s line %d: not a number: %r" % (path, n, ln[:60]))
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise FlipDataError("%s line %d: nan or inf" % (path, n))
        for c, v in zip(head, vals):
            data[c].append(v)
    if len(data["time"]) < 2:
        raise FlipDataError("%s: fewer than two samples" % path)
    t = data["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise FlipDataError("%s: time goes backwards" % path)
    # ngspice writes a breakpoint twice (same time): keep the later sample of each time
    keep = [i for i in range(len(t)) if i + 1 == len(t) or t[i + 1] > t[i]]
    return {c: [v[i] for i in keep] for c, v in data.items()}


def _at(t, y, x):
    """Linear interpolation of y(t) at x (clamped to the ends)."""
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t0) / (t1 - t0)


def _vgs(d, g, i):
    vp, vn, cta = d["vp"][i], d["vn"][i], d["cta"][i]
    low = {"g1": min(vp, cta), "g2": min(vn, 0.0), "g3": min(vp, vn),
           "g4": min(vp, 0.0), "g5": min(vn, cta)}[g]
    return d[g][i] - low


def on_intervals(d):
    """[(t_on, t_off, gate)] for every switch, edges interpolated at the 10 % of V_S threshold."""
    t = d["time"]
    out = []
    for g in PHASE_OF:
        x = [_vgs(d, g, i) - ON_FRACTION * d["vs"][i] for i in range(len(t))]
        start = t[0] if x[0] > 0 else None
        for i in range(1, len(t)):
            if (x[i - 1] > 0) != (x[i] > 0):
                tc = t[i - 1] + (t[i] - t[i - 1]) * (-x[i - 1]) / (x[i] - x[i - 1])
                if x[i] > 0:
                    start = tc
                else:
                    out.append((start, tc, g))
                    start = None
        if start is not None:
            out.append((start, t[-1], g))
    return sorted(out)


def measure(d, join_s=10e-6):
    """Measure every flip. Returns a list of dicts: t_on, t_off, before, after, fe, pol, order, order_ok."""
    t = d["time"]
    vpt = [a - b for a, b in zip(d["vp"], d["vn"])]
    ivs = on_intervals(d)
    clusters = []
    for iv in ivs:
        if clusters and iv[0] - clusters[-1][-1][1] < join_s:
            clusters[-1].append(iv)
        else:
            clusters.append([iv])
    flips = []
    for cl in clusters:
        t_on = min(iv[0] for iv in cl)
        t_off = max(iv[1] for iv in cl)
        if t_on - EDGE_S < t[0]:
            raise FlipDataError("a flip at %.4g s lies within 20 ns of the start of the record" % t_on)
        if t[-1] - t_off < join_s:
            # switch activity after the end could still belong to this flip
            raise FlipDataError("the record ends %.4g s after the flip at %.4g s, less than the join window"
                                % (t[-1] - t_off, t_on))
        before = _at(t, vpt, t_on - EDGE_S)
        after = _at(t, vpt, t_off + EDGE_S)
        if before == 0.0:
            raise FlipDataError("V_PT is zero before the flip at %.4g s" % t_on)
        segments = []                      # [phase, first on, last off]
        for iv in sorted(cl, key=lambda iv: iv[0]):
            ph = PHASE_OF[iv[2]]
            if segments and segments[-1][0] == ph:
                segments[-1][2] = max(segments[-1][2], iv[1])
            else:
                segments.append([ph, iv[0], iv[1]])
        seq = [sg[0] for sg in segments]
        gaps = [b[1] - a[2] for a, b in zip(segments, segments[1:])]
        if len(seq) > 3:
            raise FlipDataError("the flip at %.4g s has %d phase segments (%s): flips merged"
                                % (t_on, len(seq), "".join(seq)))
        pol = 1 if before > 0 else 0
        want = ["p", "0", "n"] if pol else ["n", "0", "p"]
        flips.append({
            "gap": min(gaps) if gaps else None,
            "t_on": t_on, "t_off": t_off, "before": before, "after": after,
            "fe": abs(after) / abs(before), "pol": pol, "order": "".join(seq),
            "order_ok": seq == want and (after * before < 0),
        })
    return flips


def figures(flips, n=10):
    """Figures of a run that should hold n flips.

    fe: the worse of the last flip of each polarity among the first n (both polarities must flip well);
    fe_first; flips (count); order_ok: 1 when there are exactly n flips, each in the right order."""
    if not flips:
        raise FlipDataError("no flip found")
    first_n = flips[:n]
    last = {}
    for f in first_n:
        last[f["pol"]] = f["fe"]
    fe = min(last.values())
    ok = len(flips) == n and all(f["order_ok"] for f in flips)
    return {"fe": fe, "fe_first": flips[0]["fe"], "flips": len(flips), "order_ok": 1 if ok else 0}


def min_gap(flips):
    """Least gap between two phases of any flip: last switch of one phase off to the first of the next on."""
    gaps = [f["gap"] for f in flips if f["gap"] is not None]
    if not gaps:
        raise FlipDataError("no flip with two phases")
    return min(gaps)


def main_gap(a):
    try:
        worst = min(min_gap(measure(read_table(p), join_s=a.join_us * 1e-6)) for p in a.table)
    except FlipDataError as e:
        print("flipfe: error: %s" % e, file=sys.stderr)
        return 2
    print("%smin_gap_ns = %.3f" % (a.prefix, worst * 1e9))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table", nargs="+", help="ngspice wrdata table (wr_singlescale, wr_vecnames)")
    ap.add_argument("--flips", type=int, default=10, help="flips the run should hold (default 10)")
    ap.add_argument("--prefix", default="", help="prefix for the printed figure names")
    ap.add_argument("--join-us", type=float, default=10.0, help="switch activity closer than this is one flip")
    ap.add_argument("--each", action="store_true", help="also print each flip")
    ap.add_argument("--gap", action="store_true",
                    help="print only min_gap_ns, the least gap between phases over every flip of every table")
    a = ap.parse_args(argv)
    if a.gap:
        return main_gap(a)
    if len(a.table) != 1:
        print("flipfe: error: one table, unless --gap", file=sys.stderr)
        return 2
    a.table = a.table[0]
    try:
        flips = measure(read_table(a.table), join_s=a.join_us * 1e-6)
        fig = figures(flips, a.flips)
    except FlipDataError as e:
        print("flipfe: error: %s" % e, file=sys.stderr)
        return 2
    if a.each:
        for k, f in enumerate(flips, 1):
            print("flip %d at %.3f us: %s order %s%s, V_PT %.4f -> %.4f V, fe %.4f" % (
                k, f["t_on"] * 1e6, "V_PT>0" if f["pol"] else "V_PT<0", f["order"],
                "" if f["order_ok"] else " (WRONG)", f["before"], f["after"], f["fe"]))
    for k in ("fe", "fe_first", "flips", "order_ok"):
        v = fig[k]
        print("%s%s = %s" % (a.prefix, k, ("%.6f" % v) if isinstance(v, float) else v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
