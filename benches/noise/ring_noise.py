#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_noise.py   Ring phase-noise estimate from ISF and .noise
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.realpath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, ".."))
import kusari_top as top  # noqa: E402
import phase_noise as pn  # noqa: E402
from phase_noise import NoiseError  # noqa: E402

# ============================================================================
# Settings
# ============================================================================

PREFIX = "ring_noise"
F_TARGET = 3.2e9
MEDIUM, TRACK = 8, 8
# The sweep starts at coarse 4, where the ring starts cleanly at every corner, and steps up in
# frequency. The committed fits put the code nearest 3.2 GHz at medium and tracking 8 at coarse 2
# (tt), 1 (ss) and 3 (ff); the frequency falls with the coarse code, so the choice is proven only
# where the swept codes bracket 3.2 GHz or reach the end of the range (sweep_choice).
COARSE_ORDER = (4, 3, 2, 1)
COARSE_CODES = range(8)
RINGS = ("offset", "zero")           # the product's ring and the bench's zero-offset copy

# coarse sweep at 50 steps a cycle
SWEEP_STEP = 1 / F_TARGET / 50
SWEEP_START = 4.5e-9
SWEEP_SETTLE = 2.5e-9
SWEEP_WINDOW = 0.85e-9
SWEEP_EVENTS_FROM = 2.5e-9

# kick runs at 200 steps a cycle, trap
STEP = 1 / F_TARGET / 200
# Launched as a forward wave, both rings cross their taps in order from 0.5 ns and hold their
# swing within 1% from 2.5 ns. They start at coarse 4 and step to the chosen code at
# START_SWITCH: started from an initial condition across tap 0 at coarse 1, the ring at
# ss_125C_1v71 latched with a1 - b1 held at 0.1 V.
WARM = {"offset": 5.0e-9, "zero": 5.0e-9}
START_COARSE = 4
START_SWITCH = 1.5e-9
LAUNCH_FROM = 0.05e-9
LAUNCH_CURRENT = 2e-3
LAUNCH_CYCLES = 4
EVENTS_BEFORE = 1.5e-9         # tap crossings counted from this long before the first kick
KICK_LEAD = 0.1e-9             # a kick lands this far or up to one period after its pause
VR_WATCH = 8.0e-9              # vr's relaxation after its kick
TAIL = 4.0e-9                  # after the last line kick of a run
SKIP = 1.5e-9                  # crossings left out after a kick
VR_AFTER = 0.4e-9              # vr's response to a line kick fitted from this long after it
KICK_CHARGE = 5e-15            # about 3% of the line node's swing charge
VR_CHARGE = 100e-15            # about 6 mV on vr
KICK_EDGE, KICK_WIDTH = 5e-12, 5e-12
VR_WIDTH = 45e-12
# Kick forms. The line's swing is a trapezoid whose edges take a tenth of the period, so the ISF
# of a1 is peaked at the crossings of a1 - b1 (phases 0 and 1/2). The short form (CI) samples
# each peak five times and each plateau once, at 3 ns spacing; the full form (--full) takes 32
# even phases at 4 ns. Amplitude settles within 2 ns of a kick; vr's share is modelled.
SHORT = {"runs": 2, "spacing": 3.0e-9,
         "phases": (0.0, 0.0375, 0.075, 0.25, 0.425, 0.4625, 0.5, 0.5375, 0.575, 0.75, 0.925, 0.9625)}
FULL = {"runs": 4, "spacing": 4.0e-9, "phases": tuple(k / 32 for k in range(32))}
KICK_NODE, KICK_SLOT = "a1", 1  # slot 1: a1 - b1 rising, the phase origin

# .noise at the cycle's bias points
INSTANTS = 16
OFFSETS_PER_DECADE = 5
OFFSET_RANGE = (1e4, 1e8)
REPORTED = ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz"))
SOURCES = ("nmos", "pmos", "gate_res", "bank", "header")
HEADER_GROUPS = ("header_pmos", "mirror_pmos", "mirror_nmos", "resistor", "startup")
FOLD_PERIODS = 4

JOBS = 3


def fail(message):
    print(f"ring_noise: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set (run through signoff)")
    return value


# ============================================================================
# Netlist
# ============================================================================

