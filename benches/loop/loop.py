#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Ten transistor reference cycles started in lock
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import signal
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.realpath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import fit as block_fit  # noqa: E402
import kusari_top as top  # noqa: E402
from kusari_top import VR_RUNNING, vr_start  # noqa: E402,F401

# ---- loop and deck
N_DIV = 32
TAPS = top.TAPS
CYCLES = 10
FIRST_SAMPLE = 0           # placed edge whose sample the logic first acts on
LATENCY = 3                # a sample at edge n sets the codes just after edge n + 3
# Target code, built into the logic. Every start ends at the lock point, PH0 (15.5 - TARGET + x)
# LSB after CKREF, where x (the TDC's offset less PH0's lead on smp0) has read 0.8 to 6.5 over
# the corners and tap buffers so far, so 9 keeps the lock point 3 LSB or more from the edge.
TARGET = 9
PHASE_ERR_CODES = 5
PRESET_MEDIUM = 8
PRESET_TRACK = 8
EDGE = top.EDGE

# ---- warm-up and placement
# Warm-up pulses run every WARM_PERIOD from WARM_FIRST (the first applies the logic's reset).
# After each pulse from WARM_CHECK_FIRST on, the run pauses, and place() either waits for the
# next pulse or places the loop: rst_n rises, one more pulse E0 clocks the reset synchroniser,
# and the placed edges follow from t1 at 32 DCO periods.
WARM_FIRST = 2e-9
WARM_PERIOD = 10e-9
WARM_CHECK_FIRST = 2
WARM_CHECK_LAST = 5
PAUSE_AFTER_PULSE = 5.2e-9  # after the pulse's falling edge, so no source is altered mid-edge
E0_LEAD = 5e-9
RESET_DELAY = 0.1e-9
READ_AFTER = 4.5e-9         # flops resolved (4 ns at ss)
LOCAL_FROM = 0.5e-9         # local period inside the sampling half of a warm-up cycle
LOCAL_TO = 4.5e-9
WINDOW_AFTER = 1e-9         # mean period from one warm-up cycle to the next, same state
FLAT_TOLERANCE = 1e-4       # period change over one warm-up cycle: 0.05 LSB a reference cycle
MIN_CLEAR_LSB = 1.5         # PH0 kept this far from the CKREF edge
TAIL = 1e-9                 # after the last CKREF edge: the next PH0 edge and the codes

F_FUNDAMENTAL = (2.2e9, 4.5e9)

class BenchError(Exception):
    pass


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run through signoff)")
    return value


# ============================================================================
# Waveform measurements
# ============================================================================

def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then rows."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: no such waveform file")
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(names):
                raise BenchError(f"{path}:{n}: {len(parts)} columns, expected {len(names)}")
            for c, p in zip(cols, parts):
                try:
                    c.append(float(p))
                except ValueError:
                    raise BenchError(f"{path}:{n}: '{p}' is not a number") from None
    if not cols or len(cols[0]) < 10:
        raise BenchError(f"{path}: too few rows")
    return {name.lower(): col for name, col in zip(names, cols)}


