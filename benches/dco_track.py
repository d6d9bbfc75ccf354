#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_track.py   Tracking steps of the dco bench at a common vr
# ------------------------------------------------------------------------------
"""Read the dco bench's tracking windows from dco_track.txt in the run folder.

Usage: dco_track.py [FOLDER]   (default $SIGNOFF_DIR)
"""
import os
import sys

import numpy as np

TABLE = "dco_track.txt"
COLUMNS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ring_supply", "track_window"]
CODES = 16
CHANGED = 8
EARLY = CODES + 1
SLICE_S = 1.0e-9
SLICES_MIN = 2
SLICE_SLACK = 0.05
CROSSINGS_MIN = 2
F_MIN_HZ, F_MAX_HZ = 2.2e9, 4.5e9
VR_MOVE_MIN_V = 1e-6
NEWTON_STEPS = 4


class BenchError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing (the deck writes it only when every window passed)")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if names != ["time"] + COLUMNS:
        raise BenchError(f"{path}: header {' '.join(names[:4])}... is not time {' '.join(COLUMNS)}")
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: ragged or empty table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite value or time not increasing")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(COLUMNS)}


# ---- crossings ---------------------------------------------------------------
def crossings(t, v, rising):
    """Zero crossings of v, each the root of the cubic through the two samples either side.

    Read by straight lines between the 6 ps samples, twelve equal tracking steps at a common vr
    depart from their mean by up to 4.2%, and by the cubic by 2.0%, against 1.0% from 3 ps samples
    (scratch runs at tt, extracted ring, each code held 8 ns). The line is the first guess.
    """
    before, after = v[:-1], v[1:]
    hit = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    i = np.nonzero(hit)[0]
    i = i[(i >= 1) & (i <= len(t) - 3)]
    linear = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    knots = np.stack([t[i - 1], t[i], t[i + 1], t[i + 2]], axis=1)
    values = np.stack([v[i - 1], v[i], v[i + 1], v[i + 2]], axis=1)
    x = linear.copy()
    for _ in range(NEWTON_STEPS):
        p, slope = np.zeros_like(x), np.zeros_like(x)
        for j in range(4):
            basis, derivative = np.ones_like(x), np.zeros_like(x)
            for m in range(4):
                if m != j:
                    span = knots[:, j] - knots[:, m]
                    derivative = derivative * (x - knots[:, m]) / span + basis / span
                    basis = basis * (x - knots[:, m]) / span
            p += values[:, j] * basis
            slope += values[:, j] * derivative
        with np.errstate(divide="ignore", invalid="ignore"):
            x = x - p / slope
    good = np.isfinite(x) & (x >= t[i]) & (x <= t[i + 1])
    return np.where(good, x, linear)


def edge_sets(t, cols):
    """Zero crossings of the eight line pairs, rising and falling: sixteen edge sets."""
    return [crossings(t, cols[f"d{pair}"], rising) for pair in range(8) for rising in (True, False)]


