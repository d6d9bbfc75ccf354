#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_fit.py   Tests of the model fit's measurements
# ----------------------------------------------------------------------------
import hashlib
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

passed = failed = 0
VDD = 1.8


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
    except fit.FitError:
        check(True, what)
        return
    check(False, what + " (did not fail)")


def square(t, period, delay, duty=0.5, rise=20e-12):
    """A clock of the given period whose rising edge crosses VDD/2 at delay + k period."""
    x = ((t - delay) / period + rise / 2 / period) % 1.0 * period
    high = duty * period
    v = np.where(x < rise, x / rise, np.where(x < high, 1.0,
                 np.where(x < high + rise, 1 - (x - high) / rise, 0.0)))
    return VDD * v


def tap_reads(phase, thresholds):
    """The bits that the model's TDC reads at a phase (periods)."""
    return [1 if (phase - r) % 1.0 < (f - r) % 1.0 else 0 for r, f in thresholds]


def nearer_rise(phase, rise, fall):
    return abs((phase - rise + 0.5) % 1 - 0.5) <= abs((phase - fall + 0.5) % 1 - 0.5)


def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            f.write(" " + " ".join(f"{x:.9e}" for x in row) + "\n")


# ---- crossings
t = np.arange(0, 4.201e-9, 1e-12)
sine = 0.9 + 0.9 * np.sin(2 * np.pi * t / 400e-12)
r = fit.crossings(t, sine, 0.9, True)
check(len(r) == 10 and np.all(np.abs(r - 400e-12 * np.arange(1, 11)) < 0.02e-12),
      f"rising crossings of a sine every 400 ps: {r[:3]}")
f_ = fit.crossings(t, sine, 0.9, False)
check(np.all(np.abs(f_ - 200e-12 - 400e-12 * np.arange(len(f_))) < 0.02e-12),
      "falling crossings half a period later")

# ---- pooled period: 16 taps
period = 312.37e-12
sets = [0.11e-9 + k * period / 16 + period * np.arange(40) for k in range(16)]
p = fit.pooled_period(sets, 1e-9, 11e-9)
check(abs(p - period) < 1e-17, f"pooled period of sixteen taps: {p}")
check(abs(fit.pooled_period([s[::2] for s in sets], 1e-9, 11e-9) - 2 * period) < 1e-16,
      "every second edge reads twice the period")
gap = [np.delete(s, 12) for s in sets]
fails(lambda: fit.pooled_period(gap, 1e-9, 11e-9), "a missing edge fails")
fails(lambda: fit.pooled_period(sets, 1e-9, 1.2e-9), "a window under two edges fails")

# ---- window frequency from a synthetic record
t = np.arange(0, 12e-9, 2e-12)
cols = {"time": t}
for k in range(16):
    cols[f"v(ph{k})"] = square(t, period, 0.05e-9 + k * period / 16)
win = ("coarse", 0, (0, 8, 8), 0.0, 2e-9, 11e-9)
f0 = fit.window_frequency(cols, VDD, win)
check(abs(f0 * period - 1) < 2e-6, f"frequency of a synthetic record: {f0 / 1e9:.6f} GHz")
slow = dict(cols)
for k in range(16):
    slow[f"v(ph{k})"] = square(t, 2 * period, 0.05e-9 + k * period / 8)
fails(lambda: fit.window_frequency(slow, VDD, win), "a ring at half the frequency fails")

# ---- tap thresholds, one of them across the period's end
ph0 = list(0.1e-9 + period * np.arange(30))
truth = [((0.02 + k / 16) % 1, (0.52 + k / 16) % 1) for k in range(16)]
truth[15] = (0.97, 0.43)
rise_sets = [[e + r * period for e in ph0] for r, _ in truth]
fall_sets = [[e + f * period for e in ph0] for _, f in truth]
th = fit.tap_thresholds(ph0, rise_sets, fall_sets, 1e-9, 8e-9)
check(all(abs(a - ra) < 1e-9 and abs(b - fa) < 1e-9 for (a, b), (ra, fa) in zip(th, truth)),
      f"thresholds read back: {th[15]}")
swapped = fit.tap_thresholds(ph0, fall_sets, rise_sets, 1e-9, 8e-9)
check(abs(swapped[3][0] - truth[3][1]) < 1e-9, "rise and fall lists given swapped read swapped")
fails(lambda: fit.tap_thresholds(ph0, rise_sets, fall_sets, 20e-9, 30e-9),
      "a threshold window with no cycles fails")
jitter = [list(s) for s in rise_sets]
jitter[2][10] += 0.1 * period
fails(lambda: fit.tap_thresholds(ph0, jitter, fall_sets, 1e-9, 8e-9),
      "a crossing that moves a tenth of a period fails")

# ---- tap thresholds from synthetic smp waveforms at a 1.01 V decision level
t = np.arange(0, 8e-9, 1e-12)
level, rise_time, duty = 1.01, 20e-12, 0.47
ph0_wave = square(t, period, 0.2e-9)
ph0_edges = list(fit.crossings(t, ph0_wave, VDD / 2, True))
rise_sets, fall_sets, expected = [], [], []
for k in range(16):
    smp = square(t, period, 0.2e-9 + (k / 16 + 0.03) * period, duty, rise_time)
    rise_sets.append(list(fit.crossings(t, smp, level, True)))
    fall_sets.append(list(fit.crossings(t, smp, level, False)))
    late = (level / VDD - 0.5) * rise_time
    expected.append(((k / 16 + 0.03 + late / period) % 1,
                     (k / 16 + 0.03 + duty - late / period) % 1))
