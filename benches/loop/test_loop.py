#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_loop.py   Tests of the loop bench's own measurements
# ----------------------------------------------------------------------------
import contextlib
import io
import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

passed = failed = 0


def check(ok, what):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL: {what}")


def fails(fn, what):
    try:
        fn()
    except loop.BenchError:
        check(True, what)
        return
    check(False, what + " (did not fail)")


def pattern(ones, last):
    bits = [0] * 16
    for j in range(ones):
        bits[(last - j) % 16] = 1
    return bits


# ---- decode
for k in range(16):
    check(loop.decode(pattern(8, k)) == k, f"8 ones ending at {k}")
    check(loop.decode(pattern(12, k)) == k, f"12 ones ending at {k}")
    check(loop.decode(pattern(5, k)) == k, f"5 ones ending at {k}")
bubbled = pattern(8, 7)
bubbled[3] = 0
fails(lambda: loop.decode(bubbled), "a bubbled pattern fails")
fails(lambda: loop.decode([1] * 16), "all ones fails")
fails(lambda: loop.decode([0] * 16), "all zeros fails")

# ---- error, wrapped code difference plus a half
check(loop.error_lsb(13, 8) == 5.5, "code 13, target 8: +5.5")
check(loop.error_lsb(3, 8) == -4.5, "code 3, target 8: -4.5")
check(loop.error_lsb(0, 15) == 1.5, "code 0, target 15 wraps to +1.5")
check(loop.error_lsb(15, 0) == -0.5, "code 15, target 0 wraps to -0.5")

# ---- unwrap across the period
u = loop.unwrap_lsb([15.5, 0.3, 1.1, 15.9, 15.0])
check(abs(u[1] - 16.3) < 1e-9 and abs(u[3] - 15.9) < 1e-9 and abs(u[4] - 15.0) < 1e-9,
      f"unwrap across 16: {u}")
u = loop.unwrap_lsb([0.5, 15.5])
check(abs(u[1] + 0.5) < 1e-9, f"unwrap backwards across 0: {u}")

# ---- wrong-sign count, one cycle of latency
errs = [5.5] * 13
grow = [float(i) * 0.25 for i in range(13)]
n, moves = loop.wrong_sign_cycles(grow, errs, 1, 10, 1)
check(n == 0 and len(moves) == 10, f"right sign: {n} wrong")
shrink = [-x for x in grow]
n, _ = loop.wrong_sign_cycles(shrink, errs, 1, 10, 1)
check(n == 10, f"swapped sign: {n} wrong of 10")
n, _ = loop.wrong_sign_cycles(shrink, [-4.5] * 13, 1, 10, 1)
check(n == 0, f"negative error, delay shrinking: {n} wrong")
n, _ = loop.wrong_sign_cycles([3.0] * 13, errs, 1, 10, 1)
check(n == 10, f"no correction counts as wrong: {n}")
late = [0.0, 0.0, 0.0, 0.0] + [0.25 * i for i in range(1, 10)]
n1, _ = loop.wrong_sign_cycles(late, errs, 1, 9, 1)
n2, _ = loop.wrong_sign_cycles(late, errs, 1, 9, 2)
check(n1 == 1 and n2 == 0, f"latency 1 sees {n1} wrong, latency 2 sees {n2}")

# ---- wrong-sign count, three cycles of latency
late3 = [0.0] * 8 + [0.25 * i for i in range(1, 12)]
n3, _ = loop.wrong_sign_cycles(late3, [5.5] * 19, 4, 10, 3)
n1, _ = loop.wrong_sign_cycles(late3, [5.5] * 19, 4, 10, 1)
check(n3 == 0 and n1 == 2, f"a correction landing after edge 7: latency 3 sees {n3}, latency 1 {n1}")

# ---- model against transistors
# The transistors: 0.02 LSB a cycle of drift, then from edge 7 a pull of 0.5 LSB a cycle.
first, cycles = 7, 10
psi_tr = [0.02 * n - (0.5 * (n - first) if n > first else 0.0) for n in range(18)]
delays = [3.0 - x for x in psi_tr]
check(all(abs(a - b) < 1e-12 for a, b in zip(loop.relative_phase_transistors(delays), psi_tr)),
      "transistor phase from the unwrapped delays: a growing delay is a falling phase")
