#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_settle.py   Tests of the settle bench's measurements
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True     # no __pycache__ in the work tree
import figures  # noqa: E402
import fit      # noqa: E402


def square(t, f, a, vdd=1.8, lag=0.0):
    """The behavioural tap: vdd/2*(1 + tanh(a sin(2 pi (f t - lag)))/tanh(a))."""
    return vdd / 2 * (1 + np.tanh(a * np.sin(2 * np.pi * (f * t - lag))) / math.tanh(a))


def test_frequency_known():
    t = np.arange(0, 10e-9, 1e-12)
    v = square(t, 3.21e9, 2.5)
    f = fit.frequency(fit.crossings(t, v, 0.9), 1e-9, 9e-9)
    assert abs(f / 3.21e9 - 1) < 1e-6, f


def test_frequency_ignores_delay_steps():
    t = np.arange(0, 10e-9, 1e-12)
    r = fit.crossings(t, square(t, 3.2e9, 2.5), 0.9)
    stepped = r.copy()
    stepped[12:] += 0.9e-12                          # the smp delay steps at a CKREF edge
    f_all = fit.frequency(stepped, 1e-9, 9e-9)
    f_cut = fit.frequency(stepped, 1e-9, 9e-9, avoid=[r[12] - 100e-12])
    assert abs(f_cut / 3.2e9 - 1) < 1e-6 and abs(f_all / 3.2e9 - 1) > 1e-5, (f_all, f_cut)


def test_frequency_too_short_fails():
    t = np.arange(0, 2e-9, 1e-12)
    try:
        fit.frequency(fit.crossings(t, square(t, 3.2e9, 2.5), 0.9), 0, 2e-9)
    except fit.FitError:
        return
    raise AssertionError("six edges gave a frequency")


def test_edge_time_round_trip():
    for edge in (20e-12, 35e-12):
        a = fit.atap_for(edge, 3.2e9)
        t = np.arange(0, 5e-9, 0.1e-12)
        got = fit.edge_time(t, square(t, 3.2e9, a), 1.8, 0, 5e-9)
        assert abs(got - edge) < 0.2e-12, (edge, got)


def test_edge_slower_than_a_sine():
    sine = 2 * math.asin(0.6) / (2 * math.pi * 3.2e9)
    a = fit.atap_for(sine * 1.05, 3.2e9)
    assert a == 0.05, a
    try:
        fit.atap_for(sine * 1.2, 3.2e9)
    except fit.FitError:
        return
    raise AssertionError("an edge 20% slower than a sine was taken")


def test_decode_codes_and_bubble():
    for k in range(16):
        bits = [((k - j) % 16) < 8 for j in range(16)]
        assert fit.decode(bits) == k
        bits[(k + 3) % 16] = not bits[(k + 3) % 16]     # a bubble among the zeros
        assert fit.decode(bits) == k


def test_tdc_offset_known():
    """Flops that sample 2.5 LSB late give an offset near +2.5."""
    f, lsb = 3.2e9, 1 / 3.2e9 / 16
    t = np.arange(0, 40e-9, 0.5e-12)
    cols = {"v(smp0)": square(t, f, 3.0)}
    ck_times = 1.2e-9 + np.arange(4) * 10.03e-9     # the edges walk across the period
    cols["v(ckref)"] = np.where(((t[:, None] > ck_times) & (t[:, None] < ck_times + 5e-9))
                                .any(axis=1), 1.8, 0.0)
    for k in range(16):
        q = np.zeros_like(t)
        for tk in ck_times:
            ph = f * (tk + 2.5 * lsb) - k / 16
            q[(t > tk) & (t < tk + 9e-9)] = 1.8 if (ph % 1) < 0.5 else 0.0
        cols["v(q%d)" % k] = q
    off, n = fit.tdc_offset(t, cols, 1.8, 0)
    assert n == 4 and abs(off - 2.5) < 0.5, (off, n)


def test_settle_figures_known():
    e = [np.nan] * 4 + [5.5, 4.5, 3.5, 2.5, 1.5, 0.5] + [0.5, -0.5] * 30
    ph = np.zeros(len(e))
    ph[-50:] = np.linspace(-0.3, 0.4, 50)
    final, pp, cyc = figures.settle_figures(e, ph)
    assert final == 0.5 and abs(pp - 0.7) < 1e-12 and cyc == 9, (final, pp, cyc)


def test_settle_figures_worst_in_both_orders():
    base = [np.nan] + [3.5] + [0.5, -0.5] * 30
    for pos in (-50, -1):
        e = list(base)
        e[pos] = -1.5
        final, _, _ = figures.settle_figures(e, np.zeros(len(e)))
        assert final == 1.5, (pos, final)
    e = list(base)
    e[-1] = -1.5
    assert figures.settle_figures(e, np.zeros(len(e)))[2] is None
    e = list(base)
    e[-50] = -1.5
    assert figures.settle_figures(e, np.zeros(len(e)))[2] == len(e) - 49


def test_settle_figures_too_short_fails():
    try:
        figures.settle_figures([np.nan, 3.5] + [0.5] * 40, np.zeros(42))
    except figures.FigureError:
        return
    raise AssertionError("41 valid cycles gave figures")


def test_start_codes_and_vr():
    vr, coarse, medium, stage = fit.start("tt_27C_1v80", 27.0, 1.80)
    assert (coarse, medium, stage) == (3, 0, 5) and abs(vr - 1.313) < 1e-6, (vr, coarse, medium)
    assert fit.start("tt_27C_1v80", 27.0, 1.80, search=True)[1:] == (4, 8, 0)
    assert fit.start("tt_27C_1v80", 77.0, 1.80)[1:] == (4, 8, 0)
    assert fit.start("xx_0C_1v00", 0.0, 1.0) == (None, 4, 8, 0)
    script = os.path.join(HERE, "fit.py")
    r = subprocess.run([sys.executable, script, "start", "tt_27C_1v80", "27", "1.8"],
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.split() == ["1.3130", "3", "0", "5"], r.stdout
    for args in (["27C", "1.8"], ["27", "1.8", "centre"], ["27"]):
        r = subprocess.run([sys.executable, script, "start", "tt_27C_1v80"] + args,
                           capture_output=True, text=True)
        assert r.returncode != 0 and not r.stdout, (args, r.stdout)


def test_garbled_and_missing_input_fail():
    with tempfile.TemporaryDirectory() as d:
        script = os.path.join(HERE, "figures.py")
        r = subprocess.run([sys.executable, script, d, "1.8"], capture_output=True)
        assert r.returncode != 0 and b" = " not in r.stdout
        with open(os.path.join(d, "fit.json"), "w") as fh:
            fh.write('{"figures": {}, "info": {"tstop": 1e-6, "tw0": 1e-9}}')
        with open(os.path.join(d, "settle_wave.txt"), "w") as fh:
            fh.write("time v(ckref) v(pdev)\n0 0 0\n1e-9 1.8\n")
        r = subprocess.run([sys.executable, script, d, "1.8"], capture_output=True)
        assert r.returncode != 0 and b" = " not in r.stdout
        r = subprocess.run([sys.executable, os.path.join(HERE, "fit.py"), d, "1.8", "10"],
                           capture_output=True)
        assert r.returncode != 0


def main():
    tests = [(n, f) for n, f in sorted(globals().items()) if n.startswith("test_")]
    failed = 0
    for name, fn in tests:
        try:
            fn()
        except Exception as exc:  # report every failure, then go on
            failed += 1
            print("FAIL %s: %r" % (name, exc))
    print("%d passed, %d failed" % (len(tests) - failed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
