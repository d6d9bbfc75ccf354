#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampler_noise.py   TDC threshold and reference edge jitter from .noise
# ------------------------------------------------------------------------------
import argparse
import math
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import kusari_top  # noqa: E402

# ---------------------------------------------------------------- constants

TAPS            = 16
CODE            = (4, 8, 8)      # coarse, medium, tracking
F_NOMINAL       = 3.2e9          # Hz
RING_STEPS      = 50             # maximum step, in steps a nominal DCO period
RING_STOP       = 6e-9           # s
RING_WINDOW     = (3.5e-9, 6e-9) # slopes read here, s
SETTLED_PCT     = 2.0            # slope of the window's two halves must agree within this
R_CLOCK         = 50.0           # CKREF's source in the ring deck, ohm
R_HOLD          = 1e3            # flop inputs held at the crossing level (estimate of smp's driver)
REF_EDGE_AT     = 0.2e-9         # s
RX_STEP         = 0.25e-12       # s
RX_STOP         = 1.2e-9         # s
F_LOW           = 1e4            # lower edge of the random-jitter band, Hz
F_SWEEP         = (1e4, 1e11)    # .noise and .ac sweep, Hz
POINTS_A_DECADE = 20
LINEAR_MARGIN_V = 0.1            # CKREF at the switching point within this of VDD/2
BISECTIONS      = 28             # halvings of 0.4 VDD: well under a microvolt
NOISE_FILE      = "sampler_noise.txt"
MAX_STAGES      = 8
SCRIPT          = "benches/noise/sampler_noise.py"


class SamplerError(Exception):
    pass


def fail(message):
    raise SamplerError(message)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run through signoff)")
    return value


# ---------------------------------------------------------------- netlist reading

def subckt(text, name):
    """Ports and device lines of subcircuit NAME in a flat netlist text."""
    lines, ports, body = [], None, []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [w.lower() for w in words[2:] if "=" not in w]
            continue
        if words[0].lower() == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        fail(f"no subcircuit {name} in the netlist")
    fail(f"subcircuit {name} has no .ends")


def device(line):
    """Instance name, nodes and model of a MOS line (four nodes, then the model)."""
    words = line.split()
    if words[0][0].lower() not in "xm" or len(words) < 6 or "=" in "".join(words[1:6]):
        return None
    return words[0].lower(), [w.lower() for w in words[1:5]], words[5].lower()


def inverter_chain(ports, body):
    """Stages from the first port to the second: (input node, output node, [(name, model)])."""
    node, out = ports[0], ports[1]
    devices = [d for d in (device(line) for line in body) if d]
    stages = []
    while node != out:
        driven = [d for d in devices if d[1][1] == node and d[1][0] not in ports[2:]]
        drains = {d[1][0] for d in driven}
        if len(driven) < 2 or len(drains) != 1:
            fail(f"node {node} of the receiver drives no single inverter")
        nxt = drains.pop()
        stages.append((node, nxt, [(d[0], d[2]) for d in driven]))
        node = nxt
        if len(stages) > MAX_STAGES:
            fail("the receiver's chain does not reach its output")
    if len(stages) % 2:
        fail(f"the receiver has {len(stages)} stages: CKREF would fall on REF_IN's rising edge")
    return stages


def noise_vector(instance, name, model):
    """ngspice's name for a kit device's noise at the output, inside subcircuit INSTANCE."""
    return f"onoise.m.{instance}.{name}.m{model}"


def probe_saff(ports, body):
    """The flop with its latch nodes on and op brought out as ports."""
    nodes = {n for line in body if device(line) for n in device(line)[1]}
    for needed in ("on", "op", "vref"):
        if needed not in nodes:
            fail(f"the flop has no node {needed}")
    return ([f".subckt sampler_saff_probe {' '.join(ports)} on op vref"] + body
            + [".ends sampler_saff_probe"])


