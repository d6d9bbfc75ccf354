#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py   DCO and TDC measurements fitted for the loop model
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

sys.path.insert(0, os.path.join(os.path.dirname(os.path.realpath(__file__)), ".."))
import kusari_top as top  # noqa: E402

# ============================================================================
# Schedule
# ============================================================================

TAPS = top.TAPS
F_TARGET = 3.2e9
TRACK_CODES = (0, 1, 2, 4, 8, 15)
MEDIUM_HELD = 8
TRACK_HELD = 8

COARSE_ORDER = (4, 5, 6, 7, 3, 2, 1, 0)
TRACK_ORDER = (4, 2, 1, 0, 15, 8)     # the last, at TRACK_HELD, gives the tap thresholds

# Medium codes measured, in order, with the tracking sweep entered after MEDIUM_HELD: 4 to 12
# hold the lock codes at the three corners with their hops, the carry from 7 to 8 and the group
# 8 to 11 whose low-bit steps form the codes left out, and 0 is the lowest group's base. Codes
# 0 and 4 come first, so the tracking sweep starts over 22 ns after the coarse step to the
# chosen code: vr still creeps then, and 16 ns after it the tracking steps read 6 to 20% larger
# at ss.
MEDIUM_ORDER = (0, 4, 12, 11, 10, 9, 8, 7, 6, 5)
MEDIUM_SOURCE = 8

# Times in s. A window opens at its code change; the period is measured over its last part.
# A code change reaches the ring through bank_drv's edges of about 1 ns, and the period then
# creeps as vr settles by an amount that grows with the capacitance switched. Each wait below
# was read on the extracted ring at tt with every code held 8 ns and CKREF quiet, and the
# percentages are the error of a window against the settled frequency, as a share of its step.
START_HOLD = 4.5e-9            # ring start: a 300 ppm ripple lasts past 8 ns, 230 ppm at 4.5 ns
SETTLE_COARSE_OFF = 1.5e-9     # coarse bits only turning off: 7 to 3 within 2%
SETTLE_COARSE = 2.0e-9         # one MIM unit turning on: 4 to 5 and 6 to 7 within 2.2%
SETTLE_COARSE_ON = 3.0e-9      # two or more units on: 5 to 6 read 19% short 1.6 ns after
SETTLE_CHOSEN = 4.0e-9         # sweep's last code to the chosen one, medium 8 to 0: 0.2%
SETTLE_MEDIUM = 1.25e-9        # one medium unit switched (9 to 8): within 2.6%
SETTLE_MEDIUM_BITS = 2.5e-9    # up to four units switched (10 to 9, 0 to 4): within 2.4%
SETTLE_CARRY = 3.5e-9          # more than four (4 to 12, 12 to 11, 8 to 7): 0.2 to 0.6 MHz left
# The loop holds a tracking code for one reference period, so a tracking window stands for the
# mean frequency over that period after the change: read 3 to 5 ns after it, every step of the
# sweep came within 4% of its step of the mean over 0.8 to 8 ns. The windows keep clear of
# CKREF's edges, which puts each in a half period of its own, so an earlier read saves no time
# and reads the multi-bit steps short (8 to 4 by 6% from 1.5 ns), which the separable model
# multiplies at the carry from 7 to 8.
SETTLE_TRACK = 3.0e-9
MEASURE_COARSE = 0.85e-9       # two periods of every tap at the lowest band, 2.35 GHz
MEASURE_MEDIUM = 0.9e-9
MEASURE_TRACK = 2.0e-9
THRESHOLD_PRECHARGE = 1.5e-9   # the centre code's window holds this much of CKREF low
CHOICE_PAUSE = 0.15e-9         # the run pauses at the coarse sweep's end to choose the code
SAMPLES_FROM = 4e-9            # CKREF edges before this find the tap buffers' bias still settling

REF_FIRST = 0.75e-9
REF_PERIOD = 10e-9
CODE_EDGE = 50e-12          # code source edges, as the logic's bridges in the loop deck

# The loop deck's logic drives its code pins from CKREF through an adc_bridge (10 ps) and a
# dac_bridge (50 ps ramp): the pin's half swing comes 35 ps after CKREF's.
LOGIC_DELAY = 10e-12 + CODE_EDGE / 2

# The second run repeats the coarse sweep about 50 C from the corner's temperature, towards the
# far end of the specified -40 to 125 C, then measures the medium and tracking codes below at
# the chosen coarse code. Medium 0, 4 and 12 come at the first run's times and from the same
# codes, 8 follows 12, and tracking 0 follows medium 8. Each bank's other codes are formed from
# their ratio to the corner's table (second_table) and written into the fit file as formed. At tt on the extracted ring, against the
# earlier second run of the full schedule, medium 8 read 0.11 MHz lower, tracking 0 0.09 MHz
# lower and tracking 15 0.04 MHz higher, every formed code came within 0.16 MHz, and the model's
# figures held (model bench at tt: drift held 60.5 against 60.4 C, TIE 7.68 against 7.96 ps).
SECOND_OFFSET = 50.0
TEMP_RANGE = (-40.0, 125.0)
SECOND_MEDIUM = (0, 4, 12, 8)
SECOND_TRACK = (0, 15)

# Scopes: the model bench's fit (every window), the loop bench's, whose model only runs ten
# cycles at the corner's temperature from the centre medium code, and the model bench's second
# run at another temperature.
MODEL, LOOP, SECOND = "model", "loop", "second"
CHOSEN = "chosen.txt"

EXCLUDE_BEFORE = 50e-12     # tap crossings this close before a CKREF edge are no precharge
EXCLUDE_AFTER = 400e-12     # nor those this close after its falling edge
READ_AFTER = 4.5e-9         # saff outputs resolved (4 ns at ss)
SAMPLE_SEARCH = (-60e-12, 180e-12)   # narrower than the shortest period, so never aliased
SAMPLE_GRID = 0.05e-12
F_FUNDAMENTAL = (2.2e9, 4.5e9)