def reached(w, t_stop, name):
    if w["time"][-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{name} ended at {w['time'][-1]:.4e} s, before {t_stop:.4e} s")


def value_at(t, v, at):
    lo, hi = 0, len(t) - 1
    if not (t[0] <= at <= t[-1]):
        raise BenchError(f"time {at:.4e} outside the run")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def rising(t, v, level):
    out = []
    for i in range(len(t) - 1):
        if v[i] < level <= v[i + 1]:
            out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def first_after(times, at):
    for x in times:
        if x > at:
            return x
    raise BenchError(f"no edge after {at:.4e} s")


def mean_period(edges, start, end):
    """Mean period from the first edge after start to the first edge after end."""
    a, b = first_after(edges, start), first_after(edges, end)
    count = sum(1 for x in edges if a < x <= b)
    if count < 2:
        raise BenchError(f"fewer than two periods between {start:.4e} and {end:.4e} s")
    return (b - a) / count


def local_period(edges, start, end):
    """Least-squares period of the edges inside [start, end]."""
    sel = [x for x in edges if start <= x <= end]
    if len(sel) < 4:
        raise BenchError(f"fewer than four edges between {start:.4e} and {end:.4e} s")
    n = len(sel)
    mean_k, mean_t = (n - 1) / 2, sum(sel) / n
    num = sum((k - mean_k) * (x - mean_t) for k, x in enumerate(sel))
    den = sum((k - mean_k) ** 2 for k in range(n))
    return num / den


def decode(bits):
    """TDC code: the last one before the 1-to-0 boundary; only clean patterns are read."""
    ones = [k for k in range(TAPS) if bits[k] and not bits[(k + 1) % TAPS]]
    zeros = [k for k in range(TAPS) if not bits[k] and bits[(k + 1) % TAPS]]
    if len(ones) != 1 or len(zeros) != 1:
        raise BenchError(f"TDC pattern {''.join(str(b) for b in bits)} has no single boundary")
    return ones[0]


def tdc_bits(w, at, vdd):
    out = []
    for k in range(TAPS):
        v = value_at(w["time"], w[f"v(q{k})"], at)
        if 0.2 * vdd < v < 0.8 * vdd:
            raise BenchError(f"TDC flop {k} unresolved at {at:.4e} s ({v:.3f} V)")
        out.append(1 if v > vdd / 2 else 0)
    return out


def wrap_lsb(x):
    return (x + TAPS / 2) % TAPS - TAPS / 2


def unwrap_lsb(delays):
    out = [delays[0]]
    for d in delays[1:]:
        out.append(out[-1] + wrap_lsb(d - out[-1]))
    return out


def error_lsb(code, target):
    return wrap_lsb(code - target) + 0.5


def wrong_sign_cycles(unwrapped, errs, first, cycles, latency):
    """The sample at edge n moves the DCO after edge n + latency; a positive error (DCO ahead)
    must make the delay from CKREF to PH0 grow. Returns the count and (n, move) a cycle."""
    wrong, moves = 0, []
    for n in range(first, first + cycles):
        move = unwrapped[n + latency + 1] - unwrapped[n + latency]
        if move * errs[n] <= 0:
            wrong += 1
        moves.append((n, move))
    return wrong, moves


def relative_phase_transistors(unwrapped):
    """DCO phase against the reference, in LSB from edge 0, from the unwrapped delays from
    CKREF to PH0: a growing delay is a DCO falling behind."""
    return [-(u - unwrapped[0]) for u in unwrapped]


def relative_phase_model(phases):
    """The same from the model's unwrapped DCO phase (periods) at each reference edge."""
    return [TAPS * (p - phases[0] - N_DIV * n) for n, p in enumerate(phases)]


def drift_per_cycle(psi, upto):
    """Free-running drift: the phase's slope from edge 0 to the edge the correction reaches."""
    if upto < 1 or upto >= len(psi):
        raise BenchError(f"no free-running cycles before edge {upto}")
    return (psi[upto] - psi[0]) / upto


def model_error_pct(psi_model, psi_tr, first, cycles, step_lsb):
    """Largest |model - transistors| over the judged edges, each with its own free-running
    drift removed, as a share of the phase step."""
    if len(psi_model) <= first + cycles or len(psi_tr) <= first + cycles:
        raise BenchError(f"fewer than {first + cycles + 1} edges to compare")
    dm, dt = drift_per_cycle(psi_model, first), drift_per_cycle(psi_tr, first)
    worst = max(abs((psi_model[n] - dm * n) - (psi_tr[n] - dt * n))
                for n in range(first, first + cycles + 1))
    return worst / step_lsb * 100


def moved_share_pct(psi_model, psi_tr, first, cycles):
    """Difference of the phase moved over the judged cycles, free-running drift removed from
    both, as a share of the transistors' move."""
    if len(psi_model) <= first + cycles or len(psi_tr) <= first + cycles:
        raise BenchError(f"fewer than {first + cycles + 1} edges to compare")
    moved = []
    for psi in (psi_model, psi_tr):
        d = drift_per_cycle(psi, first)
        moved.append(psi[first + cycles] - psi[first] - d * cycles)
    if abs(moved[1]) < 0.1:
        raise BenchError(f"the transistors moved only {moved[1]:+.3f} LSB")
    return abs(moved[0] - moved[1]) / abs(moved[1]) * 100, moved


def first_correction(tracks, preset):
    """The first edge after which the tracking code leaves the dither's reach of its preset."""
    for n, track in enumerate(tracks):
        if abs(track - preset) > 1:
            return n
    raise BenchError("the tracking code never left its preset")


def parse_model_steps(text, count):
    """Lines 'edge n time phase code track' of the model's step run, n = 0 .. count - 1."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "edge":
            continue
        if len(parts) != 6:
            raise BenchError(f"model line '{line}' has {len(parts)} fields, not 6")
        try:
            n, t, phase, code, track = (int(parts[1]), float(parts[2]), float(parts[3]),
                                        int(parts[4]), int(parts[5]))
        except ValueError:
            raise BenchError(f"model line '{line}' is garbled") from None
        if n != len(rows) or not math.isfinite(t) or not math.isfinite(phase):
            raise BenchError(f"model line '{line}' is out of order or not finite")
        rows.append((n, t, phase, code, track))
    if len(rows) != count:
        raise BenchError(f"the model printed {len(rows)} edges, not {count}")
    return rows


# ============================================================================
# Placement of the first loop edge
# ============================================================================

def offset_bounds(code, phase_lsb):
    """The TDC reads floor(phase + offset): the offsets that one sample allows, near zero."""
    low = wrap_lsb(code - phase_lsb)
    return low, low + 1


def choose_start(offset, branch, target=TARGET):
    """The first code, PHASE_ERR_CODES above or below the target, whose PH0 delay after CKREF
    stays clear of the period's ends from the start to the lock point. Returns (code, smp0
    phase, start delay, clearance), in LSB."""
    best = None
    for code in (target + PHASE_ERR_CODES, target - PHASE_ERR_CODES):
        if not 0 <= code < TAPS:
            continue
        phase = code + 0.5 - offset
        delay = (TAPS - phase + branch) % TAPS
        clear = min(min(x, TAPS - x) for x in (delay, delay + error_lsb(code, target)))
        if best is None or clear > best[3]:
            best = (code, phase, delay, clear)
    if best is None or best[3] < MIN_CLEAR_LSB:
        raise BenchError(f"no first code keeps PH0 {MIN_CLEAR_LSB} LSB clear of CKREF "
                         f"(offset {offset:+.2f}, PH0 after smp0 {branch:+.2f} LSB)")
    return best


def warm_pulse(j):
    return WARM_FIRST + j * WARM_PERIOD


def place(w, vdd, k):
    """After warm-up pulse k: ('wait',) while the period still moves, else the placement."""
    t = w["time"]
    stop = t[-1]
    ck = rising(t, w["v(ckref)"], vdd / 2)
    ph0 = rising(t, w["v(ph0)"], vdd / 2)
    smp0 = rising(t, w["v(xdut.smp0)"], vdd / 2)
    ck_warm = [first_after(ck, warm_pulse(j)) for j in range(k + 1)]
    for j, c in enumerate(ck_warm):
        if c - warm_pulse(j) > 2e-9:
            raise BenchError(f"warm-up pulse {j} gave no CKREF edge")
    receiver = ck_warm[k] - warm_pulse(k)
    vr = value_at(t, w["v(xdut.vr)"], stop) if "v(xdut.vr)" in w else None

    period = mean_period(ph0, ck_warm[k - 1] + WINDOW_AFTER, ck_warm[k] + WINDOW_AFTER)
    if not F_FUNDAMENTAL[0] < 1 / period < F_FUNDAMENTAL[1]:
        raise BenchError(f"the ring runs at {1e-9 / period:.3f} GHz, not its fundamental")
    before = local_period(ph0, ck_warm[k - 1] + LOCAL_FROM, ck_warm[k - 1] + LOCAL_TO)
    after = local_period(ph0, ck_warm[k] + LOCAL_FROM, ck_warm[k] + LOCAL_TO)
    drift = after / before - 1
    if abs(drift) > FLAT_TOLERANCE:
        if k < WARM_CHECK_LAST:
            return {"status": "wait", "drift": drift}
        raise BenchError(f"the DCO period still moves {drift * 100:+.4f}% a warm-up cycle "
                         f"after pulse {k}")

    bounds, branches = [], []
    for j in range(max(1, k - 2), k + 1):
        phase = TAPS - TAPS * (first_after(smp0, ck_warm[j]) - ck_warm[j]) / period
        code = decode(tdc_bits(w, ck_warm[j] + READ_AFTER, vdd))
        a, _ = offset_bounds(code, phase)
        if bounds:
            a = bounds[0] + wrap_lsb(a - bounds[0])
        bounds.append(a)
        branches.append(wrap_lsb(TAPS * (first_after(ph0, ck_warm[j])
                                         - first_after(smp0, ck_warm[j])) / period))
    low, high = max(bounds), min(bounds) + 1
    offset = (low + high) / 2
    branch = sum(branches) / len(branches)
    code, phase, delay, clear = choose_start(offset, branch)

    last_rise = max(x for x in smp0 if x < stop)
    lead = (TAPS - phase) % TAPS * period / TAPS + receiver
    earliest = stop + RESET_DELAY + EDGE + E0_LEAD
    n = 1
    while last_rise + n * period - lead < earliest:
        n += 1
    t1 = last_rise + n * period - lead
    t_ref = N_DIV * period
    return {"status": "placed", "t_rst": stop + RESET_DELAY, "t0": t1 - E0_LEAD, "t1": t1,
            "t_ref": t_ref, "t_end": t1 + (FIRST_SAMPLE + CYCLES + LATENCY) * t_ref + TAIL,
            "period": period, "drift": drift, "code": code, "offset": offset,
            "offset_span": high - low, "branch": branch, "delay": delay, "clear": clear,
            "receiver": receiver, "pulse": k, "vr": vr}


def place_command(path, vdd, k):
    """The placement as one line for the deck: status, then the source timings."""
    try:
        p = place(read_wrdata(path), vdd, k)
    except (BenchError, ArithmeticError, KeyError, ValueError, OSError) as exc:
        print(f"loop: placement after warm-up pulse {k}: {exc}", file=sys.stderr)
        print("0 0 0 0 0 0 0")
        return
    if p["status"] == "wait":
        print(f"loop: warm-up pulse {k}: period moved {p['drift'] * 100:+.4f}%, waiting",
              file=sys.stderr)
        print("2 0 0 0 0 0 0")
        return
    with open("place.json", "w") as f:
        json.dump(p, f, indent=1)
    print(f"1 {p['t_rst']:.6e} {p['t0'] - EDGE / 2:.6e} {p['t1'] - EDGE / 2:.6e} "
          f"{p['t_ref'] / 2 - EDGE:.6e} {p['t_ref']:.6e} {p['t_end']:.6e}")


# ============================================================================
# Deck
# ============================================================================

def deck_text(root, so_path, vdd, python, me, vr, preset):
    codes = top.CODE_PINS

    def bits(v, n):
        return ["hi" if (v >> i) & 1 else "lo" for i in reversed(range(n))]

    coarse, medium, track = preset
    to_logic = (["lo"] + bits(medium, 4) + bits(coarse, 3) + bits(track, 4)
                + [f"q{k}" for k in reversed(range(TAPS))] + ["lo", "div_clk", "rst_n", "CKREF"])
    din = [f"i{k}" for k in reversed(range(32))]
    dout = [f"o{k}" for k in reversed(range(32))]
    t_bound = (warm_pulse(WARM_CHECK_LAST) + PAUSE_AFTER_PULSE + 2 * E0_LEAD
               + (FIRST_SAMPLE + LATENCY + CYCLES + 2) * 11e-9)
    saved = (["v(PH0)", "v(CKREF)", "v(trk)", "v(xdut.smp0)", "v(xdut.vr)", "i(Vdd)"]
             + [f"v(q{k})" for k in range(TAPS)])
    warm_saved = " ".join(["v(PH0)", "v(CKREF)", "v(xdut.smp0)", "v(xdut.vr)"]
                          + [f"v(q{k})" for k in range(TAPS)])
    wave_saved = " ".join(["v(PH0)", "v(CKREF)", "v(trk)"] + [f"v(q{k})" for k in range(TAPS)])
    lines = [
        "* ----------------------------------------------------------------------------",
        "* loop.sp   Whole transistor top with the logic (written by loop.py)",
        "* ----------------------------------------------------------------------------",
        *top.includes(root),
        "",
        "* ---- options",
        ".options method=trap klu",
        "",
        "* ---- supply, enable, reset",
        *top.supply(),
        "Vrst rst_src 0 pulse(0 0 1 100p 100p 1 2)",
        "Rrst rst_src rst_n 1k",
        "Vhi  hi 0 {vdd}",
        "Vlo  lo 0 0",
        "",
        "* ---- reference through 50 ohm, 100 ps edges: warm-up pulses, then the placed edges",
        f"Vwarm ref_mid 0 pulse(0 {{vdd}} {WARM_FIRST - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
        f"{WARM_PERIOD / 2 - EDGE:.4e} {WARM_PERIOD:.4e})",
        "Vloop ref_src ref_mid pulse(0 0 1 100p 100p 1 2)",
        *top.reference_pad("ref_src"),
        "",
        "* ---- device under test",
        *top.dut(),
        "",
        "* ---- logic, bridge delays set",
        f"aadc [{' '.join(to_logic)}] [{' '.join(din)}] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"alogic [{' '.join(din)}] [{' '.join(dout)}] kusari",
        f'.model kusari d_cosim simulation="{so_path}"',
        f"adac [{' '.join(f'o{k}' for k in range(11))}] [{' '.join('l' + c for c in codes)}] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        "",
        "* ---- code drivers and wires",
        *top.code_drivers("l"),
        "Btrk trk 0 v = (v(lt0) + 2*v(lt1) + 4*v(lt2) + 8*v(lt3)) / {vdd}",
        "",
        "* ---- start",
        *top.start(vdd, vr),
        "",
        "* ---- control",
        ".control",
        "set num_threads=1",
        "* XSPICE devices cut the step-error tolerance to 1; 7 is the tolerance of the dco deck.",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"let k = {WARM_CHECK_FIRST}",
        "let placed = 0",
        f"stop when time > {warm_pulse(WARM_CHECK_FIRST) + PAUSE_AFTER_PULSE:.6e}",
        f"tran {top.STEP:.4e} {t_bound:.6e} 0 {top.STEP:.4e}",
        f"while k <= {WARM_CHECK_LAST}",
        f"  wrdata warm.txt {warm_saved}",
        f"  set place = ( `{python} {me} --place warm.txt --vdd {vdd} --pulse $&k` )",
        "  let status = $place[1]",
        "  if status = 0",
        "    echo LOOPERROR no placement",
        "    quit",
        "  end",
        "  if status = 1",
        "    let placed = 1",
        "    break",
        "  end",
        "  let k = k + 1",
        f"  let tnext = {WARM_FIRST + PAUSE_AFTER_PULSE:.6e} + k * {WARM_PERIOD:.6e}",
        "  delete all",
        "  stop when time > $&tnext",
        "  resume",
        "end",
        "if placed = 0",
        "  echo LOOPERROR no placement",
        "  quit",
        "end",
        "delete all",
        "stop when time > $place[7]",
        f"alter @vrst[pulse] = [ 0 {vdd} $place[2] {EDGE:.1e} {EDGE:.1e} 1 2 ]",
        f"alter @vwarm[pulse] = [ 0 {vdd} $place[3] {EDGE:.1e} {EDGE:.1e} {E0_LEAD / 2 - EDGE:.4e} 1 ]",
        f"alter @vloop[pulse] = [ 0 {vdd} $place[4] {EDGE:.1e} {EDGE:.1e} $place[5] $place[6] ]",
        "resume",
        "let tfrom = $place[4]",
        "let tto = $place[7]",
        "meas tran ivdd avg i(Vdd) from=$&tfrom to=$&tto",
        "print ivdd",
        f"wrdata loop.txt {wave_saved}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Run
# ============================================================================

def run_ngspice(deck, name):
    path = os.path.join(os.getcwd(), name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = name + ".log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], stdout=f, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0:
        raise BenchError(f"ngspice failed on {name} (exit {rc}); see {os.path.abspath(log)}")
    for bad in ("LOOPERROR", "Timestep too small", "fatal", "could not find a valid modelname",
                "Error on line", "Error: "):
        if bad in text:
            raise BenchError(f"ngspice reported '{bad}' in {name}; see {os.path.abspath(log)}")
    return text


def tool(root, name, args):
    exe = os.path.join(root, "tools", "build", name)
    if not os.access(exe, os.X_OK):
        raise BenchError(f"{exe} is missing: run make build")
    r = subprocess.run([exe] + args, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"{name} failed: {r.stderr.strip()}")
    return r.stdout


def figures(text):
    out = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                out[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return out


def build_cosim(root, outdir):
    r = subprocess.run(["bash", os.path.join(root, "scripts", "build_cosim.sh"), outdir,
                        f"-GTARGET_CODE={TARGET}"], capture_output=True, text=True)
    so = os.path.join(os.path.abspath(outdir), "kusari_cosim.so")
    if r.returncode != 0 or not os.path.exists(so):
        raise BenchError(f"building the logic for d_cosim failed: {r.stderr.strip()[-500:]}")
    return so


def supply_current(text):
    for line in text.splitlines():
        if line.strip().startswith("ivdd") and "=" in line:
            try:
                return float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                pass
    raise BenchError("no supply current measured")


def start_fit(root):
    """The block fit as a parallel process in fit/. Its run pauses after the coarse sweep and
    writes the coarse code nearest 3.2 GHz to fit/chosen.txt, and the loop deck can start from
    there while the fit goes on. The model here runs ten cycles at the corner's temperature
    from medium 8, so the fit's loop scope leaves out the second temperature and the medium
    windows after the tracking sweep."""
    os.makedirs("fit", exist_ok=True)
    for stale in ("chosen.txt", "model.fit"):
        if os.path.exists(os.path.join("fit", stale)):
            os.remove(os.path.join("fit", stale))
    env_fit = dict(os.environ, SIGNOFF_DIR=os.path.abspath("fit"))
    log = open(os.path.join("fit", "fit.out"), "w")
    return subprocess.Popen([sys.executable, block_fit.__file__, "--root", root, "--out",
                             "model.fit", "--scope", block_fit.LOOP], env=env_fit, stdout=log,
                            stderr=subprocess.STDOUT, start_new_session=True)


def stop_fit(proc):
    if proc.poll() is None:
        os.killpg(proc.pid, signal.SIGTERM)
        proc.wait()


def fit_output():
    with open(os.path.join("fit", "fit.out")) as f:
        return f.read().strip()


def fit_coarse(proc):
    """Waits for the fit's coarse choice; the fit ending without one is an error."""
    path = os.path.join("fit", "chosen.txt")
    while not os.path.exists(path):
        if proc.poll() is not None:
            raise BenchError(f"the fit ended with no coarse code: {fit_output()[-500:]}")
        time.sleep(2)
    time.sleep(0.5)
    try:
        return int(open(path).read())
    except ValueError:
        raise BenchError("the fit's coarse choice is garbled") from None