# ---------------------------------------------------------------- output reading

def read_raw(path):
    """Vectors of an ASCII raw file: name -> list of floats, or of complex for a complex plot."""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    lines = open(path).read().splitlines()
    names, values, complex_plot = [], None, False
    points = nvars = None
    i = 0
    try:
        while i < len(lines):
            line = lines[i]
            if line.startswith("Flags:"):
                complex_plot = "complex" in line
            elif line.startswith("No. Variables:"):
                nvars = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                for k in range(nvars):
                    names.append(lines[i + 1 + k].split()[1].lower())
                i += nvars
            elif line.startswith("Values:"):
                values = lines[i + 1:]
                break
            i += 1
    except (ValueError, IndexError, TypeError):
        fail(f"garbled header in {path}")
    if values is None or not names or points is None:
        fail(f"garbled header in {path}")
    numbers = []
    for line in values:
        words = line.split()
        if not words:
            continue
        numbers.append(words[-1])
    if len(numbers) != points * nvars:
        fail(f"{path} holds {len(numbers)} values against {points} points of {nvars} vectors")
    data = {name: [] for name in names}
    try:
        for p in range(points):
            for k, name in enumerate(names):
                word = numbers[p * nvars + k]
                if complex_plot:
                    re, im = word.split(",")
                    value = complex(float(re), float(im))
                else:
                    value = float(word)
                if not math.isfinite(abs(value)):
                    fail(f"{name} in {path} is not finite")
                data[name].append(value)
    except ValueError:
        fail(f"garbled value in {path}")
    return data