th = fit.tap_thresholds(ph0_edges, rise_sets, fall_sets, 1e-9, 7e-9)
check(all(abs(a - ea) < 2e-4 and abs(b - eb) < 2e-4 for (a, b), (ea, eb) in zip(th, expected)),
      f"thresholds of synthetic smp waveforms: {th[5]} against {expected[5]}")

# ---- model's tap bits
bits = tap_reads(0.3, [((k / 16) % 1, (k / 16 + 0.5) % 1) for k in range(16)])
check(bits == [1] * 5 + [0] * 8 + [1] * 3, f"bits at phase 0.3: {bits}")

# ---- sampling delays from resolved flops, rising and falling inputs apart
edges = [0.5e-9 + n * 1.7371e-9 for n in range(30)]
ph0 = 0.1e-9 + period * np.arange(180)


def flops(e, d_rise, d_fall):
    """Bits with rising inputs sampled d_rise after e and falling ones d_fall after it."""
    a = tap_reads(fit.phase_at(ph0, e + d_rise), truth)
    b = tap_reads(fit.phase_at(ph0, e + d_fall), truth)
    middle = fit.phase_at(ph0, e + d_rise)
    return [x if nearer_rise(middle, r, f) else y for x, y, (r, f) in zip(a, b, truth)]


for d_rise, d_fall in ((37e-12, 43e-12), (142e-12, 131e-12), (-41e-12, -33e-12)):
    samples = [(e, flops(e, d_rise, d_fall)) for e in edges]
    got_r = fit.fit_sample_delay(samples, truth, ph0, True)
    got_f = fit.fit_sample_delay(samples, truth, ph0, False)
    check(got_r[1] == 0 and abs(got_r[0] - d_rise) < 3e-12,
          f"rising delay {d_rise * 1e12:.0f} ps read {got_r[0] * 1e12:.2f} ps")
    check(got_f[1] == 0 and abs(got_f[0] - d_fall) < 3e-12,
          f"falling delay {d_fall * 1e12:.0f} ps read {got_f[0] * 1e12:.2f} ps")
samples = [(e, flops(e, 37e-12, 37e-12)) for e in edges]
d, _, _ = fit.fit_sample_delay(samples, truth, ph0, True)
check(abs(d - 37e-12) < 2e-12, "equal delays read alike")
fails(lambda: fit.fit_sample_delay(samples[:2], truth, ph0, True), "two CKREF edges are too few")
late = [(e, flops(e, 210e-12, 210e-12)) for e in edges]
fails(lambda: fit.fit_sample_delay(late, truth, ph0, True), "a delay beyond the search range fails")

# ---- bank gate delay: gates ramp 1 ns and cross half swing 0.8 ns after the source's
t = np.arange(0, 8e-9, 2e-12)
changes = [(1.0e-9, "t0", True), (4.0e-9, "t0", False), (1.0e-9, "t2", True)]
ramp_up = np.clip((t - (1.0e-9 + fit.CODE_EDGE / 2 + 0.8e-9) + 0.5e-9) / 1e-9, 0, 1)
ramp_down = np.clip((t - (4.0e-9 + fit.CODE_EDGE / 2 + 0.8e-9) + 0.5e-9) / 1e-9, 0, 1)
w = {"time": t, "v(xdut.gt0)": VDD * (ramp_up - ramp_down), "v(xdut.gt2)": VDD * ramp_up}
delay, count = fit.bank_delay(w, VDD, changes)
check(count == 3 and abs(delay - 0.8e-9) < 3e-12, f"bank gate delay {delay * 1e12:.1f} ps")
w_dead = {"time": t, "v(xdut.gt0)": 0 * t, "v(xdut.gt2)": VDD * ramp_up}
fails(lambda: fit.bank_delay(w_dead, VDD, changes), "a gate that never moves fails")

# ---- tracking changes of a schedule
windows = fit.schedule(chosen=4)
changes = fit.code_changes(windows)
pins = sorted({pin for _, pin, _ in changes})
check(pins == ["t0", "t1", "t2", "t3"], f"every tracking pin changes in the run: {pins}")

# ---- medium codes formed from their group's base and group 8's low-bit steps
# A bank whose steps depend on the group (bits 2 and 3) and on the low bits together, not on
# each bit alone: the forming is exact for it, and a bit-by-bit sum would miss code 3 by 3 MHz.
group_base = {0: 3.300e9, 4: 3.262e9, 8: 3.227e9, 12: 3.190e9}
low_step = {0: 0.0, 1: -6.5e6, 2: -13.0e6, 3: -22.5e6}
bank = {m: group_base[m & 12] + low_step[m & 3] for m in range(16)}
given = {m: bank[m] for m in fit.MEDIUM_ORDER}
formed = fit.formed_medium(given)
check(sorted(formed) == list(range(16)) and all(abs(formed[m] - bank[m]) < 1e-3 for m in range(16)),
      f"formed codes exact for a bank of group and low-bit steps: 3 at {formed[3] / 1e9:.6f} GHz")
check(all(formed[m] == given[m] for m in given), "measured codes pass through unchanged")
check(formed[13] < formed[12] and formed[1] < formed[0], "a formed code runs slower than its base")
check(abs((formed[15] - formed[12]) - (bank[11] - bank[8])) < 1e-3,
      "code 15 steps from 12 as 11 from 8, not twice that nor the other way")
skewed = dict(given)
for m in (5, 6, 7):
    skewed[m] += 4e6
