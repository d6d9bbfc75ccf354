#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_ring_noise.py   Tests of the ring's phase-noise measurements
# ----------------------------------------------------------------------------
import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase_noise as pn  # noqa: E402
import ring_noise as rn  # noqa: E402

passed = failed = 0
F0 = 3.2e9


def check(ok, what):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL: {what}")


def fails(fn, what):
    try:
        fn()
    except pn.NoiseError:
        check(True, what)
        return
    check(False, what + " (did not fail)")


def near(a, b, tol):
    return abs(a - b) <= tol


# ============================================================================
# Synthetic rings
# ============================================================================

def ring_wave(t, f0, phase_shift=None, forward=True, vr=None):
    """Sixteen taps of a travelling wave, tap k = a_k (k < 8), b_(k-8), each 1/16 of a period
    behind the last (ahead with forward False); phase_shift(t) in radians is added to all."""
    shift = np.zeros_like(t) if phase_shift is None else phase_shift(t)
    wave = {"time": t}
    sign = 1 if forward else -1
    for k in range(8):
        x = 2 * math.pi * f0 * t + shift - sign * 2 * math.pi * k / 16
        wave[f"v(a{k})"] = 0.9 + 0.5 * np.sin(x)
        wave[f"v(b{k})"] = 0.9 - 0.5 * np.sin(x)
    wave["v(vr)"] = np.full_like(t, 1.3) if vr is None else vr
    return wave


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            f.write(" ".join(f"{x:.10e}" for x in row) + "\n")


T = np.arange(0, 12e-9, 1 / F0 / 200)


# ============================================================================
# Phase reading
# ============================================================================

def test_step_reading():
    step_rad, t_kick = 0.02, 5.03e-9
    ref = ring_wave(T, F0)
    kicked = ring_wave(T, F0, lambda t: np.where(t >= t_kick, step_rad, 0.0))
    events_ref = pn.line_events(ref, 1e-9)
    events = pn.line_events(kicked, 1e-9)
    t_e, adv = pn.advance(events_ref, events)
    after = adv[t_e > t_kick + 0.5e-9]
    expected = step_rad / (2 * math.pi * F0)
    check(near(float(np.mean(after)), expected, 1e-4 * expected), "phase step read as a time advance")
    check(np.max(np.abs(adv[t_e < t_kick - 0.2e-9])) < 1e-18, "no advance before the step")
    steps, pushing, tau, rms = pn.kick_steps(t_e, adv, np.zeros_like(t_e), np.zeros_like(t_e), [t_kick], 11e-9, 0.3e-9)
    check(near(float(steps[0]), expected, 1e-3 * expected), "kick step fitted")

    # a delay reads negative: a swapped sign would pass a symmetric test
    late = ring_wave(T, F0, lambda t: np.where(t >= t_kick, -step_rad, 0.0))
    _, adv_late = pn.advance(events_ref, pn.line_events(late, 1e-9))
    check(float(np.mean(adv_late[t_e > t_kick + 0.5e-9])) < -0.9 * expected, "phase delay reads negative")


def test_period_and_phase():
    events = pn.line_events(ring_wave(T, F0), 1e-9)
    check(near(pn.period_near(events, 6e-9), 1 / F0, 1e-15), "period from the crossings")
    # slot 1 (a1 - b1 rising) crosses 1/16 of a period after slot 0
    t_slot1 = events[1::16][5]
    check(near(pn.phase_of(events, t_slot1 + 0.25 / F0, 1), 0.25, 1e-6), "phase after slot 1")
    check(near(events[1] - events[0], 1 / F0 / 16, 1e-15), "slots 1/16 of a period apart")


def test_vr_pushing_taken_out():
    """An advance that grows as K times the integral of vr's difference is vr's share of the
    kick: the step plus K times the whole integral must give the settled shift, though the
    run ends before vr has settled."""
    t_kick, step, pushing, lag = 4.0e-9, 30e-15, -0.07, 0.4e-9
    t = np.linspace(0, 12e-9, 4000)
    dvr = np.where(t >= t_kick, 1e-4 * (0.9 * np.exp(-(t - t_kick) / 2.2e-9)
                                        + 0.1 * np.exp(-(t - t_kick) / 8.4e-9)), 0.0)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (dvr[1:] + dvr[:-1]) * np.diff(t))])
    adv = np.where(t >= t_kick, step, 0.0) + pushing * (integral - lag * dvr)
    settled = step + pushing * 1e-4 * (0.9 * 2.2e-9 + 0.1 * 8.4e-9)
    steps, k, _, _ = pn.kick_steps(t, adv, integral, dvr, [t_kick], 12e-9, 0.5e-9)
    shape = pn.Relaxation(2.2e-9, 8.4e-9, 0.9, 0.1)
    got = float(steps[0]) + k * 1e-4 * shape.integral(0.0)
    check(near(got, settled, 2e-3 * abs(settled)), "settled shift with vr's share")
    check(abs(settled - step) > 0.5 * step, "vr's share is a large part of the test's shift")


