#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py   Figures of the settling run
# ----------------------------------------------------------------------------
import json
import sys

import numpy as np

LAST = 50          # cycles judged at the end of the run
READ_AFTER = 2e-9  # e is read this long after its edge
SETTLED_LSB = 1.0


class FigureError(Exception):
    pass


def crossings(t, v, level):
    a, b = v[:-1], v[1:]
    idx = np.where((a < level) & (b >= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def settle_figures(e_lsb, phase_lsb, last=LAST, settled=SETTLED_LSB):
    """final error, phase peak-to-peak and settling cycle from per-cycle e and phase.

    e_lsb holds NaN for cycles before e is valid. Returns (final, pp, settle_cycle or None)."""
    e_lsb = np.asarray(e_lsb, float)
    phase_lsb = np.asarray(phase_lsb, float)
    valid = ~np.isnan(e_lsb)
    if not valid.any():
        raise FigureError("the logic never gave a valid error")
    first = int(np.argmax(valid))
    if np.isnan(e_lsb[first:]).any():
        raise FigureError("the error went invalid after cycle %d" % first)
    if len(e_lsb) - first < last + 1:
        raise FigureError("only %d valid cycles, %d needed" % (len(e_lsb) - first, last + 1))
    tail = slice(len(e_lsb) - last, len(e_lsb))
    final = float(np.max(np.abs(e_lsb[tail])))
    pp = float(np.max(phase_lsb[tail]) - np.min(phase_lsb[tail]))
    bad = np.where(np.abs(e_lsb[first:]) > settled)[0]
    if not len(bad):
        cycle = first
    elif bad[-1] + first == len(e_lsb) - 1:
        cycle = None
    else:
        cycle = int(bad[-1] + first + 1)
    return final, pp, cycle


def main():
    if len(sys.argv) != 3:
        raise FigureError("usage: figures.py DIR VDD")
    out, vdd = sys.argv[1], float(sys.argv[2])
    with open(out + "/fit.json") as fh:
        fit = json.load(fh)
    with open(out + "/settle_wave.txt") as fh:
        names = fh.readline().split()
    want = ["v(ckref)", "v(pdev)", "v(eh)", "v(code)", "v(trk)", "v(cm)", "v(oslip)"]
    if names[1:] != want:
        raise FigureError("settle_wave.txt has columns %s" % names)
    d = np.loadtxt(out + "/settle_wave.txt", skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(names):
        raise FigureError("settle_wave.txt is garbled")
    t = d[:, 0]
    col = {n: d[:, i] for i, n in enumerate(names)}
    info = fit["info"]
    if t[-1] < info["tstop"] * 0.999:
        raise FigureError("the run stopped at %.4g s of %.4g s" % (t[-1], info["tstop"]))

    edges = crossings(t, col["v(ckref)"], vdd / 2)
    edges = edges[edges + READ_AFTER <= t[-1]]
    if len(edges) < LAST + 2:
        raise FigureError("only %d CKREF edges" % len(edges))
    # every CKREF edge should sit inside its sampling window (the taps run free there)
    lag = (edges - info["tw0"] + 5e-9) % 10e-9 - 5e-9
    if np.max(np.abs(lag)) > 0.15e-9:
        raise FigureError("a CKREF edge lies %.0f ps from its sampling window's centre"
                          % (np.max(np.abs(lag)) * 1e12))
    e_half = np.interp(edges + READ_AFTER, t, col["v(eh)"])
    e_half = np.round(e_half)
    moved = np.where(e_half != 1)[0]
    if not len(moved):
        raise FigureError("e never left its reset value")
    e_lsb = np.where(np.arange(len(e_half)) < moved[0], np.nan, e_half / 2.0)
    phase_lsb = 16 * np.interp(edges, t, col["v(pdev)"])
    final, pp, cycle = settle_figures(e_lsb, phase_lsb)

    cm = np.round(col["v(cm)"][t > 20e-9])
    cm_preset = info["coarse"] + 8 * info["medium"]
    if np.any(cm != cm_preset):
        raise FigureError("the logic moved coarse/medium from %d/%d; the behavioural "
                          "oscillator models the tracking code alone"
                          % (info["coarse"], info["medium"]))
    slips = int(np.sum(np.round(np.interp(edges + READ_AFTER, t, col["v(oslip)"])) > 0))
    first = int(np.argmax(~np.isnan(e_lsb)))
    trk = np.interp(edges + READ_AFTER, t, col["v(trk)"])
    print("settle: %d cycles; first valid e %+.1f LSB at cycle %d; tracking code in the last "
          "%d cycles %.0f..%.0f; cycles with slip set: %d"
          % (len(edges), e_lsb[first], first, LAST, trk[-LAST:].min(), trk[-LAST:].max(), slips))
    print("settle: e by cycle (LSB): " + " ".join("%g" % x for x in e_lsb[first:]))

    print("final_err_lsb = %.2f" % final)
    print("phase_pp_lsb = %.3f" % pp)
    for k, v in fit["figures"].items():
        print("%s = %.6g" % (k, v))
    if cycle is None:
        raise FigureError("|e| was above 1 LSB in the last cycle: no settling cycle")
    print("settle_cycles = %d" % cycle)


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, ValueError, KeyError, IndexError) as exc:
        print("settle: error: %s" % exc, file=sys.stderr)
        sys.exit(1)