formed = fit.formed_medium(skewed)
check(abs(formed[3] - bank[3]) < 1e-3, "group 4's own steps do not move the formed codes")
fails(lambda: fit.formed_medium({m: f for m, f in given.items() if m != 9}),
      "a missing code of group 8 fails")
fails(lambda: fit.formed_medium({m: f for m, f in given.items() if m != 12}),
      "a missing group base fails")

# ---- coarse choice, both orders
f = [3.50e9, 3.42e9, 3.34e9, 3.27e9, 3.19e9, 3.12e9, 3.05e9, 2.98e9]
check(fit.choose_coarse(dict(enumerate(f))) == 4, "nearest 3.2 GHz, falling frequencies")
check(fit.choose_coarse(dict(enumerate(f[::-1]))) == 3, "nearest 3.2 GHz, rising frequencies")
in_order = {c: f[c] for c in fit.COARSE_ORDER}
check(fit.choose_coarse(in_order) == 4, "nearest 3.2 GHz, codes in the sweep's order")

# ---- waveform reader
with tempfile.TemporaryDirectory() as d:
    good = os.path.join(d, "good.txt")
    write_wave(good, {"time": np.arange(12) * 1e-12, "v(A)": np.arange(12) * 0.1})
    w = fit.read_wave(good)
    check(abs(w["v(a)"][3] - 0.3) < 1e-9 and len(w["time"]) == 12, "wrdata read back")
    garbled = os.path.join(d, "garbled.txt")
    with open(garbled, "w") as out:
        out.write(open(good).read() + " 1.2e-11 oops\n")
    fails(lambda: fit.read_wave(garbled), "a garbled row fails")
    short = os.path.join(d, "short.txt")
    with open(short, "w") as out:
        out.write(open(good).read() + " 1.2e-11\n")
    fails(lambda: fit.read_wave(short), "a short row fails")
    back = os.path.join(d, "back.txt")
    write_wave(back, {"time": np.arange(12)[::-1] * 1e-12, "v(a)": np.zeros(12)})
    fails(lambda: fit.read_wave(back), "time running backwards fails")
    fails(lambda: fit.read_wave(os.path.join(d, "missing.txt")), "a missing file fails")
    fails(lambda: fit.column(w, "v(ph0)"), "a missing column fails")

# ---- fit file: written, read back, and every departure from the format
# At 77 C the coarse lines run 0.5% lower and the medium and tracking steps are 3/4 of 27 C's.
measured = {"freq": {}, "thresholds": truth, "sample_delay": 41e-12, "code_delay": 1.1e-9}
hot = {}
for c in range(8):
    measured["freq"][("coarse", c)] = 3.5e9 * (1 - 0.022 * c)
    hot[("coarse", c)] = 0.995 * 3.5e9 * (1 - 0.022 * c)
for m in range(16):
    measured["freq"][("medium", m)] = 3.2e9 * (1 - 0.002 * (m - 8))
    hot[("medium", m)] = 3.2e9 * (1 - 0.0015 * (m - 8))
for k in fit.TRACK_CODES:
    measured["freq"][("track", k)] = 3.2e9 * (1 - 0.0002 * (k - 8))
    hot[("track", k)] = 3.2e9 * (1 - 0.00015 * (k - 8))
tables = [(27.0, measured["freq"]), (77.0, hot)]
text = fit.fit_text("tt_27C_1v80", "extracted", 4, tables, measured)
parsed = fit.read_fit(text)
check(parsed["coarse"][3] == round(3.5e9 * (1 - 0.066), 6) and parsed["medium_at"] == [4, 8]
      and abs(parsed["tap"][15][0] - 0.97) < 1e-6 and parsed["temp_c"] == [27.0, 77.0],
      "fit file read back")
check(parsed["tables"][1]["coarse"][3] == round(0.995 * 3.5e9 * (1 - 0.066), 6)
      and parsed["tables"][1]["track"][15] == round(3.2e9 * (1 - 0.00015 * 7), 6)
      and parsed["tables"][0]["track"][15] == round(3.2e9 * (1 - 0.0002 * 7), 6),
      "each temperature's column read into its own tables")
check(text.splitlines()[0].startswith("# generated by benches/model/fit.py"), "first line names the generator")
f_model = fit.model_frequency(parsed, 4, 8, 8)
check(abs(f_model - parsed["coarse"][4]) < 1e-3, "the model's frequency at the held codes is coarse[c]")
f_model = fit.model_frequency(parsed, 4, 8, 12)
check(abs(f_model / parsed["coarse"][4] - (1 - 0.0002 * 4 / (1 - 0.0002 * 0) / (1 - 0.0002 * 8) * 1)) < 2e-6,
      f"tracking 12 against 8: {f_model / parsed['coarse'][4] - 1:.6e}")
f_lo = fit.model_frequency(parsed, 4, 9, 8)
check(f_lo < parsed["coarse"][4], "a higher medium code runs slower")
f_hot = fit.model_frequency(parsed, 4, 8, 12, table=1)
check(abs(f_hot / (0.995 * parsed["coarse"][4]) - (1 - 0.00015 * 4)) < 1e-9,
      "the second table's tracking 12 against 8, 3/4 of the first table's step")

# key figures: coarse 2.2% of 3.5 GHz a code over coarse 4's 3.192 GHz, medium 0.2% and
# tracking 0.02% of 3.2 GHz, Kdco from eight tracking LSB
k = fit.key_figures(parsed)
check(abs(k["coarse_step_pct"] - 0.022 * 3.5 / (3.5 * (1 - 0.088)) * 100) < 1e-9, f"coarse step {k['coarse_step_pct']}")
check(abs(k["medium_step_pct"] - 0.2) < 1e-9 and abs(k["track_step_pct"] - 0.02) < 1e-9
      and abs(k["track_step_mhz"] - 0.64) < 1e-9, "medium and tracking steps, known answers")
