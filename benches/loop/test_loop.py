#!/usr/bin/env python3
"""Short tests of the loop bench's own measurement code (loop.py): known answers, a swapped
sign, unequal values in both orders, and garbled or missing input, which must fail.
Ends with 'N passed, N failed' and exits non-zero on a failure."""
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
    except SystemExit as e:
        check(e.code not in (0, None), what)
        return
    check(False, what + " (did not fail)")


def pattern(ones, last):
    """`ones` ones ending at tap `last` (mod 16)."""
    bits = [0] * 16
    for j in range(ones):
        bits[(last - j) % 16] = 1
    return bits


# decode: the last one before the 1-to-0 boundary, whatever the duty cycle
for k in range(16):
    check(loop.decode(pattern(8, k)) == k, f"8 ones ending at {k}")
    check(loop.decode(pattern(12, k)) == k, f"12 ones ending at {k}")
    check(loop.decode(pattern(5, k)) == k, f"5 ones ending at {k}")
bubbled = pattern(8, 7)
bubbled[3] = 0
fails(lambda: loop.decode(bubbled), "a bubbled pattern (two boundaries) fails")
fails(lambda: loop.decode([1] * 16), "all ones fails")
fails(lambda: loop.decode([0] * 16), "all zeros fails")

# error: wrapped code difference plus a half
check(loop.error_lsb(6, 1) == 5.5, "code 6, target 1: +5.5")
check(loop.error_lsb(1, 6) == -4.5, "code 1, target 6: -4.5")
check(loop.error_lsb(0, 15) == 1.5, "code 0, target 15 wraps to +1.5")
check(loop.error_lsb(15, 0) == -0.5, "code 15, target 0 wraps to -0.5")

# the target stays in the logic's 0..15 frame, five codes from the first code
for first in range(16):
    tg = loop.choose_target(first)
    logic_e = first - tg + 0.5                  # the logic does not wrap phase - target
    check(0 <= tg <= 15 and abs(logic_e) == 5.5 - (1 if logic_e < 0 else 0),
          f"first code {first}: target {tg}, logic's error {logic_e}")
    check(loop.error_lsb(first, tg) == logic_e, f"first code {first}: bench and logic agree")

# unwrap across the period (16 LSB)
u = loop.unwrap_lsb([15.5, 0.3, 1.1, 15.9, 15.0])
check(abs(u[1] - 16.3) < 1e-9 and abs(u[3] - 15.9) < 1e-9 and abs(u[4] - 15.0) < 1e-9,
      f"unwrap across 16: {u}")
u = loop.unwrap_lsb([0.5, 15.5])
check(abs(u[1] + 0.5) < 1e-9, f"unwrap backwards across 0: {u}")

# wrong-sign count: a positive error must make the delay grow, one cycle after the sample
errs = [5.5] * 13
grow = [float(i) * 0.25 for i in range(13)]        # delay grows 0.25 LSB a cycle
n, moves = loop.wrong_sign_cycles(grow, errs, 1, 10, 1)
check(n == 0 and len(moves) == 10, f"right sign: {n} wrong")
shrink = [-x for x in grow]                          # the DCO moves away from lock
n, _ = loop.wrong_sign_cycles(shrink, errs, 1, 10, 1)
check(n == 10, f"swapped sign: {n} wrong of 10")
neg = [-5.5] * 13
n, _ = loop.wrong_sign_cycles(shrink, neg, 1, 10, 1)
check(n == 0, f"negative error, delay shrinking: {n} wrong")
flat = [3.0] * 13
n, _ = loop.wrong_sign_cycles(flat, errs, 1, 10, 1)
check(n == 10, f"no correction at all counts as wrong: {n}")
# latency: a correction that arrives one cycle late is seen in the right interval only
late = [0.0, 0.0, 0.0, 0.0] + [0.25 * i for i in range(1, 10)]
n1, _ = loop.wrong_sign_cycles(late, errs, 1, 9, 1)
n2, _ = loop.wrong_sign_cycles(late, errs, 1, 9, 2)
check(n1 == 1 and n2 == 0, f"latency 1 sees {n1} wrong, latency 2 sees {n2}")

# interpolation and the waveform reader
t = [0.0, 1.0, 2.0]
v = [0.0, 1.8, 0.0]
check(abs(loop.value_at(t, v, 0.5) - 0.9) < 1e-12, "interpolation midway up")
check(abs(loop.value_at(t, v, 1.5) - 0.9) < 1e-12, "interpolation midway down")
fails(lambda: loop.value_at(t, v, 3.0), "a time outside the run fails")

with tempfile.TemporaryDirectory() as d:
    good = os.path.join(d, "good.txt")
    with open(good, "w") as f:
        f.write(" time v(a) v(b)\n")
        for i in range(12):
            f.write(f" {i * 1e-12:.6e} {i * 0.1:.6e} {1.8 - i * 0.1:.6e}\n")
    w = loop.read_wrdata(good)
    check(abs(w["v(b)"][3] - 1.5) < 1e-9 and len(w["time"]) == 12, "wrdata read back")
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

# the reference source: warm-up pulses, then rising edges every t_ref from t1
pts = loop.ref_pwl(22e-9, 10.2e-9, 60e-9).split()
times = [float(x) for x in pts[0::2]]
levels = pts[1::2]
check(all(b > a for a, b in zip(times, times[1:])), "reference corners strictly increasing")
rises = [times[i] + loop.EDGE / 2 for i in range(len(times) - 1)
         if levels[i] == "0" and levels[i + 1] == "{vdd}"]
check(len(rises) == 2 + 4 and abs(rises[2] - 22e-9) < 1e-15 and abs(rises[3] - 32.2e-9) < 1e-15,
      f"rising edges: {rises}")
check(abs(rises[1] - rises[0] - 10e-9) < 1e-15, "warm-up pulses a nominal period apart")
# pass 1 and pass 2 share every corner up to the edge at t1
p1 = loop.ref_pwl(22e-9, 1.0, 27.2e-9).split()
p2 = loop.ref_pwl(22e-9, 10.2e-9, 150e-9).split()
n1 = 2 * (4 * len(loop.EARLY_PULSES) + 1 + 2)   # origin, warm-up corners, t1's rise
check(p1[:n1] == p2[:n1], "both passes drive the same reference up to t1")
t1s = [float(x) for x in p1[0::2]]
check(all(b > a for a, b in zip(t1s, t1s[1:])) and t1s[-1] < 27.2e-9,
      "pass 1's corners strictly increasing, none after its stop time")

# a run that ended before its stop time fails
check_w = {"time": [0.0, 1e-9, 2e-9]}
loop.reached(check_w, 2e-9, "a full run")
check(True, "a run that reached its stop time passes")
fails(lambda: loop.reached(check_w, 3e-9, "a short run"), "a run that ended early fails")

# a flop left between the rails fails
w = {"time": [0.0, 1e-9], **{f"v(q{k})": [1.8, 1.8] for k in range(16)}}
w["v(q3)"] = [0.9, 0.9]
fails(lambda: loop.tdc_bits(w, 0.5e-9, 1.8), "an unresolved flop fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