def marker(text, name, count):
    """The numbers of the log line that starts with NAME."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [name]:
            if len(words) != count + 1:
                fail(f"garbled {name} line: {line.strip()}")
            try:
                numbers = [float(w) for w in words[1:]]
            except ValueError:
                fail(f"garbled {name} line: {line.strip()}")
            if not all(math.isfinite(x) for x in numbers):
                fail(f"garbled {name} line: {line.strip()}")
            return numbers
    fail(f"no {name} line in the log")


def vector(data, name, path):
    if name not in data:
        fail(f"no {name} in {path}")
    return data[name]


# ---------------------------------------------------------------- measurements

def band_rms(freq, density, f_low, f_high):
    """rms of a noise density (per root hertz) between f_low and f_high.

    The power density is taken as a power law between neighbouring points, which is exact for
    white and 1/f noise.
    """
    if len(freq) != len(density) or len(freq) < 2:
        fail("noise spectrum too short")
    if not 0 < f_low < f_high:
        fail(f"empty band {f_low:g} to {f_high:g} Hz")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        fail(f"band {f_low:g} to {f_high:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    total = 0.0
    for k in range(len(freq) - 1):
        f1, f2 = freq[k], freq[k + 1]
        if not f2 > f1 > 0:
            fail("noise spectrum's frequencies do not rise")
        if not (density[k] > 0 and density[k + 1] > 0):
            fail(f"noise density not positive at {f1:g} Hz")
        a, b = max(f1, f_low), min(f2, f_high)
        if a >= b:
            continue
        s1, s2 = density[k] ** 2, density[k + 1] ** 2
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(b / a)
        else:
            total += s1 * f1 / (slope + 1) * ((b / f1) ** (slope + 1) - (a / f1) ** (slope + 1))
    return math.sqrt(total)


def noise_bandwidth(window):
    """One-sided noise bandwidth of an integrator that runs for WINDOW seconds."""
    if not window > 0:
        fail(f"integration window {window:g} s is not positive")
    return 1 / (2 * window)


def crossings(t, v, level, rising):
    """(time, slope) at each crossing of LEVEL in one direction.

    The slope is that of a cubic through the two samples on either side of the crossing.
    """
    out = []
    n = len(t)
    for i in range(1, n - 2):
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            tc = t[i] + (t[i + 1] - t[i]) * (-a) / (b - a)
            xs = [t[j] - tc for j in range(i - 1, i + 3)]
            ys = [v[j] for j in range(i - 1, i + 3)]
            out.append((tc, cubic_slope(xs, ys)))
    return out


def cubic_slope(xs, ys):
    """Derivative at x = 0 of the cubic through four points."""
    slope = 0.0
    for j in range(4):
        others = [xs[m] for m in range(4) if m != j]
        den = 1.0
        for x in others:
            den *= xs[j] - x
        # derivative at 0 of prod(x - xm) over the three others
        num = (others[0] * others[1] + others[0] * others[2] + others[1] * others[2])
        slope += ys[j] * num / den
    return slope


def first_crossing(t, v, level, rising, after=None):
    for tc, slope in crossings(t, v, level, rising):
        if after is None or tc > after:
            return tc, slope
    fail(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V"
         + (f" after {after * 1e12:.1f} ps" if after is not None else ""))


def value_at(t, v, when):
    for i in range(len(t) - 1):
        if t[i] <= when <= t[i + 1]:
            return v[i] + (v[i + 1] - v[i]) * (when - t[i]) / (t[i + 1] - t[i])
    fail(f"no sample around {when * 1e12:.1f} ps")


def mean_slope(edges, what):
    if not edges:
        fail(f"no {what} in the window")
    return sum(s for _, s in edges) / len(edges)


def referred_density(parts, gain_in, gain_out):
    """Noise at the output from PARTS, referred to a node whose gain to the output is
    gain_out / gain_in (both from the same source)."""
    density = []
    for i in range(len(gain_in)):
        h = abs(gain_out[i] / gain_in[i]) if gain_in[i] != 0 else 0
        if not h > 0:
            fail(f"no gain to the output at point {i}")
        density.append(math.sqrt(sum(p[i] ** 2 for p in parts)) / h)
    return density


def settled(first, second, what):
    """Fail when the two halves of a window disagree by more than SETTLED_PCT."""
    moved = abs(first / second - 1) * 100
    if moved > SETTLED_PCT:
        fail(f"{what} moved {moved:.1f}% across the window: the ring has not settled")


def worst_slope(rise, fall):
    """The shallower of the two edges, as a magnitude."""
    return min(abs(rise), abs(fall))


def integration_window(t, ck, cm, vdd, vtp):
    """From CKREF at mid-rail to the latch's common mode one PMOS threshold below VDD.

    Returns the window and the common mode halfway through it.
    """
    t_ck, _ = first_crossing(t, ck, vdd / 2, True)
    t_end, _ = first_crossing(t, cm, vdd - abs(vtp), False, after=t_ck)
    return t_end - t_ck, value_at(t, cm, (t_ck + t_end) / 2)


def quadrature(values):
    return math.sqrt(sum(x * x for x in values))


# ---------------------------------------------------------------- decks

def head(title):
    return [title,
            f"* Written by {SCRIPT}.",
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}"]


def flop_loads(q_prefix):
    """The logic's capture flop input on each flop output."""
    lines = []
    for k in range(TAPS):
        q = f"{q_prefix}{k}"
        lines += [f"XQN{k:<2} ql{k:<2} {q:<4} 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                  "ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input",
                  f"XQP{k:<2} ql{k:<2} {q:<4} VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                  "ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input"]
    return lines


def rx_deck(root, vdd, stages):
    """ref_rx on its 50 ohm source and pad, clocking the sixteen flops and the logic's pin."""
    nodes = ["ref_in"] + [f"xrx.{out}" for _, out, _ in stages[:-1]] + ["ckref"]
    saved = " ".join(f"v({n})" for n in nodes)
    noise = " ".join(noise_vector("xrx", name, model)
                     for _, _, devices in stages for name, model in devices)
    smp = " ".join(f"smp{k}" for k in range(TAPS))
    q = " ".join(f"q{k}" for k in range(TAPS))
    edge = kusari_top.EDGE
    lines = head("sampler_rx: ref_rx edge and noise with its CKREF loads") + [
        "*",
        "* Step error: at half the step (tt_27C_1v80) the delays, slopes and jitter moved under",
        "* 0.1%.",
        f".include {root}/circuits/tdc.sp",
        "",
        "* ---- supply",
        "Vdd VDD 0 {vdd}",
        "",
        "* ---- REF_IN through 50 ohm",
        "* Vbias is the .noise input and sets REF_IN's level for the switching point; Vpulse",
        "* makes the edge and is 0 V in the operating points.",
        f"Vpulse sref  0    pulse(0 {vdd:g} {REF_EDGE_AT:.3e} {edge:.3e} {edge:.3e} 5n 10n)",
        "Vbias  sbias sref dc 0 ac 1",
        *kusari_top.reference_pad("sbias"),
        "",
        "* ---- receiver, flops and the logic's clock pin",
        "Xrx REF_IN CKREF VDD 0 ref_rx",
        f"Xtdc {smp} CKREF {q} VDD 0 tdc",
        "XCKN ckl CKREF 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 "
        "ps=2.58 $ clock pin, about 5 fF",
        "XCKP ckl CKREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 "
        "ps=4.58 $ clock pin",
        *flop_loads("q"),
        "",
        "* ---- flop inputs at the crossing level",
        "* Bench bias source: each input sits on the flop's own reference through the estimated",
        "* output resistance of the tap buffer's smp inverter.",
        "Vthr sthr 0 dc 1.0",
        *[f"Rhold{k:<2} sthr smp{k:<2} {R_HOLD:g}" for k in range(TAPS)],
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "let vref = v(xtdc.xs0.vref)",
        "let vtp = @m.xtdc.xs0.xm5.msky130_fd_pr__pfet_01v8[vth]",
        "echo SAMPLERFLOP $&vref $&vtp",
        "alter vthr dc = $&vref",
        "",
        "* edge",
        f"save {saved} v(xtdc.xs0.on) v(xtdc.xs0.op)",
        f"tran {RX_STEP:.3e} {RX_STOP:.3e} 0 {RX_STEP:.3e}",
        f"write sampler_rx_tran.raw {saved} v(xtdc.xs0.on) v(xtdc.xs0.op)",
        "",
        "* switching point: REF_IN where CKREF sits at mid-rail, by bisection",
        "* Operating points, not a sweep: with signoff's compatibility mode each point of a DC",
        "* sweep took some 200 iterations at ff.",
        "save all",
        "set numdgt=12",
        f"set swlo = {0.3 * vdd:.6f}",
        f"set swhi = {0.7 * vdd:.6f}",
        f"repeat {BISECTIONS}",
        "  let mid = ($swlo + $swhi)/2",
        "  set swmid = \"$&mid\"",
        "  alter vbias dc = $swmid",
        "  op",
        f"  if v(ckref) > {vdd / 2:.6f}",
        "    set swhi = \"$swmid\"",
        "  else",
        "    set swlo = \"$swmid\"",
        "  end",
        "end",
        "let mid = ($swlo + $swhi)/2",
        "set swmid = \"$&mid\"",
        "alter vbias dc = $swmid",
        "op",
        *[f"let level{k} = v({n})" for k, n in enumerate(nodes)],
        "echo SAMPLERLEVELS " + " ".join(f"$&level{k}" for k in range(len(nodes))),
        "",
        "* gains and noise at the switching point",
        f"ac dec {POINTS_A_DECADE} {F_SWEEP[0]:g} {F_SWEEP[1]:g}",
        f"write sampler_rx_ac.raw {saved}",
        f"noise v(ckref) vbias dec {POINTS_A_DECADE} {F_SWEEP[0]:g} {F_SWEEP[1]:g} 1",
        "setplot previous",
        f"write sampler_rx_noise.raw onoise_spectrum onoise_rref {noise}",
        "echo SAMPLERDONE 1",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def saff_deck(vdd, probe, vref, vcm):
    """One flop at the decision instant: clock high, latch outputs held at their common mode."""
    lines = head("sampler_saff: flop input noise at the decision instant") + [
        "",
        "* ---- flop with its latch nodes brought out",
        *probe,
        "",
        "* ---- supply and bench bias sources",
        "* Vck holds the clock just risen. Von and Vop hold the latch outputs at their common mode",
        "* halfway through the integration, so the regenerative pair stays open and the input",
        "* pair's current noise flows into them. Vd holds the input on the flop's reference and",
        "* is the .noise input.",
        "Vdd VDD 0 {vdd}",
        f"Vck ck   0 {vdd:g}",
        f"Vd  d    0 dc {vref:.6f} ac 1",
        f"Von hon  0 {vcm:.6f}",
        f"Vop hop  0 {vcm:.6f}",
        "Xs  d ck q VDD 0 hon hop vref sampler_saff_probe",
        "XLN ql q 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 "
        "$ logic input",
        "XLP ql q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 "
        "$ logic input",
        "",
        "* ---- differential output current, 1 V per mA (noiseless sensing)",
        "Hon hd1 0   Von 1k",
        "Hop hd  hd1 Vop -1k",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "let ion = -i(von)",
        "let iop = -i(vop)",
        "let vref = v(vref)",
        "echo SAMPLERHOLD $&ion $&iop $&vref",
        f"ac dec {POINTS_A_DECADE} {F_SWEEP[0]:g} {F_SWEEP[1]:g}",
        "let gm = mag(v(hd))[0]*1e-3",
        "echo SAMPLERGM $&gm",
        f"noise v(hd) vd dec {POINTS_A_DECADE} {F_SWEEP[0]:g} {F_SWEEP[1]:g}",
        "setplot previous",
        "write sampler_saff_noise.raw inoise_spectrum onoise_spectrum",
        "echo SAMPLERDONE 1",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_deck(root, vdd, corner, temp):
    """The ring at the centre code with every tap buffer and its loads; CKREF held high."""
    taps = [f"a{k}" for k in range(8)] + [f"b{k}" for k in range(8)]
    smp = " ".join(f"smp{k}" for k in range(TAPS))
    saved = " ".join(f"v(smp{k})" for k in range(TAPS))
    step = 1 / F_NOMINAL / RING_STEPS
    vr = kusari_top.vr_start(corner, temp, vdd)
    lines = head("sampler_ring: tap buffer smp edges on the running ring") + [
        "*",
        "* Step error: this deck at a quarter of the step (1.56 ps, tt_27C_1v80, CKREF held low)",
        "* read the smp slopes within 0.5%.",
        f".include {root}/circuits/ring.sp",
        f".include {root}/circuits/tdc.sp",
        "",
        "* ---- options",
        ".options method=trap klu",
        "",
        "* ---- supply, enable and codes",
        *kusari_top.supply(),
        *[f"V{pin:<3} s{pin:<3} 0 {'{vdd}' if level else '0'}"
          for pin, level in kusari_top.code_bits(CODE).items()],
        *kusari_top.code_drivers("s"),
        "",
        "* ---- bias, ring and bank drivers",
        "Xbias en VDD 0 vr bias_beta",
        "Xring " + " ".join(taps) + " vr VDD 0 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 ring",
        "Xdrv dc0 dc1 dc2 dm0 dm1 dm2 dm3 dt0 dt1 dt2 dt3 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 "
        "gt3 VDD 0 bank_drv",
        "",
        "* ---- tap buffers and lane loads",
        *[f"Xbuf{k:<2} {n:<2} PH{k:<2} smp{k:<2} VDD 0 tap_buf" for k, n in enumerate(taps)],
        *[f"Xlane{k:<2} PH{k:<2} VDD 0 lane_load" for k in range(TAPS)],
        "",
        "* ---- sampling loads",
        "* CKREF is held high through its source impedance: the flops' input pairs then conduct",
        "* and load smp with the most gate capacitance, so the slope is read on the low side.",
        "* Held low, the precharged flops gave slopes 9% steeper at tt.",
        f"Vck  ck_src 0 {vdd:g}",
        f"Rck  ck_src CKREF {R_CLOCK:g}",
        f"Xtdc {smp} CKREF " + " ".join(f"q{k}" for k in range(TAPS)) + " VDD 0 tdc",
        "Xdiv smp0 div_clk VDD 0 div32",
        "Cdivclk div_clk 0 5f $ estimate: div_clk wire to the logic's input",
        *[f"Xdum{k:<2} smp{k:<2} VDD 0 div32_dummy" for k in range(1, TAPS)],
        *flop_loads("q"),
        "",
        "* ---- start",
        "IKICK b0 a0 pulse(0 0.5m 0.1n 20p 20p 60p 1)",
        *([f".ic v(vr)={vr:.4f}"] if vr else []),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"save {saved}",
        f"tran {step:.4e} {RING_STOP:.4e} {RING_WINDOW[0]:.4e} {step:.4e}",
        f"write sampler_ring.raw {saved}",
        "echo SAMPLERDONE 1",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- run

BAD_LOG = ("Timestep too small", "fatal", "Fatal", "Error on line", "unknown subckt",
           "could not find a valid modelname", "singular matrix", "Error: measure",
           "simulation(s) aborted", "no such vector", "Error:")


def run_ngspice(name, deck):
    with open(name + ".sp", "w") as f:
        f.write(deck)
    before = os.times()
    with open(name + ".log", "w") as log:
        child = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log,
                               stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    text = open(name + ".log").read()
    where = os.path.abspath(name + ".log")
    if child.returncode != 0:
        fail(f"ngspice failed on {name}.sp (exit {child.returncode}); see {where}")
    for bad in BAD_LOG:
        if bad in text:
            fail(f"ngspice reported '{bad}' on {name}.sp; see {where}")
    marker(text, "SAMPLERDONE", 1)
    return text, cpu


# ---------------------------------------------------------------- figures

def receiver(text, stages, vdd):
    """Edge jitter of each stage: its own noise referred to its input, over its input's slope.

    The REF_IN edge is the slowest in the chain and each inverter switches in its own short
    window, so the small-signal gain of the stages before it does not apply to a stage's noise.
    Each stage's noise is therefore referred to its own input (its devices' output noise over
    the gain from that input to CKREF, the source's 50 ohm counted with the first stage) and
    integrated up to 1/(2 t), t the stage's delay.
    """
    flop_vref, flop_vtp = marker(text, "SAMPLERFLOP", 2)
    levels = marker(text, "SAMPLERLEVELS", len(stages) + 1)
    if abs(levels[-1] - vdd / 2) > LINEAR_MARGIN_V:
        fail(f"CKREF sits at {levels[-1]:.3f} V at the switching point, not near {vdd / 2:.3f} V")

    nodes = ["v(ref_in)"] + [f"v(xrx.{out})" for _, out, _ in stages[:-1]] + ["v(ckref)"]
    tran = read_raw("sampler_rx_tran.raw")
    t = vector(tran, "time", "sampler_rx_tran.raw")
    ac = read_raw("sampler_rx_ac.raw")
    freq = [f.real for f in vector(ac, "frequency", "sampler_rx_ac.raw")]
    noise = read_raw("sampler_rx_noise.raw")
    nfreq = vector(noise, "frequency", "sampler_rx_noise.raw")
    if len(nfreq) != len(freq) or any(abs(a / b - 1) > 1e-6 for a, b in zip(nfreq, freq)):
        fail("the noise and ac sweeps differ")
    out = vector(ac, nodes[-1], "sampler_rx_ac.raw")

    # REF_IN rises, so the stages' inputs alternate rise and fall up to a rising CKREF
    times, slopes = [], []
    after = None
    for k, node in enumerate(nodes):
        rising = k % 2 == 0
        tc, slope = first_crossing(t, vector(tran, node, "sampler_rx_tran.raw"), levels[k],
                                   rising, after)
        times.append(tc)
        slopes.append(abs(slope))
        after = tc

    result = {"flop_vref": flop_vref, "flop_vtp": flop_vtp, "stages": []}
    for k, (_, _, devices) in enumerate(stages):
        gain = vector(ac, nodes[k], "sampler_rx_ac.raw")
        parts = [vector(noise, noise_vector("xrx", n, m), "sampler_rx_noise.raw")
                 for n, m in devices]
        if k == 0:
            parts.append(vector(noise, "onoise_rref", "sampler_rx_noise.raw"))
        density = referred_density(parts, gain, out)
        delay = times[k + 1] - times[k]
        band = noise_bandwidth(delay)
        rms = band_rms(freq, density, F_LOW, band)
        result["stages"].append({"delay": delay, "band": band, "rms": rms,
                                 "density": rms / math.sqrt(band - F_LOW),
                                 "slope": slopes[k], "jitter": rms / slopes[k]})
    result["jitter"] = quadrature([s["jitter"] for s in result["stages"]])
    result["window"], result["vcm"] = integration_window(
        t, vector(tran, "v(ckref)", "sampler_rx_tran.raw"),
        [(a + b) / 2 for a, b in zip(vector(tran, "v(xtdc.xs0.on)", "sampler_rx_tran.raw"),
                                     vector(tran, "v(xtdc.xs0.op)", "sampler_rx_tran.raw"))],
        vdd, flop_vtp)
    return result


def flop(text, window):
    """Input-referred noise of the flop integrated over its integration window."""
    ion, iop, _ = marker(text, "SAMPLERHOLD", 3)
    if not (ion > 0 and iop > 0):
        fail(f"the input pair carries no current into the held latch nodes ({ion:g}, {iop:g} A)")
    gm = marker(text, "SAMPLERGM", 1)[0]
    noise = read_raw("sampler_saff_noise.raw")
    freq = vector(noise, "frequency", "sampler_saff_noise.raw")
    density = vector(noise, "inoise_spectrum", "sampler_saff_noise.raw")
    band = noise_bandwidth(window)
    rms = band_rms(freq, density, F_LOW, band)
    return {"gm": gm, "band": band, "rms": rms, "density": rms / math.sqrt(band - F_LOW)}


def taps_slope(level):
    """Mean slopes of the smp edges at the flop's crossing level, both halves of the window."""
    ring = read_raw("sampler_ring.raw")
    t = vector(ring, "time", "sampler_ring.raw")
    middle = (RING_WINDOW[0] + RING_WINDOW[1]) / 2
    halves = {}
    for rising in (True, False):
        first, second = [], []
        for k in range(TAPS):
            v = vector(ring, f"v(smp{k})", "sampler_ring.raw")
            for tc, slope in crossings(t, v, level, rising):
                (first if tc < middle else second).append((tc, slope))
        halves[rising] = (mean_slope(first, "smp edge in the first half"),
                          mean_slope(second, "smp edge in the second half"),
                          len(first) + len(second))
    for rising, (a, b, _) in halves.items():
        settled(a, b, f"the {'rising' if rising else 'falling'} smp slope")
    rise = (halves[True][0] + halves[True][1]) / 2
    fall = (halves[False][0] + halves[False][1]) / 2
    return rise, fall, halves[True][2], halves[False][2]


def write_result(path, corner, tdc, ref):
    with open(path, "w") as f:
        f.write(f"# generated by {SCRIPT} at {corner} (estimate from .noise)\n")
        f.write(f"{'tdc_jitter_s':<22}{tdc:.3g}\n")
        f.write(f"{'ref_jitter_s':<22}{ref:.3g}\n")


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help=f"result file (default {NOISE_FILE} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(HERE))
    out = os.path.abspath(args.out) if args.out else None
    os.chdir(env("SIGNOFF_DIR"))
    out = out or os.path.abspath(NOISE_FILE)
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    netlist = open(env("SIGNOFF_NETLIST")).read()
    began = time.monotonic()

    stages = inverter_chain(*subckt(netlist, "ref_rx"))
    probe = probe_saff(*subckt(netlist, "saff"))

    text, cpu_rx = run_ngspice("sampler_rx", rx_deck(root, vdd, stages))
    rx = receiver(text, stages, vdd)
    text, cpu_saff = run_ngspice("sampler_saff", saff_deck(vdd, probe, rx["flop_vref"],
                                                           rx["vcm"]))
    saff = flop(text, rx["window"])
    _, cpu_ring = run_ngspice("sampler_ring", ring_deck(root, vdd, corner, temp))
    rise, fall, n_rise, n_fall = taps_slope(rx["flop_vref"])
    slope = worst_slope(rise, fall)
    tdc = saff["rms"] / slope
    for name, value in (("tdc_jitter", tdc), ("ref_jitter", rx["jitter"])):
        if not (math.isfinite(value) and value > 0):
            fail(f"{name} came out as {value}")

    print("sampler_noise: tdc_jitter_fs and ref_jitter_fs are estimates from .noise (ngspice has "
          f"no periodic noise analysis): each source is integrated from {F_LOW / 1e3:g} kHz to "
          "1/(2 t), t its integration window, and divided by its edge's slope")
    print(f"saff_vref_v = {rx['flop_vref']:.4f}")
    print(f"saff_window_ps = {rx['window'] * 1e12:.2f}")
    print(f"saff_hold_v = {rx['vcm']:.4f}")
    print(f"saff_gm_ms = {saff['gm'] * 1e3:.4f}")
    print(f"saff_bw_ghz = {saff['band'] / 1e9:.3f}")
    print(f"saff_density_nv_rthz = {saff['density'] * 1e9:.3f}")
    print(f"saff_noise_uv = {saff['rms'] * 1e6:.2f}")
    print(f"smp_slope_rise_mv_ps = {rise * 1e-9:.3f}")
    print(f"smp_slope_fall_mv_ps = {abs(fall) * 1e-9:.3f}")
    print(f"smp_edges = {n_rise + n_fall}")
    print(f"tdc_jitter_fs = {tdc * 1e15:.2f}")
    for k, s in enumerate(rx["stages"], 1):
        print(f"ref_stage{k}_delay_ps = {s['delay'] * 1e12:.2f}")
        print(f"ref_stage{k}_bw_ghz = {s['band'] / 1e9:.3f}")
        print(f"ref_stage{k}_density_nv_rthz = {s['density'] * 1e9:.3f}")
        print(f"ref_stage{k}_slope_mv_ps = {s['slope'] * 1e-9:.3f}")
        print(f"ref_stage{k}_jitter_fs = {s['jitter'] * 1e15:.2f}")
    print(f"ref_jitter_fs = {rx['jitter'] * 1e15:.2f}")

    write_result(out, corner, tdc, rx["jitter"])
    cpu = (cpu_rx + cpu_saff + cpu_ring) / 60
    print(f"sampler_noise: ngspice CPU {cpu:.2f} min (receiver {cpu_rx:.0f} s, flop "
          f"{cpu_saff:.0f} s, ring {cpu_ring:.0f} s), wall {(time.monotonic() - began) / 60:.2f} "
          f"min; wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except SamplerError as exc:
        print(f"sampler_noise: {exc}", file=sys.stderr)
        sys.exit(1)