g = {t: 1 - 0.0002 * t / (1 + 0.0002 * 8) for t in (4, 8, 12)}
check(abs(k["kdco_lsb"] - 16 * 10e-9 * parsed["coarse"][4] * (g[4] - g[12]) / g[8] / 8) < 1e-9,
      f"Kdco {k['kdco_lsb']:.5f} LSB, 0.2% of the coarse line over eight codes")
k_hot = fit.key_figures(parsed, 1)
check(abs(k_hot["track_step_pct"] - 0.015) < 1e-9 and k_hot["kdco_lsb"] < k["kdco_lsb"],
      "the second table's tracking step and Kdco")


def edited(old, new):
    return text.replace(old, new, 1)


first_medium = [line for line in text.splitlines() if line.startswith("medium        0")][0]
fails(lambda: fit.read_fit(text.split("\n", 1)[1]), "no generator comment fails")
fails(lambda: fit.read_fit(edited("coarse        7", "# coarse        7")), "a missing coarse line fails")
fails(lambda: fit.read_fit(edited("coarse        7", "coarse        6")), "a duplicate index fails")
fails(lambda: fit.read_fit(edited("track         15", "track         14")), "a tracking code not in the set fails")
fails(lambda: fit.read_fit(text + "offset 3\n"), "an unknown key fails")
fails(lambda: fit.read_fit(text + "tc_ppm_per_c  -35.0\n"), "the old single coefficient fails")
fails(lambda: fit.read_fit(edited("sample_delay_s 4.1000e-11", "sample_delay_s 4.1x")), "an unparsable number fails")
fails(lambda: fit.read_fit(edited("tap           15 0.970000", "tap           15 1.000000")),
      "a threshold of 1 fails")
fails(lambda: fit.read_fit(edited(first_medium, first_medium.replace(" 3", " -3", 1))),
      "a negative frequency fails")
fails(lambda: fit.read_fit(text + "corner tt_27C_1v80\n"), "a repeated key fails")
fails(lambda: fit.read_fit(edited(first_medium, first_medium.rsplit(" ", 1)[0])),
      "a missing second table's entry fails")
fails(lambda: fit.read_fit(edited(first_medium, first_medium + " 3.2e9")), "a third column fails")
fails(lambda: fit.read_fit(edited("temp_c        27 77", "temp_c        27 27.5")),
      "temperatures less than 1 C apart fail")
one = fit.fit_text("tt_27C_1v80", "extracted", 4, tables[:1], measured)
fails(lambda: fit.read_fit(one), "tables at one temperature fail where two are needed")
check(fit.read_fit(one, temperatures=1)["tables"][0]["medium"][3] == parsed["medium"][3],
      "tables at one temperature read where one is asked for")
fails(lambda: fit.read_fit(text, temperatures=1), "tables at two temperatures fail where one is asked for")

# ---- second temperature's tables from the codes measured there
# ratios 0.99 at 3.30 GHz and 0.98 at 3.15 GHz: a third of the way at 3.25 GHz
corner = {0: 3.30e9, 1: 3.25e9, 2: 3.20e9, 3: 3.15e9}
formed = fit.second_table(corner, {0: 3.30e9 * 0.99, 3: 3.15e9 * 0.98})
check(abs(formed[1] - 3.25e9 * (0.99 - 0.01 / 3)) < 1e-3 and abs(formed[1] - 3206.666667e6) < 1,
      f"code 1 at ratio 0.98667: {formed[1] / 1e6:.4f} MHz")
check(formed[0] == 3.30e9 * 0.99 and formed[3] == 3.15e9 * 0.98, "measured codes pass through")
formed = fit.second_table(corner, {1: 3.25e9 * 0.99, 2: 3.20e9 * 0.98})
check(abs(formed[0] - 3.30e9) < 1e-3 and abs(formed[3] - 3.15e9 * 0.97) < 1e-3,
      "beyond the measured codes along their segment: ratios 1.00 and 0.97")
formed = fit.second_table(corner, {3: 3.15e9 * 0.98, 0: 3.30e9 * 0.99, 2: 3.20e9 * 0.985})
check(abs(formed[1] - 3.25e9 * 0.9875) < 1e-3, "between the two measured codes on either side, in any order")
fails(lambda: fit.second_table(corner, {2: 3.2e9}), "one measured code fails")
fails(lambda: fit.second_table({0: 3.2e9, 1: 3.2e9, 2: 3.1e9}, {0: 3.1e9, 1: 3.1e9}),
      "two measured codes at one corner frequency fail")

# The codes left out at 77 C are formed before the file is written, and the file holds a
# number in every table line. The ratios of the tables above are nearly linear in the corner
# frequency, so the formed codes come within 1.5% of a medium step (4.8 MHz) and 0.4% of a
# tracking step (0.48 MHz) of the full second table.
partial = {key: f for key, f in hot.items()
           if key[0] == "coarse" or (key[0] == "medium" and key[1] in fit.SECOND_MEDIUM)
           or (key[0] == "track" and key[1] in fit.SECOND_TRACK)}
full, formed_codes = fit.second_frequencies(measured["freq"], partial)
check(formed_codes == {"coarse": [], "medium": [1, 2, 3, 5, 6, 7, 9, 10, 11, 13, 14, 15],
                       "track": [1, 2, 4, 8]}, f"codes formed at 77 C listed by bank: {formed_codes}")
