#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_sampler_noise.py   Tests of the sampler noise bench's measurements
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sampler_noise as sn  # noqa: E402

passed = failed = 0


def check(ok, what):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL: {what}")


def fails(function, what):
    try:
        function()
    except sn.SamplerError:
        check(True, what)
        return
    check(False, what + " (did not fail)")


def near(a, b, rel):
    return abs(a / b - 1) < rel


def sweep(f_from, f_to, per_decade):
    n = int(round(math.log10(f_to / f_from) * per_decade))
    return [f_from * 10 ** (k / per_decade) for k in range(n + 1)]


# ---------------------------------------------------------------- band rms

freq = sweep(1e4, 1e11, 20)
white = [10e-9] * len(freq)
check(near(sn.band_rms(freq, white, 1e4, 1e9), 10e-9 * math.sqrt(1e9 - 1e4), 1e-9),
      "white density over a band")
check(near(sn.band_rms(freq, white, 3.3e6, 7.7e8), 10e-9 * math.sqrt(7.7e8 - 3.3e6), 1e-9),
      "band edges between sweep points")
flicker = [math.sqrt(1e-12 / f) for f in freq]
check(near(sn.band_rms(freq, flicker, 1e4, 1e8), math.sqrt(1e-12 * math.log(1e4)), 1e-9),
      "1/f density over four decades")
rising = [1e-9 * f / 1e9 for f in freq]
check(near(sn.band_rms(freq, rising, 1e9, 2e9), 1e-9 * math.sqrt((2 ** 3 - 1) * 1e9 / 3), 1e-6),
      "density rising with frequency")
fails(lambda: sn.band_rms(freq, white, 1e3, 1e9), "a band below the sweep fails")
fails(lambda: sn.band_rms(freq, white, 1e4, 2e11), "a band above the sweep fails")
fails(lambda: sn.band_rms(freq, white, 1e9, 1e8), "an empty band fails")
fails(lambda: sn.band_rms(freq, white[:-1], 1e4, 1e9), "a short density vector fails")
holed = list(white)
holed[40] = 0.0
fails(lambda: sn.band_rms(freq, holed, 1e4, 1e9), "a zero density fails")
fails(lambda: sn.band_rms(list(reversed(freq)), white, 1e4, 1e9), "falling frequencies fail")

# ---------------------------------------------------------------- bandwidth

check(near(sn.noise_bandwidth(50e-12), 10e9, 1e-12), "50 ps window gives 10 GHz")
check(near(sn.noise_bandwidth(100e-12), 5e9, 1e-12), "100 ps window gives 5 GHz")
fails(lambda: sn.noise_bandwidth(0.0), "a zero window fails")
fails(lambda: sn.noise_bandwidth(-10e-12), "a negative window fails")

# ---------------------------------------------------------------- slopes

step = 6.25e-12
t = [k * step for k in range(64)]
ramp = [2e10 * x for x in t]                        # 20 mV/ps
edges = sn.crossings(t, ramp, 1.0, True)
check(len(edges) == 1 and near(edges[0][0], 50e-12, 1e-9) and near(edges[0][1], 2e10, 1e-9),
      "rising ramp: time and slope")
fall = [1.8 - 1.5e10 * x for x in t]
edges = sn.crossings(t, fall, 1.0, False)
check(len(edges) == 1 and near(edges[0][1], -1.5e10, 1e-9), "falling ramp: negative slope")
check(sn.crossings(t, fall, 1.0, True) == [], "a falling ramp has no rising crossing")
fails(lambda: sn.first_crossing(t, fall, 1.0, True), "the wrong edge fails")
fails(lambda: sn.first_crossing(t, ramp, 50.0, True), "a level never reached fails")

period = 50 * step
wave = [0.9 + 0.8 * math.sin(2 * math.pi * x / period + 0.3) for x in t]
rise = sn.crossings(t, wave, 0.9, True)
check(rise and all(near(s, 2 * math.pi * 0.8 / period, 0.005) for _, s in rise),
      "sine: slope at its mid crossing within 0.5% at 50 steps a period")
drop = sn.crossings(t, wave, 0.9, False)
check(drop and all(near(s, -2 * math.pi * 0.8 / period, 0.005) for _, s in drop),
      "sine: falling slope")