def test_relaxation():
    t = np.linspace(0, 20e-9, 5000)
    t_kick = 2e-9
    dvr = np.where(t >= t_kick, 4e-3 * np.exp(-(t - t_kick) / 2.4e-9) + 1e-3 * np.exp(-(t - t_kick) / 9e-9), 0.0)
    shape, amplitude, residual = pn.fit_relaxation(t, dvr, t_kick, 20e-9)
    exact = (4e-3 * 2.4e-9 + 1e-3 * 9e-9) / 5e-3
    check(near(amplitude, 5e-3, 1.5e-4), "relaxation amplitude")
    check(near(shape.integral(0.0), exact, 0.04 * exact), "relaxation integral")
    charges = pn.vr_charges(t, 0.5 * dvr, [t_kick], shape, 20e-9, 0.4e-9)
    check(near(float(charges[0]), 0.5 * amplitude, 0.02 * amplitude), "vr response amplitude")
    share = pn.vr_share(t, 0.5 * dvr, [t_kick], charges, shape, 0.4e-9)
    check(near(float(share[0]), 0.5 * 5e-3 * exact, 0.04 * 0.5 * 5e-3 * exact), "vr share integral")
    fails(lambda: pn.fit_relaxation(t, np.sin(t * 3e9), t_kick, 20e-9), "no decay: relaxation fails")


# ============================================================================
# ISF and phase noise
# ============================================================================

def test_isf_figures():
    q_max = 150e-15
    phases = np.arange(64) / 64
    h = (0.1 + np.cos(2 * math.pi * phases) + 0.3 * np.sin(4 * math.pi * phases)) / q_max
    dc, rms = pn.gamma_figures(phases, h, q_max)
    check(near(dc, 0.1, 1e-12), "Gamma_dc")
    check(near(rms, math.sqrt(0.01 + 0.5 + 0.045), 0.005), "Gamma_rms")
    # a triangle peak between samples: the straight segments hold it exactly
    tri = np.array([0.0, 0.0, 1.0, 0.0])
    dc, rms = pn.gamma_figures([0.0, 0.2, 0.3, 0.4], tri, 1.0)
    check(near(dc, 0.1, 1e-12) and near(rms, math.sqrt(0.2 / 3), 1e-12), "uneven samples by segments")
    check(near(float(pn.periodic_interp([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], [0.95])[0]), 2.5, 1e-12),
          "interpolation across the period's end")
    fails(lambda: pn.gamma_figures([0.5, 0.2, 0.3], [1, 2, 3], 1.0), "phases out of order")
    fails(lambda: pn.periodic_interp([0.1, 0.5], [1.0, 2.0], [0.3]), "too few samples")


def test_white_through_known_isf():
    """Gamma = cos x, q_max = 100 fC, i_n^2/df = 1e-22 A^2/Hz: L(1 MHz) = Gamma_rms^2 i_n^2 /
    (2 q_max^2 dw^2) = 0.5e-22 / (2e-26 (2 pi 1e6)^2) = 6.3326e-11, -101.98 dBc/Hz."""
    expected = 0.5e-22 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2)
    got = float(pn.white_l(math.sqrt(0.5), 100e-15, 1e-22, 1e6))
    check(near(got, expected, 1e-9 * expected), "white L from Gamma_rms")
    check(near(float(pn.dbc(got)), -101.984, 0.002), "white L in dBc/Hz")
    # the same through the cyclostationary form, h(x) = cos(x) / q_max with a flat density
    x = np.arange(64) / 64
    rate = np.mean((np.cos(2 * math.pi * x) / 100e-15) ** 2 * 1e-22)
    check(near(float(pn.white_l_cyclo(rate, 1e6)), expected, 1e-9 * expected), "cyclostationary white L")