check(all(full[key] == f for key, f in partial.items()) and len(full) == len(measured["freq"]),
      "measured codes pass through and every code of the corner's table is filled")
text_formed = fit.fit_text("tt_27C_1v80", "extracted", 4, [(27.0, measured["freq"]), (77.0, full)], measured,
                           [fit.formed_note(77.0, formed_codes)])
check("# at 77 C medium 1 2 3 5 6 7 9 10 11 13 14 15; track 1 2 4 8 are formed by benches/model/fit.py"
      in text_formed and "track         15 3195520000.000000 3196640000.000000\n" in text_formed
      and not re.search(r"(?m)^[a-z].* -$", text_formed),
      "the file names the formed codes in a comment and writes a number for each")
second = fit.read_fit(text_formed)["tables"][1]
check(all(abs(second["medium"][m] - hot[("medium", m)]) < 70e3 for m in range(16))
      and all(abs(second["track"][k] - hot[("track", k)]) < 2e3 for k in fit.TRACK_CODES),
      "formed medium and tracking codes within 70 and 2 kHz of the full second table")
check(abs(second["medium"][14] - 3.2e9 * (1 - 0.0015 * 6)) > 10e3,
      "medium 14 formed, not copied from the full table")
check(abs(second["medium"][5] - round(full[("medium", 5)], 6)) < 1e-6,
      "a formed code read back as written")
fails(lambda: fit.fit_text("tt_27C_1v80", "extracted", 4, [(27.0, measured["freq"]), (77.0, partial)], measured),
      "a second table with codes missing is not written")
fails(lambda: fit.fit_text("tt_27C_1v80", "extracted", 4, [(27.0, partial), (77.0, full)], measured),
      "a corner table with codes missing is not written")
fails(lambda: fit.second_frequencies(measured["freq"], {key: f for key, f in partial.items()
                                                        if key not in (("medium", 0), ("medium", 4), ("medium", 12))}),
      "a bank measured at one code at 77 C fails")
fails(lambda: fit.second_frequencies(measured["freq"], {**partial, ("track", 3): 3.2e9}),
      "a code measured at 77 C outside the corner's table fails")
fifth = [line for line in text_formed.splitlines() if line.startswith("medium        5 ")][0]
fails(lambda: fit.read_fit(text_formed.replace(fifth, fifth.rsplit(" ", 1)[0] + " -")),
      "a '-' for a second-temperature frequency fails")
fails(lambda: fit.read_fit(text_formed.replace(fifth, "medium        5  - " + fifth.split()[-1])),
      "a '-' for a corner frequency fails")
fails(lambda: fit.read_fit(text_formed.replace("tap           3  0.207500", "tap           3  -")),
      "a threshold left out fails")

# ---- second temperature, 50 C towards the far end of -40 to 125 C
check(fit.second_temperature(27.0) == 77.0 and fit.second_temperature(125.0) == 75.0
      and fit.second_temperature(-40.0) == 10.0, "27 to 77, 125 to 75, -40 to 10 C")
check(fit.second_temperature(40.0) == 90.0 and fit.second_temperature(45.0) == -5.0,
      "the direction turns at the range's middle, 42.5 C")
fails(lambda: fit.second_temperature(130.0), "a temperature outside the range fails")

# ---- the ring a bench's netlist holds
flat = ("* ring_active, extracted by Magic\n.subckt ring_active a0 b0 vr vdd vss\n"
        "X0 vss m2 xs1_xm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCw0 a0 b0 1f\n.ends\n")
sections = (".subckt ring_active a0 b0 vr vdd vss\nXS0 a0 b0 bm7 am7 vr vdd vss ring_section_track\n"
            "XS1 a1 b1 am0 bm0 vr vdd vss c0 c1 c2 m0 m1 m2 m3 ring_section\n.ends ring_active\n")
check(fit.ring_source(flat) == "extracted", "a flat ring_active is the extracted ring")
check(fit.ring_source(sections) == "schematic", "a ring_active of sections is the schematic")
check(fit.ring_source(flat + sections) == "extracted" and fit.ring_source(sections + flat) == "schematic",
      "the first definition decides, as in ngspice")
check(fit.ring_source(flat.upper()) == "extracted", "case does not matter")
fails(lambda: fit.ring_source(".subckt tap_buf a y vdd vss\n.ends\n"), "a netlist without ring_active fails")

