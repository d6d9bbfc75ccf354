#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# taps.py   Tap spacing at the lane outputs of the free ring
# ------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kusari_top  # noqa: E402

# ---------------------------------------------------------------- constants

# The centre code puts the tracking bank, which only sections 0 and 4 carry, at the load it has
# in lock, and every coarse and medium bank half on. At ss it runs near 3.03 GHz, so its
# spacings are 5% wider than at 3.2 GHz and the error in ps is read on the safe side.
TAPS          = 16
CODE          = (4, 8, 8)      # coarse, medium, tracking
F_NOMINAL     = 3.2e9          # Hz
STEPS         = 50             # maximum step, in steps a nominal period
T_SETTLED     = 16e-9          # amplitude, vr and spacings settled by then, s
T_WINDOW      = 6e-9           # measured span, s
R_CLOCK       = 50.0           # CKREF's source impedance, ohm
WAVE          = "taps.txt"
TAP_NODES     = [f"a{k}" for k in range(8)] + [f"b{k}" for k in range(8)]


def fail(message):
    print(f"taps: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run through signoff)")
    return value


# ---------------------------------------------------------------- deck

def code_sources(code):
    lines = []
    for pin, level in kusari_top.code_bits(code).items():
        lines.append(f"V{pin:<3} s{pin:<3} 0 {'{vdd}' if level else '0'}")
    return lines + kusari_top.code_drivers("s")


def control(t_stop, t_step):
    lanes = " ".join(f"v(ph{k})" for k in range(TAPS))
    taps = " ".join(f"v({n})" for n in TAP_NODES)
    t_from = T_SETTLED
    t_to = T_SETTLED + T_WINDOW
    means = "\n".join(f"meas tran mid{n} avg v({n}) from={t_from:.4e} to={t_to:.4e}"
                      for n in TAP_NODES)
    total = " + ".join(f"mid{n}" for n in TAP_NODES)
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {lanes} {taps} v(vr)
tran {t_step:.4e} {t_stop:.4e} 0 {t_step:.4e}

* bare taps' mean level, their buffers' trip point after the coupling capacitor
{means}
let midtaps = ({total})/{TAPS}
echo "TAPSMID $&midtaps"