def test_flicker_through_known_isf():
    """Gamma_dc = 0.2, q_max = 100 fC, 1/f density 1e-20 A^2/Hz at 100 kHz: L = c0^2 S / (8 q^2
    dw^2) with c0 = 0.4."""
    expected = 0.16 * 1e-20 / (8 * 1e-26 * (2 * math.pi * 1e5) ** 2)
    check(near(float(pn.flicker_l(0.2, 100e-15, 1e-20, 1e5)), expected, 1e-9 * expected), "flicker L")
    x = np.arange(16) / 16
    h = (0.2 + np.cos(2 * math.pi * x)) / 100e-15
    got = float(pn.flicker_l_cyclo(h, np.full(16, 1e-10), 1e5))
    check(near(got, expected, 1e-9 * expected), "flicker L through the cyclostationary form")
    # a source on only while h > 0 upconverts more than a flat one
    half = np.where(np.cos(2 * math.pi * x) > 0, 1e-10, 0.0)
    check(float(pn.flicker_l_cyclo(h, half, 1e5)) > got, "source timed with h raises the flicker")


def test_supply_and_corner():
    got = float(pn.supply_l(1e11, 0.0, 1e-22, 1e6))
    check(near(got, 1e22 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2), 1e-20), "supply path at tau 0")
    check(float(pn.supply_l(1e11, 16e-9, 1e-22, 1e7)) < 0.6 * float(pn.supply_l(1e11, 0.0, 1e-22, 1e7)),
          "supply path rolls off past 1/(2 pi tau)")
    grid = np.array([1e4, 1e5, 1e6, 1e7])
    white = 1e-10 / (grid / 1e6) ** 2
    flicker = 1e-8 / (grid / 1e5) ** 3
    expected = 1e5 * 1e-8 / 1e-10 * (1e5 / 1e6) ** 2
    check(near(pn.corner(grid, flicker, white), expected, 1e-6 * expected), "flicker corner")
    check(near(pn.corner(grid[::-1], flicker[::-1], white[::-1]), expected, 1e-6 * expected),
          "flicker corner with the grid reversed")
    fails(lambda: pn.dbc(0.0), "a zero power has no dBc")


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_garbled_waveforms():
    with tempfile.TemporaryDirectory() as folder:
        fails(lambda: pn.read_table(os.path.join(folder, "none.txt")), "missing waveform")
        path = os.path.join(folder, "bad.txt")
        with open(path, "w") as f:
            f.write("time v(a0)\n0 0.1\n1e-12 nan-ish\n")
        fails(lambda: pn.read_table(path), "garbled number")
        with open(path, "w") as f:
            f.write("time v(a0)\n0 0.1\n1e-12\n")
        fails(lambda: pn.read_table(path), "short row")
        with open(path, "w") as f:
            f.write("time v(a0)\n1e-12 0.1\n0 0.2\n")
        fails(lambda: pn.read_table(path), "time running backwards")
        good = os.path.join(folder, "good.txt")
        wave = ring_wave(T[:800], F0)
        write_table(good, wave)
        check(len(pn.read_table(good)["time"]) == 800, "a whole table reads back")
    backwards = ring_wave(T, F0, forward=False)
    fails(lambda: pn.line_events(backwards, 1e-9), "a ring turning backwards")
    missing = ring_wave(T, F0)
    del missing["v(b3)"]
    fails(lambda: pn.line_events(missing, 1e-9), "a missing tap")
    flat = ring_wave(T, F0)
    for k in range(8):
        flat[f"v(a{k})"] = flat[f"v(b{k})"] = np.full_like(T, 0.9)
    fails(lambda: pn.line_events(flat, 1e-9), "a ring that does not run")
    events = pn.line_events(ring_wave(T, F0), 1e-9)
    fails(lambda: pn.advance(events, events[1:] + 0.0), "crossings out of step between runs")