def subckt_body(text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends\b", text)
    if not body:
        raise NoiseError(f"the bench's netlist holds no {name}")
    lines, joined = [], ""
    for raw in body[1].splitlines():
        if raw.startswith("+"):
            joined += " " + raw[1:]
            continue
        if joined:
            lines.append(joined)
        joined = raw.split("$")[0].strip()
    if joined:
        lines.append(joined)
    return [line for line in lines if line and not line.startswith("*")]


def ring_devices(text):
    """Kit devices of the extracted ring_active as (instance, nodes, model), each in one of
    the noise sources nmos, pmos, gate_res and bank (MIM capacitors carry no noise)."""
    lines = subckt_body(text, "ring_active")
    if not any(re.search(r"\bxs1_ga\b", line) for line in lines):
        raise NoiseError("ring_active is not the extracted one (no net xs1_ga)")
    out = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise NoiseError(f"ring_active device {words[0]} names no kit model")
        nodes = words[1:words.index(model)]
        if "cap_mim" in model:
            continue
        if "res_high_po_5p73" in model:
            source = "gate_res"
        elif "pfet_01v8_lvt" in model:
            source = "pmos"
        elif "nfet_01v8_lvt" in model and re.fullmatch(r"xs\d_g[ab]", nodes[1]):
            source = "nmos"
        else:
            source = "bank"
        out.append((words[0].lower(), [n.lower() for n in nodes], source))
    counts = {s: sum(1 for d in out if d[2] == s) for s in ("nmos", "pmos", "gate_res")}
    if any(c != 2 * top.TAPS // 2 for c in counts.values()):
        raise NoiseError(f"ring_active holds {counts}, not sixteen of each amplifier part")
    return out


def node_devices(devices, node):
    """The amplifier parts driving a line node and the bank cells of its section, for the
    node's own 1/f noise: the amplifier NMOS and PMOS with the node as drain, the gate resistor
    into their gate, and every bank device on the section's internal nets."""
    section = re.fullmatch(r"[ab](\d)", node)[1]
    out = {s: [] for s in SOURCES if s != "header"}
    gate = None
    for name, nodes, source in devices:
        if source in ("nmos", "pmos") and nodes[0] == node:
            out[source].append(name)
            gate = nodes[1]
    for name, nodes, source in devices:
        if source == "gate_res" and gate in nodes:
            out["gate_res"].append(name)
        elif source == "bank" and any(n.startswith(f"xs{section}_") for n in nodes):
            out["bank"].append(name)
    if any(len(out[s]) != 1 for s in ("nmos", "pmos", "gate_res")) or not out["bank"]:
        raise NoiseError(f"the amplifier or bank of {node} is not found in ring_active")
    return out


def bias_devices(text):
    """bias_beta's noisy devices by group: the header PMOS (drain at vr), the beta multiplier's
    PMOS and NMOS mirrors (drain and gate on n1 or pb), its resistor, and the start-up and
    enable devices."""
    out = {g: [] for g in HEADER_GROUPS}
    for line in subckt_body(text, "bias_beta"):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise NoiseError(f"bias_beta device {words[0]} names no kit model")
        nodes = [n.lower() for n in words[1:words.index(model)]]
        if "cap_mim" in model:
            continue
        if "res_" in model:
            group = "resistor"
        elif nodes[0] == "vr":
            group = "header_pmos"
        elif nodes[0] in ("n1", "pb") and nodes[1] in ("n1", "pb"):
            group = "mirror_pmos" if "pfet" in model else "mirror_nmos"
        else:
            group = "startup"
        out[group].append("xbias." + words[0].lower())
    if len(out["header_pmos"]) != 1 or not out["mirror_pmos"] or not out["mirror_nmos"] \
            or not out["resistor"]:
        raise NoiseError(f"bias_beta is not a beta multiplier with one header PMOS: {out}")
    return out


def coil_inductance(text):
    """Ls of a section: the two halves of coil_pi in series."""
    total = 0.0
    for line in subckt_body(text, "coil_pi"):
        words = line.split()
        if words[0].lower().startswith("l"):
            total += spice_number(words[3])
    if total <= 0:
        raise NoiseError("coil_pi holds no inductor")
    return 2 * total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise NoiseError(f"'{text}' is not a SPICE number")
    return float(match[1]) * scale.get(match[2], 1.0)


# ============================================================================
# Decks
# ============================================================================

LINE = [f"a{k}" for k in range(8)] + [f"b{k}" for k in range(8)]
MID = [f"am{k}" for k in range(8)] + [f"bm{k}" for k in range(8)]


def tap_of(node):
    """Tap number of a line node, in rotation order."""
    return int(node[1]) + (8 if node[0] == "b" else 0)


def banner(name, what):
    rule = "* " + "-" * 76
    return [f"{name}: {what}", rule, f"* {name}.sp   {what}", rule]


def ring_top(root, ring, code, vdd, sources=None):
    """The ring, its bias, bank drivers and tap loads at one code, as in the ring bench; sources
    may give a code pin's source in place of its level."""
    bits = top.code_bits(code)
    wrapper = "ring" if ring == "offset" else "ring_zero"
    lines = [*top.includes(root)]
    if ring == "zero":
        lines.append(f".include {os.path.join(HERE, 'ring_zero.sp')}")
    lines += ["", "* ---- options", ".options method=trap klu", "",
              "* ---- supply and enable", *top.supply(), "",
              "* ---- codes from the logic's drivers"]
    for pin in top.CODE_PINS:
        level = (sources or {}).get(pin, f"{vdd * bits[pin]:g}")
        lines.append(f"Vs_{pin:<3} s_{pin:<3} 0 {level}")
    lines += top.code_drivers("s_")
    lines += ["", "* ---- device under test",
              "Xbias en VDD 0 vr bias_beta",
              f"Xring {' '.join(LINE)} vr VDD 0 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 {wrapper}",
              "Xdrv " + " ".join("d" + p for p in top.CODE_PINS)
              + " gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 VDD 0 bank_drv", "",
              "* ---- tap buffers, lane loads and the flops' inputs",
              "* div32's clock pin is copied by div32_dummy on every smp net, so nothing switches",
              "* behind the buffers; CKREF is held low through 50 ohm, the flops in precharge."]
    for k, node in enumerate(LINE):
        lines.append(f"Xbuf{k:<2} {node} PH{k} smp{k} VDD 0 tap_buf")
        lines.append(f"Xlane{k:<2} PH{k} VDD 0 lane_load")
        lines.append(f"Xdum{k:<2} smp{k} VDD 0 div32_dummy")
    lines += ["Vck ck_src 0 0", "Rck ck_src ck 50",
              "Xtdc " + " ".join(f"smp{k}" for k in range(top.TAPS)) + " ck "
              + " ".join(f"q{k}" for k in range(top.TAPS)) + " VDD 0 tdc"]
    lines += [f"Cq{k:<2} q{k} 0 5f $ estimate: the logic's capture flop and wire" for k in range(top.TAPS)]
    return lines


def launch_lines(f_start):
    """Test instrument that starts the ring as a forward wave: a current between the lines at
    each section, pulsed at the ring's frequency with the taps' delays, for LAUNCH_CYCLES."""
    period = 1 / f_start
    lines = ["* Without a gate offset the start alone picks the direction: from the initial condition",
             "* across tap 0 the zero-offset copy ran backwards at ss_125C_1v71. Both rings start so."]
    for k in range(8):
        delay = LAUNCH_FROM + k * period / pn.TAPS
        lines.append(f"Ilaunch{k} b{k} a{k} pulse(0 {LAUNCH_CURRENT:g} {delay:.4e} {KICK_EDGE:.1e} "
                     f"{KICK_EDGE:.1e} {period / 4:.4e} {period:.4e} {LAUNCH_CYCLES})")
    return lines


def start_lines(vdd, vr):
    return ["* An initial condition across tap 0 starts the ring; the offset gates turn it forward.",
            f".ic v(a0)={vdd / 2 - 0.1:.3f} v(b0)={vdd / 2 + 0.1:.3f}" + (f" v(vr)={vr:.4f}" if vr else "")]


def sweep_windows():
    """(coarse code, t_change, t_from, t_to) of the coarse sweep at medium and tracking 8."""
    out, t = [], 0.0
    for n, c in enumerate(COARSE_ORDER):
        begin = t + (SWEEP_START - SWEEP_WINDOW if n == 0 else SWEEP_SETTLE)
        out.append((c, t, begin, begin + SWEEP_WINDOW))
        t = begin + SWEEP_WINDOW
    return out


def sweep_deck(root, vdd, vr):
    windows = sweep_windows()
    sources = {}
    for bit in range(3):
        points, last = [], None
        for c, t_change, _, _ in windows:
            level = vdd * ((c >> bit) & 1)
            if last is None:
                points.append(f"0 {level:g}")
            elif level != last:
                points.append(f"{t_change:.5e} {last:g} {t_change + 50e-12:.5e} {level:g}")
            last = level
        sources[f"c{bit}"] = f"pwl({' '.join(points)})"
    lines = banner(f"{PREFIX}_sweep", "Coarse sweep of the ring at medium and tracking 8")
    lines += ring_top(root, "offset", (COARSE_ORDER[0], MEDIUM, TRACK), vdd, sources)
    text = "\n".join(lines)
    saved = " ".join(f"v({n})" for n in LINE)
    tail = ["", "* ---- start", *start_lines(vdd, vr), "",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {saved}",
            f"tran {SWEEP_STEP:.4e} {windows[-1][3] + 0.05e-9:.5e} 0 {SWEEP_STEP:.4e}",
            f"wrdata {PREFIX}_sweep_wave.txt {saved}", "rusage time", ".endc", ".end"]
    return text + "\n" + "\n".join(tail) + "\n"


def sweep_choice(wave):
    """Frequency of each coarse code and the code nearest 3.2 GHz."""
    events = pn.line_events(wave, SWEEP_EVENTS_FROM)
    freq = {}
    for c, _, t0, t1 in sweep_windows():
        sel = events[(events >= t0) & (events <= t1)]
        if len(sel) < 2 * pn.TAPS:
            raise NoiseError(f"coarse {c}: fewer than two periods of crossings in its window")
        n = np.arange(len(sel), dtype=float)
        slope = np.polyfit(n, sel, 1)[0]
        freq[c] = 1 / (pn.TAPS * slope)
    return nearest(bracketed(freq)), freq


def bracketed(freq):
    """freq (a dictionary by code) when its codes decide the nearest one: the frequency falls
    with the code, so a swept code at or below 3.2 GHz, or the last code of the range, stands
    for every code above it, and one at or above 3.2 GHz, or code 0, for every code below."""
    codes = sorted(freq)
    if any(freq[a] <= freq[b] for a, b in zip(codes, codes[1:])):
        raise NoiseError("the coarse sweep's frequency does not fall with the code: "
                         + ", ".join(f"{c}: {freq[c] / 1e9:.4f} GHz" for c in codes))
    low = freq[codes[-1]] <= F_TARGET or codes[-1] == max(COARSE_CODES)
    high = freq[codes[0]] >= F_TARGET or codes[0] == min(COARSE_CODES)
    if not (low and high):
        raise NoiseError(f"coarse {codes[0]} to {codes[-1]} run from {freq[codes[0]] / 1e9:.4f} to "
                         f"{freq[codes[-1]] / 1e9:.4f} GHz and do not bracket 3.2 GHz")
    return freq


def nearest(freq):
    """The code whose frequency (a dictionary by code) lies nearest 3.2 GHz."""
    return min(freq, key=lambda c: abs(freq[c] - F_TARGET))


def kick_plan(form):
    """Kicks of each kicked run as (phase, charge, node): the form's phases dealt to its runs
    in turn, so the runs interleave. In the first run the first kick is repeated with twice the
    charge right after it, before the period has drifted from the one read at the warm-up's
    end; the last run ends with the kick at vr."""
    runs = form["runs"]
    plans = []
    for r in range(runs):
        plan = [(phase, KICK_CHARGE, KICK_NODE) for phase in sorted(form["phases"])[r::runs]]
        if r == 0:
            plan.insert(1, (plan[0][0], 2 * KICK_CHARGE, KICK_NODE))
        if r == runs - 1:
            plan.append((0.0, VR_CHARGE, "vr"))
        plans.append(plan)
    return plans


def kick_schedule(plans, spacing):
    """Every kick of a ring's runs as (nominal time after the warm-up, phase, charge, node,
    run), in time order. Each run holds every kick's source, its own at full charge and the
    others' at a billionth, so all runs of a ring share one set of breakpoints and part only
    where a kick's charge differs."""
    out = []
    for r, plan in enumerate(plans):
        t = KICK_LEAD
        for phase, charge, node in plan:
            out.append((t, phase, charge, node, r))
            t += VR_WATCH if node == "vr" else spacing
    return sorted(out)


def run_length(schedule, run, warm):
    """End of a run: its last kick's nominal time and watch, with half a nanosecond of slack;
    the reference (run None) lasts as long as the longest."""
    if run is None:
        return max(run_length(schedule, r, warm) for r in {k[4] for k in schedule})
    t, _, _, node, _ = max(k for k in schedule if k[4] == run)
    return warm + t + (VR_WATCH if node == "vr" else TAIL) + 0.5e-9


def kick_deck(root, ring, code, vdd, vr, schedule, run, name, t_stop, f_start):
    """A run of the ring with the schedule's kicks (run None: the reference, all kicks at a
    billionth of their charge). Every run of a ring pauses once, at the end of its warm-up,
    reads the period and the last rising crossing of a1 - b1 there, and places each kick's
    charge centre at its phase after the first such crossing past its nominal time."""
    warm = WARM[ring]
    sources = {}
    for bit in range(3):
        first, last = vdd * ((START_COARSE >> bit) & 1), vdd * ((code[0] >> bit) & 1)
        if first != last:
            sources[f"c{bit}"] = f"pwl(0 {first:g} {START_SWITCH:.4e} {first:g} {START_SWITCH + 50e-12:.4e} {last:g})"
    lines = banner(name, "Ring with charge kicks for its impulse sensitivity")
    lines += ring_top(root, ring, code, vdd, sources)
    lines += ["", "* ---- test instruments: charge kicks, short current pulses into a1 and vr"]
    for u, (_, _, _, node, _) in enumerate(schedule):
        width = VR_WIDTH if node == "vr" else KICK_WIDTH
        lines.append(f"Ik{u:<2} 0 {node} pulse(0 0 1 {KICK_EDGE:.1e} {KICK_EDGE:.1e} {width:.1e} 1 1)")
    lines += ["", "* ---- start", *launch_lines(f_start)]
    if vr:
        lines.append(f".ic v(vr)={vr:.4f}")
    saved = [f"v({n})" for n in LINE] + ["v(vr)"]
    if run is None and ring == "offset":
        saved += [f"v(xring.{n})" for n in MID]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saved)}",
              f"stop when time > {warm:.4e}",
              f"tran {STEP:.4e} {t_stop:.5e} 0 {STEP:.4e}",
              f"let tfrom = {warm - 1.2e-9:.4e}", "let ta = -1", "let tb = -1",
              f"meas tran ta when v({KICK_NODE})=v(b1) rise=1 td=$&tfrom",
              f"meas tran tb when v({KICK_NODE})=v(b1) rise=3 td=$&tfrom",
              f"if (ta < 0) | (tb <= ta) | (tb > {warm + 0.2e-9:.4e})",
              "  echo ISFERROR no period of a1 - b1 at the end of the warm-up",
              "  quit",
              "end",
              "let per = (tb - ta)/2"]
    for u, (t_nominal, phase, charge, node, owner) in enumerate(schedule):
        width = VR_WIDTH if node == "vr" else KICK_WIDTH
        if owner != run:
            charge *= 1e-9
        current = charge / (width + KICK_EDGE)
        centre = KICK_EDGE + width / 2
        lines += [f"let tk = tb + (floor(({warm + t_nominal:.5e} - tb)/per) + {1 + phase:.6f})*per - {centre:.4e}",
                  f"alter @ik{u}[pulse] = [ 0 {current:.6e} $&tk {KICK_EDGE:.1e} {KICK_EDGE:.1e} {width:.2e} 1 1 ]",
                  f"echo ISFKICK {u} {node} {charge:.4e} $&tk"]
    lines += ["delete all", "resume",
              f"wrdata {name}_wave.txt {' '.join(saved)}", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_ports(ring):
    """ring_active's am and bm ports as nodes of the noise deck: the coils' mid nodes in the
    product's ring, the line nodes themselves in the zero-offset copy."""
    if ring == "offset":
        return [f"n{n}" for n in MID]
    am = [f"na{k}" for k in range(1, 8)] + ["nb0"]
    bm = [f"nb{k}" for k in range(1, 8)] + ["na0"]
    return am + bm


def ring_noise_deck(root, ring, vdd, code, bias, weights, f0, name):
    """ring_active with every line node, mid node and vr held at its level at each instant
    of the cycle. The weighted output is the phase rate sum h_n i_n over the held line nodes
    and vr; the plain output is the current into a1."""
    bits = top.code_bits(code)
    gates = ["gc0", "gc1", "gc2", "gm0", "gm1", "gm2", "gm3", "gt0", "gt1", "gt2", "gt3"]
    ports = " ".join(f"n{n}" for n in LINE) + " " + " ".join(held_ports(ring))
    held = LINE + (MID if ring == "offset" else [])
    lines = banner(name, ".noise of ring_active at the cycle's bias points")
    lines += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
              "", "* ---- test instruments: bias sources that hold each node at its level", f"Vdd nvdd 0 {vdd:g}"]
    for n in held:
        lines.append(f"V{n} n{n} 0 dc {bias[n][0]:.5f}")
    lines.append(f"Vvr nvr 0 dc {bias['vr'][0]:.5f} ac 1")
    for g, pin in zip(gates, top.CODE_PINS):
        lines.append(f"V{g} n{g} 0 dc {vdd * bits[pin]:g}")
    lines += ["", "* ---- device under test",
              f"Xact {ports} nvr nvdd 0 " + " ".join("n" + g for g in gates) + " ring_active",
              "", "* ---- outputs: phase rate (weights in rad/C) and the current into a1"]
    chain = LINE + ["vr"]
    for i, n in enumerate(chain):
        low = "0" if i == 0 else f"w{i}"
        high = "wout" if i == len(chain) - 1 else f"w{i + 1}"
        lines.append(f"Hw{n} {high} {low} V{n} 0")
    lines.append(f"Hu uout 0 V{KICK_NODE} 1")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for j in range(INSTANTS):
        lines.append(f"* instant {j}")
        for n in held + ["vr"]:
            lines.append(f"alter v{n} dc = {bias[n][j]:.5f}")
        for n in chain:
            lines.append(f"alter @hw{n}[gain] = {weights[n][j]:.6e}")
        lines += [f"noise v(wout) vvr lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise1",
                  f"wrdata {name}_w{j}.txt all", "destroy all",
                  f"noise v(uout) vvr dec {OFFSETS_PER_DECADE} {OFFSET_RANGE[0]:g} {OFFSET_RANGE[1]:g} 1",
                  "setplot noise1", f"wrdata {name}_u{j}.txt all", "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_noise_deck(vdd, vr_level, name):
    lines = banner(name, ".noise of bias_beta into vr held at its running level")
    lines += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
              "", "* ---- test instruments: supply, enable and vr held at its running level",
              f"Vdd nvdd 0 {vdd:g}", f"Ven nen 0 {vdd:g}", f"Vvr nvr 0 dc {vr_level:.5f} ac 1",
              "", "* ---- device under test", "Xbias nen nvdd 0 nvr bias_beta",
              "", "* ---- output: current into vr", "Hu uout 0 Vvr 1",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(uout) vvr dec {OFFSETS_PER_DECADE} {OFFSET_RANGE[0]:g} {OFFSET_RANGE[1]:g} 1",
              "setplot noise1", f"wrdata {name}_u.txt all", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

class Runner:
    """ngspice runs, at most jobs at once, started in the order given."""

    def __init__(self, jobs, reuse=False):
        self.jobs = jobs
        self.reuse = reuse
        self.waiting = []
        self.running = {}

    def add(self, name, text):
        """Queues a deck; with reuse, the deck must already have run in the folder with this
        very text (to analyse a run folder again), and nothing is run."""
        if self.reuse:
            if not (os.path.exists(name + ".log") and os.path.exists(name + ".sp")
                    and open(name + ".sp").read() == text):
                raise NoiseError(f"--reuse: {name} has not run here with this deck")
            check_log(name, 0)
            return
        with open(name + ".sp", "w") as f:
            f.write(text)
        self.waiting.append(name)

    def wait(self, names):
        """Runs the queue until every named run has ended; a failed run is an error."""
        while any(n in self.waiting or n in self.running for n in names):
            while self.waiting and len(self.running) < self.jobs:
                name = self.waiting.pop(0)
                log = open(name + ".log", "w")
                self.running[name] = subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=log,
                                                      stderr=subprocess.STDOUT)
            for name, process in list(self.running.items()):
                if process.poll() is not None:
                    del self.running[name]
                    check_log(name, process.returncode)
            time.sleep(0.5)

    def stop(self):
        for process in self.running.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def check_log(name, rc):
    text = open(name + ".log", errors="replace").read()
    where = os.path.abspath(name + ".log")
    if rc != 0:
        raise NoiseError(f"ngspice failed on {name} (exit {rc}); see {where}")
    for bad in ("ISFERROR", "Timestep too small", "fatal", "could not find a valid modelname",
                "Error on line", "Error: ", "singular matrix"):
        if bad in text:
            raise NoiseError(f"ngspice reported '{bad}' in {name}; see {where}")


