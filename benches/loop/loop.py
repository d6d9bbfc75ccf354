#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Ten transistor reference cycles started in lock
# ----------------------------------------------------------------------------
import argparse
import json
import os
import resource
import subprocess
import sys

# ---- loop and deck
N_DIV = 32
TAPS = 16
CYCLES = 10
FIRST_SAMPLE = 1           # placed edge whose sample the logic first acts on
LATENCY = 1                # a sample at edge n sets the codes just after edge n + 1
# Target code, built into the logic. Every start ends at the lock point, PH0 (15.5 - TARGET + x)
# LSB after CKREF, where x (the TDC's offset less PH0's lead on smp0) has read 0.8 to 6.5 over
# the corners and tap buffers so far, so 9 keeps the lock point 3 LSB or more from the edge.
TARGET = 9
PHASE_ERR_CODES = 5
PRESET_COARSE = 4
PRESET_MEDIUM = 8
PRESET_TRACK = 8
R_SOURCE = 50.0
R_LOGIC = 200.0            # logic's code drivers (estimate)
EDGE = 100e-12
STEPS_PER_DCO_CYCLE = 50
T_DCO_NOMINAL = 1 / 3.2e9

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

# Ring supply vr of the running ring, set as its initial condition at the three corners. From
# the operating point vr falls 150 to 380 mV as the ring starts, which kicks the beta-multiplier
# core through the header's gate capacitance, and the core then drags the DCO period by up to
# 0.08% over 10 ns. A stale value or another corner only makes the warm-up wait longer.
VR_RUNNING = {("tt_27C_1v80", 27.0, 1.80): 1.307,
              ("ss_125C_1v71", 125.0, 1.71): 1.403,
              ("ff_n40C_1v89", -40.0, 1.89): 1.233}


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

def vr_start(corner, temp, vdd):
    for (name, t, v), vr in VR_RUNNING.items():
        if name == corner and abs(t - temp) < 1e-6 and abs(v - vdd) < 1e-6:
            return vr
    return None


def deck_text(root, so_path, vdd, python, me, vr=None):
    ph = " ".join(f"PH{k}" for k in range(TAPS))
    q = " ".join(f"q{k}" for k in range(TAPS))
    codes = "c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3".split()

    def bits(v, n):
        return ["hi" if (v >> i) & 1 else "lo" for i in reversed(range(n))]

    to_logic = (["lo"] + bits(PRESET_MEDIUM, 4) + bits(PRESET_COARSE, 3) + bits(PRESET_TRACK, 4)
                + [f"q{k}" for k in reversed(range(TAPS))] + ["hi", "div_clk", "rst_n", "CKREF"])
    din = [f"i{k}" for k in reversed(range(32))]
    dout = [f"o{k}" for k in reversed(range(32))]
    step = T_DCO_NOMINAL / STEPS_PER_DCO_CYCLE
    t_bound = warm_pulse(WARM_CHECK_LAST) + 2 * E0_LEAD + (CYCLES + 4) * 11e-9
    saved = (["v(PH0)", "v(CKREF)", "v(trk)", "v(xdut.smp0)", "v(xdut.vr)", "i(Vdd)"]
             + [f"v(q{k})" for k in range(TAPS)])
    warm_saved = " ".join(["v(PH0)", "v(CKREF)", "v(xdut.smp0)", "v(xdut.vr)"]
                          + [f"v(q{k})" for k in range(TAPS)])
    wave_saved = " ".join(["v(PH0)", "v(CKREF)", "v(trk)"] + [f"v(q{k})" for k in range(TAPS)])
    lines = [
        "* ----------------------------------------------------------------------------",
        "* loop.sp   Whole transistor top with the logic (written by loop.py)",
        "* ----------------------------------------------------------------------------",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {root}/circuits/ring_active.sp",
        f".include {root}/circuits/ring.sp",
        f".include {root}/circuits/tdc.sp",
        f".include {root}/circuits/kusari_analog.sp",
        "",
        "* ---- options",
        ".options method=trap klu",
        "",
        "* ---- supply, enable, reset",
        "Vdd  VDD    0 {vdd}",
        "Ven  en_src 0 {vdd}",
        "Ren  en_src en 1k",
        "Vrst rst_src 0 pulse(0 0 1 100p 100p 1 2)",
        "Rrst rst_src rst_n 1k",
        "Vhi  hi 0 {vdd}",
        "Vlo  lo 0 0",
        "",
        "* ---- reference through 50 ohm, 100 ps edges: warm-up pulses, then the placed edges",
        f"Vwarm ref_mid 0 pulse(0 {{vdd}} {WARM_FIRST - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
        f"{WARM_PERIOD / 2 - EDGE:.4e} {WARM_PERIOD:.4e})",
        "Vloop ref_src ref_mid pulse(0 0 1 100p 100p 1 2)",
        f"Rref  ref_src REF_IN {R_SOURCE:g}",
        "Cpad  REF_IN 0 0.5p $ estimate: pad and bond",
        "",
        "* ---- device under test",
        f"Xdut REF_IN CKREF {ph} div_clk {q} {' '.join('d' + c for c in codes)} en VDD 0 kusari_analog",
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
    ]
    for c in codes:
        lines.append(f"Rlg_{c:<3} l{c:<3} d{c:<3} {R_LOGIC:g} $ estimate")
        lines.append(f"Cw_{c:<3}  d{c:<3} 0    10f $ estimate")
    lines += [
        "Btrk trk 0 v = (v(lt0) + 2*v(lt1) + 4*v(lt2) + 8*v(lt3)) / {vdd}",
        "",
        "* ---- start",
        "* An initial condition across tap 0 launches both directions alike; the offset gates",
        "* turn the ring forward. A kick at one line node would be shared by every node at DC.",
        f".ic v(xdut.a0)={vdd / 2 - 0.1:.3f} v(xdut.b0)={vdd / 2 + 0.1:.3f}"
        + (f" v(xdut.vr)={vr:.4f}" if vr else ""),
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
        f"tran {step:.4e} {t_bound:.6e} 0 {step:.4e}",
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


def main(root):
    os.chdir(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    so = build_cosim(root, "cosim")
    me = os.path.abspath(__file__)
    vr = vr_start(env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP")), vdd)
    text = run_ngspice(deck_text(root, so, vdd, sys.executable, me, vr), "loop")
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

    w = read_wrdata("loop.txt")
    reached(w, p["t_end"], "the loop run")
    power_mw = -supply_current(text) * vdd * 1e3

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
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: CPU time {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min")

    print(f"bad_cycles = {bad_count + wrong}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"start_err_lsb = {errs[FIRST_SAMPLE]:.1f}")
    print(f"moved_lsb = {moved:.4f}")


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
    try:
        main(a.root)
    except BenchError as exc:
        fail(str(exc))