* vr and swing settled: last 2 ns before the window against the window
meas tran vr_before avg v(vr) from={t_from - 2e-9:.4e} to={t_from:.4e}
meas tran vr_window avg v(vr) from={t_from:.4e} to={t_to:.4e}
meas tran pp_before pp v(a0) from={t_from - 2e-9:.4e} to={t_from:.4e}
meas tran pp_window pp v(a0) from={t_from:.4e} to={t_to:.4e}
echo "TAPSSETTLE $&vr_before $&vr_window $&pp_before $&pp_window"
wrdata {WAVE} {lanes} {taps}
quit
.endc
"""


def deck_text(root, vdd, corner, temp, t_stop):
    t_step = 1.0 / F_NOMINAL / STEPS
    vr = kusari_top.vr_start(corner, temp, vdd)
    lines = [
        "taps: tap spacing at the lane outputs of the free ring",
        "* Written by benches/taps/taps.py.",
        "*",
        "* Step error: this deck with the maximum step halved to 3.1 ps (ss_125C_1v71, samples 1",
        "* and 2) read the worst spacing error 0.004 and 0.013 ps higher (1.995 and 1.366 ps) and",
        "* the frequency 0.10% higher.",
        "*",
        "* Mismatch comes with the header (MC_MM_SWITCH and the seed of the sample).",
        *kusari_top.includes(root),
        "",
        "* ---- options",
        ".options method=trap klu",
        "",
        "* ---- supply, enable and codes",
        *kusari_top.supply(),
        *code_sources(CODE),
        "",
        "* ---- bias, ring and bank drivers",
        "Xbias en VDD 0 vr bias_beta",
        "Xring " + " ".join(TAP_NODES) + " vr VDD 0 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 ring",
        "Xdrv dc0 dc1 dc2 dm0 dm1 dm2 dm3 dt0 dt1 dt2 dt3 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3"
        " VDD 0 bank_drv",
        "",
        "* ---- tap buffers and lane loads",
    ]
    for k, node in enumerate(TAP_NODES):
        lines.append(f"Xbuf{k:<2} {node:<2} PH{k:<2} smp{k:<2} VDD 0 tap_buf")
    for k in range(TAPS):
        lines.append(f"Xlane{k:<2} PH{k:<2} VDD 0 lane_load")
    lines += [
        "",
        "* ---- sampling loads",
        "* CKREF is held low through its source impedance, so the flops stay in precharge and",
        "* the smp nets see a static flop input. div32 counts on smp0 as in the analog top.",
        "Vck  ck_src 0 0",
        f"Rck  ck_src CKREF {R_CLOCK:g}",
        "Xtdc " + " ".join(f"smp{k}" for k in range(TAPS)) + " CKREF "
        + " ".join(f"q{k}" for k in range(TAPS)) + " VDD 0 tdc",
        "Xdiv smp0 div_clk VDD 0 div32",
        "Cdivclk div_clk 0 5f $ estimate: div_clk wire to the logic's input",
    ]
    lines += [f"Xdum{k:<2} smp{k:<2} VDD 0 div32_dummy" for k in range(1, TAPS)]
    lines += [f"Cq{k:<2} q{k:<2} 0 5f $ estimate: the logic's capture flop and wire" for k in range(TAPS)]
    lines += [
        "",
        "* ---- start",
        "* A differential kick across tap 0 starts the ring forward. vr starts at its running",
        "* level to shorten the warm-up.",
        "IKICK b0 a0 pulse(0 0.5m 0.1n 20p 20p 60p 1)",
    ]
    if vr:
        lines.append(f".ic v(vr)={vr:.4f}")
    lines += [control(t_stop, t_step), ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- run and read

def run_ngspice(deck):
    with open("taps.sp", "w") as f:
        f.write(deck)
    before = os.times()
    wall = time.monotonic()
    with open("taps.log", "w") as log:
        child = subprocess.run(["ngspice", "-b", "taps.sp"], stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    text = open("taps.log").read()
    where = os.path.abspath("taps.log")
    if child.returncode != 0:
        fail(f"ngspice failed (exit {child.returncode}); see {where}")
    for bad in ("Timestep too small", "fatal", "Fatal", "Error on line", "unknown subckt",
                "could not find a valid modelname", "singular matrix", "Error: measure",
                "simulation(s) aborted"):
        if bad in text:
            fail(f"ngspice reported '{bad}'; see {where}")
    return text, cpu / 60, (time.monotonic() - wall) / 60


def marker(text, name, count):
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [name]:
            if len(words) != count + 1:
                fail(f"garbled {name} line: {line.strip()}")
            try:
                return [float(w) for w in words[1:]]
            except ValueError:
                fail(f"garbled {name} line: {line.strip()}")
    fail(f"no {name} line in the log")


def tool(root, args):
    return kusari_top.tool_output(root, "kr_spacing", args, fail)


def figures(text, names):
    return kusari_top.tool_figures(text, names, fail)


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    args = parser.parse_args()
    os.chdir(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    t_stop = T_SETTLED + T_WINDOW + 0.1e-9

    text, cpu, wall = run_ngspice(deck_text(args.root, vdd, corner, temp, t_stop))
    mid = marker(text, "TAPSMID", 1)[0]
    vr_before, vr_window, pp_before, pp_window = marker(text, "TAPSSETTLE", 4)
    print(f"taps: code {CODE}, window {T_SETTLED * 1e9:g} to {(T_SETTLED + T_WINDOW) * 1e9:g} ns")
    print(f"taps: vr {vr_before:.4f} V before the window, {vr_window:.4f} V in it; "
          f"a0 swing {pp_before:.3f} V before, {pp_window:.3f} V in it")
    print(f"taps: ngspice {cpu:.2f} CPU min, {wall:.2f} min")

    span = ["--from", f"{T_SETTLED:.6e}", "--to", f"{T_SETTLED + T_WINDOW:.6e}"]
    lanes = tool(args.root, [WAVE, "--th", f"{vdd / 2:.6f}", *span])
    sys.stdout.write("".join(line + "\n" for line in lanes.splitlines() if " = " not in line))
    lane = figures(lanes, ["spacing_err_ps", "duty_min_pct", "duty_max_pct", "period_ps"])

    # The bare taps are read at their common mean level, which tells ring mismatch from buffer
    # mismatch. A tap whose own mean sits off it adds a little error of its own.
    bare_args = sum((["--sig", n] for n in TAP_NODES), [])
    bare = figures(tool(args.root, [WAVE, *bare_args, "--th", f"{mid:.6f}", *span]),
                   ["spacing_err_ps"])

    print(f"bare_spacing_err_ps = {bare['spacing_err_ps']:.4f}")
    print(f"freq_ghz = {1e3 / lane['period_ps']:.5f}")
    print(f"period_ps = {lane['period_ps']:.4f}")
    print(f"duty_min_pct = {lane['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {lane['duty_max_pct']:.3f}")
    print(f"cpu_min = {cpu:.2f}")
    print(f"spacing_err_ps = {lane['spacing_err_ps']:.4f}")


if __name__ == "__main__":
    main()