def kick_log(name):
    """(index, node, charge, pulse start) of each kick from the run's log."""
    out = []
    for line in open(name + ".log", errors="replace"):
        words = line.split()
        if len(words) == 5 and words[0] == "ISFKICK":
            out.append((int(words[1]), words[2], float(words[3]), float(words[4])))
    return out


# ============================================================================
# Impulse sensitivity
# ============================================================================

def period_mean(wave, events, node, t0, t1):
    t = pn.column(wave, "time")
    v = pn.column(wave, f"v({node})")
    sel = (t >= t0) & (t <= t1)
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def smoothed_difference(ref, kicked, name, period, t0, t1, step=2e-12):
    """vr of a kicked run less the reference's, averaged over one period, on a uniform grid."""
    t_ref = pn.column(ref, "time")
    t_kick = pn.column(kicked, "time")
    grid = np.arange(t0, t1, step)
    mean_ref = pn.running_mean(t_ref, pn.column(ref, name), period, grid)
    mean_kick = pn.running_mean(t_kick, pn.column(kicked, name), period, grid)
    return grid, mean_kick - mean_ref


def ring_isf(ref, runs, period, events_from, notes):
    """Phase shift per unit charge at each line kick's phase, vr's sensitivity and relaxation,
    and the linearity ratio, from the kicked runs against the reference. runs: (name, wave,
    kicks) with each run's own kicks as from kick_log."""
    events_ref = pn.line_events(ref, events_from)
    shape = vr_run = None
    prepared = []
    for name, wave, kicks in runs:
        t_e, adv = pn.advance(events_ref, pn.line_events(wave, events_from))
        first = kicks[0][3]
        if np.any(t_e < first) and np.max(np.abs(adv[t_e < first])) > 1e-18:
            raise NoiseError(f"{name} left its reference before its first kick")
        t_end = min(t_e[-1], pn.column(wave, "time")[-1]) - period
        grid, dvr = smoothed_difference(ref, wave, "v(vr)", period, events_from, t_end)
        integral = np.concatenate([[0.0], np.cumsum(0.5 * (dvr[1:] + dvr[:-1]) * np.diff(grid))])
        prepared.append((name, kicks, t_e, adv, grid, dvr, np.interp(t_e, grid, integral), t_end))
        vr_kicks = [k for k in kicks if k[1] == "vr"]
        if vr_kicks:
            t_vr = vr_kicks[0][3] + KICK_EDGE + VR_WIDTH / 2
            shape, amplitude, residual = pn.fit_relaxation(grid, dvr, t_vr, t_end, after=period)
            vr_run = (name, t_vr, vr_kicks[0][2], amplitude, residual)
    if shape is None:
        raise NoiseError("no run kicked vr")

    samples = []
    linearity = h_vr = None
    for name, kicks, t_e, adv, grid, dvr, integral_e, t_end in prepared:
        centres = [k[3] + KICK_EDGE + (VR_WIDTH if k[1] == "vr" else KICK_WIDTH) / 2 for k in kicks]
        line = [i for i, k in enumerate(kicks) if k[1] != "vr"]
        steps, pushing_k, tau_a, rms = pn.kick_steps(t_e, adv, integral_e, np.interp(t_e, grid, dvr),
                                                     centres, t_end, SKIP, period)
        t_stop = min([centres[i] for i, k in enumerate(kicks) if k[1] == "vr"] + [t_end])
        line_centres = [centres[i] for i in line]
        amps = pn.vr_charges(grid, dvr, line_centres, shape, t_stop, VR_AFTER)
        shares = pn.vr_share(grid, dvr, line_centres, amps, shape, VR_AFTER)
        total = steps[line] + pushing_k * shares
        notes.append(f"{name}: {len(line)} line kicks, amplitude relaxation {tau_a * 1e9:.2f} ns, "
                     f"residual {rms * 1e15:.2f} fs, vr pushing {pushing_k:+.4f} a volt, vr's share "
                     f"{np.mean(np.abs(pushing_k * shares)) * 1e15:.1f} fs a kick against "
                     f"{np.mean(np.abs(total)) * 1e15:.1f} fs in all")
        for i, shift in zip(line, total):
            samples.append((pn.phase_of(events_ref, centres[i], KICK_SLOT), kicks[i][2],
                            2 * math.pi * shift / period))
        charges = [kicks[i][2] for i in line]
        doubled = [n for n, q in enumerate(charges) if abs(q - 2 * KICK_CHARGE) < 1e-18]
        if doubled:
            n = doubled[0]
            linearity = (total[n] / charges[n]) / (total[0] / charges[0])
        if name == vr_run[0]:
            _, t_vr, charge, amplitude, residual = vr_run
            v = [i for i, k in enumerate(kicks) if k[1] == "vr"][0]
            vr_total = steps[v] + pushing_k * amplitude * shape.integral(0.0)
            h_vr = 2 * math.pi * vr_total / period / charge
            notes.append(f"{name}: kick at vr, relaxation {shape.tau[0] * 1e9:.2f} and "
                         f"{shape.tau[1] * 1e9:.2f} ns ({shape.weight[1]:.0%} slow), residual "
                         f"{residual:.1%}, {vr_total * 1e15:+.1f} fs for {charge * 1e15:.0f} fC")
    single = [x for x in samples if abs(x[1] - KICK_CHARGE) < 1e-18]
    return {"phase": np.array([x[0] for x in single]),
            "h": np.array([x[2] / x[1] for x in single]),
            "h_vr": h_vr, "tau_vr": shape.centroid(), "linearity": linearity}


