#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_dco_track.py   Known-answer tests of the tracking-step reading
# ------------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
import dco_track  # noqa: E402

STEP_S = 5e-12
F0_HZ = 3.2e9
TRACK_HZ = 0.64e6
SLOPE_HZ_PER_V = -0.2e9
VR_V = 1.33

passed = failed = 0


def check(ok, what):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL: {what}")


# ---- synthetic sweep ---------------------------------------------------------
def sweep(wide_step=None, early_share=1.0, frequency_scale=1.0):
    """Codes 0 to 15 as the deck labels them, with vr wandering and the ring following it."""
    spans, labels = [], []
    time = 2e-9
    for code in range(16):
        length = 11e-9 if code == 8 else 5e-9
        spans.append((code, time, time + length))
        if code == 8:
            labels += [(17, time + 1e-9, time + 4e-9), (9, time + 8e-9, time + 11e-9)]
        else:
            labels.append((code + 1, time + 2e-9, time + 5e-9))
        time += length
    t = np.arange(0.0, time + 1e-9, STEP_S)
    steps = np.full(15, TRACK_HZ)
    if wide_step is not None:
        steps[wide_step] *= 1.2
    levels = F0_HZ - np.concatenate(([0.0], np.cumsum(steps)))
    bank = np.full_like(t, levels[0])
    for code, begin, end in spans:
        bank[(t >= begin) & (t < end)] = levels[code]
        if code == 8:
            held = (t >= begin) & (t < begin + 5e-9)
            bank[held] = levels[7] - early_share * (levels[7] - levels[8])
    vr = VR_V + 0.6e-3 * np.sin(2 * np.pi * t / 7.3e-9) + 0.3e-3 * np.sin(2 * np.pi * t / 2.9e-9)
    f = (bank + SLOPE_HZ_PER_V * (vr - VR_V)) * frequency_scale
    phase = np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    cols = {f"d{k}": 0.5 * np.sin(2 * np.pi * (phase - k / 16)) for k in range(8)}
    cols["ring_supply"] = vr
    label = np.zeros_like(t)
    for number, begin, end in labels:
        label[(t >= begin) & (t <= end)] = number
    cols["track_window"] = label
    return t, cols


def write(folder, t, cols, header=None):
    table = np.column_stack([t] + [cols[c] for c in dco_track.COLUMNS])
    header = header or " ".join(["time"] + dco_track.COLUMNS)
    np.savetxt(os.path.join(folder, dco_track.TABLE), table, header=header, comments="", fmt="%.12e")


def run(folder):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = dco_track.main(["dco_track.py", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# ---- known answers -----------------------------------------------------------
with tempfile.TemporaryDirectory() as folder:
    write(folder, *sweep())
    code, figures = run(folder)
    check(code == 0, f"equal steps: exit {code}")
    check(figures.get("track_dnl_pct", 99) < 0.5, f"equal steps read {figures.get('track_dnl_pct')}% DNL")
    check(figures.get("track_bit0_spread_pct", 99) < 0.5, f"bit-0 spread {figures.get('track_bit0_spread_pct')}%")
    check(abs(figures.get("track_vr_mhz_per_mv", 0) + 0.2) < 0.01,
          f"df/dvr {figures.get('track_vr_mhz_per_mv')} MHz/mV, not -0.2")
    check(figures.get("track_vr_misfit_khz", 99) < 1, f"slices off the vr line by {figures.get('track_vr_misfit_khz')} kHz")
    check(figures.get("track_dnl_read_pct", 0) > 5, f"vr's wander not seen as read: {figures.get('track_dnl_read_pct')}%")
    check(abs(figures.get("track_settle_share", 0) - 1) < 0.01, f"settled share {figures.get('track_settle_share')}")

with tempfile.TemporaryDirectory() as folder:
    write(folder, *sweep(wide_step=5, early_share=0.5))
    code, figures = run(folder)
    mean = (14 + 1.2) / 15
    expected = (1.2 / mean - 1) * 100
    check(code == 0, f"one wide step: exit {code}")
    check(abs(figures.get("track_dnl_pct", 0) - expected) < 0.5,
          f"one step 20% wide read {figures.get('track_dnl_pct')}%, not {expected:.2f}%")
    check(abs(figures.get("track_bit0_spread_pct", 0)) < 0.5, f"step 5 is not a bit-0 step: {figures.get('track_bit0_spread_pct')}%")
    check(abs(figures.get("track_settle_share", 0) - 0.5) < 0.02, f"half-settled share {figures.get('track_settle_share')}")

with tempfile.TemporaryDirectory() as folder:
    write(folder, *sweep(wide_step=4))
    code, figures = run(folder)
    check(abs(figures.get("track_bit0_spread_pct", 0) - 0.2 / ((14 + 1.2) / 15) * 100) < 0.5,
          f"bit-0 step 4 wide: spread {figures.get('track_bit0_spread_pct')}%")

# ---- inputs that must fail ---------------------------------------------------
with tempfile.TemporaryDirectory() as folder:
    check(run(folder)[0] != 0, "a missing table passed")

    t, cols = sweep()
    write(folder, t, cols, header="time d0 d1 d2 d3 d4 d5 d6 d7 vr track_window")
    check(run(folder)[0] != 0, "a wrong header passed")

    write(folder, t, cols)
    path = os.path.join(folder, dco_track.TABLE)
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    check(run(folder)[0] != 0, "a short last row passed")

    lines[5] = lines[5].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    check(run(folder)[0] != 0, "a garbled number passed")

    cols["track_window"] = np.where(cols["track_window"] == 17, 0, cols["track_window"])
    write(folder, t, cols)
    check(run(folder)[0] != 0, "a missing early window passed")

    write(folder, *sweep(frequency_scale=0.5))
    check(run(folder)[0] != 0, "a ring at 1.6 GHz passed")

    t, cols = sweep()
    cols["ring_supply"] = np.full_like(t, VR_V)
    write(folder, t, cols)
    check(run(folder)[0] != 0, "a constant vr passed")

print(f"test_dco_track: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