def slice_reading(t, vr, sets, begin, end):
    """Frequency and vr of one slice, each edge set read from its first to its last crossing.

    Between those crossings the phase moves by a whole number of cycles, so the frequency read is
    exactly the mean frequency over that span, and vr is averaged over the same span.
    """
    frequencies, levels = [], []
    for times in sets:
        inside = times[(times > begin) & (times < end)]
        if len(inside) < CROSSINGS_MIN:
            raise BenchError(f"{len(inside)} crossings of an edge set in {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
        levels.append(mean_over(t, vr, inside[0], inside[-1]))
    f = np.mean(frequencies)
    if not F_MIN_HZ < f < F_MAX_HZ:
        raise BenchError(f"{f / 1e9:.4f} GHz in {begin * 1e9:.3f} to {end * 1e9:.3f} ns, outside 2.2 to 4.5 GHz")
    return f, np.mean(levels)


def mean_over(t, v, begin, end):
    """Time mean of v from begin to end, with the ends interpolated."""
    inside = (t > begin) & (t < end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"under two samples of vr in {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    ti = np.concatenate(([begin], t[inside], [end]))
    vi = np.interp(ti, t, v)
    return np.sum((vi[1:] + vi[:-1]) / 2 * np.diff(ti)) / (end - begin)


# ---- windows -----------------------------------------------------------------
def windows(t, cols):
    """Frequency and vr in 1-ns slices of every labelled window, keyed by its label."""
    label = np.rint(cols["track_window"]).astype(int)
    if np.any(np.abs(cols["track_window"] - label) > 1e-6) or np.any((label < 0) | (label > EARLY)):
        raise BenchError("track_window holds a value other than 0 to 17")
    sets = edge_sets(t, cols)
    result = {}
    for number in range(1, EARLY + 1):
        inside = np.nonzero(label == number)[0]
        if len(inside) == 0:
            raise BenchError(f"window {number} is not in the table")
        if np.any(np.diff(inside) != 1):
            raise BenchError(f"window {number} is not one span of time")
        begin, end = t[inside[0]], t[inside[-1]]
        slices = int(np.floor((end - begin) / SLICE_S + SLICE_SLACK))
        if slices < SLICES_MIN:
            raise BenchError(f"window {number} is {(end - begin) * 1e9:.3f} ns, under {SLICES_MIN} slices")
        edges = np.linspace(begin, end, slices + 1)
        result[number] = np.array([slice_reading(t, cols["ring_supply"], sets, a, b)
                                   for a, b in zip(edges[:-1], edges[1:])])
    return result


def vr_slope(slices):
    """df/dvr from how frequency and vr move together inside the windows, and the misfit left."""
    f = np.concatenate([s[:, 0] - s[:, 0].mean() for s in slices.values()])
    v = np.concatenate([s[:, 1] - s[:, 1].mean() for s in slices.values()])
    if np.sqrt(np.mean(v * v)) < VR_MOVE_MIN_V:
        raise BenchError("vr does not move inside any window, so df/dvr is not defined")
    slope = np.sum(f * v) / np.sum(v * v)
    return slope, np.sqrt(np.mean((f - slope * v) ** 2))


# ---- figures -----------------------------------------------------------------
# Every tracking change moves vr for longer than its window, and the ring follows vr, so each
# window is referred to the windows' mean vr with df/dvr fitted inside the windows. The step
# errors and the settle share as read are printed beside.
def figures(t, cols):
    slices = windows(t, cols)
    slope, misfit = vr_slope(slices)
    vr_common = np.mean([s[:, 1].mean() for s in slices.values()])
    raw = {n: s[:, 0].mean() for n, s in slices.items()}
    common = {n: s[:, 0].mean() - slope * (s[:, 1].mean() - vr_common) for n, s in slices.items()}

    def of(f):
        by_code = np.array([f[code + 1] for code in range(CODES)])
        steps = by_code[:-1] - by_code[1:]
        mean = (by_code[0] - by_code[-1]) / (CODES - 1)
        if mean <= 0:
            raise BenchError(f"tracking codes 0 to 15 raise the frequency by {-mean * 15 / 1e3:.1f} kHz")
        before, early, settled = f[CHANGED], f[EARLY], f[CHANGED + 1]
        return {"dnl_pct": np.max(np.abs(steps / mean - 1)) * 100,
                "bit0_spread_pct": (np.max(steps[0::2]) - np.min(steps[0::2])) / mean * 100,
                "settle_share": (before - early) / (before - settled)}

    at_common, as_read = of(common), of(raw)
    return {"track_dnl_pct": at_common["dnl_pct"],
            "track_bit0_spread_pct": at_common["bit0_spread_pct"],
            "track_settle_share": at_common["settle_share"],
            "track_dnl_read_pct": as_read["dnl_pct"],
            "track_settle_share_read": as_read["settle_share"],
            "track_vr_mhz_per_mv": slope / 1e9,
            "track_vr_misfit_khz": misfit / 1e3,
            "track_vr_span_mv": (max(s[:, 1].max() for s in slices.values())
                                 - min(s[:, 1].min() for s in slices.values())) * 1e3}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dco_track: no run folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    try:
        result = figures(*read(os.path.join(folder, TABLE)))
    except BenchError as error:
        print(f"dco_track: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