def fold(wave, events, nodes, periods, slot=KICK_SLOT):
    """Each node's level at INSTANTS phases of the cycle from the slot's crossing, averaged over
    the last whole periods of the run."""
    t = pn.column(wave, "time")
    starts = events[slot::pn.TAPS]
    if len(starts) < periods + 2:
        raise NoiseError("too few periods to fold")
    starts = starts[-periods - 2:-1]
    out = {}
    for n in nodes:
        v = pn.column(wave, f"v({n})")
        levels = np.zeros(INSTANTS)
        for a, b in zip(starts[:-1], starts[1:]):
            levels += np.interp(a + (b - a) * np.arange(INSTANTS) / INSTANTS, t, v)
        out[n] = levels / (len(starts) - 1)
    return out


# ============================================================================
# Phase noise
# ============================================================================

def offsets():
    decades = round(math.log10(OFFSET_RANGE[1] / OFFSET_RANGE[0]))
    return OFFSET_RANGE[0] * 10 ** (np.arange(decades * OFFSETS_PER_DECADE + 1) / OFFSETS_PER_DECADE)


def ring_phase_noise(name, devices, isf, header_table, bias_groups):
    """1/f^2 and 1/f^3 parts of each source's L at the offsets (power ratios), and the
    header's parts by bias_beta device group as {(group, "white" or "flicker"): L}."""
    grid = offsets()
    phase = np.arange(INSTANTS) / INSTANTS
    h_a1 = pn.periodic_interp(isf["phase"], isf["h"], phase)
    own = node_devices(devices, KICK_NODE)
    white = {s: np.zeros(len(grid)) for s in SOURCES}
    flicker = {s: np.zeros(len(grid)) for s in SOURCES}
    rate = {s: np.zeros(INSTANTS) for s in SOURCES if s != "header"}
    roots = {s: np.zeros((INSTANTS, len(grid))) for s in SOURCES if s != "header"}
    for j in range(INSTANTS):
        wtable = pn.read_table(f"{name}_w{j}.txt", "frequency")
        utable = pn.read_table(f"{name}_u{j}.txt", "frequency")
        if not np.allclose(utable["frequency"], grid, rtol=1e-6):
            raise NoiseError(f"{name}_u{j}.txt: unexpected offsets")
        for s in rate:
            group = [f"xact.{d[0]}" for d in devices if d[2] == s]
            rate[s][j] = float(pn.noise_contributions(wtable, group, "thermal")[0])
            roots[s][j] = np.sqrt(pn.noise_contributions(utable, [f"xact.{d}" for d in own[s]], "flicker"))
    for s in rate:
        white[s] = pn.white_l_cyclo(np.mean(rate[s]), grid)
        h_eff = h_a1 - isf["h_vr"] if s == "pmos" else h_a1
        # The a1 parts stand for the sixteen line nodes; the bank cells of a section are
        # shared by its two nodes.
        count = 8 if s == "bank" else 16
        flicker[s] = count * pn.flicker_l_cyclo(h_eff, roots[s], grid)
    if not np.allclose(header_table["frequency"], grid, rtol=1e-6):
        raise NoiseError("the header's noise table holds unexpected offsets")
    thermal = pn.noise_contributions(header_table, ["xbias"], "thermal")
    one_over_f = pn.noise_contributions(header_table, ["xbias"], "flicker")
    white["header"] = pn.supply_l(isf["h_vr"], isf["tau_vr"], thermal, grid)
    flicker["header"] = pn.supply_l(isf["h_vr"], isf["tau_vr"], one_over_f, grid)
    header = {}
    for group, owners in bias_groups.items():
        for part, kind in (("white", "thermal"), ("flicker", "flicker")):
            density = pn.noise_contributions(header_table, owners, kind)
            header[(group, part)] = pn.supply_l(isf["h_vr"], isf["tau_vr"], density, grid)
    for part, whole in (("white", white["header"]), ("flicker", flicker["header"])):
        if not np.allclose(sum(header[(g, part)] for g in bias_groups), whole, rtol=1e-6):
            raise NoiseError(f"bias_beta's device groups do not add up to its {part} noise")
    return grid, white, flicker, header


