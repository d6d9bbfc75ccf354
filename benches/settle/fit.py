#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py   Fit of the behavioural oscillator and divider
# ----------------------------------------------------------------------------
import json
import math
import os
import sys

import numpy as np

F0 = 3.2e9            # 32 x 100 MHz
TREF = 10e-9          # reference period
TREF_DELAY = 1e-9     # the reference source's first rising edge starts here (settle.sp)
TCEN = 8              # tracking code at which fc is given
START_CODE = 13.25    # the starting phase in LSB, plus the TDC's offset
FIRST_CODE = 12       # the start run moves the phase toward this code when it reads one below
FIRST_LOW = 8         # FIRST_LOW (the code, less START_ERR, is the target)
START_ERR = 5         # the target lies this many codes below the first code
FRAC_BITS = 20        # fraction bits of the logic's tracking word
WIN_HALF = 0.25e-9    # half width of the sampling windows in which the taps run free
RAMP_SHARE = 0.01     # share of the gap over which the parked taps' count ramps up or down
TAPS = 16
SINE_MARGIN = 0.1   # share by which an smp edge may be slower than a sine's
CENTRE = (4, 8)     # coarse and medium codes of the search's first stage

# Coarse and medium codes of the fit's first stage at each corner: the codes this bench's fit
# chose there in a run that searched from the centre code (settle bench, extracted ring with the
# coarse cells: tt 3.2013 GHz, ss 3.2010 GHz, ff 3.1975 GHz at tracking 8). Where a corner is
# missing, or its codes miss 3.2 GHz by over 0.5%, the search runs from the centre code in the
# same run; where they put the preset word outside 1 to 14, fit.sp runs again with the search.
START_CODES = {("tt_27C_1v80", 27.0, 1.80): (3, 0),
               ("ss_125C_1v71", 125.0, 1.71): (1, 11),
               ("ff_n40C_1v89", -40.0, 1.89): (4, 1)}


