#!/usr/bin/env python3
"""loop bench: Kusari-Ring's whole transistor deck, ten reference cycles started in lock.

The deck is kusari_analog (ref_rx, bias_beta, the ring with its banks, sixteen tap buffers with
their lane loads, the TDC, div32 and its dummies, bank_drv) with the logic (rtl/, Verilated) in
ngspice's d_cosim. REF_IN is driven through 50 ohm with 100 ps edges; the logic is clocked by
CKREF, the receiver's output.

Two runs of the same deck, identical up to the first reference edge, so the ring's phase at that
edge is known before the loop run starts:
  pass 1  the ring starts and runs at the preset codes; two warm-up reference pulses at the
          nominal period (the first applies the logic's reset), then one reference edge at t1.
          It measures the DCO period over the last whole reference period before t1 (the TDC
          clocked, as in lock) and reads the TDC code of the edge at t1.
  pass 2  the same deck with the reference period set to 32 DCO periods (within 0.01%, so the
          ring starts in lock), the loop enabled, and the target code 5 codes below the first
          code, or 5 above it when the first code is below 5, so the target stays in the
          0..15 frame of the logic's unwrapped phase (an error of +5.5 or -4.5 LSB); ten
          reference cycles.
Figures (pass 2):
  bad_cycles     reference cycles with other than 32 rising edges of PH0 between CKREF edges
                 (kr_period), plus cycles whose correction has the wrong sign: once the logic
                 has acted (one cycle of latency), the delay from each CKREF edge to the next
                 PH0 edge must move the way the error asks (a positive error, DCO ahead, makes
                 the delay grow).
  power_mw       mean supply power from the first reference edge to the end.
  start_err_lsb  the error e at the first edge, from the TDC's flops.
  moved_lsb      the DCO phase moved towards lock over the ten cycles, in LSB (T0/16).
"""
import argparse
import os
import subprocess
import sys

N_DIV = 32                 # divide ratio
TAPS = 16                  # TDC taps and lane phases
CYCLES = 10                # reference cycles on transistors in which the loop acts
FIRST_SAMPLE = 2           # first CKREF edge whose sample the logic uses: its reset is released
                           # through a two-flop synchroniser clocked by CKREF (edges 0 and 1),
                           # so the first edge out of reset is edge 2 (the runs at tt and ss show
                           # the preset tracking code until just after edge 3)
LATENCY = 1                # a sample at edge n sets the codes just after edge n + 1
T_REF_NOM = 10e-9          # nominal reference period, s
WARMUP = 22e-9             # ring start-up and bias settling before the first reference edge, s
PERIOD_WINDOW = 10e-9      # window before t1 in which pass 1 measures the DCO period: one
                           # whole reference period of the warm-up pulses, s
PHASE_ERR_CODES = 5        # start this many codes from the target
PRESET_COARSE = 4          # centre codes of the band plan
PRESET_MEDIUM = 8
PRESET_TRACK = 8
EDGE = 100e-12             # reference source edge, s
EARLY_PULSES = ((2e-9, 7e-9), (12e-9, 17e-9))
                           # reference pulses in the warm-up, at the nominal period and duty:
                           # the first CKREF edge applies the logic's reset (a Verilated
                           # asynchronous reset acts on the clock edge when rst_n never falls
                           # after time zero), loading the presets; and the flops switch as they
                           # will in lock, so the DCO period measured over the last whole
                           # reference period before t1 carries their load
R_SOURCE = 50.0            # reference source impedance, ohm
R_LOGIC = 200.0            # output impedance of the logic's code drivers, ohm (estimate)
STEPS_PER_DCO_CYCLE = 50   # trap, 50 steps a cycle for frequency
START_CHECK = 15e-9        # by then the ring runs at its fundamental (it starts within 10 ns)
F_FUNDAMENTAL = (2.2e9, 4.5e9)  # the band in which the ring's fundamental lies at any code


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"{name} is not set (run through signoff)")
    return v