def summary(grid, white, flicker):
    w = sum(white.values())
    f = sum(flicker.values())
    out = {"total": w + f, "white": w, "flicker": f}
    at = {}
    for offset, tag in REPORTED:
        i = int(np.argmin(np.abs(np.log(grid / offset))))
        if abs(grid[i] / offset - 1) > 1e-6:
            raise NoiseError(f"{offset:g} Hz is not on the offset grid")
        at[tag] = i
    out["at"] = at
    out["corner"] = pn.corner(grid, f, w)
    return out


# ============================================================================
# Main
# ============================================================================

def figure_lines(figures):
    seen = set()
    out = []
    for name, value, fmt in figures:
        if name in seen:
            raise NoiseError(f"figure {name} given twice")
        if value is None or not math.isfinite(value):
            raise NoiseError(f"figure {name} could not be formed")
        seen.add(name)
        out.append(f"{name} = {value:{fmt}}")
    return out


def model_text(corner, f0, white_1mhz, flicker_100khz):
    return (f"# generated by benches/noise/ring_noise.py at {corner}, extracted ring "
            f"(estimate from the ISF and .noise)\n"
            f"f0_hz                 {f0:.4e}\n"
            f"white_fm_dbc_1mhz     {white_1mhz:.1f}\n"
            f"flicker_fm_dbc_100khz {flicker_100khz:.1f}\n")