periods = [0.16 + 32 * n + x / 16 for n, x in enumerate(psi_tr)]
psi_m = loop.relative_phase_model(periods)
check(all(abs(a - b) < 1e-9 for a, b in zip(psi_m, psi_tr)), "model phase from its periods")
check(abs(loop.drift_per_cycle(psi_tr, first) - 0.02) < 1e-12, "drift before the correction")
check(loop.model_error_pct(psi_tr, psi_tr, first, cycles, 5) < 1e-9, "identical runs agree")
# the model pulls 0.6 LSB a cycle: 1 LSB apart after ten cycles, 20% of the step
psi_fast = [0.02 * n - (0.6 * (n - first) if n > first else 0.0) for n in range(18)]
e1 = loop.model_error_pct(psi_fast, psi_tr, first, cycles, 5)
e2 = loop.model_error_pct(psi_tr, psi_fast, first, cycles, 5)
check(abs(e1 - 20) < 1e-9 and abs(e2 - 20) < 1e-9, f"a 20% faster pull, both orders: {e1}, {e2}")
# a model without drift against drifting transistors: drift is removed from each
psi_still = [x - 0.02 * n for n, x in enumerate(psi_tr)]
check(loop.model_error_pct(psi_still, psi_tr, first, cycles, 5) < 1e-9, "each run's own drift removed")
share, (mm, mt) = loop.moved_share_pct(psi_fast, psi_tr, first, cycles)
check(abs(mt + 5.0) < 1e-9 and abs(mm + 6.0) < 1e-9 and abs(share - 20) < 1e-9,
      f"moved share: transistors {mt}, model {mm}, share {share}")
share2, _ = loop.moved_share_pct(psi_tr, psi_fast, first, cycles)
check(abs(share2 - 100 / 6) < 1e-9, f"moved share with the roles swapped: {share2}")
half = [0.02 * n - (0.25 * (n - first) if n > first else 0.0) for n in range(18)]
check(abs(loop.moved_share_pct(half, psi_tr, first, cycles)[0] - 50) < 1e-9, "a half-gain model is 50% off")
wrong_way = [0.02 * n + (0.5 * (n - first) if n > first else 0.0) for n in range(18)]
check(loop.model_error_pct(wrong_way, psi_tr, first, cycles, 5) > 150, "a swapped sign is far off")
fails(lambda: loop.moved_share_pct([0.0] * 18, [0.0] * 18, first, cycles), "transistors that never moved fail")
fails(lambda: loop.model_error_pct(psi_tr[:12], psi_tr, first, cycles, 5), "too few model edges fail")

# ---- the model's step lines
lines = "\n".join(f"edge {n} {n * 1e-8:.9e} {p:.9f} 4 8" for n, p in enumerate(periods))
rows = loop.parse_model_steps("kr_model: a note\n" + lines, 18)
check(len(rows) == 18 and abs(rows[3][2] - periods[3]) < 1e-8, "model lines read back")
fails(lambda: loop.parse_model_steps(lines, 19), "a short model run fails")
fails(lambda: loop.parse_model_steps(lines.replace("edge 5 ", "edge 6 ", 1), 18), "edges out of order fail")
fails(lambda: loop.parse_model_steps(lines.replace(" 4 8", " x 8", 1), 18), "a garbled model line fails")
fails(lambda: loop.parse_model_steps(lines.replace(" 4 8", " 4", 1), 18), "a short model line fails")
check(loop.first_correction([8, 8, 9, 8, 9, 8, 9, 6, 6], 8) == 7, "first correction after edge 7")
fails(lambda: loop.first_correction([8, 9, 8, 9], 8), "a tracking code that never moves fails")

# ---- the fit file with this run's sampling delay
freq = {("coarse", c): 3.5e9 * (1 - 0.022 * c) for c in range(8)}
freq.update({("medium", m): 3.2e9 * (1 - 0.002 * (m - 8)) for m in range(16)})
freq.update({("track", k): 3.2e9 * (1 - 0.0002 * (k - 8)) for k in loop.block_fit.TRACK_CODES})
measured = {"thresholds": [(k / 16, (k + 8) % 16 / 16) for k in range(16)], "sample_delay": 41e-12,
            "code_delay": 1.1e-9}