def ref_pwl(t1, t_ref, t_stop):
    """The reference source's corners: the warm-up pulses EARLY_PULSES (rise, fall), then rising
    edges at t1 + k*t_ref (high for half a period) up to t_stop. The level is written as
    {vdd}."""
    pts = [(0.0, 0)]
    def pulse(t_rise, t_fall):
        pts.extend([(t_rise - EDGE / 2, 0), (t_rise + EDGE / 2, 1)])
        if t_fall < t_stop:       # a fall after the run's end is left out (the level holds)
            pts.extend([(t_fall - EDGE / 2, 1), (t_fall + EDGE / 2, 0)])
    for rise, fall in EARLY_PULSES:
        pulse(rise, fall)
    k = 0
    while t1 + k * t_ref < t_stop:
        pulse(t1 + k * t_ref, t1 + k * t_ref + t_ref / 2)
        k += 1
    return " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in pts)


def deck_text(root, so_path, vdd, t1, t_ref, t_stop, loop_enable, wr_file):
    """The loop deck: kusari_analog, its sources and loads, the logic in d_cosim."""
    ph = " ".join(f"PH{k}" for k in range(TAPS))
    q = " ".join(f"q{k}" for k in range(TAPS))
    codes = "c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3"
    # cosim_in, bit 31 first: reserved, preset_medium[3:0], preset_coarse[2:0],
    # preset track integer[3:0], tdc_q[15:0], loop_enable, div_clk, rst_n, clk
    def bits(v, n):
        return ["hi" if (v >> i) & 1 else "lo" for i in reversed(range(n))]
    cin = (["lo"] + bits(PRESET_MEDIUM, 4) + bits(PRESET_COARSE, 3) + bits(PRESET_TRACK, 4)
           + [f"q{k}" for k in reversed(range(TAPS))]
           + ["hi" if loop_enable else "lo", "div_clk", "rst_n", "CKREF"])
    din = [f"i{k}" for k in reversed(range(32))]
    dout = [f"o{k}" for k in reversed(range(32))]
    # cosim_out [2:0] coarse, [6:3] medium, [10:7] track
    code_bits = ["o0", "o1", "o2", "o3", "o4", "o5", "o6", "o7", "o8", "o9", "o10"]
    lines = [
        "* Kusari-Ring loop deck: whole transistor top with the logic in d_cosim (written by loop.py)",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {root}/circuits/ring_active.sp",
        f".include {root}/circuits/ring.sp",
        f".include {root}/circuits/tdc.sp",
        f".include {root}/circuits/kusari_analog.sp",
        "* ---- options",
        ".options method=trap",
        "* ---- supply, enable, reset",
        "Vdd VDD 0 {vdd}",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k $ enable driven through 1 kohm, on from the operating point",
        "* rst_n low from the start (the early reference pulse applies it), high 2 ns before t1",
        f"Vrst rst_src 0 pwl(0 0 {t1 - 2e-9:.6e} 0 {t1 - 2e-9 + 100e-12:.6e} {{vdd}})",
        "Rrst rst_src rst_n 1k",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "* ---- reference through 50 ohm with 100 ps edges: two warm-up pulses (the first clocks",
        "* the logic's reset, loading the preset codes), then rising edges from t1 on",
        f"Vref ref_src 0 pwl({ref_pwl(t1, t_ref, t_stop)})",
        f"Rref ref_src REF_IN {R_SOURCE}",
        "Cref_pad REF_IN 0 0.5p $ estimate: input pad and bond",
        "* ---- the IP's analog top",
        f"Xdut REF_IN CKREF {ph} div_clk {q} {' '.join('d' + c for c in codes.split())} en VDD 0 kusari_analog",
        "* ---- the logic: adc_bridge in, d_cosim, dac_bridge out (delays set explicitly)",
        f"aadc [{' '.join(cin)}] [{' '.join(din)}] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"alogic [{' '.join(din)}] [{' '.join(dout)}] kusari",
        f'.model kusari d_cosim simulation="{so_path}"',
        f"adac [{' '.join(code_bits)}] [{' '.join('l' + c for c in codes.split())}] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]
    for c in codes.split():
        lines.append(f"Rlg_{c} l{c} d{c} {R_LOGIC} $ logic output driver (estimate)")
        lines.append(f"Cw_{c} d{c} 0 10f $ estimate: code wire from the logic to bank_drv")
    lines.append("Btrk trk 0 v = (v(lt0) + 2*v(lt1) + 4*v(lt2) + 8*v(lt3)) / {vdd} $ tracking code as a number, for the log")
    # ngspice cannot connect a bench element to a node inside a subcircuit, so the start is an
    # initial condition across tap 0 (a0 and b0 held 0.2 V apart in the operating point, then
    # released): the line carries a current at t = 0 that launches both directions alike, and
    # the offset gates make the ring turn forward.
    lines += [
        f".ic v(xdut.a0)={vdd / 2 - 0.1:.3f} v(xdut.b0)={vdd / 2 + 0.1:.3f}",
        "* ---- control",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* the ring must run at its fundamental before the run goes on: a ring caught in a",
        "* high-frequency mode of the lumped line fails here instead of crawling to the end",
        f"stop when time > {START_CHECK:.4e}",
        f"tran {1 / 3.2e9 / STEPS_PER_DCO_CYCLE:.4e} {t_stop:.6e} 0 {1 / 3.2e9 / STEPS_PER_DCO_CYCLE:.4e}",
        "let tr1 = 0",
        "let tr9 = 0",
        f"meas tran tr1 when v(xdut.a0)={vdd / 2:.3f} rise=1 td={START_CHECK - 3e-9:.4e}",
        f"meas tran tr9 when v(xdut.a0)={vdd / 2:.3f} rise=9 td={START_CHECK - 3e-9:.4e}",
        "let fstart = 0",
        "if tr9 > tr1",
        "  let fstart = 8 / (tr9 - tr1)",
        "end",
        f"if fstart < {F_FUNDAMENTAL[0]:.3e} or fstart > {F_FUNDAMENTAL[1]:.3e}",
        "  echo LOOPERROR ring not at its fundamental at the start check: $&fstart Hz",
        "  quit",
        "end",
        "delete all",
        "resume",
        f"meas tran ivdd avg i(Vdd) from={t1:.6e} to={t_stop:.6e}",
        "print ivdd",
        f"wrdata {wr_file} v(PH0) v(CKREF) v(trk) " + " ".join(f"v(q{k})" for k in range(TAPS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, name):
    path = os.path.join(os.getcwd(), name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = name + ".log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], stdout=f, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    # the start check's stop prints "simulation interrupted" and a convergence note before the
    # run resumes; a run that ended early is caught by the check of its last time point
    if rc != 0:
        fail(f"ngspice failed on {name} (exit {rc}); see {os.path.abspath(log)}")
    for bad in ("LOOPERROR", "Timestep too small", "fatal", "could not find a valid modelname",
                "Error on line"):
        if bad in text:
            fail(f"ngspice reported '{bad}' in {name}; see {os.path.abspath(log)}")
    return text


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then rows."""
    if not os.path.exists(path):
        fail(f"{path}: no such waveform file")
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(names):
                fail(f"{path}:{n}: {len(parts)} columns, expected {len(names)}")
            for c, p in zip(cols, parts):
                try:
                    c.append(float(p))
                except ValueError:
                    fail(f"{path}:{n}: '{p}' is not a number")
    if not cols or len(cols[0]) < 10:
        fail(f"{path}: too few rows")
    return dict(zip(names, cols))


def reached(w, t_stop, name):
    """A run must reach its stop time: one that ended early fails the bench."""
    if w["time"][-1] < t_stop * (1 - 1e-6):
        fail(f"{name} ended at {w['time'][-1]:.4e} s, before its stop time {t_stop:.4e} s")


def value_at(t, v, at):
    """Linear interpolation of a sampled waveform at time `at`."""
    lo, hi = 0, len(t) - 1
    if not (t[0] <= at <= t[-1]):
        fail(f"time {at:.4e} outside the run")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def decode(bits):
    """TDC code as the logic forms it: the index k of the last one before the 1-to-0 boundary.
    The bench reads only clean patterns (one boundary each way); anything else fails the run."""
    ones = [k for k in range(TAPS) if bits[k] and not bits[(k + 1) % TAPS]]
    zeros = [k for k in range(TAPS) if not bits[k] and bits[(k + 1) % TAPS]]
    if len(ones) != 1 or len(zeros) != 1:
        fail(f"TDC pattern {''.join(str(b) for b in bits)} has no single boundary")
    return ones[0]


def tdc_bits(w, at, vdd):
    t = w["time"]
    out = []
    for k in range(TAPS):
        v = value_at(t, w[f"v(q{k})"], at)
        if 0.2 * vdd < v < 0.8 * vdd:
            fail(f"TDC flop {k} unresolved at {at:.4e} s ({v:.3f} V)")
        out.append(1 if v > vdd / 2 else 0)
    return out


def unwrap_lsb(delays):
    """Delays from CKREF to the next PH0 edge, in LSB (0..16), unwrapped across the period."""
    out = [delays[0]]
    for d in delays[1:]:
        step = (d - out[-1] + TAPS / 2) % TAPS - TAPS / 2
        out.append(out[-1] + step)
    return out


def choose_target(first_code):
    """The target code, PHASE_ERR_CODES away from the first code and in the same 0..15 frame:
    the logic starts its unwrapped phase at the first code and does not wrap phase - target,
    so a target across the wrap would read as an error of the other sign."""
    if first_code >= PHASE_ERR_CODES:
        return first_code - PHASE_ERR_CODES
    return first_code + PHASE_ERR_CODES


def error_lsb(code, target):
    """e = code - target + 1/2, with the code difference wrapped into -8..7 as the logic does."""
    return (code - target + TAPS // 2) % TAPS - TAPS // 2 + 0.5


def wrong_sign_cycles(unwrapped, errs, first, cycles, latency):
    """Cycles whose correction has the wrong sign. The error sampled at edge n sets the codes
    just after edge n + latency, which move the DCO over the next reference interval; a positive
    error (DCO ahead) must make the delay from CKREF to PH0 grow. Returns the count and, for each
    cycle, (n, delay moved in LSB)."""
    wrong, moves = 0, []
    for n in range(first, first + cycles):
        move = unwrapped[n + latency + 1] - unwrapped[n + latency]
        if move * errs[n] <= 0:
            wrong += 1
        moves.append((n, move))
    return wrong, moves


def tool(root, name, args):
    exe = os.path.join(root, "tools", "build", name)
    if not os.access(exe, os.X_OK):
        fail(f"{exe} is missing: run make build")
    r = subprocess.run([exe] + args, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"{name} failed: {r.stderr.strip()}")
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


def build_cosim(root, outdir, target):
    r = subprocess.run(["bash", os.path.join(root, "scripts", "build_cosim.sh"), outdir,
                        f"-GTARGET_CODE={target}"], capture_output=True, text=True)
    so = os.path.join(os.path.abspath(outdir), "kusari_cosim.so")
    if r.returncode != 0 or not os.path.exists(so):
        fail(f"building the logic for d_cosim failed: {r.stderr.strip()[-500:]}")
    return so


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", required=True)
    a = ap.parse_args()
    root = a.root
    os.chdir(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    t1 = WARMUP
    t_dco = 1 / 3.2e9

    # pass 1: the ring at the preset codes, one reference edge at t1
    so1 = build_cosim(root, "cosim_pass1", 8)
    t_stop1 = t1 + T_REF_NOM / 2 + 0.2e-9
    run_ngspice(deck_text(root, so1, vdd, t1, 1.0, t_stop1, False, "pass1.txt"), "pass1")
    w1 = read_wrdata("pass1.txt")
    reached(w1, t_stop1, "pass 1")
    per = figures(tool(root, "kr_tie", ["pass1.txt", "--sig", "v(ph0)", "--th", f"{vdd / 2}",
                                        "--from", f"{t1 - PERIOD_WINDOW:.6e}", "--to", f"{t1:.6e}"]))
    if "period_ps" not in per:
        fail("kr_tie gave no period_ps in pass 1")
    t_dco = per["period_ps"] * 1e-12
    first_code = decode(tdc_bits(w1, t1 + T_REF_NOM / 2, vdd))
    target = choose_target(first_code)
    t_ref = N_DIV * t_dco
    print(f"pass 1: DCO period {t_dco * 1e12:.4f} ps ({1e-9 / t_dco:.5f} GHz), first code "
          f"{first_code}, target {target}, reference period {t_ref * 1e9:.6f} ns")

    # pass 2: the same deck, reference period 32 DCO periods, loop on, ten cycles
    so2 = build_cosim(root, "cosim_pass2", target)
    last_edge = FIRST_SAMPLE + CYCLES + LATENCY
    t_stop2 = t1 + last_edge * t_ref + 0.6 * t_ref
    text = run_ngspice(deck_text(root, so2, vdd, t1, t_ref, t_stop2, True, "pass2.txt"), "pass2")
    w2 = read_wrdata("pass2.txt")
    reached(w2, t_stop2, "pass 2")
    ivdd = None
    for line in text.splitlines():
        if line.strip().startswith("ivdd") and "=" in line:
            try:
                ivdd = float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                pass
    if ivdd is None:
        fail("no supply current measured in pass 2")
    power_mw = -ivdd * vdd * 1e3

    # from just before t1: the warm-up pulses' CKREF edges are no reference cycles of the run
    t_from = f"{t1 - 1e-9:.6e}"
    cnt = tool(root, "kr_period", ["pass2.txt", "--sig", "v(ph0)", "--ref", "v(ckref)",
                                   "--th", f"{vdd / 2}", "--expect", str(N_DIV), "--from", t_from])
    cf = figures(cnt)
    if "bad_intervals" not in cf or "intervals" not in cf:
        fail("kr_period gave no interval count in pass 2")
    if int(cf["intervals"]) < CYCLES:
        fail(f"only {int(cf['intervals'])} reference intervals in pass 2")
    bad_count = int(cf["bad_intervals"])

    ph = tool(root, "kr_period", ["pass2.txt", "--sig", "v(ph0)", "--ref", "v(ckref)",
                                  "--th", f"{vdd / 2}", "--phase", "--period-ps",
                                  f"{t_dco * 1e12:.6f}", "--from", t_from])
    edges, delays = [], []
    for line in ph.splitlines():
        p = line.split()
        if len(p) == 5 and p[0] == "phase":
            edges.append(float(p[2]))
            delays.append(float(p[4]))
    if len(edges) < last_edge + 1:
        fail(f"only {len(edges)} CKREF edges with a phase in pass 2")
    unwrapped = unwrap_lsb(delays)
    # the error at each edge as the logic forms it, from the flops at the retiming edge
    errs = [error_lsb(decode(tdc_bits(w2, t + t_ref / 2, vdd)), target)
            for t in edges[:last_edge + 1]]
    wrong, moves = wrong_sign_cycles(unwrapped, errs, FIRST_SAMPLE, CYCLES, LATENCY)
    for n, move in moves:
        trk = value_at(w2["time"], w2["v(trk)"], edges[n + LATENCY] + t_ref / 2)
        print(f"edge {n}: e {errs[n]:+.1f} LSB, tracking code {trk:.2f} after edge "
              f"{n + LATENCY}, delay moved {move:+.4f} LSB")
    first = FIRST_SAMPLE
    moved = (unwrapped[last_edge] - unwrapped[first]) * (1 if errs[first] > 0 else -1)

    print(f"bad_cycles = {bad_count + wrong}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"start_err_lsb = {errs[FIRST_SAMPLE]:.1f}")
    print(f"moved_lsb = {moved:.4f}")


if __name__ == "__main__":
    main()