def read_model_text(text):
    """Reads ring_noise.txt back: any departure from its form is an error."""
    lines = text.splitlines()
    if len(lines) != 4 or not lines[0].startswith("# generated by benches/noise/ring_noise.py"):
        raise NoiseError("ring_noise.txt must hold the generator's comment and three values")
    out = {}
    for key, line in zip(("f0_hz", "white_fm_dbc_1mhz", "flicker_fm_dbc_100khz"), lines[1:]):
        words = line.split()
        if len(words) != 2 or words[0] != key:
            raise NoiseError(f"ring_noise.txt: '{line}' where {key} was due")
        out[key] = float(words[1])
    return out


def level_text(ratio):
    """A phase-noise power in dBc/Hz, or "none" for a group without that kind of noise (the
    kit's resistors model no 1/f noise)."""
    return "   none" if ratio == 0 else f"{float(pn.dbc(ratio)):7.1f}"


def header_lines(result, header, bias_groups):
    """The header's L by bias_beta device group, thermal and 1/f, at the reported offsets."""
    grid, _, _, summ = result
    rows = ["ring_noise: header into vr by bias_beta device, L in dBc/Hz (thermal / 1/f) "
            "at " + ", ".join(key for _, key in REPORTED)]
    for group in HEADER_GROUPS:
        cells = [" / ".join(level_text(header[(group, part)][summ["at"][key]])
                            for part in ("white", "flicker")) for _, key in REPORTED]
        names = ", ".join(d.split(".")[1] for d in bias_groups[group])
        rows.append(f"ring_noise:   {group:<12} " + "   ".join(cells) + f"   ({names})")
    return "\n".join(rows)