def test_noise_tables():
    freq = np.array([1e5, 1e6])
    table = {"frequency": freq,
             "onoise.m.xact.x637.msky130_fd_pr__nfet_01v8_lvt": np.array([9.0, 9.0]),
             "onoise.m.xact.x637.msky130_fd_pr__nfet_01v8_lvt.id": np.array([3.0, 3.0]),
             "onoise.m.xact.x637.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([4.0, 2.0]),
             "onoise.m.xact.x6370.msky130_fd_pr__nfet_01v8_lvt.id": np.array([100.0, 100.0]),
             "onoise_r.xact.x2299.x0.rbody_thermal": np.array([1.0, 1.0]),
             "onoise_r.xact.x2299.x0.rbody_1overf": np.array([0.0, 0.0]),
             "onoise_r.xact.x2299.x0.rbody": np.array([1.0, 1.0]),
             "onoise_spectrum": np.array([50.0, 50.0])}
    thermal = pn.noise_contributions(table, ["xact.x637"], "thermal")
    check(np.allclose(thermal, [9.0, 9.0]), "thermal generators of one device, not its total or x6370")
    flicker = pn.noise_contributions(table, ["xact.x637"], "flicker")
    check(np.allclose(flicker, [16.0, 4.0]), "1/f generator")
    both = pn.noise_contributions(table, ["xact.x637", "xact.x2299"], "thermal")
    check(np.allclose(both, [10.0, 10.0]), "resistor's thermal generator")
    fails(lambda: pn.noise_contributions(table, ["xact.x1934"], "thermal"), "a device missing from the table")
    fails(lambda: pn.noise_contributions(table, ["xact.x637"], "shot"), "an unknown kind")


# ============================================================================
# Bench pieces
# ============================================================================

NETLIST = """* test
.subckt coil_pi a b
L1 a n1 0.595n
R1 n1 b 1.2
.ends coil_pi
.subckt ring_active a0 a1
""" + "".join(
    f"XN{k} {line}{k} xs{k}_g{line} vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3\n"
    f"XP{k} {line}{k} xs{k}_g{line} vr vr sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=2\n"
    f"XR{k} xs{k}_g{line} {'bm' if line == 'a' else 'am'}{(k - 1) % 8} vss sky130_fd_pr__res_high_po_5p73 l=0.51\n"
    f"XS{k} vss m3 xs{k}_x{line} vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=40\n"
    f"XC{k} {line}{k} xs{k}_c{line} sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.5\n"
    for line in "ab" for k in range(8)) + ".ends ring_active\n"


def test_netlist():
    devices = rn.ring_devices(NETLIST)
    check(sum(1 for d in devices if d[2] == "nmos") == 16, "sixteen amplifier NMOS")
    check(not any(d[0].startswith("xc") for d in devices), "MIM capacitors carry no noise")
    own = rn.node_devices(devices, "a1")
    check(own["nmos"] == ["xn1"] and own["pmos"] == ["xp1"] and own["gate_res"] == ["xr1"],
          "a1's amplifier parts")
    check(set(own["bank"]) == {"xs1"}, "the section's bank devices")
    check(near(rn.coil_inductance(NETLIST), 1.19e-9, 1e-15), "Ls from coil_pi")
    fails(lambda: rn.ring_devices(NETLIST.replace("xs1_ga", "g1a")), "a schematic ring_active")
    check(near(rn.spice_number("0.595n"), 0.595e-9, 1e-18) and near(rn.spice_number("2meg"), 2e6, 1e-6),
          "SPICE numbers")


BIAS = """.subckt bias_beta en vdd vss vr
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=48
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=48
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8
XMN2 pb n1 rs vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=8
XR1_0 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6
XR1_1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6
XMSI pb st vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMPH vr pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=680
XCVR vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10
Cwvr vr vss 50f
.ends bias_beta
"""


def test_bias_devices():
    groups = rn.bias_devices(BIAS)
    check(groups["header_pmos"] == ["xbias.xmph"], "the header PMOS is the one with its drain at vr")
    check(groups["mirror_pmos"] == ["xbias.xmp1", "xbias.xmp2"]
          and groups["mirror_nmos"] == ["xbias.xmn1", "xbias.xmn2"], "the beta multiplier's mirrors")
    check(groups["resistor"] == ["xbias.xr1_0", "xbias.xr1_1"], "the beta multiplier's resistor")
    check(groups["startup"] == ["xbias.xmin", "xbias.xmsi"], "start-up and enable devices, no capacitor")
    fails(lambda: rn.bias_devices(BIAS.replace("XMPH vr", "XMPH vq")), "no header PMOS")
    fails(lambda: rn.bias_devices(BIAS.replace("bias_beta", "bias_ref")), "no bias_beta")
    check(rn.level_text(0.0).strip() == "none" and rn.level_text(1e-10).strip() == "-100.0",
          "a group without 1/f noise prints none, others in dBc/Hz")