# ---- decks: the second run's own temperature and codes, the pause and the coarse step
with tempfile.TemporaryDirectory() as d:
    here = os.getcwd()
    os.chdir(d)
    try:
        with open("header.spice", "w") as out:
            out.write("* tt_27C_1v80\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
        os.environ["SIGNOFF_HEADER"] = os.path.join(d, "header.spice")
        os.environ["SIGNOFF_NETLIST"] = os.path.join(d, "cells.spice")
        deck = fit.deck_text("/root", 1.8, 1.3, "python3", "fit.py", second=(77.0, 2))
        copy = open("header_second.spice").read()
        check(".temp 77" in copy and ".temp 27" not in copy and "header_second.spice" in deck,
              "the second run's header carries its own temperature")
        check("stop when" not in deck and "alter" not in deck and "v(q3)" not in deck
              and "wrdata fit_second_wave.txt" in deck, "the second run neither pauses nor saves the flops")
        windows = fit.schedule(chosen=2)
        after_sweep = [w for w in windows if w[0] != "coarse"][0]
        c1_pwl = [line for line in deck.splitlines() if line.startswith("Vs_c1 ")][0]
        levels = [float(x) for x in c1_pwl.split("pwl(")[1].rstrip(")").split()[1::2]]
        second_end = fit.schedule(chosen=2, scope=fit.SECOND)[-1][5]
        check(levels[-1] == 1.8 and second_end < windows[-1][5] and abs(second_end + 0.05e-9 - float(
              [line for line in deck.splitlines() if line.startswith("tran")][0].split()[2])) < 1e-15,
              "the second run holds the chosen coarse code 2 (c1 high) to its own, earlier end")
        check(after_sweep[2][0] == 2, "the windows after the sweep are at the chosen code")
        main = fit.deck_text("/root", 1.8, 1.3, "python3", "fit.py").splitlines()
        pause = main.index("delete all")
        check(main.index("resume") > pause > main.index("let chosen = $choice[1]"),
              "the pause's stop is deleted before the run resumes")
        steps = [line for line in main if line.startswith("alter @va_c")]
        check(len(steps) == 3 and all(f"{fit.coarse_end() + fit.CHOICE_PAUSE:.6e}" in x for x in steps),
              "each coarse pin steps at the end of the pause, not before")
        loop_deck = fit.deck_text("/root", 1.8, 1.3, "python3", "fit.py", scope=fit.LOOP)
        stop = float([line for line in loop_deck.splitlines() if line.startswith("tran")][0].split()[2])
        check(abs(stop - fit.schedule(chosen=7, scope=fit.LOOP)[-1][5] - 0.05e-9) < 1e-15
              and stop < float([x for x in main if x.startswith("tran")][0].split()[2]),
              "the loop's deck ends with its shorter schedule")
        with open("header.spice", "w") as out:
            out.write("* nokit\n.param vdd=1.8\n")
        fails(lambda: fit.header_at(47.0), "a header with no temperature fails")
    finally:
        os.chdir(here)

# ---- the loop's scope: the schedule ends with the tracking sweep, its medium codes formed
loop_windows = fit.schedule(chosen=3, scope=fit.LOOP)
check(loop_windows[-1][0] == "track" and [w[:3] for w in loop_windows]
      == [w[:3] for w in fit.schedule(chosen=3)][:len(loop_windows)],
      "the loop's schedule is the model's up to the end of the tracking sweep")
check(sorted(set(range(16)) - set(fit.medium_order(fit.LOOP))) == [1, 2, 3, 5, 6, 7, 13, 14, 15],
      "the loop's scope forms medium 5 to 7 as well")
formed = fit.formed_medium({m: bank[m] for m in fit.medium_order(fit.LOOP)})
check(all(abs(formed[m] - bank[m]) < 1e-3 for m in range(16)), "the loop's medium table formed exactly")
fails(lambda: fit.schedule(chosen=3, scope="other"), "an unknown scope fails")

# ---- the second run's schedule: the coarse sweep and medium 0, 4 and 12 as in the first run
model_windows = fit.schedule(chosen=3)
second_windows = fit.schedule(chosen=3, scope=fit.SECOND)
check([w for w in second_windows if w[0] == "coarse"] == [w for w in model_windows if w[0] == "coarse"],
      "the coarse sweep as in the first run")
same = [w for w in second_windows if w[0] == "medium" and w[1] in (0, 4, 12)]
check(len(same) == 3 and all(w in model_windows for w in same), "medium 0, 4 and 12 at the first run's times")
check([(w[0], w[1]) for w in second_windows if w[0] != "coarse"]
      == [("medium", m) for m in fit.SECOND_MEDIUM] + [("track", k) for k in fit.SECOND_TRACK],
      "then medium 8 and tracking 0 and 15")
check(second_windows[-1][5] < 0.6 * model_windows[-1][5], "the second run under 60% of the first's length")

# ---- schedule: every measured code once, the tracking sweep inside the medium sweep
windows = fit.schedule(chosen=3)
codes = [(w[0], w[1]) for w in windows]
check(sorted(c for b, c in codes if b == "coarse") == list(range(8))
      and sorted(c for b, c in codes if b == "medium") == sorted(fit.MEDIUM_ORDER)
      and sorted(c for b, c in codes if b == "track") == sorted(fit.TRACK_CODES),
      "every measured code once")
check(all(m in fit.MEDIUM_ORDER for m in range(4, 13)) and 0 in fit.MEDIUM_ORDER,
      "medium 4 to 12 and 0 measured")
# waits by the units a change switches: coarse by those turning on, medium by both ways
check(fit.units(5, 6) == (2, 1) and fit.units(6, 5) == (1, 2) and fit.units(8, 7) == (7, 8),
      "units switched on and off, both orders")
check(fit.coarse_settle(5, 4) == fit.SETTLE_COARSE and fit.coarse_settle(6, 5) == fit.SETTLE_COARSE_ON
      and fit.coarse_settle(3, 7) == fit.SETTLE_COARSE_OFF and fit.coarse_settle(7, 3) == fit.SETTLE_COARSE_ON
      and fit.coarse_settle(0, 1) == fit.SETTLE_COARSE_OFF and fit.coarse_settle(1, 0) == fit.SETTLE_COARSE,
      "coarse waits by the MIM units turning on")
check(fit.medium_settle(8, 9) == fit.SETTLE_MEDIUM and fit.medium_settle(9, 8) == fit.SETTLE_MEDIUM
      and fit.medium_settle(9, 10) == fit.SETTLE_MEDIUM_BITS and fit.medium_settle(4, 0) == fit.SETTLE_MEDIUM_BITS
      and fit.medium_settle(12, 4) == fit.SETTLE_CARRY and fit.medium_settle(11, 12) == fit.SETTLE_CARRY
      and fit.medium_settle(7, 8) == fit.SETTLE_CARRY and fit.medium_settle(8, 7) == fit.SETTLE_CARRY
      and fit.medium_settle(0, None) == fit.SETTLE_CHOSEN, "medium waits by the units switched")
check(fit.SETTLE_MEDIUM < fit.SETTLE_MEDIUM_BITS < fit.SETTLE_CARRY
      and fit.SETTLE_COARSE_OFF < fit.SETTLE_COARSE < fit.SETTLE_COARSE_ON, "waits grow with the units")
coarse_windows = [w for w in windows if w[0] == "coarse"]
check(abs(coarse_windows[0][5] - fit.START_HOLD) < 1e-15
      and all(abs(b[4] - b[3] - fit.coarse_settle(b[1], a[1])) < 1e-15
              for a, b in zip(coarse_windows, coarse_windows[1:])), "every coarse window waits its own time")
mediums = [w for w in windows if w[0] == "medium"]
check(abs(mediums[0][4] - mediums[0][3] - fit.SETTLE_CHOSEN) < 1e-15
      and all(b[4] - b[3] >= fit.medium_settle(b[1], a[2][1]) - 1e-15
              for a, b in zip(windows, windows[1:]) if b[0] == "medium" and a[0] != "coarse"),
      "every medium window waits at least its own time")
check(all(abs(b[4] - b[3] - fit.medium_settle(b[1], a[2][1])) < 1e-15
          for a, b in zip(windows, windows[1:]) if b[0] == "medium" and not 4 <= b[1] <= 12 and a[0] != "coarse"),
      "a medium window outside the loop's codes waits exactly its own time")
for begin, length in ((0.0, 2e-9), (1.0e-9, 2e-9), (5.5e-9, 2e-9), (3.0e-9, 3e-9)):
    start = fit.clear_of_reference(begin, length)
    edges_near = fit.REF_FIRST + 5e-9 * np.arange(-1, 6)
    check(start >= begin and not any(start - fit.EXCLUDE_AFTER + 1e-15 < e < start + length + fit.EXCLUDE_BEFORE
                                     for e in edges_near)
          and (start == begin or any(abs(start - e - fit.EXCLUDE_AFTER) < 1e-15 for e in edges_near)),
          f"a {length * 1e9:g} ns window from {begin * 1e9:g} ns moves just past an edge, or not at all")
check(fit.clear_of_reference(1.2e-9, 2e-9) == 1.2e-9 and fit.clear_of_reference(0.0, 2e-9) == 0.75e-9 + 0.4e-9,
      "known answers: 1.2 ns stays, 0 moves to 1.15 ns")
tracks = [w for w in windows if w[0] == "track"]
check(tracks[0][3] - (fit.coarse_end() + fit.CHOICE_PAUSE) > 22e-9,
      "the tracking sweep starts over 22 ns after the step to the chosen coarse code")
ref_edges = fit.REF_FIRST + 5e-9 * np.arange(20)
check(not any(w[4] <= e <= w[5] for w in windows
                if w[0] == "track" or (w[0] == "medium" and 4 <= w[1] <= 12) for e in ref_edges),
      "no CKREF edge inside a tracking window or a medium window from 4 to 12")
check(all(w[3] < w[4] < w[5] for w in windows) and all(a[5] <= b[3] + 1e-15 for a, b in zip(windows, windows[1:])),
      "windows in order, each measured after its change")
first_track = [n for n, w in enumerate(windows) if w[0] == "track"][0]
check(windows[first_track - 1][2] == (3, 8, 8), "the tracking sweep follows medium 8")
after = [w for w in windows if w[0] == "medium" and w[1] == 7][0]
check(windows[windows.index(after) - 1][2] == (3, 8, 8), "medium 7 is entered from 8")
centre = [w for w in windows if w[0] == "track" and w[1] == 8][0]
check(fit.precharge_time(centre[4], centre[5]) >= fit.THRESHOLD_PRECHARGE - 1e-15,
      "the threshold window holds enough of CKREF low")


# ---- digest of the sources a committed fit describes
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
GENERATOR = os.path.join(ROOT, "scripts", "gen_fits.sh")


def generator_digest(root):
    run = subprocess.run(["bash", os.path.join(root, "scripts", "gen_fits.sh"), "--digest"],
                         capture_output=True, text=True, timeout=60)
    return run.stdout.strip() if run.returncode == 0 else None


with tempfile.TemporaryDirectory() as tree:
    files = {"circuits/ring.sp": "* ring\n", "circuits/bank_cell.sp": "* cell\n",
             "layout/ring_active.py": "# layout\n", "layout/merge_parallel.py": "# merge\n",
             "benches/model/fit.py": "# fit\n"}
    for name, body in [("scripts/gen_fits.sh", open(GENERATOR).read())] + list(files.items()):
        os.makedirs(os.path.join(tree, os.path.dirname(name)), exist_ok=True)
        with open(os.path.join(tree, name), "w") as out:
            out.write(body)
    order = ["circuits/bank_cell.sp", "circuits/ring.sp", "layout/ring_active.py",
             "layout/merge_parallel.py", "benches/model/fit.py"]
    listing = "".join(f"{hashlib.sha256(files[name].encode()).hexdigest()}  {name}\n" for name in order)
    known = hashlib.sha256(listing.encode()).hexdigest()
    check(generator_digest(tree) == known, "the generator's digest is sha256 of the sources' listing")
    with open(os.path.join(tree, "circuits", "bank_cell.sp"), "a") as out:
        out.write("* one more line\n")
    check(generator_digest(tree) not in (None, known), "a changed circuit changes the digest")

    # the generator's runs, with a stand-in signoff that leaves each corner's fit file as given
    bin_dir, given = os.path.join(tree, "bin"), os.path.join(tree, "given")
    os.makedirs(bin_dir)
    os.makedirs(given)
    os.makedirs(os.path.join(tree, "build", "netlist"))
    os.makedirs(os.path.join(tree, "tests", "cases", "model"))
    with open(os.path.join(tree, "build", "netlist", "ring_active.spice"), "w") as out:
        out.write(flat)
    with open(os.path.join(bin_dir, "signoff"), "w") as out:
        out.write("#!/usr/bin/env bash\n"
                  "while [ $# -gt 0 ]; do case $1 in --corner) corner=$2; shift;; --out) dir=$2; shift;; esac; shift; done\n"
                  "mkdir -p $dir/spec/model/$corner\n"
                  "[ -f $GIVEN/$corner ] && cp $GIVEN/$corner $dir/spec/model/$corner/model.fit\n"
                  "echo 'fit: stand-in' > $dir/spec/model/$corner/command.log\n"
                  "exit 1\n")
    os.chmod(os.path.join(bin_dir, "signoff"), 0o755)

    def generate(*corners):
        environment = dict(os.environ, PATH=bin_dir + os.pathsep + os.environ["PATH"], GIVEN=given)
        return subprocess.run(["bash", os.path.join(tree, "scripts", "gen_fits.sh"), "--out",
                               os.path.join(tree, "runs"), *corners], capture_output=True, text=True,
                              env=environment, timeout=60)

    for corner in ("tt_27C_1v80", "ff_n40C_1v89"):
        with open(os.path.join(given, corner), "w") as out:
            out.write(fit.fit_text(corner, "extracted", 4, tables, measured))
    run = generate("tt_27C_1v80", "ff_n40C_1v89")
    written = os.path.join(tree, "tests", "cases", "model", "fit_ff_n40C_1v89.txt")
    header = open(written).read() if os.path.exists(written) else ""
    check(run.returncode == 0 and f"# sources_sha256 {generator_digest(tree)}\n" in header
          and header.startswith("# generated by scripts/gen_fits.sh from signoff sim signoff/kusari.toml "
                                "model --corner ff_n40C_1v89, extracted ring_active")
          and fit.read_fit(header)["corner"] == "ff_n40C_1v89",
          f"the generator writes each corner's fit under its header: {run.stderr.strip()}")
    os.remove(written)
    fails_run = generate("tt_27C_1v80", "ss_125C_1v71")
    check(fails_run.returncode != 0 and "ss_125C_1v71: the run left no fit file" in fails_run.stderr
          and not os.path.exists(os.path.join(tree, "tests", "cases", "model", "fit_ss_125C_1v71.txt")),
          "a run that leaves no fit file fails, and no corner's file is written")
    with open(os.path.join(given, "ss_125C_1v71"), "w") as out:
        out.write(fit.fit_text("ss_125C_1v71", "schematic", 4, tables, measured))
    fails_run = generate("ss_125C_1v71")
    check(fails_run.returncode != 0 and "simulated the schematic ring" in fails_run.stderr,
          "a fit of the schematic ring fails")
    os.remove(os.path.join(tree, "build", "netlist", "ring_active.spice"))
    check(generate("tt_27C_1v80").returncode != 0, "no extracted netlist fails")
    check(generate("--bogus").returncode != 0, "an unknown option fails")

    os.remove(os.path.join(tree, "layout", "merge_parallel.py"))
    check(generator_digest(tree) is None, "a missing source fails")

# ---- committed fits of the logic bench against the tree's sources
now = generator_digest(ROOT)
check(now is not None, "the tree's sources have a digest")
for corner in ("tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89"):
    path = os.path.join(ROOT, "tests", "cases", "model", f"fit_{corner}.txt")
    name = os.path.relpath(path, ROOT)
    try:
        committed = open(path).read()
    except OSError:
        check(False, f"{name} is missing")
        continue
    stamp = re.search(r"(?m)^# sources_sha256 ([0-9a-f]{64})$", committed)
    check(committed.startswith("# generated by scripts/gen_fits.sh ") and stamp is not None,
          f"{name}: generated by scripts/gen_fits.sh, with its sources' digest")
    check(stamp is not None and stamp[1] == now,
          f"{name}: its sources' digest differs from the tree's (run scripts/gen_fits.sh)")
    try:
        committed_fit = fit.read_fit(committed)
        check(committed_fit["corner"] == corner and committed_fit["source"].split()[0] == "extracted",
              f"{name}: {corner}, fitted to the extracted ring")
    except fit.FitError as exc:
        check(False, f"{name}: {exc}")


# deck call from a folder whose name holds capitals
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kusari_top  # noqa: E402

here = os.getcwd()
with tempfile.TemporaryDirectory(prefix="Run_Folder_") as scratch:
    os.chdir(scratch)
    try:
        python, script = kusari_top.deck_command(sys.executable, os.path.realpath(fit.__file__))
        with open("call.sp", "w") as deck:
            deck.write("* call.sp\nV1 n 0 1\nR1 n 0 1k\n.control\n"
                       f"set choice = ( `{python} {script} --choose missing.txt --vdd 1.8` )\n"
                       "echo choice=$choice[1] $choice[2]\n.endc\n.end\n")
        run = subprocess.run(["ngspice", "-b", "call.sp"], capture_output=True, text=True, timeout=60)
        check("choice=-1 0" in run.stdout,
              "the deck's backtick call runs the fit from a folder whose name holds capitals")
    finally:
        os.chdir(here)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