fit_text = loop.block_fit.fit_text("tt_27C_1v80", "extracted", 4, [(27.0, freq)], measured)
with tempfile.TemporaryDirectory() as d:
    here = os.getcwd()
    os.chdir(d)
    try:
        os.makedirs("fit")
        with open(os.path.join("fit", "model.fit"), "w") as f:
            f.write(fit_text)
        path = loop.loop_fit_file(37.5e-12, 21)
        table = loop.block_fit.read_fit(open(path).read(), temperatures=1)
        check(abs(table["sample_delay_s"] - 37.5e-12) < 1e-16 and table["tap"] ==
              loop.block_fit.read_fit(fit_text, temperatures=1)["tap"],
              "the loop's fit file differs in its delay alone")
        with open(os.path.join("fit", "model.fit"), "w") as f:
            f.write(fit_text.replace("sample_delay_s", "sample_delay"))
        fails(lambda: loop.loop_fit_file(37.5e-12, 21), "a fit file without a sampling delay fails")
    finally:
        os.chdir(here)

# ---- crossings and periods
t = [i * 1e-12 for i in range(4101)]
sine = [0.9 + 0.9 * math.sin(2 * math.pi * x / 400e-12) for x in t]
r = loop.rising(t, sine, 0.9)
check(len(r) == 10 and all(abs(x - 400e-12 * i) < 0.02e-12 for i, x in zip(range(1, 11), r)),
      f"rising crossings of a sine every 400 ps: {r[:3]}")
falling = loop.rising(t, [1.8 - v for v in sine], 0.9)
check(all(abs(x - 200e-12 - 400e-12 * i) < 0.02e-12 for i, x in enumerate(falling)),
      "an inverted sine crosses upward half a period later")
edges = [50e-12 + 318.2e-12 * i for i in range(100)]
check(abs(loop.mean_period(edges, 1e-9, 11e-9) - 318.2e-12) < 1e-18, "mean period, known answer")
check(abs(loop.mean_period(edges[::2], 1e-9, 11e-9) - 636.4e-12) < 1e-18,
      "every second edge reads twice the period")
fails(lambda: loop.mean_period(edges, 1e-9, 1.2e-9), "a window under two periods fails")
fails(lambda: loop.mean_period(edges, 1e-9, 40e-9), "a window past the last edge fails")
check(abs(loop.local_period(edges, 2e-9, 4e-9) - 318.2e-12) < 1e-18, "local period, known answer")
fails(lambda: loop.local_period(edges, 2e-9, 2.5e-9), "a local window of three edges fails")

# ---- interpolation and the waveform reader
tt = [0.0, 1.0, 2.0]
vv = [0.0, 1.8, 0.0]
check(abs(loop.value_at(tt, vv, 0.5) - 0.9) < 1e-12, "interpolation midway up")
check(abs(loop.value_at(tt, vv, 1.5) - 0.9) < 1e-12, "interpolation midway down")
fails(lambda: loop.value_at(tt, vv, 3.0), "a time outside the run fails")
with tempfile.TemporaryDirectory() as d:
    good = os.path.join(d, "good.txt")
    with open(good, "w") as f:
        f.write(" time v(A) v(b)\n")
        for i in range(12):
            f.write(f" {i * 1e-12:.6e} {i * 0.1:.6e} {1.8 - i * 0.1:.6e}\n")
    w = loop.read_wrdata(good)
    check(abs(w["v(b)"][3] - 1.5) < 1e-9 and "v(a)" in w and len(w["time"]) == 12,
          "wrdata read back, names in lower case")
    garbled = os.path.join(d, "garbled.txt")
    with open(garbled, "w") as f:
        f.write(" time v(a)\n")
        for i in range(12):
            f.write(f" {i * 1e-12:.6e} {i * 0.1:.6e}\n")
        f.write(" 1.2e-11 oops\n")
    fails(lambda: loop.read_wrdata(garbled), "a garbled row fails")
    short = os.path.join(d, "short.txt")
    with open(short, "w") as f:
        f.write(" time v(a)\n 0 0\n 1e-12\n")
    fails(lambda: loop.read_wrdata(short), "a short row fails")
    fails(lambda: loop.read_wrdata(os.path.join(d, "missing.txt")), "a missing file fails")