class FitError(Exception):
    pass


def precharge_time(t0, t1):
    """Time inside [t0, t1] with the reference low, clear of its edges, at the source."""
    total, k = 0.0, 0
    while REF_FIRST + k * REF_PERIOD < t1:
        low_from = REF_FIRST + k * REF_PERIOD + REF_PERIOD / 2 + EXCLUDE_AFTER
        low_to = REF_FIRST + (k + 1) * REF_PERIOD - EXCLUDE_BEFORE
        total += max(0.0, min(t1, low_to) - max(t0, low_from))
        k += 1
    return total


def clear_of_reference(begin, length):
    """The earliest start from begin of a window of this length that holds no CKREF edge nor
    the flops' kick after one. A kick moves the ring's edges by about 0.1 ps, 50 ppm over a
    tracking window, so the tracking windows and the loop codes' medium windows are placed so."""
    k = max(0, math.floor((begin - EXCLUDE_AFTER - REF_FIRST) / (REF_PERIOD / 2)))
    while True:
        edge = REF_FIRST + k * REF_PERIOD / 2
        k += 1
        if edge <= begin - EXCLUDE_AFTER:
            continue
        if edge >= begin + length + EXCLUDE_BEFORE:
            return begin
        begin = edge + EXCLUDE_AFTER


def schedule(chosen=None, scope=MODEL):
    """Windows as (bank, code index, code, t_change, t_measure_from, t_end). Before the coarse
    code nearest 3.2 GHz is chosen (chosen None) only the coarse sweep is listed.

    The tracking sweep, whose steps are the smallest, is entered from medium 8 in the middle of
    the medium sweep, well after the coarse step. Its last window, at the centre code, also
    gives the tap thresholds, so it holds THRESHOLD_PRECHARGE of CKREF low. The loop's scope
    ends with the tracking sweep, and the medium codes after it are formed. The second run's
    scope measures SECOND_MEDIUM, then SECOND_TRACK from medium 8."""
    out = []
    t = 0.0
    last = None
    for c in COARSE_ORDER:
        settle = START_HOLD - MEASURE_COARSE if last is None else coarse_settle(c, last)
        begin = t + settle
        out.append(("coarse", c, (c, MEDIUM_HELD, TRACK_HELD), t, begin, begin + MEASURE_COARSE))
        t = begin + MEASURE_COARSE
        last = c
    if chosen is None:
        return out
    t += CHOICE_PAUSE

    def medium(m, last):
        begin = t + medium_settle(m, last)
        if 4 <= m <= 12:
            begin = clear_of_reference(begin, MEASURE_MEDIUM)
        out.append(("medium", m, (chosen, m, TRACK_HELD), t, begin, begin + MEASURE_MEDIUM))
        return begin + MEASURE_MEDIUM

    order = medium_order(scope)
    held = order.index(MEDIUM_HELD)
    last = None
    for m in order[:held + 1]:
        t = medium(m, last)
        last = m
    for k in SECOND_TRACK if scope == SECOND else TRACK_ORDER:
        begin = clear_of_reference(t + SETTLE_TRACK, MEASURE_TRACK)
        while k == TRACK_HELD and precharge_time(begin, begin + MEASURE_TRACK) < THRESHOLD_PRECHARGE:
            begin = clear_of_reference(begin + 0.1e-9, MEASURE_TRACK)
        out.append(("track", k, (chosen, MEDIUM_HELD, k), t, begin, begin + MEASURE_TRACK))
        t = begin + MEASURE_TRACK
    last = MEDIUM_HELD
    for m in order[held + 1:]:
        t = medium(m, last)
        last = m
    return out


def medium_order(scope):
    if scope not in (MODEL, LOOP, SECOND):
        raise FitError(f"unknown scope {scope}")
    if scope == SECOND:
        return SECOND_MEDIUM
    return MEDIUM_ORDER if scope == MODEL else MEDIUM_ORDER[:MEDIUM_ORDER.index(MEDIUM_HELD) + 1]


def units(before, after):
    """Bank units switched on and off by a code change: bit b counts 2^b."""
    return after & ~before, before & ~after


def coarse_settle(c, last):
    """The wait of a coarse window entered from last, by the MIM units turning on: the coarse
    bank settles more slowly after a unit turns on than after one turns off."""
    on, _ = units(last, c)
    if on == 0:
        return SETTLE_COARSE_OFF
    return SETTLE_COARSE if on == 1 else SETTLE_COARSE_ON


def medium_settle(m, last):
    """The wait of a medium window entered from last (None: from the coarse sweep). The creep
    grows with the units switched either way."""
    if last is None:
        return SETTLE_CHOSEN
    on, off = units(last, m)
    switched = on + off
    if switched == 1:
        return SETTLE_MEDIUM
    return SETTLE_MEDIUM_BITS if switched <= 4 else SETTLE_CARRY


def formed_medium(measured):
    """All sixteen medium frequencies from the measured ones (a dictionary by code). Bit 0's
    step grows with bit 1 on and neither bit's step is constant across the bank, so a code left
    out takes the low-bit step of MEDIUM_SOURCE's group (codes 8 to 11) over its own group's
    base: f(m) = f(m & 12) + f(8 | m & 3) - f(8)."""
    group = [MEDIUM_SOURCE | low for low in range(4)]
    for m in group:
        if m not in measured:
            raise FitError(f"medium {m} is needed to form the other codes and was not measured")
    out = {}
    for m in range(16):
        if m in measured:
            out[m] = measured[m]
            continue
        base = m & ~3
        if base not in measured:
            raise FitError(f"medium {m} cannot be formed: its group's base {base} was not measured")
        out[m] = measured[base] + measured[MEDIUM_SOURCE | (m & 3)] - measured[MEDIUM_SOURCE]
    return out