class FitError(Exception):
    pass


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1], v[1:]
    idx = np.where((a < level) & (b >= level))[0] if rising else \
        np.where((a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def frequency(tr, t0, t1, avoid=()):
    """Frequency from the rising crossings tr inside [t0, t1]: slope of time against count.

    The times in avoid (the CKREF edges) cut the crossings into segments, each with its own
    intercept and all with one slope: the flops' load on an smp node changes between sampling
    and precharge, which moves its edges by about 1 ps, a step in delay, not in frequency.
    Crossings from 50 ps before to 400 ps after such an edge are left out."""
    idx = np.where((tr >= t0) & (tr <= t1))[0]
    avoid = np.sort(np.asarray(avoid, float))
    seg = np.searchsorted(avoid, tr[idx])                # segment number of each crossing
    near = np.array([np.any((tr[i] - avoid >= -50e-12) & (tr[i] - avoid <= 400e-12))
                     for i in idx], bool) if len(avoid) else np.zeros(len(idx), bool)
    num = den = 0.0
    used = 0
    for k in np.unique(seg):
        sel = idx[(seg == k) & ~near]
        if len(sel) < 2:
            continue
        n = sel - sel.mean()
        num += float(np.sum(n * (tr[sel] - tr[sel].mean())))
        den += float(np.sum(n * n))
        used += len(sel)
    if len(idx) < 9 or used < 7 or den <= 0:
        raise FitError("fewer than 9 smp edges between %.3g and %.3g s" % (t0, t1))
    return den / num


def edge_time(t, v, vdd, t0, t1):
    """Mean 20-80% time of the rising and the falling edges of v inside [t0, t1]."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    r_lo, r_hi = crossings(t, v, lo, True), crossings(t, v, hi, True)
    f_hi, f_lo = crossings(t, v, hi, False), crossings(t, v, lo, False)
    times = []
    for a, b in ((r_lo, r_hi), (f_hi, f_lo)):
        for x in a[(a >= t0) & (a <= t1)]:
            later = b[b > x]
            if len(later) and later[0] - x < 150e-12:
                times.append(later[0] - x)
    if len(times) < 4:
        raise FitError("too few smp edges to time between %.3g and %.3g s" % (t0, t1))
    return float(np.mean(times))


def atap_for(edge, f):
    """Sharpness a of vdd/2*(1 + tanh(a sin x)/tanh(a)) whose 20-80% time is edge at f."""
    def t2080(a):
        x = math.asin(min(1.0, math.atanh(0.6 * math.tanh(a)) / a))
        return 2 * x / (2 * math.pi * f)
    lo, hi = 0.05, 200.0
    # An smp edge up to SINE_MARGIN slower than a sine's takes the sine's: the TDC reads the
    # crossings, and the start run sets the target on these taps.
    if t2080(lo) < edge <= t2080(lo) * (1 + SINE_MARGIN):
        return lo
    if not t2080(hi) <= edge <= t2080(lo):
        raise FitError("smp edge time %.3g s is outside what the taps can take" % edge)
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if t2080(mid) > edge:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def last_before(times, t, window):
    """The last of times before t and within window of it, or None."""
    sel = times[(times < t) & (times > t - window)]
    return sel[-1] if len(sel) else None


def div_delay(t, cols, vdd, t0):
    """div32's delay: from the smp0 rising edge that clocks the chain to the rising output edge.

    The output rises when q5 falls; q5 toggles on rising q4, ... q1 on rising smp0. Walking back
    along the chain finds the clocking edge whatever the total delay."""
    half = vdd / 2
    out_r = crossings(t, cols["v(divclk)"], half, True)
    q5_f = crossings(t, cols["v(xdiv.q5)"], half, False)
    qr = [crossings(t, cols["v(xdiv.q%d)" % k], half, True) for k in (4, 3, 2, 1)]
    ck_r = crossings(t, cols["v(smp0)"], half, True)
    delays = []
    for to in out_r[out_r > t0]:
        x = last_before(q5_f, to, 1e-9)
        for q in qr:
            if x is None:
                break
            x = last_before(q, x, 1e-9)
        if x is None:
            continue
        x = last_before(ck_r, x, 1e-9)
        if x is not None:
            delays.append(to - x)
    if not delays:
        raise FitError("no div32 output edge could be traced back to its smp0 edge")
    return float(np.mean(delays)), len(delays)


def decode(bits):
    """Code of a TDC pattern: the k whose ideal pattern (ones on k-7..k) agrees most."""
    best, best_k = -1, 0
    for k in range(TAPS):
        score = sum(1 for j in range(TAPS) if bits[j] == (((k - j) % TAPS) < TAPS // 2))
        if score > best:
            best, best_k = score, k
    return best_k


def tdc_offset(t, cols, vdd, t0):
    """Mean of (decoded code + 1/2 - 16 x phase of smp0 at the CKREF crossing), in LSB."""
    half = vdd / 2
    ck = crossings(t, cols["v(ckref)"], half, True)
    sr = crossings(t, cols["v(smp0)"], half, True)
    offs = []
    for tk in ck[ck > t0]:
        before, after = sr[sr <= tk], sr[sr > tk]
        if not len(before) or not len(after) or tk + 2e-9 > t[-1]:
            continue
        phase = (tk - before[-1]) / (after[0] - before[-1])
        j = np.searchsorted(t, tk + 2e-9)
        bits = [cols["v(q%d)" % k][j] > half for k in range(TAPS)]
        code = decode(bits)
        d = (code + 0.5 - 16 * phase + 8) % 16 - 8
        offs.append(d)
    if not offs:
        raise FitError("no CKREF edge after the ring started")
    return float(np.mean(offs)), len(offs)


def start(corner, temp, vdd, search=False):
    """Running vr, first codes and first stage of fit.sp: (vr or None, coarse, medium, stage);
    with search, the centre code and S0."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    from kusari_top import vr_start
    vr = vr_start(corner, temp, vdd)
    for (name, t, v), codes in START_CODES.items():
        if not search and name == corner and abs(t - temp) < 1e-6 and abs(v - vdd) < 1e-6:
            return vr, codes[0], codes[1], 5
    return vr, CENTRE[0], CENTRE[1], 0


class Stale(Exception):
    """The first codes missed: fit.sp must run again with the search from the centre code."""


class Again(Exception):
    """The start run must run again with the phase moved."""


def target(out, vdd):
    """The logic's target, START_ERR codes below the code the TDC reads at the second CKREF edge
    of the start run. The logic starts its unwrapped phase at that code, and the target must
    lie in the same 0..15 frame, so a code below FIRST_LOW moves the starting phase by whole
    codes toward FIRST_CODE, and the start run runs again (Again)."""
    with open(out + "/start_wave.txt") as fh:
        names = fh.readline().split()
    data = np.loadtxt(out + "/start_wave.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or names[1] != "v(ckref)":
        raise FitError("start_wave.txt is garbled")
    t = data[:, 0]
    cols = {n: data[:, i] for i, n in enumerate(names)}
    ck = crossings(t, cols["v(ckref)"], vdd / 2, True)
    if len(ck) < 2 or ck[1] + 1e-9 > t[-1]:
        raise FitError("the start run has no second CKREF edge")
    j = np.searchsorted(t, ck[1] + 1e-9)
    bits = [cols["v(q%d)" % k][j] > vdd / 2 for k in range(TAPS)]
    code = decode(bits)
    pattern = "".join("1" if b else "0" for b in bits)
    if code < FIRST_LOW:
        lines = open(out + "/settle_params.sp").read().splitlines()
        hits = [i for i, ln in enumerate(lines) if ln.startswith(".param phi0 = ")]
        if len(hits) != 1:
            raise FitError("settle_params.sp has no phi0")
        phi0 = (float(lines[hits[0]].split("=")[1]) + (FIRST_CODE - code) / TAPS) % 1.0
        lines[hits[0]] = ".param phi0 = %.12g" % phi0
        with open(out + "/settle_params.sp", "w") as fh:
            fh.write("\n".join(lines) + "\n")
        print("fit: the TDC reads code %d on the behavioural taps (pattern %s); the starting "
              "phase moves %d codes" % (code, pattern, FIRST_CODE - code))
        raise Again()
    tgt = code - START_ERR
    with open(out + "/fit.json") as fh:
        fit = json.load(fh)
    fit["info"].update({"start_code": code, "target": tgt})
    with open(out + "/fit.json", "w") as fh:
        json.dump(fit, fh, indent=1)
    with open(out + "/cosim_args.txt", "w") as fh:
        fh.write("-GTARGET_CODE=%d -GPRESET_TRACK_FRAC=%d\n" % (tgt, fit["info"]["w_frac"]))
    print("fit: the TDC reads code %d on the behavioural taps (pattern %s); target %d"
          % (code, pattern, tgt))


def main():
    if len(sys.argv) in (5, 6) and sys.argv[1] == "start" and sys.argv[5:] in ([], ["search"]):
        vr, coarse, medium, stage = start(sys.argv[2], float(sys.argv[3]), float(sys.argv[4]),
                                          len(sys.argv) == 6)
        print("%s %d %d %d" % ("%.4f" % vr if vr else "none", coarse, medium, stage))
        return
    if len(sys.argv) == 4 and sys.argv[1] == "target":
        target(sys.argv[2], float(sys.argv[3]))
        return
    if len(sys.argv) != 4:
        raise FitError("usage: fit.py DIR VDD NCYC, fit.py target DIR VDD, or fit.py start "
                       "CORNER TEMP VDD [search]")
    out, vdd, ncyc = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
    stages = []
    done = False
    with open(out + "/fit.log") as fh:
        for line in fh:
            w = line.split()
            if w and w[0] == "FITSTAGE":
                st, c, m, tr = (int(round(float(x))) for x in w[1:5])
                stages.append({"stage": st, "c": c, "m": m, "t": tr,
                               "t0": float(w[5]), "t1": float(w[6])})
            elif w and w[0] == "FITERROR":
                raise FitError(line.strip())
            elif w and w[0] == "FITDONE":
                done = True
    if not done:
        raise FitError("fit.sp did not finish its stages")
    with open(out + "/fit_wave.txt") as fh:
        names = fh.readline().split()
    data = np.loadtxt(out + "/fit_wave.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise FitError("fit_wave.txt is garbled")
    t = data[:, 0]
    cols = {n: data[:, i] for i, n in enumerate(names)}
    rise = crossings(t, cols["v(smp4)"], vdd / 2, True)
    ck_edges = np.concatenate([crossings(t, cols["v(ckref)"], vdd / 2, True),
                               crossings(t, cols["v(ckref)"], vdd / 2, False)])
    for s in stages:
        s["f"] = frequency(rise, s["t0"], s["t1"], ck_edges)

    # forward rotation: tap 4 lags tap 0 by a quarter period (backward: three quarters)
    r0 = crossings(t, cols["v(smp0)"], vdd / 2, True)
    r0 = r0[(r0 > stages[0]["t0"]) & (r0 < stages[0]["t1"])]
    lags = [((rise[rise > x][0] - x) * stages[0]["f"]) for x in r0 if len(rise[rise > x])]
    if not lags or not 0.1 < float(np.median(lags)) < 0.4:
        raise FitError("tap 4 does not lag tap 0 by a quarter period (%s): the ring does not "
                       "turn forward" % ("%.3f" % float(np.median(lags)) if lags else "none"))

    # the tracking points: T0 (stage 6), T15 (stage 7), T8 the last t = 8 stage before them,
    # T8b (stage 8) the same code again, for the ring's drift
    by = {s["stage"]: s for s in stages}
    if 6 not in by or 7 not in by or 8 not in by:
        raise FitError("the tracking stages are missing")
    t8 = [s for s in stages if s["stage"] < 6 and s["t"] == 8][-1]
    pts = [by[6], t8, by[7], by[8]]
    if len({(s["c"], s["m"]) for s in pts}) != 1 or [s["t"] for s in pts] != [0, 8, 15, 8]:
        raise FitError("the tracking stages do not share their codes")
    mid = [(s["t0"] + s["t1"]) / 2 for s in pts]
    drift = (by[8]["f"] - t8["f"]) / (mid[3] - mid[1])        # Hz/s, a straight line in time
    pts = pts[:3]
    code = np.array([s["t"] for s in pts], float)
    freq = np.array([s["f"] - drift * (tm - mid[1]) for s, tm in zip(pts, mid)])
    b, a = np.polyfit(code, freq, 1)
    kdco = -b
    fc = a + b * TCEN
    resid = float(np.max(np.abs(freq - (a + b * code))))
    if kdco <= 0:
        raise FitError("a higher tracking code does not lower f (slope %+.4g Hz a code)" % b)

    # preset tracking word that puts the oscillator on 32 x f_ref
    word = TCEN + (fc - F0) / kdco
    if not 1.0 <= word < 14.0 and t8["stage"] == 5:
        raise Stale("the first codes put the preset tracking word at %.3f (coarse %d medium %d, "
                    "f at code 8: %.6g Hz); the search runs" % (word, t8["c"], t8["m"], fc))
    if not 1.0 <= word < 14.0:
        raise FitError("preset tracking word %.3f lies outside 1..14 at coarse %d medium %d "
                       "(f at code 8: %.6g Hz)" % (word, t8["c"], t8["m"], fc))
    w_int = int(math.floor(word))
    w_frac = int(round((word - w_int) * (1 << FRAC_BITS)))
    if w_frac >= 1 << FRAC_BITS:
        w_int, w_frac = w_int + 1, 0

    tlast = by[8]["t1"]
    edge = edge_time(t, cols["v(smp4)"], vdd, t8["t0"], t8["t1"])
    atap = atap_for(edge, fc)
    tdiv, ndiv = div_delay(t, cols, vdd, stages[0]["t0"])
    ck = crossings(t, cols["v(ckref)"], vdd / 2, True)
    ck = ck[ck > 10e-9]
    if not len(ck):
        raise FitError("no CKREF edge after 10 ns")
    ck_lag = float(np.mean((ck - TREF_DELAY) % TREF))          # CKREF edges: TREF_DELAY + lag
    ref_in = crossings(t, cols["v(refin)"], vdd / 2, True)
    ref_in = ref_in[ref_in > 10e-9]
    rx_delay = float(np.mean([c - ref_in[ref_in < c][-1] for c in ck if len(ref_in[ref_in < c])]))
    off, noff = tdc_offset(t, cols, vdd, stages[0]["t0"])

    # starting phase: a quarter LSB into code START_CODE by the fit's TDC offset at the second
    # CKREF edge, where start.sp reads the code that sets the target. The logic takes its first
    # code from the sample of the fourth edge, and the preset's integer code moves the phase by
    # at most 0.1 LSB a cycle until then, so both read the same code.
    tw0 = TREF_DELAY + ck_lag
    pdrift = (fc - F0 - kdco * (w_int - TCEN)) * (tw0 + TREF)   # cycles, until the 2nd edge
    phase = (START_CODE - off) / TAPS
    phi0 = (phase - F0 * tw0 - pdrift) % 1.0
    gap = TREF - 2 * WIN_HALF
    mg = int(round(F0 * gap * (1 - RAMP_SHARE)))
    adiv = atap_for(50e-12, F0 / 32)                            # 50 ps edges on div (bridge input)
    tstop = TREF_DELAY + ncyc * TREF + 2e-9

    p = {"f0": F0, "fc": fc, "kdco": kdco, "tcen": TCEN, "phi0": phi0, "atap": atap,
         "adiv": adiv, "tdiv": tdiv, "divoff": 0, "park": 1, "tw0": tw0, "tref": TREF,
         "wh": WIN_HALF, "rr": RAMP_SHARE, "mg": mg}
    for i in range(3):
        p["p_c%d" % i] = (t8["c"] >> i) & 1
    for i in range(4):
        p["p_m%d" % i] = (t8["m"] >> i) & 1
        p["p_t%d" % i] = (w_int >> i) & 1
    with open(out + "/settle_params.sp", "w") as fh:
        fh.write("* settle_params: written by fit.py from this corner's fit\n")
        for k, v in p.items():
            fh.write(".param %s = %.12g\n" % (k, v))
    fig = {"fit_kdco_mhz_per_lsb": kdco / 1e6, "fit_f_center_ghz": fc / 1e9,
           "fit_div_delay_ps": tdiv * 1e12}
    info = {"coarse": t8["c"], "medium": t8["m"], "word": word, "w_int": w_int,
            "w_frac": w_frac, "edge_ps": edge * 1e12, "atap": atap, "ndiv": ndiv,
            "rx_delay_ps": rx_delay * 1e12, "tw0": tw0, "tdc_offset_lsb": off,
            "n_offset_edges": noff, "line_resid_hz": resid, "tstop": tstop,
            "stages": stages, "t_ring_end": tlast,
            "drift_hz_per_us": drift * 1e-6}
    with open(out + "/fit.json", "w") as fh:
        json.dump({"figures": fig, "info": info}, fh, indent=1)
    print("fit: coarse %d, medium %d; f at tracking 0/8/15: %s MHz; line residual %.1f kHz; "
          "drift %.1f kHz a ns taken out" % (t8["c"], t8["m"], "/".join("%.3f" % (x / 1e6)
                                                                     for x in freq),
                                             resid / 1e3, drift * 1e-12))
    print("fit: preset tracking word %.4f; smp edge %.1f ps (atap %.3f); div32 delay %.1f ps "
          "(%d edges); ref_rx delay %.1f ps; TDC offset %+.2f LSB (%d edges)"
          % (word, edge * 1e12, atap, tdiv * 1e12, ndiv, rx_delay * 1e12, off, noff))


if __name__ == "__main__":
    try:
        main()
    except Again:
        sys.exit(3)
    except Stale as exc:
        print("fit: %s" % exc)
        sys.exit(4)
    except (FitError, OSError, ValueError, IndexError, KeyError) as exc:
        print("fit: error: %s" % exc, file=sys.stderr)
        sys.exit(1)