run = {"time": [0.0, 1e-9, 2e-9]}
loop.reached(run, 2e-9, "a full run")
check(True, "a run that reached its stop time passes")
fails(lambda: loop.reached(run, 3e-9, "a short run"), "a run that ended early fails")
w = {"time": [0.0, 1e-9], **{f"v(q{k})": [1.8, 1.8] for k in range(16)}}
w["v(q3)"] = [0.9, 0.9]
fails(lambda: loop.tdc_bits(w, 0.5e-9, 1.8), "an unresolved flop fails")

# ---- the first code and its clearance
low, high = loop.offset_bounds(10, 9.3)
check(abs(low - 0.7) < 1e-12 and abs(high - 1.7) < 1e-12, f"offset bounds {low}, {high}")
low, high = loop.offset_bounds(0, 15.6)
check(abs(low - 0.4) < 1e-12, f"offset bounds across the wrap: {low}")
# PH0 3 LSB after smp0: code 13 starts PH0 5.5 LSB after CKREF, code 3 at 15.5
code, phase, delay, clear = loop.choose_start(0.0, 3.0, target=8)
check(code == 13 and abs(delay - 5.5) < 1e-9 and abs(clear - 5.0) < 1e-9,
      f"branch +3: code {code}, delay {delay}, clear {clear}")
# PH0 11 LSB after smp0: code 13 starts at 13.5 and runs past 16, code 3 starts at 7.5
code, phase, delay, clear = loop.choose_start(0.0, 11.0, target=8)
check(code == 3 and abs(delay - 7.5) < 1e-9 and abs(clear - 3.0) < 1e-9,
      f"branch +11: code {code}, delay {delay}, clear {clear}")
code, _, _, clear = loop.choose_start(0.5, 3.0, target=8)
check(code == 13 and abs(clear - 4.5) < 1e-9, f"an offset of half an LSB moves the start: {clear}")
code, _, _, _ = loop.choose_start(0.0, 3.0, target=9)
check(code == 14, f"target 9: code {code}")
# the lock point itself on the CKREF edge
fails(lambda: loop.choose_start(0.0, 8.0, target=8), "a lock point on the CKREF edge fails")


# ---- ring supply at the start
check(loop.vr_start("tt_27C_1v80", 27.0, 1.8) == loop.VR_RUNNING[("tt_27C_1v80", 27.0, 1.80)],
      "the typical corner starts from its running vr")
check(loop.vr_start("ss_125C_1v71", -40.0, 1.71) is None, "a crossing starts from the operating point")
for corner, temp, vdd in (("tt_27C_1v80", 27.0, 1.8), ("ss_125C_1v71", 125.0, 1.71),
                          ("ff_n40C_1v89", -40.0, 1.89)):
    second = loop.block_fit.second_temperature(temp)
    check(loop.vr_start(corner, temp, vdd) is not None and loop.vr_start(corner, second, vdd) is not None,
          f"{corner}: the fit's runs at {temp:g} and {second:g} C start from a running vr")


# ---- placement on a synthetic warm-up record
def synthetic(path, period, branch_lsb, offset_lsb, k, drift=0.0):
    """PH0 and smp0 square waves, CKREF pulses, and flops that read floor(phase + offset)."""
    vdd, rise, step = 1.8, 20e-12, 2e-12
    receiver = 150e-12
    stop = loop.warm_pulse(k) + loop.PAUSE_AFTER_PULSE
    smp_edges, x, p = [], 0.137e-9, period
    while x < stop + 1e-9:
        smp_edges.append(x)
        x += p
        p *= 1 + drift / 32
    ck = [loop.warm_pulse(j) + receiver for j in range(k + 1)]

    def square(at, edges, shift):
        i = max(0, next((n for n, e in enumerate(edges) if e + shift > at), len(edges)) - 1)
        e = edges[i] + shift
        if at < e:
            return 0.0
        frac = (at - e) % period
        if frac < rise:
            return vdd * frac / rise
        if frac < period / 2:
            return vdd
        if frac < period / 2 + rise:
            return vdd * (1 - (frac - period / 2) / rise)
        return 0.0

    def code_at(c):
        nxt = min(e for e in smp_edges if e > c) + rise / 2
        phase = 16 - 16 * (nxt - c) / period
        return math.floor(phase + offset_lsb) % 16

    codes = [code_at(c) for c in ck]
    branch_s = branch_lsb * period / 16
    with open(path, "w") as f:
        f.write(" time v(PH0) v(CKREF) v(xdut.smp0) " + " ".join(f"v(q{n})" for n in range(16)) + "\n")
        at = 0.0
        while at <= stop:
            ck_level = vdd if any(c <= at < c + 5e-9 for c in ck) else 0.0
            done = [j for j, c in enumerate(ck) if c + 0.3e-9 <= at]
            bits = pattern(8, codes[done[-1]]) if done else [0] * 8 + [1] * 8
            f.write(f" {at:.6e} {square(at, smp_edges, branch_s):.4f} {ck_level:.4f} "
                    f"{square(at, smp_edges, 0.0):.4f} "
                    + " ".join(f"{vdd * b:.1f}" for b in bits) + "\n")
            at += step
    return ck, smp_edges, receiver