check(sn.worst_slope(2.0e10, -2.4e10) == 2.0e10, "worst slope: rising shallower")
check(sn.worst_slope(2.4e10, -1.5e10) == 1.5e10, "worst slope: falling shallower")
fails(lambda: sn.mean_slope([], "edge"), "no edges fails")
check(near(sn.mean_slope([(0, 1.0), (1, 3.0)], "edge"), 2.0, 1e-12), "mean slope")

sn.settled(2.00e10, 2.02e10, "slope")
check(True, "1% apart is settled")
fails(lambda: sn.settled(2.00e10, 2.10e10, "slope"), "5% apart is not settled")
fails(lambda: sn.settled(2.10e10, 2.00e10, "slope"), "5% apart the other way is not settled")

# ---------------------------------------------------------------- integration window

# ck crosses 0.9 V at 100 ps; the common mode falls from 1.8 V at 100 ps at 6 mV/ps
t = [k * 1e-12 for k in range(600)]
ck = [min(1.8, max(0.0, 0.9 + 0.036e12 * (x - 100e-12))) for x in t]
cm = [1.8 if x < 100e-12 else max(0.0, 1.8 - 6e9 * (x - 100e-12)) for x in t]
window, hold = sn.integration_window(t, ck, cm, 1.8, -0.75)
check(near(window, 125e-12, 1e-6), "window ends one PMOS threshold below VDD")
check(near(hold, 1.8 - 0.375, 1e-6), "common mode halfway through the window")
fails(lambda: sn.integration_window(t, ck, [1.8] * len(t), 1.8, -0.75),
      "a latch that never discharges fails")
fails(lambda: sn.integration_window(t, [0.0] * len(t), cm, 1.8, -0.75), "no clock edge fails")

# ---------------------------------------------------------------- referral and sum

parts = [[3e-9, 3e-9], [4e-9, 4e-9]]
got = sn.referred_density(parts, [1.0, 2.0], [10.0, 10.0])
check(near(got[0], 0.5e-9, 1e-12) and near(got[1], 1e-9, 1e-12), "noise referred by the gain")
fails(lambda: sn.referred_density(parts, [1.0, 0.0], [10.0, 10.0]), "no gain at the input fails")
fails(lambda: sn.referred_density(parts, [1.0, 1.0], [10.0, 0.0]), "no gain to the output fails")
check(near(sn.quadrature([3.0, 4.0]), 5.0, 1e-12), "quadrature sum")

# ---------------------------------------------------------------- netlists

NETLIST = """* cells
.subckt ref_rx in out vdd vss
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5
+ l=0.15
XMN2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ second
XMP2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15
Cw n1 vss 1f
.ends ref_rx
.subckt saff d ck q vdd vss
XM1 x1 d t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM3 on op x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM4 op on x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMR vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6
.ends saff
"""
ports, body = sn.subckt(NETLIST, "ref_rx")
stages = sn.inverter_chain(ports, body)
check(ports == ["in", "out", "vdd", "vss"], "ports read")
check([(a, b) for a, b, _ in stages] == [("in", "n1"), ("n1", "out")], "two stages found")
check(stages[0][2] == [("xmn1", "sky130_fd_pr__nfet_01v8"), ("xmp1", "sky130_fd_pr__pfet_01v8")],
      "continued line read")
check(sn.noise_vector("xrx", "xmn1", "sky130_fd_pr__nfet_01v8")
      == "onoise.m.xrx.xmn1.msky130_fd_pr__nfet_01v8", "ngspice's noise vector name")
fails(lambda: sn.subckt(NETLIST, "tap_buf"), "a missing subcircuit fails")
fails(lambda: sn.subckt(NETLIST.replace(".ends saff", ""), "saff"),
      "a subcircuit without .ends fails")
