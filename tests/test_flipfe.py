# ============================================================================
# test_flipfe.py tests of the flip-efficiency measurement
# ============================================================================
"""Short tests of the flip-efficiency measurement (tools/flipfe.py) on tables with known answers."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import flipfe  # noqa: E402

VS = 3.0
HEAD = "time v(vp) v(vn) v(cta) v(g1) v(g2) v(g3) v(g4) v(g5) v(vs)"
GATES = {"p": {"g1", "g2"}, "0": {"g3"}, "n": {"g4", "g5"}}   # the gates each phase closes


def table(flips, gap=50e-6, phase=1e-6, edge=10e-9, order=None):
    """Rows of a synthetic record: flips = [(vpt_before, vpt_after), ...]; gates 0/5 V, ideal steps.
    VP carries V_PT, VN = 0 for V_PT > 0 and the reverse for V_PT < 0; CTA stays at 0.5 V."""
    rows = []
    t = 0.0

    def row(t, vpt, gates):
        vp, vn = (vpt, 0.0) if vpt >= 0 else (0.0, -vpt)
        g = [5.0 if k in gates else 0.0 for k in ("g1", "g2", "g3", "g4", "g5")]
        rows.append([t, vp, vn, 0.5] + g + [VS])

    for before, after in flips:
        seq = order or (["p", "0", "n"] if before > 0 else ["n", "0", "p"])
        row(t, before, set())
        t += gap
        row(t, before, set())
        for ph in seq:
            row(t + edge, before, GATES[ph])
            t += phase
            row(t, before, GATES[ph])
            row(t + edge, after, set())
            t += phase
            row(t, after, set())
        t += gap
        row(t, after, set())
    return rows


def write(tmp_path, rows, head=HEAD, name="w.txt"):
    p = tmp_path / name
    p.write_text(head + "\n" + "\n".join(" ".join("%.9e" % v for v in r) for r in rows) + "\n")
    return str(p)


def run(path, n):
    return flipfe.figures(flipfe.measure(flipfe.read_table(path)), n)


def test_known_answer(tmp_path):
    f = run(write(tmp_path, table([(3.0, -1.0), (-3.0, 1.0)])), 2)
    assert f["fe"] == pytest.approx(1 / 3, abs=1e-6)
    assert f["flips"] == 2 and f["order_ok"] == 1


def test_factor_of_two_is_seen(tmp_path):
    f = run(write(tmp_path, table([(3.0, -0.5), (-3.0, 0.5)])), 2)
    assert f["fe"] == pytest.approx(1 / 6, abs=1e-6)


def test_swapped_edge_is_seen(tmp_path):
    # before and after taken the wrong way round would give 3: the measurement gives 1/3
    f = run(write(tmp_path, table([(3.0, -1.0)])), 1)
    assert f["fe"] < 0.5


def test_swapped_sign_fails_order(tmp_path):
    # V_PT keeps its sign: no flip, although the efficiency ratio is the same
    f = run(write(tmp_path, table([(3.0, 1.0)])), 1)
    assert f["order_ok"] == 0


def test_wrong_phase_order_fails(tmp_path):
    f = run(write(tmp_path, table([(3.0, -1.0)], order=["n", "0", "p"])), 1)
    assert f["order_ok"] == 0


@pytest.mark.parametrize("pair,worst", [([(3.0, -1.2), (-3.0, 0.9)], 0.3), ([(3.0, -0.9), (-3.0, 1.2)], 0.3)])
def test_worst_polarity_in_both_orders(tmp_path, pair, worst):
    f = run(write(tmp_path, table(pair)), 2)
    assert f["fe"] == pytest.approx(worst, abs=1e-6)


def test_wrong_flip_count_fails_order(tmp_path):
    f = run(write(tmp_path, table([(3.0, -1.0), (-3.0, 1.0)])), 3)
    assert f["order_ok"] == 0 and f["flips"] == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(flipfe.FlipDataError):
        flipfe.read_table(str(tmp_path / "nothing.txt"))


def test_empty_file_fails(tmp_path):
    p = tmp_path / "e.txt"
    p.write_text("")
    with pytest.raises(flipfe.FlipDataError):
        flipfe.read_table(str(p))


def test_garbled_row_fails(tmp_path):
    p = write(tmp_path, table([(3.0, -1.0)]))
    with open(p, "a") as f:
        f.write("1.0e-3 0.3 garbage\n")
    with pytest.raises(flipfe.FlipDataError):
        flipfe.read_table(p)


def test_missing_column_fails(tmp_path):
    rows = [r[:-1] for r in table([(3.0, -1.0)])]
    with pytest.raises(flipfe.FlipDataError):
        flipfe.read_table(write(tmp_path, rows, head=HEAD.rsplit(" ", 1)[0]))


def test_no_flip_fails(tmp_path):
    rows = [[0.0, 3, 0, 0.5, 0, 0, 0, 0, 0, VS], [1e-6, 3, 0, 0.5, 0, 0, 0, 0, 0, VS]]
    with pytest.raises(flipfe.FlipDataError):
        run(write(tmp_path, rows), 1)


def test_command_line_fails_loudly(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(HERE), "tools", "flipfe.py"),
                        str(tmp_path / "nothing.txt")], capture_output=True, text=True)
    assert r.returncode != 0 and "error" in r.stderr


def test_record_ending_inside_join_window_fails(tmp_path):
    rows = table([(3.0, -1.0)], gap=5e-6)
    with pytest.raises(flipfe.FlipDataError, match="join window"):
        run(write(tmp_path, rows), 1)


def test_repeated_column_fails(tmp_path):
    rows = [r + [0.0] for r in table([(3.0, -1.0)])]
    with pytest.raises(flipfe.FlipDataError, match="repeated"):
        flipfe.read_table(write(tmp_path, rows, head=HEAD + " v(g1)"))


def test_merged_flips_fail(tmp_path):
    # two flips 2 us apart join into one cluster of six phase segments
    rows = table([(3.0, -1.0)], gap=50e-6)
    t_end = rows[-1][0]
    more = table([(-1.0, 0.3)], gap=2e-6)
    rows = rows[:-1] + [[r[0] + t_end - 48e-6] + r[1:] for r in more[1:]]
    rows.append([rows[-1][0] + 50e-6] + rows[-1][1:])
    with pytest.raises(flipfe.FlipDataError, match="merged"):
        run(write(tmp_path, rows), 1)


def _flat(t, vp, vn, gates=(0, 0, 0, 0, 0), cta=0.5):
    return [t, vp, vn, cta] + list(gates) + [VS]


@pytest.mark.parametrize("vn,on", [(-0.5, True), (-0.2, False)])
def test_terminal_below_ground_counts_on(tmp_path, vn, on):
    # S2's V_GS is taken to its lower terminal: VN below ground by more than 10 % of V_S turns it on
    rows = [_flat(0.0, 3.0, 0.0), _flat(1e-6, 3.0, 0.0), _flat(1.01e-6, 3.0, vn),
            _flat(1.2e-6, 3.0, vn), _flat(1.21e-6, 3.0, 0.0), _flat(3e-6, 3.0, 0.0)]
    ivs = flipfe.on_intervals(flipfe.read_table(write(tmp_path, rows)))
    assert any(g == "g2" for _, _, g in ivs) == on


@pytest.mark.parametrize("share,on", [(0.09, False), (0.11, True)])
def test_gate_threshold_at_ten_percent(tmp_path, share, on):
    g = (0, 0, share * VS, 0, 0)      # S3, both terminals at ground
    rows = [_flat(0.0, 0.0, 0.0), _flat(1e-6, 0.0, 0.0), _flat(1.01e-6, 0.0, 0.0, g),
            _flat(2e-6, 0.0, 0.0, g), _flat(2.01e-6, 0.0, 0.0), _flat(3e-6, 0.0, 0.0)]
    ivs = flipfe.on_intervals(flipfe.read_table(write(tmp_path, rows)))
    assert any(gate == "g3" for _, _, gate in ivs) == on


def test_vpt_sampled_20ns_from_the_edges(tmp_path):
    # V_PT ramps 3.0 -> 2.0 V over the 40 ns before the first on, and -1.0 -> -1.5 V over the 40 ns
    # after the last off: the samples at 20 ns read 2.5 and -1.25 V, so fe = 0.5 exactly
    p, z, n = (5, 5, 0, 0, 0), (0, 0, 5, 0, 0), (0, 0, 0, 5, 5)
    t_on = 10e-6
    rows = [_flat(0.0, 3.0, 0.0), _flat(t_on - 40e-9, 3.0, 0.0), _flat(t_on - 1e-12, 2.0, 0.0),
            _flat(t_on, 2.0, 0.0, p), _flat(t_on + 1e-6, 1.0, 0.0, p), _flat(t_on + 1.01e-6, 1.0, 0.0),
            _flat(t_on + 2e-6, 1.0, 0.0), _flat(t_on + 2.01e-6, 0.0, 0.0, z), _flat(t_on + 3e-6, 0.0, 0.0, z),
            _flat(t_on + 3.01e-6, 0.0, 0.0), _flat(t_on + 4e-6, 0.0, 0.0),
            _flat(t_on + 4.01e-6, 0.0, 1.0, n), _flat(t_on + 5e-6, 0.0, 1.0, n)]
    t_off = t_on + 5e-6 + 1e-12
    rows += [_flat(t_off, 0.0, 1.0), _flat(t_off + 40e-9, 0.0, 1.5), _flat(t_off + 30e-6, 0.0, 1.5)]
    flips = flipfe.measure(flipfe.read_table(write(tmp_path, rows)))
    assert len(flips) == 1
    assert flips[0]["before"] == pytest.approx(2.5, abs=0.01)
    assert flips[0]["after"] == pytest.approx(-1.25, abs=0.01)
    assert flips[0]["fe"] == pytest.approx(0.5, abs=0.005)


def test_gap_known_answer(tmp_path):
    # phases 1 us long, edges 10 ns: the gates are off from the end of one phase until the next
    flips = flipfe.measure(flipfe.read_table(write(tmp_path, table([(3.0, -1.0), (-3.0, 1.0)]))))
    assert flipfe.min_gap(flips) == pytest.approx(1e-6, abs=20e-9)


@pytest.mark.parametrize("first,second", [(0.4e-6, 0.7e-6), (0.7e-6, 0.4e-6)])
def test_gap_worst_in_both_orders(tmp_path, first, second):
    p, z, n = (5, 5, 0, 0, 0), (0, 0, 5, 0, 0), (0, 0, 0, 5, 5)
    t0 = 5e-6
    rows = [_flat(0.0, 3.0, 0.0), _flat(t0 - 1e-9, 3.0, 0.0), _flat(t0, 3.0, 0.0, p),
            _flat(t0 + 1e-6, 1.0, 0.0, p), _flat(t0 + 1e-6 + 1e-9, 1.0, 0.0)]
    t1 = t0 + 1e-6 + first
    rows += [_flat(t1, 1.0, 0.0), _flat(t1 + 1e-9, 0.0, 0.0, z), _flat(t1 + 1e-6, 0.0, 0.0, z),
             _flat(t1 + 1e-6 + 1e-9, 0.0, 0.0)]
    t2 = t1 + 1e-6 + second
    rows += [_flat(t2, 0.0, 0.0), _flat(t2 + 1e-9, 0.0, 1.0, n), _flat(t2 + 1e-6, 0.0, 1.0, n),
             _flat(t2 + 1e-6 + 1e-9, 0.0, 1.0), _flat(t2 + 30e-6, 0.0, 1.0)]
    flips = flipfe.measure(flipfe.read_table(write(tmp_path, rows)))
    assert flipfe.min_gap(flips) == pytest.approx(0.4e-6, abs=5e-9)


def test_gap_overlap_is_negative(tmp_path):
    p, z = (5, 5, 0, 0, 0), (0, 0, 5, 0, 0)
    rows = [_flat(0.0, 3.0, 0.0), _flat(5e-6, 3.0, 0.0), _flat(5e-6 + 1e-9, 3.0, 0.0, p),
            _flat(6e-6, 1.0, 0.0, p), _flat(6e-6 + 1e-9, 1.0, 0.0, (5, 5, 5, 0, 0)),
            _flat(6.1e-6, 1.0, 0.0, (5, 5, 5, 0, 0)), _flat(6.1e-6 + 1e-9, 1.0, 0.0, z),
            _flat(7e-6, 0.0, 0.0, z), _flat(7e-6 + 1e-9, 0.0, 0.0), _flat(40e-6, 0.0, 0.0)]
    flips = flipfe.measure(flipfe.read_table(write(tmp_path, rows)))
    assert flipfe.min_gap(flips) < 0


def test_gap_command_line(tmp_path):
    a = write(tmp_path, table([(3.0, -1.0)]), name="a.txt")
    b = write(tmp_path, table([(-3.0, 1.0)], phase=0.5e-6), name="b.txt")
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(HERE), "tools", "flipfe.py"), "--gap", a, b],
                       capture_output=True, text=True)
    assert r.returncode == 0
    assert float(r.stdout.split("=")[1]) == pytest.approx(500, abs=20)