def test_plan_and_outputs():
    plans = rn.kick_plan(rn.SHORT)
    line = sorted(k[0] for p in plans for k in p if k[2] == "a1" and k[1] == rn.KICK_CHARGE)
    check(np.allclose(line, sorted(rn.SHORT["phases"])), "the short form's phases across the runs")
    schedule = rn.kick_schedule(plans, rn.SHORT["spacing"])
    check(len(schedule) == len(rn.SHORT["phases"]) + 2 and all(a[0] <= b[0] for a, b in zip(schedule, schedule[1:])),
          "one schedule of every run's kicks in time order")
    check(rn.run_length(schedule, None, 4e-9) >= max(rn.run_length(schedule, r, 4e-9) for r in range(2)),
          "the reference runs as long as the longest kicked run")
    check(plans[0][1] == (0.0, 2 * rn.KICK_CHARGE, "a1"), "the first run repeats its first kick doubled")
    check(plans[-1][-1][2] == "vr", "the last run ends with the kick at vr")

    text = rn.model_text("tt_27C_1v80", 3.2051e9, -117.34, -101.21)
    back = rn.read_model_text(text)
    check(back == {"f0_hz": 3.2051e9, "white_fm_dbc_1mhz": -117.3, "flicker_fm_dbc_100khz": -101.2},
          "ring_noise.txt reads back")
    fails(lambda: rn.read_model_text(text.replace("white_fm_dbc_1mhz", "white_dbc")), "a renamed key")
    fails(lambda: rn.read_model_text("\n".join(text.splitlines()[1:])), "no generator comment")
    fails(lambda: rn.figure_lines([("a", 1.0, ".1f"), ("a", 2.0, ".1f")]), "a figure given twice")
    fails(lambda: rn.figure_lines([("a", float("nan"), ".1f")]), "a figure that could not be formed")
    choice = rn.nearest({2: 3.2065e9, 3: 3.1492e9})
    check(choice == 2 and rn.nearest({3: 3.1492e9, 2: 3.2065e9}) == 2, "nearest code in both orders")
    swept = {4: 3.082e9, 3: 3.154e9, 2: 3.208e9, 1: 3.286e9}
    check(rn.bracketed(swept) is swept, "a sweep that brackets 3.2 GHz decides the code")
    check(rn.nearest(rn.bracketed({4: 3.156e9, 3: 3.219e9, 2: 3.264e9, 1: 3.330e9})) == 3,
          "the nearest code above 3.2 GHz with the sweep's low end below it")
    fails(lambda: rn.bracketed({4: 3.25e9, 3: 3.30e9, 2: 3.35e9, 1: 3.40e9}),
          "a sweep wholly above 3.2 GHz short of the range's last code")
    fails(lambda: rn.bracketed({4: 3.00e9, 3: 3.05e9, 2: 3.10e9, 1: 3.15e9}),
          "a sweep wholly below 3.2 GHz short of code 0")
    check(rn.bracketed({1: 3.10e9, 0: 3.15e9}) is not None, "code 0 stands for the codes below it")
    fails(lambda: rn.bracketed({4: 3.20e9, 3: 3.15e9, 2: 3.25e9}), "a frequency that rises with the code")


def test_launch():
    lines = [line.split() for line in rn.launch_lines(3.2e9) if line.startswith("Ilaunch")]
    delays = [float(line[5]) for line in lines]
    check(len(lines) == 8 and all(w[1] == f"b{k}" and w[2] == f"a{k}" for k, w in enumerate(lines)),
          "launch current into each a_k out of b_k")
    check(np.allclose(np.diff(delays), 1 / 3.2e9 / 16), "launch delays follow the taps forward")


def test_fold():
    wave = ring_wave(T, F0)
    events = pn.line_events(wave, 1e-9)
    levels = rn.fold(wave, events, ["a1", "b1"], 4)
    # phase 0 of the fold is a1 - b1 rising: a1 at its mean and rising
    check(near(levels["a1"][0], 0.9, 1e-3) and levels["a1"][1] > 0.9, "fold starts at a1 - b1 rising")
    check(near(levels["a1"][4], 1.4, 2e-3), "a1 peaks a quarter period later")


def main():
    for test in (test_step_reading, test_period_and_phase, test_vr_pushing_taken_out,
                 test_relaxation, test_isf_figures, test_white_through_known_isf,
                 test_flicker_through_known_isf, test_supply_and_corner, test_garbled_waveforms,
                 test_noise_tables, test_netlist, test_bias_devices, test_plan_and_outputs, test_launch, test_fold):
        test()
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