def fit_table(proc):
    if proc.wait() != 0:
        raise BenchError(f"the fit failed: {fit_output()[-500:]}")
    try:
        with open(os.path.join("fit", "model.fit")) as f:
            return block_fit.read_fit(f.read(), temperatures=1)
    except (block_fit.FitError, OSError) as exc:
        raise BenchError(f"fit file: {exc}") from None


def refit_sample_delay(w, vdd, table, t_from):
    """The fit's sampling delay again, from this run's CKREF edges after t_from and the fit's
    thresholds: the fit's own run has seven edges, this one about twenty."""
    t = w["time"]
    arrays = {name: np.asarray(w[name]) for name in w}
    ph0 = block_fit.crossings(arrays["time"], arrays["v(ph0)"], vdd / 2, True)
    edges = [x for x in rising(t, w["v(ckref)"], vdd / 2) if x > t_from]
    try:
        samples = block_fit.flop_samples(arrays, vdd, np.asarray(edges))
        thresholds = [tuple(table["tap"][k]) for k in range(TAPS)]
        return block_fit.fit_sample_delay(samples, thresholds, ph0, True), len(samples)
    except block_fit.FitError as exc:
        raise BenchError(f"sampling delay from the loop run: {exc}") from None


def loop_fit_file(delay, count):
    """The fit file with the sampling delay of this run, for the model's start in lock."""
    with open(os.path.join("fit", "model.fit")) as f:
        lines = f.read().splitlines()
    out = []
    for line in lines:
        if line.split() and line.split()[0] == "sample_delay_s":
            out.append(f"# sample_delay_s from the loop bench's {count} CKREF edges; the fit "
                       f"read {line.split()[1]} s")
            out.append(f"sample_delay_s {delay:.4e}")
        else:
            out.append(line)
    if len(out) != len(lines) + 1:
        raise BenchError("the fit file has no sampling delay")
    path = os.path.join("fit", "model_loop.fit")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    try:
        with open(path) as f:
            block_fit.read_fit(f.read(), temperatures=1)
    except block_fit.FitError as exc:
        raise BenchError(f"{path}: {exc}") from None
    return path


