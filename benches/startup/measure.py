#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py   Start-up time of the ring after a supply ramp
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

RAMP_FILES = ("ramp_20ns.txt", "ramp_500ns.txt")
COLUMNS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "cm0", "vr", "ib"]

FINAL_PERIODS = 10
FREQUENCY_TOLERANCE = 0.01
AMPLITUDE_FRACTION = 0.9
AMPLITUDE_MIN_V = 1.0
BIAS_MIN_MA = 2.5
BIAS_MAX_MA = 8.0
STEPS_PER_PERIOD = 50


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or names[0] != "time" or names[1:] != COLUMNS:
        raise ValueError(f"{path}: header {names[:3]}... is not time {' '.join(COLUMNS)}")
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged or empty table")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite value or time not increasing")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(COLUMNS)}


def ramp_seconds(path):
    match = re.search(r"ramp_(\d+)ns\.txt$", path)
    if not match:
        raise ValueError(f"{path}: no ramp time in the file name")
    return int(match.group(1)) * 1e-9


def crossings(t, v, rising):
    before, after = v[:-1], v[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    i = np.nonzero(hit)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def forward(starts, periods, tap_crossings):
    """Each tap's crossing must lie within half a tap spacing of its forward place."""
    ok = np.ones(len(starts), dtype=bool)
    for place, times in tap_crossings:
        index = np.searchsorted(times, starts, side="right")
        valid = index < len(times)
        phase = np.full(len(starts), -1.0)
        phase[valid] = (times[index[valid]] - starts[valid]) / periods[valid]
        ok &= np.abs(phase - place / 16) < 0.5 / 16
    return ok


def analyse(t, cols, tramp):
    result = {"start_ns": None}
    edges = crossings(t, cols["d0"], True)
    if len(edges) < FINAL_PERIODS + 2:
        result["reason"] = "too few periods of tap 0"
        return result
    starts, ends = edges[:-1], edges[1:]
    periods = ends - starts

    tap_crossings = []
    for k in range(8):
        if k > 0:
            tap_crossings.append((k, crossings(t, cols[f"d{k}"], True)))
        tap_crossings.append((k + 8, crossings(t, cols[f"d{k}"], False)))
    is_forward = forward(starts, periods, tap_crossings)

    amplitude = np.array([np.ptp(cols["d0"][(t >= s) & (t <= e)]) for s, e in zip(starts, ends)])
    final = slice(len(periods) - FINAL_PERIODS, len(periods))
    window = (t >= starts[final][0]) & (t <= ends[-1])
    final_frequency = FINAL_PERIODS / (ends[-1] - starts[final][0])
    final_amplitude = float(np.mean(amplitude[final]))
    result["f_ghz"] = final_frequency / 1e9
    result["amplitude_v"] = final_amplitude
    result["forward"] = int(bool(np.all(is_forward[final])))
    result["bias_ma"] = float(np.mean(cols["ib"][window])) * 1e3
    result["vr_v"] = float(np.mean(cols["vr"][window]))
    result["tap_mid_v"] = float(np.mean(cols["cm0"][window])) / 2

    good = (is_forward
            & (np.abs(1 / (periods * final_frequency) - 1) <= FREQUENCY_TOLERANCE)
            & (amplitude >= AMPLITUDE_FRACTION * final_amplitude))
    bad = np.nonzero(~good)[0]
    settled_from = ends[bad[-1]] if len(bad) else starts[0]

    counted = ends > min(max(settled_from, tramp), starts[final][0])
    steps = np.searchsorted(t, ends[counted]) - np.searchsorted(t, starts[counted])
    result["steps_per_period"] = int(np.min(steps))

    checks = [
        (result["forward"] == 1, "taps not in forward order at the end"),
        (final_amplitude >= AMPLITUDE_MIN_V, "amplitude below full"),
        (BIAS_MIN_MA <= result["bias_ma"] <= BIAS_MAX_MA, "bias current out of range"),
        (result["steps_per_period"] >= STEPS_PER_PERIOD, "too few steps in a measured period"),
        (bool(np.all(good[final])), "not settled in the last periods"),
    ]
    for passed, reason in checks:
        if not passed:
            result["reason"] = reason
            return result

    result["start_ns"] = max(0.0, settled_from - tramp) * 1e9
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: no run folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    worst = None
    for name in RAMP_FILES:
        path = os.path.join(folder, name)
        label = re.sub(r"\D", "", name)
        try:
            t, cols = read(path)
            result = analyse(t, cols, ramp_seconds(path))
        except (OSError, ValueError) as error:
            print(f"startup: {error}", file=sys.stderr)
            return 1
        for key in ("f_ghz", "amplitude_v", "tap_mid_v", "forward", "bias_ma", "vr_v",
                    "steps_per_period"):
            if key in result:
                print(f"{key}_ramp{label} = {result[key]:.6g}")
        if result["start_ns"] is None:
            print(f"startup: ramp {label}: {result['reason']}, no start time")
            worst = np.inf
            continue
        print(f"start_ramp{label}_ns = {result['start_ns']:.4g}")
        worst = result["start_ns"] if worst is None else max(worst, result["start_ns"])
    if worst is not None and np.isfinite(worst):
        print(f"start_ns = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