def coarse_end():
    return schedule()[-1][5]


def second_temperature(temp):
    """SECOND_OFFSET from temp towards the farther end of TEMP_RANGE."""
    low, high = TEMP_RANGE
    if not low <= temp <= high:
        raise FitError(f"{temp:g} C lies outside the specified {low:g} to {high:g} C")
    return temp + SECOND_OFFSET if high - temp >= temp - low else temp - SECOND_OFFSET


def ring_source(netlist):
    """'extracted' when the first ring_active in a bench's netlist is flat, as Magic's is, and
    'schematic' when it holds the ring_section cells; ngspice keeps a subcircuit's first
    definition."""
    body = re.search(r"(?ims)^\.subckt\s+ring_active\b(.*?)^\.ends\b", netlist)
    if not body:
        raise FitError("the bench's netlist holds no ring_active")
    sections = re.search(r"(?im)^x\S*\s.*\sring_section(_track)?\s*$", body[1])
    return "schematic" if sections else "extracted"


# ============================================================================
# Waveform measurements
# ============================================================================

def read_wave(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: names in lower case to columns."""
    if not os.path.exists(path):
        raise FitError(f"{path}: no such waveform file")
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
        rows = []
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(names):
                raise FitError(f"{path}:{n}: {len(parts)} columns, expected {len(names)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise FitError(f"{path}:{n}: a field is not a number") from None
    if not names or names[0] != "time" or len(rows) < 10:
        raise FitError(f"{path}: no time column or too few rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise FitError(f"{path}: a value is not finite or time runs backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(w, name):
    if name not in w:
        raise FitError(f"the waveform has no column {name}")
    return w[name]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    a, b = v[:-1], v[1:]
    if rising:
        idx = np.where((a < level) & (b >= level))[0]
    else:
        idx = np.where((a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def pooled_period(edge_sets, t0, t1):
    """Period from the rising edges of several taps inside [t0, t1]: the least-squares slope of
    time against cycle count, one intercept for each tap."""
    num = den = 0.0
    for edges in edge_sets:
        edges = np.asarray(edges, float)
        sel = edges[(edges >= t0) & (edges <= t1)]
        if len(sel) < 2:
            raise FitError(f"fewer than two edges of a tap between {t0:.4e} and {t1:.4e} s")
        gaps = np.diff(sel)
        if np.max(gaps) > 1.5 * np.min(gaps):
            raise FitError(f"a missing or extra edge between {t0:.4e} and {t1:.4e} s")
        n = np.arange(len(sel), dtype=float)
        num += float(np.sum((n - n.mean()) * (sel - sel.mean())))
        den += float(np.sum((n - n.mean()) ** 2))
    if den <= 0:
        raise FitError(f"no whole cycle between {t0:.4e} and {t1:.4e} s")
    return num / den


def circular_mean(fractions):
    """Mean of phases given as fractions of a period, in [0, 1)."""
    angles = 2 * math.pi * np.asarray(fractions, float)
    return (math.atan2(float(np.mean(np.sin(angles))), float(np.mean(np.cos(angles))))
            / (2 * math.pi)) % 1.0


def tap_thresholds(ph0_edges, rise_sets, fall_sets, t0, t1, allowed=None):
    """RISE and FALL of each tap: the delay from each PH0 rising edge in [t0, t1) to the tap's
    next crossing, as a fraction of that cycle. allowed(t) may reject crossings."""
    starts = [x for x in ph0_edges if t0 <= x < t1]
    if len(starts) < 3:
        raise FitError(f"fewer than three PH0 cycles between {t0:.4e} and {t1:.4e} s")
    out = []
    for rises, falls in zip(rise_sets, fall_sets):
        pair = []
        for crossing_times in (rises, falls):
            fractions = []
            for a, b in zip(ph0_edges[:-1], ph0_edges[1:]):
                if not t0 <= a < t1:
                    continue
                inside = [x for x in crossing_times if a <= x < b]
                if len(inside) > 1:
                    raise FitError(f"a tap crosses twice in the PH0 cycle at {a:.4e} s")
                if inside and (allowed is None or allowed(inside[0])):
                    fractions.append((inside[0] - a) / (b - a))
            if len(fractions) < 2:
                raise FitError(f"fewer than two crossings of a tap between {t0:.4e} and {t1:.4e} s")
            spread = max(abs(((x - circular_mean(fractions)) + 0.5) % 1 - 0.5) for x in fractions)
            if spread > 0.02:
                raise FitError(f"a tap's crossing moves {spread:.3f} of a period within a window")
            pair.append(circular_mean(fractions))
        out.append(tuple(pair))
    return out


def phase_at(ph0_edges, t):
    """DCO phase in periods, counted from the first PH0 rising edge, by interpolation."""
    i = int(np.searchsorted(ph0_edges, t, side="right")) - 1
    if i < 0 or i + 1 >= len(ph0_edges):
        raise FitError(f"no PH0 cycle around {t:.4e} s")
    return i + (t - ph0_edges[i]) / (ph0_edges[i + 1] - ph0_edges[i])


def fit_sample_delay(samples, thresholds, ph0_edges, rising):
    """The delay from the CKREF edge to the sampling instant that makes the thresholds read the
    bits the flops resolved, from the taps whose input was rising (or falling) at the sample.
    A wrong bit costs the distance by which its threshold misses, so a flop that read a tap
    within a picosecond of its threshold the other way moves the delay only a little: the
    middle of the delays of least cost. samples is a list of (CKREF edge time, bits). Returns
    (delay, wrong bits there, width of the span of least cost)."""
    if len(samples) < 3:
        raise FitError(f"only {len(samples)} CKREF edges with resolved flops")
    grid = np.arange(SAMPLE_SEARCH[0], SAMPLE_SEARCH[1] + SAMPLE_GRID / 2, SAMPLE_GRID)
    cost = np.zeros(len(grid))
    wrong = np.zeros(len(grid), int)
    for t_edge, bits in samples:
        phase_at(ph0_edges, t_edge + grid[0])
        phase_at(ph0_edges, t_edge + grid[-1])
        phases = np.interp(t_edge + grid, ph0_edges, np.arange(len(ph0_edges), dtype=float))
        for k, (r, f) in enumerate(thresholds):
            after_rise = (phases - r + 0.5) % 1 - 0.5
            after_fall = (phases - f + 0.5) % 1 - 0.5
            mine = (np.abs(after_rise) <= np.abs(after_fall)) == rising
            # a rising input reads 1 once past RISE, a falling one 0 once past FALL
            distance = after_rise if rising else -after_fall
            miss = np.maximum(0.0, -distance) if bits[k] else np.maximum(0.0, distance)
            cost += np.where(mine, miss, 0.0)
            wrong += mine & (miss > 0)
    best = float(np.min(cost))
    where = np.where(cost <= best + 1e-6)[0]
    if np.any(np.diff(where) != 1):
        raise FitError("the sampling delay is ambiguous: separate spans of least cost")
    if where[0] == 0 or where[-1] == len(grid) - 1:
        raise FitError("the sampling delay lies at the end of its search range")
    if best > 0.01 * len(samples):
        raise FitError(f"no sampling delay reads the flops: {best:.3f} periods of misses")
    lo, hi = grid[where[0]], grid[where[-1]]
    middle = (where[0] + where[-1]) // 2
    return (lo + hi) / 2, int(wrong[middle]), hi - lo


# ============================================================================
# Deck
# ============================================================================

def pwl_levels(windows, pin, vdd):
    """PWL of one code pin over the listed windows, with CODE_EDGE edges at each change."""
    points, last = [], None
    for _, _, code, t_change, _, _ in windows:
        level = vdd * top.code_bits(code)[pin]
        if last is None:
            points.append((0.0, level))
        elif level != last:
            points.append((t_change, last))
            points.append((t_change + CODE_EDGE, level))
        last = level
    return " ".join(f"{t:.5e} {v:g}" for t, v in points)


def code_changes(windows):
    """(time, pin, rising) of every tracking pin change after the first window."""
    out = []
    for before, after in zip(windows[:-1], windows[1:]):
        a, b = top.code_bits(before[2]), top.code_bits(after[2])
        for pin in top.CODE_PINS:
            if pin.startswith("t") and a[pin] != b[pin]:
                out.append((after[3], pin, b[pin] == 1))
    return out


def full_schedule_pins(vdd, scope):
    """Every pin's PWL over the whole run, with the coarse code after the sweep left at the
    sweep's last: a series source per coarse pin steps it to the chosen code."""
    windows = schedule(chosen=COARSE_ORDER[-1], scope=scope)
    return {pin: pwl_levels(windows, pin, vdd) for pin in top.CODE_PINS}


def saved_vectors(second=False):
    out = [f"v(PH{k})" for k in range(TAPS)] + ["v(CKREF)", "v(xdut.vr)"]
    if second:
        return out
    out += [f"v(xdut.smp{k})" for k in range(TAPS)]
    out += [f"v(xdut.xtdc.xs{k}.vref)" for k in range(TAPS)]
    out += [f"v(q{k})" for k in range(TAPS)]
    out += [f"v(xdut.g{pin})" for pin in top.CODE_PINS if pin.startswith("t")]
    return out


def header_at(temp):
    """The corner's header with its temperature replaced: a .temp card outranks an option."""
    with open(env("SIGNOFF_HEADER")) as f:
        every = f.readlines()
    lines = [line for line in every if not line.lower().startswith(".temp")]
    if len(lines) == len(every):
        raise FitError("the corner's header sets no temperature")
    path = os.path.abspath("header_second.spice")
    with open(path, "w") as f:
        f.writelines(lines)
        f.write(f".temp {temp:g}\n")
    return path


def deck_text(root, vdd, vr, python, me, scope=MODEL, second=None):
    """The fit deck at the corner's temperature, which pauses after the coarse sweep to choose
    the coarse code, or with second = (temperature, chosen code) the second run's schedule at
    that temperature from the chosen code, for its frequencies alone."""
    name = "fit_second" if second else "fit"
    if second:
        temp, chosen = second
        windows = schedule(chosen=chosen, scope=SECOND)
        pins = {pin: pwl_levels(windows, pin, vdd) for pin in top.CODE_PINS}
    else:
        windows = schedule(chosen=COARSE_ORDER[-1], scope=scope)
        pins = full_schedule_pins(vdd, scope)
    stop_all = windows[-1][5] + 0.05e-9
    saved = " ".join(saved_vectors(second is not None))
    lines = [
        "* ----------------------------------------------------------------------------",
        f"* {name}.sp   Blocks of the loop at stepped codes (written by fit.py)",
        "* ----------------------------------------------------------------------------",
        *top.includes(root, header_at(second[0]) if second else None),
        "",
        "* ---- options",
        ".options method=trap klu",
        "",
        "* ---- supply and enable",
        *top.supply(),
        "",
        "* ---- reference through 50 ohm, 100 ps edges",
        f"Vref ref_src 0 pulse(0 {{vdd}} {REF_FIRST - top.EDGE / 2:.4e} {top.EDGE:.1e} "
        f"{top.EDGE:.1e} {REF_PERIOD / 2 - top.EDGE:.4e} {REF_PERIOD:.4e})",
        *top.reference_pad("ref_src"),
        "",
        "* ---- device under test",
        *top.dut(),
        "",
        "* ---- code sources, 50 ps edges",
    ]
    if not second:
        lines.append("* A coarse pin's second source steps it to the chosen code after the sweep.")
    for pin in top.CODE_PINS:
        if pin.startswith("c") and not second:
            lines.append(f"Vs_{pin} sw_{pin} 0 pwl({pins[pin]})")
            lines.append(f"Va_{pin} s_{pin} sw_{pin} pulse(0 0 1 {CODE_EDGE:.1e} {CODE_EDGE:.1e} 1 2)")
        else:
            lines.append(f"Vs_{pin} s_{pin} 0 pwl({pins[pin]})")
    lines += [
        *top.code_drivers("s_"),
        "",
        "* ---- start",
        *top.start(vdd, vr),
        "",
        "* ---- control",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
    ]
    if second:
        lines += [f"tran {top.STEP:.4e} {stop_all:.6e} 0 {top.STEP:.4e}",
                  f"wrdata {name}_wave.txt {saved}"]
    else:
        t_choose = coarse_end() + CHOICE_PAUSE / 3
        lines += [
            f"stop when time > {t_choose:.6e}",
            f"tran {top.STEP:.4e} {stop_all:.6e} 0 {top.STEP:.4e}",
            f"wrdata coarse.txt v(PH0) v(PH4) v(PH8) v(PH12) v(CKREF)",
            f"set choice = ( `{python} {me} --choose coarse.txt --vdd {vdd}` )",
            "let chosen = $choice[1]",
            "if chosen < 0",
            "  echo FITERROR no coarse code chosen",
            "  quit",
            "end",
            "delete all",
        ]
        for bit in range(3):
            lines.append(f"alter @va_c{bit}[pulse] = [ 0 $choice[{bit + 2}] {coarse_end() + CHOICE_PAUSE:.6e} "
                         f"{CODE_EDGE:.1e} {CODE_EDGE:.1e} 1 2 ]")
        lines += ["resume", f"wrdata {name}_wave.txt {saved}"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Analysis
# ============================================================================

def ckref_edges(w, vdd):
    t, v = column(w, "time"), column(w, "v(ckref)")
    return crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)


def window_frequency(w, vdd, window, taps=range(TAPS)):
    """Mean frequency over a window's measurement. The flops' load step at CKREF edges moved
    the PH edges by under 0.1 ps at tt, so no reference edge is left out."""
    t = column(w, "time")
    _, _, _, _, t0, t1 = window
    edge_sets = [crossings(t, column(w, f"v(ph{k})"), vdd / 2, True) for k in taps]
    f = 1 / pooled_period(edge_sets, t0, t1)
    if not F_FUNDAMENTAL[0] < f < F_FUNDAMENTAL[1]:
        raise FitError(f"window {window[0]} {window[1]}: {f / 1e9:.4f} GHz is no fundamental")
    return f


def choose_coarse(frequencies):
    """The coarse code whose frequency (a dictionary by code) lies nearest 3.2 GHz."""
    return min(frequencies, key=lambda c: abs(frequencies[c] - F_TARGET))


def choose_command(path, vdd):
    """The chosen coarse code and each coarse pin's step from the sweep's last code."""
    try:
        w = read_wave(path)
        f = {win[1]: window_frequency(w, vdd, win, taps=(0, 4, 8, 12)) for win in schedule()}
        chosen = choose_coarse(f)
    except (FitError, OSError, ValueError, ArithmeticError) as exc:
        print(f"fit: coarse choice: {exc}", file=sys.stderr)
        print("-1 0 0 0")
        return
    # written whole and then renamed, as the second run starts once the name appears
    with open(CHOSEN + ".part", "w") as out:
        out.write(f"{chosen}\n")
    os.replace(CHOSEN + ".part", CHOSEN)
    last = COARSE_ORDER[-1]
    steps = [vdd * (((chosen >> bit) & 1) - ((last >> bit) & 1)) for bit in range(3)]
    print(f"{chosen} " + " ".join(f"{s:g}" for s in steps))


def flop_samples(w, vdd, rises):
    """(CKREF edge, bits) for every edge whose flops can be read before the next edge."""
    t = column(w, "time")
    out = []
    for n, edge in enumerate(rises):
        at = edge + READ_AFTER
        if at > t[-1] or (n + 1 < len(rises) and rises[n + 1] < at):
            continue
        bits = []
        for k in range(TAPS):
            v = float(np.interp(at, t, column(w, f"v(q{k})")))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise FitError(f"flop {k} unresolved {READ_AFTER * 1e9:.1f} ns after the CKREF "
                               f"edge at {edge:.4e} s ({v:.3f} V)")
            bits.append(1 if v > vdd / 2 else 0)
        out.append((edge, bits))
    return out


def bank_delay(w, vdd, changes):
    """Mean delay from a tracking code source's half swing to its bank gate's."""
    t = column(w, "time")
    delays = []
    for t_change, pin, rising in changes:
        gate = crossings(t, column(w, f"v(xdut.g{pin})"), vdd / 2, rising)
        later = gate[gate > t_change]
        if not len(later) or later[0] - t_change > 5e-9:
            raise FitError(f"bank gate g{pin} did not follow its code change at {t_change:.4e} s")
        delays.append(later[0] - (t_change + CODE_EDGE / 2))
    if len(delays) < 2:
        raise FitError("fewer than two tracking code changes to time")
    return float(np.mean(delays)), len(delays)


def table_frequencies(w, vdd, chosen, scope=MODEL):
    """Every window's frequency, by (bank, code), with the medium codes left out formed (in the
    second run's scope, the measured codes alone)."""
    windows = schedule(chosen, scope)
    t = column(w, "time")
    if t[-1] < windows[-1][5] * (1 - 1e-6):
        raise FitError(f"the run ended at {t[-1]:.4e} s, before {windows[-1][5]:.4e} s")
    freq = {}
    for win in windows:
        freq[(win[0], win[1])] = window_frequency(w, vdd, win)
    if scope == SECOND:
        return freq
    medium = formed_medium({m: freq[("medium", m)] for m in medium_order(scope)})
    freq.update({("medium", m): f for m, f in medium.items()})
    return freq


def measure(w, vdd, chosen, scope=MODEL):
    windows = schedule(chosen, scope)
    rises, falls = ckref_edges(w, vdd)
    t = column(w, "time")
    freq = table_frequencies(w, vdd, chosen, scope)

    # tap thresholds in the precharge half of the reference, at the centre code
    win = [x for x in windows if x[0] == "track" and x[1] == TRACK_HELD][0]
    ph0 = crossings(t, column(w, "v(ph0)"), vdd / 2, True)

    def precharge(x):
        before = falls[falls <= x]
        after = rises[rises > x]
        return (len(before) and x - before[-1] > EXCLUDE_AFTER
                and (not len(after) or after[0] - x > EXCLUDE_BEFORE)
                and (not len(rises[rises <= x]) or rises[rises <= x][-1] < before[-1]))

    rise_sets, fall_sets = [], []
    for k in range(TAPS):
        smp = column(w, f"v(xdut.smp{k})")
        sel = (t >= win[4]) & (t <= win[5])
        level = float(np.mean(column(w, f"v(xdut.xtdc.xs{k}.vref)")[sel]))
        rise_sets.append(list(crossings(t, smp, level, True)))
        fall_sets.append(list(crossings(t, smp, level, False)))
    thresholds = tap_thresholds(list(ph0), rise_sets, fall_sets, win[4], win[5], precharge)

    samples = [x for x in flop_samples(w, vdd, rises) if x[0] > SAMPLES_FROM]
    d_rise = fit_sample_delay(samples, thresholds, ph0, True)
    d_fall = fit_sample_delay(samples, thresholds, ph0, False)
    f_centre = freq[(win[0], win[1])]
    shift = (d_fall[0] - d_rise[0]) * f_centre
    thresholds = [(r, (f - shift) % 1.0) for r, f in thresholds]
    code_delay, code_count = bank_delay(w, vdd, code_changes(windows))
    return {"freq": freq, "thresholds": thresholds, "sample_delay": d_rise[0],
            "rise_fit": d_rise, "fall_fit": d_fall, "samples": len(samples),
            "code_delay": LOGIC_DELAY + code_delay, "code_count": code_count}


# ============================================================================
# Fit file
# ============================================================================

def fit_text(corner, source, chosen, tables, m, notes=()):
    """tables: (temperature, frequencies by (bank, code)) pairs, the corner's first, each
    holding every code."""
    def row(key, code):
        for temp, freq in tables:
            if (key, code) not in freq:
                raise FitError(f"{key} {code} is missing from the table at {temp:g} C")
        return " ".join(f"{freq[(key, code)]:.6f}" for _, freq in tables)

    rows = [f"# generated by benches/model/fit.py from bench model at {corner}, {source}",
            *(f"# {line}" for line in notes),
            f"corner        {corner}",
            f"source        {source} fit run of bench model at {corner}",
            "temp_c        " + " ".join(f"{temp:g}" for temp, _ in tables),
            f"coarse_at     {MEDIUM_HELD} {TRACK_HELD}"]
    rows += [f"coarse        {c}  {row('coarse', c)}" for c in range(8)]
    rows.append(f"medium_at     {chosen} {TRACK_HELD}")
    rows += [f"medium        {k:<2} {row('medium', k)}" for k in range(16)]
    rows.append(f"track_at      {chosen} {MEDIUM_HELD}")
    rows += [f"track         {k:<2} {row('track', k)}" for k in TRACK_CODES]
    rows += [f"tap           {k:<2} {r:.6f} {f:.6f}" for k, (r, f) in enumerate(m["thresholds"])]
    rows += [f"code_delay_s  {m['code_delay']:.4e}",
             f"sample_delay_s {m['sample_delay']:.4e}"]
    return "\n".join(rows) + "\n"


FIT_KEYS = {"corner": 1, "source": 1, "temp_c": 1, "coarse_at": 1, "coarse": 8, "medium_at": 1,
            "medium": 16, "track_at": 1, "track": 6, "tap": 16, "code_delay_s": 1,
            "sample_delay_s": 1}
TABLE_KEYS = ("coarse", "medium", "track")


def second_table(corner, measured):
    """A bank's table at the second temperature from the codes measured there (a dictionary by
    code) and the corner's full table. The ratio of the two tables is taken linear in the
    corner's frequency between the measured codes on either side of a code, and beyond the
    outermost ones along their segment; measured codes pass through."""
    points = sorted((corner[k], measured[k] / corner[k]) for k in measured)
    if len(points) < 2:
        raise FitError(f"{len(points)} code measured at the second temperature, at least two needed")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise FitError("two codes measured at the second temperature share a corner frequency")
    out = {}
    for k, f in corner.items():
        if k in measured:
            out[k] = measured[k]
            continue
        i = min(max(sum(x < f for x, _ in points) - 1, 0), len(points) - 2)
        (f0, r0), (f1, r1) = points[i], points[i + 1]
        out[k] = f * (r0 + (r1 - r0) * (f - f0) / (f1 - f0))
    return out


def second_frequencies(corner, measured):
    """The second temperature's frequencies by (bank, code) for every code of the corner's
    table (corner), from those measured there (measured), each bank formed by second_table.
    Returns them with the codes formed, a sorted list by bank."""
    out, formed = {}, {}
    for bank in TABLE_KEYS:
        own = {k: f for (b, k), f in corner.items() if b == bank}
        taken = {k: f for (b, k), f in measured.items() if b == bank}
        if set(taken) - set(own):
            raise FitError(f"{bank}: a code measured at the second temperature is not in the corner's table")
        try:
            table = second_table(own, taken)
        except FitError as exc:
            raise FitError(f"{bank}: {exc}") from None
        out.update({(bank, k): f for k, f in table.items()})
        formed[bank] = sorted(set(own) - set(taken))
    return out, formed


def formed_note(temp, formed):
    """The fit file's comment naming the codes formed at the second temperature (lists by bank)."""
    codes = "; ".join(f"{bank} {' '.join(map(str, formed[bank]))}" for bank in TABLE_KEYS if formed.get(bank))
    if not codes:
        return f"every code at {temp:g} C is measured"
    return (f"at {temp:g} C {codes} are formed by benches/model/fit.py (second_table), each from its "
            f"bank's ratio of the two tables, linear in the corner's frequency between the measured "
            f"codes on either side and beyond the outermost along their segment")


def read_fit(text, temperatures=2):
    """Reads a fit file into a dictionary; any departure from the format is an error. Tables at
    one temperature are taken only with temperatures=1 (the loop bench's fit). "tables" holds
    each temperature's, and "coarse", "medium" and "track" are the corner's."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise FitError("the first line must be a comment naming the generator")
    seen = {key: [] for key in FIT_KEYS}
    for n, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, fields = line[0], line[1:]
        if key not in FIT_KEYS:
            raise FitError(f"line {n}: unknown key {key}")
        seen[key].append((n, fields))
    for key, count in FIT_KEYS.items():
        if len(seen[key]) != count:
            raise FitError(f"{key} appears {len(seen[key])} times, not {count}")

    def number(n, text, kind=float):
        try:
            value = kind(text)
        except ValueError:
            raise FitError(f"line {n}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"line {n}: '{text}' is not finite")
        return value

    def table(key, indices, width):
        out = {}
        for n, fields in seen[key]:
            if len(fields) != width + 1:
                raise FitError(f"line {n}: {key} needs a code and {width} values, one for each "
                               f"temperature of temp_c" if key in TABLE_KEYS else
                               f"line {n}: {key} needs {width + 1} fields")
            index = number(n, fields[0], int)
            if index in out:
                raise FitError(f"line {n}: {key} {index} given twice")
            if index not in indices:
                raise FitError(f"line {n}: {key} index {index} not allowed")
            out[index] = [number(n, x) for x in fields[1:]]
        return out

    fit = {"corner": " ".join(seen["corner"][0][1]), "source": " ".join(seen["source"][0][1])}
    if len(seen["corner"][0][1]) != 1 or not seen["source"][0][1]:
        raise FitError("corner needs one name and source at least one word")
    for key in ("coarse_at", "medium_at", "track_at"):
        n, fields = seen[key][0]
        if len(fields) != 2:
            raise FitError(f"line {n}: {key} needs two codes")
        fit[key] = [number(n, x, int) for x in fields]
    n, fields = seen["temp_c"][0]
    if len(fields) != temperatures:
        raise FitError(f"line {n}: temp_c names {len(fields)} temperatures, not {temperatures}")
    fit["temp_c"] = [number(n, x) for x in fields]
    if len(fields) == 2 and abs(fit["temp_c"][1] - fit["temp_c"][0]) < 1:
        raise FitError(f"line {n}: the two temperatures lie less than 1 C apart")
    fit["tables"] = [{} for _ in fields]
    for key, indices in zip(TABLE_KEYS, (range(8), range(16), TRACK_CODES)):
        for k, values in table(key, set(indices), len(fields)).items():
            if any(f <= 0 for f in values):
                raise FitError(f"{key} {k}: a frequency is not positive")
            for tables, f in zip(fit["tables"], values):
                tables.setdefault(key, {})[k] = f
        fit[key] = fit["tables"][0][key]
    fit["tap"] = table("tap", set(range(TAPS)), 2)
    if any(not 0 <= x < 1 for pair in fit["tap"].values() for x in pair):
        raise FitError("a tap threshold lies outside [0, 1)")
    for key in ("code_delay_s", "sample_delay_s"):
        n, fields = seen[key][0]
        if len(fields) != 1:
            raise FitError(f"line {n}: {key} needs one value")
        fit[key] = number(n, fields[0])
    return fit


def model_frequency(fit, c, m, t, table=0):
    """The model's separable DCO frequency at a code, from one temperature's tables (the
    corner's by default)."""
    tables = fit["tables"][table]
    medium_c, track_c = fit["coarse_at"]

    def g(code):
        return 1 + sum(tables["track"][2 ** b] / tables["track"][0] - 1
                       for b in range(4) if (code >> b) & 1)

    return (tables["coarse"][c] * tables["medium"][m] / tables["medium"][medium_c]
            * g(t) / g(track_c))


def key_figures(fit, table=0):
    """Mean coarse, medium and tracking steps (% of the held code's frequency, the tracking
    step also in MHz) and the logic's Kdco (TDC LSB a reference cycle per tracking LSB, from
    tracking 4 and 12 as its calibration reads it), from one temperature's tables."""
    tables = fit["tables"][table]
    coarse, medium, track = tables["coarse"], tables["medium"], tables["track"]
    chosen = fit["medium_at"][0]
    up, down = (model_frequency(fit, chosen, MEDIUM_HELD, t, table) for t in (4, 12))
    return {"coarse_step_pct": (coarse[0] - coarse[7]) / 7 / coarse[chosen] * 100,
            "medium_step_pct": (medium[0] - medium[15]) / 15 / medium[MEDIUM_HELD] * 100,
            "track_step_pct": (track[0] - track[15]) / 15 / track[TRACK_HELD] * 100,
            "track_step_mhz": (track[0] - track[15]) / 15 / 1e6,
            "kdco_lsb": 16 * REF_PERIOD * (up - down) / 8}


# ============================================================================
# Run
# ============================================================================

def env(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set (run through signoff)")
    return value


def start_deck(name, text):
    with open(name + ".sp", "w") as f:
        f.write(text)
    with open(name + ".log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT)


def finish_deck(name, process):
    rc = process.wait()
    out = open(name + ".log").read()
    where = os.path.abspath(name + ".log")
    if rc != 0:
        raise FitError(f"ngspice failed on {name} (exit {rc}); see {where}")
    for bad in ("FITERROR", "Timestep too small", "fatal", "could not find a valid modelname",
                "Error on line", "Error: "):
        if bad in out:
            raise FitError(f"ngspice reported '{bad}' in {name}; see {where}")


def wait_for_choice(name, process):
    """The coarse code that the first run writes to chosen.txt at its pause. The run goes on
    meanwhile; its ending first is an error."""
    while not os.path.exists(CHOSEN):
        if process.poll() is not None:
            finish_deck(name, process)
            raise FitError("the deck left no coarse choice")
        time.sleep(1)
    try:
        return int(open(CHOSEN).read())
    except (OSError, ValueError):
        raise FitError("the deck's coarse choice is garbled") from None


def run_source():
    """The ring that this run's netlist holds, from the file signoff names in SIGNOFF_NETLIST."""
    try:
        with open(env("SIGNOFF_NETLIST")) as f:
            return ring_source(f.read())
    except OSError as exc:
        raise FitError(f"the bench's netlist cannot be read: {exc}") from None


def main(root, out, scope):
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    source = run_source()
    began = time.monotonic()
    me = os.path.abspath(__file__)
    python, me = top.deck_command(sys.executable, me)
    temp_second = second_temperature(temp) if scope == MODEL else None
    if os.path.exists(CHOSEN):
        os.remove(CHOSEN)

    # The second run starts once the first has chosen its coarse code, and the two then run
    # side by side.
    first = start_deck("fit", deck_text(root, vdd, top.vr_start(corner, temp, vdd), python, me, scope))
    second = None
    try:
        chosen = wait_for_choice("fit", first)
        if scope == MODEL:
            second = start_deck("fit_second", deck_text(root, vdd, top.vr_start(corner, temp_second, vdd),
                                                        python, me, scope, (temp_second, chosen)))
        finish_deck("fit", first)
        if second:
            finish_deck("fit_second", second)
    finally:
        for process in (first, second):
            if process and process.poll() is None:
                process.kill()
                process.wait()
    m = measure(read_wave("fit_wave.txt"), vdd, chosen, scope)
    tables = [(temp, m["freq"])]
    if scope == MODEL:
        measured = table_frequencies(read_wave("fit_second_wave.txt"), vdd, chosen, SECOND)
        second, formed_second = second_frequencies(m["freq"], measured)
        tables.append((temp_second, second))

    formed = [k for k in range(16) if k not in medium_order(scope)]
    notes = [f"RISE is saff K's input crossing its vref; FALL is moved by the falling inputs' "
             f"later sampling ({(m['fall_fit'][0] - m['rise_fit'][0]) * 1e12:+.2f} ps), both "
             f"fitted to the flops at {m['samples']} CKREF edges",
             f"code_delay_s is {LOGIC_DELAY * 1e12:.0f} ps of the loop deck's logic bridges plus "
             f"the tracking gates' delay through bank_drv",
             f"medium {' '.join(str(k) for k in formed)} formed from their group's base and the "
             f"low-bit steps of medium {MEDIUM_SOURCE} to {MEDIUM_SOURCE + 3}, the others measured"]
    if scope == MODEL:
        notes.append(f"the tables at {tables[1][0]:g} C come from a second run of the coarse sweep, "
                     f"then medium {' '.join(map(str, SECOND_MEDIUM))} and tracking "
                     f"{' '.join(map(str, SECOND_TRACK))} at coarse {chosen}; thresholds and delays "
                     f"are the corner's")
        notes.append(formed_note(tables[1][0], formed_second))
    else:
        notes.append("the loop bench's fit, at the corner's temperature alone")
    text = fit_text(corner, source, chosen, tables, m, notes)
    fit = read_fit(text, len(tables))
    with open(out, "w") as f:
        f.write(text)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    f = m["freq"]
    print(f"fit: {source} ring; coarse {chosen} nearest 3.2 GHz ({f[('coarse', chosen)] / 1e9:.5f} "
          f"GHz); sampling delay {m['rise_fit'][0] * 1e12:.2f} ps for rising and "
          f"{m['fall_fit'][0] * 1e12:.2f} ps for falling inputs over {m['samples']} CKREF edges "
          f"({m['rise_fit'][1]} and {m['fall_fit'][1]} wrong bits, spans "
          f"{m['rise_fit'][2] * 1e12:.2f} and {m['fall_fit'][2] * 1e12:.2f} ps); "
          f"code delay {m['code_delay'] * 1e12:.1f} ps over {m['code_count']} tracking changes")
    for n, (celsius, _) in enumerate(tables):
        k = key_figures(fit, n)
        print(f"fit: at {celsius:g} C: coarse step {k['coarse_step_pct']:.3f}%, medium step "
              f"{k['medium_step_pct']:.4f}%, tracking step {k['track_step_pct']:.5f}% "
              f"({k['track_step_mhz']:.4f} MHz), Kdco {k['kdco_lsb']:.4f} LSB")
    temps = " and ".join(f"{celsius:g}" for celsius, _ in tables)
    print(f"fit: CPU time {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min, wall "
          f"{(time.monotonic() - began) / 60:.1f} min, runs at {temps} C")


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--root")
    ap.add_argument("--out", default="model.fit")
    ap.add_argument("--scope", choices=(MODEL, LOOP), default=MODEL)
    ap.add_argument("--choose")
    ap.add_argument("--vdd", type=float)
    a = ap.parse_args()
    if a.choose:
        choose_command(a.choose, a.vdd)
        sys.exit(0)
    try:
        os.chdir(env("SIGNOFF_DIR"))
        main(a.root, a.out, a.scope)
    except FitError as exc:
        print(f"fit: {exc}", file=sys.stderr)
        sys.exit(1)