def spectrum_text(corner, results, headers):
    """Phase noise by source at every offset, both rings, and the header's by bias_beta
    device group, for the plot."""
    rows = [f"# generated by benches/noise/ring_noise.py at {corner}: L by source, dBc/Hz "
            "(estimate from the ISF and .noise)",
            "ring offset_hz " + " ".join(f"{s}_white {s}_flicker" for s in SOURCES) + " total "
            + " ".join(f"{g}_white {g}_flicker" for g in HEADER_GROUPS)]
    for ring, (grid, white, flicker, summ) in results.items():
        for i, df in enumerate(grid):
            values = []
            for s in SOURCES:
                values += [white[s][i], flicker[s][i]]
            values.append(summ["total"][i])
            for g in HEADER_GROUPS:
                values += [headers[ring][(g, "white")][i], headers[ring][(g, "flicker")][i]]
            rows.append(f"{ring} {df:.4e} " + " ".join(f"{10 * math.log10(max(v, 1e-300)):.2f}" for v in values))
    return "\n".join(rows) + "\n"


def main(root, out, full, jobs, reuse=False):
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    began = time.monotonic()
    with open(env("SIGNOFF_NETLIST")) as f:
        netlist = f.read()
    devices = ring_devices(netlist)
    bias_groups = bias_devices(netlist)
    inductance = coil_inductance(netlist)
    vr0 = top.vr_start(corner, temp, vdd)
    runner = Runner(jobs, reuse)
    notes = []
    try:
        # code nearest 3.2 GHz
        sweep = f"{PREFIX}_sweep"
        runner.add(sweep, sweep_deck(root, vdd, vr0))
        runner.wait([sweep])
        coarse, freq = sweep_choice(pn.read_table(f"{sweep}_wave.txt"))
        code = (coarse, MEDIUM, TRACK)

        # kicked runs and their references, both rings
        form = FULL if full else SHORT
        runs = form["runs"]
        plans = kick_plan(form)
        schedules, names = {}, {}
        for ring in RINGS:
            # linearity is shown on the ring with the gate offset
            ring_plans = plans if ring == "offset" else [
                [k for k in p if abs(k[1] - 2 * KICK_CHARGE) > 1e-18] for p in plans]
            schedules[ring] = kick_schedule(ring_plans, form["spacing"])
            names[ring] = [(f"{PREFIX}_{ring}_ref", None)] + \
                [(f"{PREFIX}_{ring}_kick{r}", r) for r in range(runs)]
        for group in zip(*names.values()):
            for name, run in group:
                ring = "zero" if "_zero_" in name else "offset"
                t_stop = run_length(schedules[ring], run, WARM[ring])
                runner.add(name, kick_deck(root, ring, code, vdd, vr0, schedules[ring], run, name,
                                           t_stop, freq[coarse]))

        results, isfs = {}, {}
        for ring in RINGS:
            runner.wait([n for n, _ in names[ring]])
            events_from = WARM[ring] - EVENTS_BEFORE
            ref = pn.read_table(f"{names[ring][0][0]}_wave.txt")
            events = pn.line_events(ref, events_from)
            last = events[-8 * pn.TAPS:]
            period = (last[-1] - last[0]) / (len(last) - 1) * pn.TAPS
            kicked = [(n, pn.read_table(f"{n}_wave.txt"), [k for k in kick_log(n) if k[2] > 1e-18])
                      for n, _ in names[ring][1:]]
            isf = ring_isf(ref, kicked, period, events_from, notes)
            notes.append(f"the {'product' if ring == 'offset' else 'zero-offset'} ring crosses its "
                         f"sixteen taps in forward order from {events_from * 1e9:.1f} ns on, at "
                         f"{1 / period / 1e9:.4f} GHz (coarse {coarse}, medium {MEDIUM}, tracking {TRACK})")
            order = np.argsort(isf["phase"])
            isf["phase"], isf["h"] = isf["phase"][order], isf["h"][order]
            swing = pn.column(ref, f"v({KICK_NODE})")[pn.column(ref, "time") > events[-8 * pn.TAPS]]
            v_peak = (swing.max() - swing.min()) / 2
            c_section = (period / pn.TAPS) ** 2 / inductance
            q_max = c_section * v_peak
            gamma_dc, gamma_rms = pn.gamma_figures(isf["phase"], isf["h"], q_max)
            nodes = LINE + ["vr"] + ([f"xring.{n}" for n in MID] if ring == "offset" else [])
            levels = fold(ref, events, nodes, FOLD_PERIODS)
            bias = {n.replace("xring.", ""): v for n, v in levels.items()}
            phase = np.arange(INSTANTS) / INSTANTS
            weights = {n: pn.periodic_interp(isf["phase"], isf["h"],
                                             phase - (tap_of(n) - tap_of(KICK_NODE)) / pn.TAPS)
                       for n in LINE}
            weights["vr"] = np.full(INSTANTS, isf["h_vr"])
            isfs[ring] = dict(isf, q_max=q_max, gamma_dc=gamma_dc, gamma_rms=gamma_rms,
                              f0=1 / period, v_peak=v_peak, c_section=c_section)
            noise_name = f"{PREFIX}_{ring}_noise"
            runner.add(noise_name, ring_noise_deck(root, ring, vdd, code, bias, weights, 1 / period, noise_name))
            header = f"{PREFIX}_{ring}_header"
            runner.add(header, header_noise_deck(vdd, float(np.mean(bias["vr"])), header))
        runner.wait([f"{PREFIX}_{r}_{kind}" for r in RINGS for kind in ("noise", "header")])
    finally:
        runner.stop()

    headers = {}
    for ring in RINGS:
        header_table = pn.read_table(f"{PREFIX}_{ring}_header_u.txt", "frequency")
        grid, white, flicker, header = ring_phase_noise(f"{PREFIX}_{ring}_noise", devices,
                                                        isfs[ring], header_table, bias_groups)
        results[ring] = (grid, white, flicker, summary(grid, white, flicker))
        headers[ring] = header

    # figures
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = []
    for ring, tag in (("offset", ""), ("zero", "zero_")):
        isf = isfs[ring]
        grid, white, flicker, summ = results[ring]
        at = summ["at"]
        figures += [(f"{tag}f0_ghz", isf["f0"] / 1e9, ".5f"),
                    (f"{tag}isf_q_max_fc", isf["q_max"] * 1e15, ".1f"),
                    (f"{tag}isf_kicks", len(isf["h"]), "d"),
                    (f"{tag}isf_gamma_rms", isf["gamma_rms"], ".4f"),
                    (f"{tag}isf_gamma_dc", isf["gamma_dc"], ".4f"),
                    (f"{tag}isf_vr_rad_per_pc", isf["h_vr"] * 1e-12, ".4f"),
                    (f"{tag}isf_vr_gamma_dc", isf["h_vr"] * isf["q_max"], ".4f"),
                    (f"{tag}vr_relax_ns", isf["tau_vr"] * 1e9, ".2f")]
        if ring == "offset":
            figures.append(("isf_linearity", isf["linearity"], ".3f"))
            for offset, key in REPORTED:
                figures.append((f"pn_{key}_dbc", float(pn.dbc(summ["total"][at[key]])), ".1f"))
            for offset, key in REPORTED:
                total = summ["total"][at[key]]
                for s in SOURCES:
                    share = (white[s][at[key]] + flicker[s][at[key]]) / total * 100
                    figures.append((f"pn_{key}_share_{s}_pct", share, ".1f"))
            header = headers[ring]
            for offset, key in REPORTED:
                whole = white["header"][at[key]] + flicker["header"][at[key]]
                for group in HEADER_GROUPS:
                    for part, kind in (("white", "thermal"), ("flicker", "flicker")):
                        share = header[(group, part)][at[key]] / whole * 100
                        figures.append((f"header_{key}_share_{group}_{kind}_pct", share, ".1f"))
            figures += [("white_fm_dbc_1mhz", float(pn.dbc(summ["white"][at["1mhz"]])), ".1f"),
                        ("flicker_fm_dbc_100khz", float(pn.dbc(summ["flicker"][at["100khz"]])), ".1f"),
                        ("flicker_corner_khz", summ["corner"] / 1e3, ".1f")]
        else:
            figures += [("zero_pn_1mhz_dbc", float(pn.dbc(summ["total"][at["1mhz"]])), ".1f"),
                        ("zero_flicker_fm_dbc_100khz", float(pn.dbc(summ["flicker"][at["100khz"]])), ".1f")]
    def flicker_at(ring, sources):
        grid, _, flicker, summ = results[ring]
        return float(pn.dbc(sum(flicker[s][summ["at"]["100khz"]] for s in sources)))

    amplifier = ("nmos", "pmos", "gate_res")
    offset_fl, zero_fl = (flicker_at(r, SOURCES) for r in RINGS)
    offset_amp, zero_amp = (flicker_at(r, amplifier) for r in RINGS)
    figures += [("flicker_gain_db", zero_fl - offset_fl, ".1f"),
                ("flicker_amp_dbc_100khz", offset_amp, ".1f"),
                ("zero_flicker_amp_dbc_100khz", zero_amp, ".1f"),
                ("flicker_gain_amp_db", zero_amp - offset_amp, ".1f")]
    figures += [("coarse_code", coarse, "d"),
                ("cpu_min", (cpu.ru_utime + cpu.ru_stime) / 60, ".1f"),
                ("wall_min", (time.monotonic() - began) / 60, ".1f")]
    lines = figure_lines(figures)

    offset = isfs["offset"]
    white_1mhz = float(pn.dbc(results["offset"][3]["white"][results["offset"][3]["at"]["1mhz"]]))
    with open(out, "w") as f:
        f.write(model_text(corner, offset["f0"], white_1mhz, offset_fl))
    read_model_text(open(out).read())
    with open(f"{PREFIX}_spectrum.txt", "w") as f:
        f.write(spectrum_text(corner, results, headers))

    print(f"ring_noise: estimates from the impulse sensitivity (charge kicks in transients) and "
          f".noise at the cycle's bias points, extracted ring at {corner}, coarse {coarse} medium "
          f"{MEDIUM} tracking {TRACK}; ngspice has no periodic noise analysis, so none of these "
          f"is a simulated noise")
    print(f"ring_noise: q_max = C_s V_p, C_s = (T0/16)^2 / Ls = {offset['c_section'] * 1e15:.0f} fF the "
          f"section capacitance that the line's delay implies, V_p = {offset['v_peak']:.3f} V half the "
          f"peak-to-peak swing of a1; Gamma is the phase shift per kick charge times q_max, read "
          f"after the amplitude and vr have settled")
    for note in notes:
        print(f"ring_noise: {note}")
    print(header_lines(results["offset"], headers["offset"], bias_groups))
    for line in lines:
        print(line)


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", default=os.path.dirname(os.path.dirname(HERE)))
    ap.add_argument("--out", default=f"{PREFIX}.txt")
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("RING_NOISE_JOBS", JOBS)))
    ap.add_argument("--reuse", action="store_true", help="take decks already run in the folder as run")
    ap.add_argument("--half-step", action="store_true", help="kicked runs at 400 steps a cycle")
    a = ap.parse_args()
    if a.half_step:
        STEP /= 2
    try:
        out = os.path.abspath(a.out) if os.path.dirname(a.out) else a.out
        os.chdir(env("SIGNOFF_DIR"))
        main(os.path.abspath(a.root), os.path.abspath(out), a.full, a.jobs, a.reuse)
    except (NoiseError, OSError, ValueError) as exc:
        fail(str(exc))