with tempfile.TemporaryDirectory() as d:
    path = os.path.join(d, "warm.txt")
    period = 318.2e-12
    ck, smp, receiver = synthetic(path, period, 3.0, 0.3, 2)
    p = loop.place(loop.read_wrdata(path), 1.8, 2)
    check(p["status"] == "placed", f"a flat record is placed: {p['status']}")
    check(abs(p["period"] - period) < 1e-16, f"placed period {p['period']}")
    check(abs(p["t_ref"] - 32 * period) < 1e-15, "reference period 32 DCO periods")
    check(abs(p["receiver"] - receiver) < 2.5e-12, f"receiver delay {p['receiver']}")
    check(abs(p["branch"] - 3.0) < 0.01, f"PH0 after smp0: {p['branch']}")
    check(p["offset"] - p["offset_span"] / 2 <= 0.3 <= p["offset"] + p["offset_span"] / 2,
          f"offset {p['offset']} +- {p['offset_span'] / 2} holds the true 0.3")
    t_ck = p["t1"] + receiver
    nxt = smp[0] + 10e-12 + math.ceil((t_ck - smp[0]) / period) * period
    phase = 16 - 16 * (nxt - t_ck) / period
    check(math.floor(phase + 0.3) % 16 == p["code"],
          f"the placed edge reads code {math.floor(phase + 0.3) % 16}, aimed {p['code']}")
    check(p["t0"] >= 2e-9 + 2 * 10e-9 + loop.PAUSE_AFTER_PULSE and abs(p["t1"] - p["t0"] - loop.E0_LEAD) < 1e-18,
          "E0 after the pause, t1 one lead later")
    check(abs(p["t_end"] - p["t1"] - 13 * p["t_ref"] - loop.TAIL) < 1e-15, "end after edge 13")

    synthetic(path, period, -3.0, 7.8, 2)
    p = loop.place(loop.read_wrdata(path), 1.8, 2)
    check(p["offset_span"] > 0 and abs(loop.wrap_lsb(p["offset"] - 7.8)) < 1,
          f"an offset near half a period is read across the wrap: {p['offset']} span {p['offset_span']}")

    synthetic(path, period, 3.0, 0.3, 2, drift=1e-3)
    p = loop.place(loop.read_wrdata(path), 1.8, 2)
    check(p["status"] == "wait", "a drifting period waits for the next pulse")
    synthetic(path, period, 3.0, 0.3, loop.WARM_CHECK_LAST, drift=1e-3)
    fails(lambda: loop.place(loop.read_wrdata(path), 1.8, loop.WARM_CHECK_LAST),
          "a period still drifting at the last pulse fails")
    synthetic(path, 1 / 6e9, 3.0, 0.3, 2)
    fails(lambda: loop.place(loop.read_wrdata(path), 1.8, 2), "a ring off its fundamental fails")

# ---- the deck's placement line
with tempfile.TemporaryDirectory() as d:
    here = os.getcwd()
    os.chdir(d)
    try:
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            loop.place_command("missing.txt", 1.8, 2)
        check(out.getvalue().split()[0] == "0", "a missing warm-up record gives status 0")
        synthetic("warm.txt", 318.2e-12, 3.0, 0.3, 2)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            loop.place_command("warm.txt", 1.8, 2)
        fields = out.getvalue().split()
        check(len(fields) == 7 and fields[0] == "1" and os.path.exists("place.json"),
              f"a flat record gives status 1 and six timings: {fields}")
    finally:
        os.chdir(here)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