broken = NETLIST.replace("XMN2 out n1", "XMN2 n2 n1")
fails(lambda: sn.inverter_chain(*sn.subckt(broken, "ref_rx")), "a split stage fails")
dead = NETLIST.replace("XMN2 out n1", "XMN2 out n9").replace("XMP2 out n1", "XMP2 out n9")
fails(lambda: sn.inverter_chain(*sn.subckt(dead, "ref_rx")), "a chain that stops fails")
three = NETLIST.replace(".ends ref_rx", "XMN3 o3 out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                        "XMP3 o3 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends ref_rx")
three = three.replace(".subckt ref_rx in out", ".subckt ref_rx in o3")
fails(lambda: sn.inverter_chain(*sn.subckt(three, "ref_rx")), "an odd chain fails")
probe = sn.probe_saff(*sn.subckt(NETLIST, "saff"))
check(probe[0] == ".subckt sampler_saff_probe d ck q vdd vss on op vref"
      and probe[-1] == ".ends sampler_saff_probe" and len(probe) == 6, "flop probe")
fails(lambda: sn.probe_saff(*sn.subckt(NETLIST.replace(" op ", " opx "), "saff")),
      "a flop without op fails")

# ---------------------------------------------------------------- raw files and markers

REAL = """Title: t
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xrx.xmn1.msky130_fd_pr__nfet_01v8\tvoltage-density
Values:
 0\t1.000000000000000e+04
\t2.500000000000000e-08

 1\t1.000000000000000e+05
\t1.250000000000000e-08
"""
COMPLEX = """Title: t
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(ckref)\tvoltage
Values:
 0\t1.000000000000000e+06,0.000000000000000e+00
\t3.000000000000000e+00,-4.000000000000000e+00
"""
with tempfile.TemporaryDirectory() as folder:
    def raw(name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    data = sn.read_raw(raw("real.raw", REAL))
    check(data["frequency"] == [1e4, 1e5], "raw: scale read")
    check(data["onoise.m.xrx.xmn1.msky130_fd_pr__nfet_01v8"] == [2.5e-8, 1.25e-8],
          "raw: vector read")
    data = sn.read_raw(raw("complex.raw", COMPLEX))
    check(abs(data["v(ckref)"][0]) == 5.0, "raw: complex value read")
    fails(lambda: sn.read_raw(os.path.join(folder, "none.raw")), "raw: a missing file fails")
    fails(lambda: sn.read_raw(raw("short.raw", REAL.rsplit("\n", 2)[0] + "\n")),
          "raw: a truncated file fails")
    fails(lambda: sn.read_raw(raw("garbled.raw", REAL.replace("1.25000", "1.2x000"))),
          "raw: a garbled value fails")
    fails(lambda: sn.read_raw(raw("nan.raw", REAL.replace("1.250000000000000e-08", "nan"))),
          "raw: a value that is not finite fails")
    fails(lambda: sn.read_raw(raw("header.raw", REAL.replace("No. Points: 2", "No. Points: two"))),
          "raw: a garbled header fails")
    fails(lambda: sn.read_raw(raw("empty.raw", "")), "raw: an empty file fails")
    fails(lambda: sn.vector(sn.read_raw(raw("real2.raw", REAL)), "onoise_rref", "real2.raw"),
          "raw: a missing vector fails")

    # result file, exactly as the model reads it
    out = os.path.join(folder, "sampler_noise.txt")
    sn.write_result(out, "tt_27C_1v80", 1.2e-13, 2.5e-13)
    check(open(out).read() == "# generated by benches/noise/sampler_noise.py at tt_27C_1v80 "
          "(estimate from .noise)\ntdc_jitter_s          1.2e-13\nref_jitter_s          2.5e-13\n",
          "result file format")

LOG = """SAMPLERFLOP 1.0115 0.738665
SAMPLERLEVELS 0.867374 0.863138 0.851442 0.847295 0.894379
"""
check(sn.marker(LOG, "SAMPLERFLOP", 2) == [1.0115, 0.738665], "marker read")
fails(lambda: sn.marker(LOG, "SAMPLERDONE", 1), "a missing marker fails")
fails(lambda: sn.marker(LOG, "SAMPLERFLOP", 3), "a marker with a field missing fails")
fails(lambda: sn.marker(LOG.replace("0.738665", "0.73x665"), "SAMPLERFLOP", 2),
      "a garbled marker fails")
fails(lambda: sn.marker(LOG.replace("0.738665", "nan"), "SAMPLERFLOP", 2),
      "a marker holding nan fails")

# ---------------------------------------------------------------- the command

bare = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
with tempfile.TemporaryDirectory() as folder:
    run = subprocess.run([sys.executable, sn.__file__, "--out", os.path.join(folder, "x.txt")],
                         env=bare, capture_output=True, text=True, cwd=folder)
    check(run.returncode != 0 and "SIGNOFF_DIR" in run.stderr
          and not os.path.exists(os.path.join(folder, "x.txt")),
          "outside signoff the command fails and writes nothing")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