def model_steps(model, fit_path, code, phase0, t_ref, e0_lead, count):
    if not os.access(model, os.X_OK):
        raise BenchError(f"{model} is missing (make -C model)")
    args = [model, "--fit", fit_path, "step", "--coarse", str(code[0]), "--medium",
            str(code[1]), "--track", str(code[2]), "--target", str(TARGET), "--tref-s",
            f"{t_ref:.9e}", "--phase0", f"{phase0:.6f}", "--edges", str(count),
            "--e0-lead-s", f"{e0_lead:.4e}"]
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"the model failed: {r.stderr.strip()[-500:]}")
    return parse_model_steps(r.stdout, count)


def model_program(root):
    """The project's build of the model, or one built in the run's folder: a planted fault runs
    in a copy of the project that may hold no build."""
    program = os.path.join(root, "build", "model", "kr_model")
    if os.access(program, os.X_OK):
        return program
    build = os.path.join(env("SIGNOFF_DIR"), "model")
    program = os.path.join(build, "kr_model")
    with open(os.path.join(env("SIGNOFF_DIR"), "model_build.log"), "w") as log:
        if subprocess.run(["make", "-C", os.path.join(root, "model"), f"BUILD={build}", program],
                          stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError("model build failed (model_build.log)")
    return program


def main(root, model):
    os.chdir(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    # A time-out's SIGTERM must still stop the fit beside the deck.
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    fit_proc = start_fit(root)
    try:
        run(root, model, vdd, fit_proc)
    finally:
        stop_fit(fit_proc)


def run(root, model, vdd, fit_proc):
    so = build_cosim(root, "cosim")
    code = (fit_coarse(fit_proc), PRESET_MEDIUM, PRESET_TRACK)
    print(f"start: codes {code[0]}, {code[1]}, {code[2]}, the coarse code nearest 3.2 GHz at "
          f"the centre medium and tracking codes")

    me = os.path.abspath(__file__)
    vr = vr_start(env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP")), vdd)
    python, me = top.deck_command(sys.executable, me)
    text = run_ngspice(deck_text(root, so, vdd, python, me, vr, code), "loop")
    with open("place.json") as f:
        p = json.load(f)
    t_ref = p["t_ref"]
    print(f"warm-up: DCO period {p['period'] * 1e12:.4f} ps after pulse {p['pulse']} "
          f"(moved {p['drift'] * 100:+.4f}% over the last warm-up cycle); TDC offset "
          f"{p['offset']:+.2f} LSB (span {p['offset_span']:.2f}); PH0 after smp0 "
          f"{p['branch']:+.2f} LSB; vr {p['vr']:.4f} V, started at "
          + (f"{vr:.4f} V" if vr else "the operating point"))
    print(f"placed: first code {p['code']} (target {TARGET}), PH0 {p['delay']:.2f} LSB after "
          f"CKREF, {p['clear']:.2f} LSB clear; t1 {p['t1'] * 1e9:.4f} ns, reference period "
          f"{t_ref * 1e9:.6f} ns")

    table = fit_table(fit_proc)
    print(fit_output())
    analyse(root, model, vdd, code, table, p, text)


def analyse(root, model, vdd, code, table, p, text):
    t_ref = p["t_ref"]
    f_start = block_fit.model_frequency(table, *code)
    w = read_wrdata("loop.txt")
    reached(w, p["t_end"], "the loop run")
    power_mw = -supply_current(text) * vdd * 1e3

    # ---- whole cycles and the correction's sign
    t_from = f"{p['t1'] - 1e-9:.6e}"
    cf = figures(tool(root, "kr_period", ["loop.txt", "--sig", "v(ph0)", "--ref", "v(ckref)",
                                          "--th", f"{vdd / 2}", "--expect", str(N_DIV),
                                          "--from", t_from]))
    if "bad_intervals" not in cf or "intervals" not in cf:
        raise BenchError("kr_period gave no interval count")
    last_edge = FIRST_SAMPLE + CYCLES + LATENCY
    if int(cf["intervals"]) < last_edge:
        raise BenchError(f"only {int(cf['intervals'])} reference intervals")
    bad_count = int(cf["bad_intervals"])

    ph = tool(root, "kr_period", ["loop.txt", "--sig", "v(ph0)", "--ref", "v(ckref)",
                                  "--th", f"{vdd / 2}", "--phase", "--period-ps",
                                  f"{p['period'] * 1e12:.6f}", "--from", t_from])
    edges, delays = [], []
    for line in ph.splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[0] == "phase":
            edges.append(float(parts[2]))
            delays.append(float(parts[4]))
    if len(edges) < last_edge + 1:
        raise BenchError(f"only {len(edges)} CKREF edges with a phase")
    unwrapped = unwrap_lsb(delays)
    codes = [decode(tdc_bits(w, t + t_ref / 2, vdd)) for t in edges[:FIRST_SAMPLE + CYCLES]]
    errs = [error_lsb(c, TARGET) for c in codes]
    wrong, moves = wrong_sign_cycles(unwrapped, errs, FIRST_SAMPLE, CYCLES, LATENCY)
    print(f"edge 0: code {codes[0]}, the logic's frame")
    for n, move in moves:
        trk = value_at(w["time"], w["v(trk)"], edges[n + LATENCY] + t_ref / 2)
        print(f"edge {n}: e {errs[n]:+.1f} LSB, tracking code {trk:.2f} after edge "
              f"{n + LATENCY}, delay moved {move:+.4f} LSB")
    moved = (unwrapped[last_edge] - unwrapped[FIRST_SAMPLE]) * (1 if errs[FIRST_SAMPLE] > 0 else -1)

    # ---- the model from the same start
    # The model's reference is 32 periods of its own DCO at the start codes, as the deck's is of
    # the transistors' DCO, so both start in lock. A comparison that cannot be made prints its
    # reason and leaves its figures out, so their rows fail and the transistors' rows stand.
    figures_out = {"bad_cycles": f"{bad_count + wrong}", "power_mw": f"{power_mw:.3f}",
                   "start_err_lsb": f"{errs[FIRST_SAMPLE]:.1f}", "moved_lsb": f"{moved:.4f}"}
    try:
        figures_out.update(compare(w, vdd, table, model, code, f_start, p, delays, unwrapped,
                                   codes))
    except BenchError as exc:
        print(f"loop: no comparison with the model: {exc}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: CPU time {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min, fit included")
    for name, value in figures_out.items():
        print(f"{name} = {value}")


def compare(w, vdd, table, model, code, f_start, p, delays, unwrapped, codes):
    last_edge = FIRST_SAMPLE + CYCLES + LATENCY
    (delay, wrong_bits, span), count = refit_sample_delay(w, vdd, table, WARM_FIRST + WARM_PERIOD)
    print(f"sampling delay from this run: {delay * 1e12:.2f} ps over {count} CKREF edges "
          f"({wrong_bits} wrong bits, span {span * 1e12:.2f} ps); the fit read "
          f"{table['sample_delay_s'] * 1e12:.2f} ps")
    fit_path = loop_fit_file(delay, count)
    phase0 = (1 - delays[0] / TAPS) % 1.0
    steps = model_steps(model, fit_path, code, phase0, N_DIV / f_start, p["t1"] - p["t0"],
                        last_edge + 1)
    psi_model = relative_phase_model([row[2] for row in steps])
    psi_tr = relative_phase_transistors(unwrapped[:last_edge + 1])
    for n in range(last_edge + 1):
        print(f"edge {n}: phase {psi_tr[n]:+.3f} LSB transistors, {psi_model[n]:+.3f} LSB model; "
              f"code {codes[n] if n < len(codes) else '-'} and {steps[n][3]}, model tracking "
              f"code {steps[n][4]} after the edge")
    first = FIRST_SAMPLE + LATENCY
    try:
        landed = first_correction([row[4] for row in steps], PRESET_TRACK)
        if landed != first:
            print(f"loop: the model's first correction follows edge {landed}, not edge {first} "
                  f"as the logic's pipeline intends; the judged cycles still start at edge {first}")
    except BenchError as exc:
        print(f"loop: the model made no correction: {exc}")
    out = {"model_err_pct": f"{model_error_pct(psi_model, psi_tr, first, CYCLES, PHASE_ERR_CODES):.2f}"}
    share, (moved_model, moved_tr) = moved_share_pct(psi_model, psi_tr, first, CYCLES)
    print(f"moved over the judged cycles, drift removed: {moved_tr:+.3f} LSB transistors, "
          f"{moved_model:+.3f} LSB model")
    out["moved_share_pct"] = f"{share:.2f}"
    return out


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--root")
    ap.add_argument("--place")
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--pulse", type=int)
    a = ap.parse_args()
    if a.place:
        place_command(a.place, a.vdd, a.pulse)
        sys.exit(0)
    # KR_MODEL may name another build of the model program.
    try:
        main(a.root, os.environ.get("KR_MODEL") or model_program(a.root))
    except BenchError as exc:
        fail(str(exc))
