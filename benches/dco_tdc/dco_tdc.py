#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_tdc.py   Reference spur with the TDC sampling the DCO
# ------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import kusari_top  # noqa: E402

# ---------------------------------------------------------------- constants

N_DIV            = 32          # reference period in DCO periods
TAPS             = 16
F_TARGET         = 3.2e9       # Hz
STEPS_PER_CYCLE  = 50          # trap, steps a DCO cycle for frequency
CENTRE_CODE      = (4, 8, 8)   # coarse, medium, tracking
R_SOURCE         = 50.0        # reference source impedance, ohm
EDGE             = 100e-12     # reference source edge, s
R_LOGIC          = 200.0       # the logic's code drivers (estimate), ohm
SETTLE_PERIODS   = 0.5         # reference periods before the window
WINDOW_PERIODS   = 3           # reference periods in the DFT window
FINAL_WAIT       = 6e-9        # after the last code change, s
FINAL_PERIODS    = 16          # DCO periods a settling window
SETTLED_PPM      = 10.0        # two windows in a row agree within this
EXTRAPOLATE_PPM  = 100.0       # steps below this are extrapolated
CENTRE_STEPS     = 4           # settling windows to the middle of the DFT window
POLL_LIMIT       = 16          # settling windows at most
START_LIMIT      = 30e-9       # the ring must swing by then, s
ERR_LIMIT_PPM    = 100.0       # reference period against 32 DCO periods
F_FUNDAMENTAL    = (2.2e9, 4.5e9)
DIRECTION_LSB    = (0.5, 1.5)  # PH1 after PH0, in sixteenths of a period
WAVE             = "dco_tdc.txt"


def fail(message):
    print(f"dco_tdc: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run through signoff)")
    return value


# ---------------------------------------------------------------- deck

def code_sources(code):
    coarse, medium, track = code
    lines = []
    for prefix, value, bits in (("c", coarse, 3), ("m", medium, 4), ("t", track, 4)):
        for bit in range(bits):
            level = "{vdd}" if (value >> bit) & 1 else "0"
            name = f"{prefix}{bit}"
            lines.append(f"V{name} s{name} 0 dc {level}")
            lines.append(f"R{name} s{name} l{name} {R_LOGIC:g} $ the logic's output driver (estimate)")
            lines.append(f"Cw{name} l{name} 0 10f $ estimate: code wire from the logic to bank_drv")
    return lines


def apply_codes(indent):
    """Control lines that set the coarse and medium sources from the vectors c and m."""
    lines = []
    for bank, bits in (("c", 3), ("m", 4)):
        for bit in range(bits):
            lines += [f"let b = floor({bank}/{2 ** bit}) - 2*floor({bank}/{2 ** (bit + 1)})",
                      "let vb = b*vd",
                      f"alter v{bank}{bit} dc = $&vb"]
    return "".join(f"{indent}{line}\n" for line in lines)


def control(vdd, wave_file):
    """Start-up, code search and period, reference, window. The control section pauses at each
    stage (stop, alter, resume) and keeps its state in vectors."""
    t_step = 1.0 / F_TARGET / STEPS_PER_CYCLE
    saved = " ".join(f"v(PH{k})" for k in range(TAPS))
    apply = apply_codes("  ")
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(CKREF) v(REF_IN)
let vd = {vdd}
let f0 = {F_TARGET}
let tstep = {t_step:.6e}
let tlimit = {START_LIMIT:.4e}
let tpoll = 4e-9
let ok = 1
let c = {CENTRE_CODE[0]}
let m = {CENTRE_CODE[1]}
let t = {CENTRE_CODE[2]}

* start-up
let tend = tpoll
stop when time > $&tend
tran $&tstep 1u 0 $&tstep
let started = 0
while started = 0
  delete all
  let tfrom = tend - 1e-9
  let vmax = 0
  let vmin = 0
  meas tran vmax max v(PH4) from=$&tfrom to=$&tend
  meas tran vmin min v(PH4) from=$&tfrom to=$&tend
  if vmax - vmin > 0.8*vd
    let started = 1
  else
    if tend > tlimit
      echo SPURERROR the ring did not start within $&tlimit s
      let ok = 0
      break
    end
    let tend = tend + tpoll
    stop when time > $&tend
    resume
  end
end

* code search: 0 centre, 1 coarse step, 2 medium end, 3 codes found, 4 medium corrected,
* then 5 the period at the codes found
let stage = 0
let twait = 1.5e-9
let np = 6
while ok = 1
{apply}
  let tbeg = tend
  let tend = tbeg + twait + (np + 1.5)/f0
  delete all
  stop when time > $&tend
  resume
  delete all
  let tms = tbeg + twait
  let rlast = np + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(PH4)=$&vd/2 rise=1 td=$&tms
  meas tran tb when v(PH4)=$&vd/2 rise=$&rlast td=$&tms
  if (tb < 0) | (ta < 0) | (tb < ta)
    echo SPURERROR stage $&stage: no $&np periods of PH4 after $&tms s
    let ok = 0
    break
  end
  let f = np/(tb - ta)
  echo SPURSTAGE $&stage $&c $&m $&t $&tms $&f
  if (f < {F_FUNDAMENTAL[0]:.3e}) | (f > {F_FUNDAMENTAL[1]:.3e})
    echo SPURERROR stage $&stage: $&f Hz is no fundamental of the ring
    let ok = 0
    break
  end

  if stage = 0
    let fc0 = f
    if abs(f/f0 - 1) < 1e-3
      break
    else
      let stage = 1
      if f < f0
        let c = 3
      else
        let c = 5
      end
    end
    continue
  end
  if stage = 1
    let dc = (1/(f*f) - 1/(fc0*fc0))/(c - 4)
    let c = 4
    if fc0 < f0
      let m = 0
    else
      let m = 15
    end
    let stage = 2
    continue
  end
  if stage = 2
    * 1/f^2 is linear in the switched capacitance: the pair nearest 3.2 GHz
    let dm = (1/(f*f) - 1/(fc0*fc0))/(m - 8)
    let y = 1/(f0*f0) - 1/(fc0*fc0)
    let best = 1
    let cc = 0
    while cc < 8
      let mm = 8 + nint((y - (cc - 4)*dc)/dm)
      if mm < 0
        let mm = 0
      end
      if mm > 15
        let mm = 15
      end
      let err = abs((cc - 4)*dc + (mm - 8)*dm - y)*f0*f0
      if err < best
        let best = err
        let c = cc
        let m = mm
      end
      let cc = cc + 1
    end
    let stage = 3
    continue
  end
  if stage = 3
    * one medium correction when the codes missed by over 0.6 of a medium step
    let nm = (1/(f0*f0) - 1/(f*f))/dm
    if abs(nm) < 0.6
      break
    end
    let f3 = f
    let m3 = m
    let m = m + nint(nm)
    if m < 0
      let m = 0
    end
    if m > 15
      let m = 15
    end
    let stage = 4
    continue
  end
  * medium steps are uneven: keep the corrected code only when it came nearer
  if abs(f/f0 - 1) > abs(f3/f0 - 1)
    let m = m3
  end
  break
end

* The ring's frequency settles slowly after a code change (0.3% with a time constant of 8 to
* 12 ns at tt), so the period is measured over back-to-back windows. Once the steps between
* windows shrink, the rest of the settling is extrapolated as a geometric series to the middle
* of the DFT window, which is about {CENTRE_STEPS:g} windows on.
if ok = 1
{apply}  let tms = tend + {FINAL_WAIT:.4e}
  let f1 = 0
  let f2 = 0
  let polls = 0
  let settled = 0
  while settled = 0
    let tend = tms + {FINAL_PERIODS + 1.5}/f0
    delete all
    stop when time > $&tend
    resume
    delete all
    let ta = -1
    let tb = -1
    meas tran ta when v(PH4)=$&vd/2 rise=1 td=$&tms
    meas tran tb when v(PH4)=$&vd/2 rise={FINAL_PERIODS + 1} td=$&tms
    if (tb < 0) | (ta < 0) | (tb < ta)
      echo SPURERROR no {FINAL_PERIODS} periods of PH4 after $&tms s
      let ok = 0
      break
    end
    let f3 = {FINAL_PERIODS}/(tb - ta)
    let polls = polls + 1
    echo SPURSETTLE $&tms $&f3
    if polls > 2
      let d1 = (f2 - f1)/f3
      let d2 = (f3 - f2)/f3
      if abs(d2) < {SETTLED_PPM * 1e-6:.1e}
        let f = f3
        let settled = 1
      end
      if (settled = 0) & (abs(d2) < {EXTRAPOLATE_PPM * 1e-6:.1e}) & (d1*d2 > 0) & (abs(d2) < 0.8*abs(d1))
        let r = d2/d1
        let f = f3*(1 + d2*r*(1 - r^{CENTRE_STEPS:g})/(1 - r))
        let settled = 1
      end
    end
    if (settled = 0) & (polls >= {POLL_LIMIT})
      echo SPURERROR the frequency did not settle within {POLL_LIMIT} windows
      let ok = 0
      break
    end
    let f1 = f2
    let f2 = f3
    let tms = tend
  end
end

if ok = 1
  let stage = 5
  echo SPURSTAGE $&stage $&c $&m $&t $&tms $&f
  let tref = {N_DIV}/f
  let t1 = tend + 0.5e-9
  let tr = {EDGE:.3e}
  let pw = tref/2 - tr
  alter @vref[pulse] = [ 0 $&vd $&t1 $&tr $&tr $&pw $&tref ]
  let tend = t1 + ({SETTLE_PERIODS} + {WINDOW_PERIODS})*tref + 0.3e-9
  echo SPURREF $&t1 $&tref $&f
  delete all
  stop when time > $&tend
  resume
  wrdata {wave_file} {saved} v(CKREF)
  echo SPURDONE $&tend
end
quit
.endc
"""


def deck_text(root, vdd, floor):
    lines = [
        "* dco_tdc deck (written by dco_tdc.py)",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {root}/circuits/ring.sp",
        f".include {root}/circuits/tdc.sp",
        f".include {root}/circuits/kusari_analog.sp",
        "",
        "* ---- options",
        ".options method=trap klu",
        "",
        "* ---- supply and enable",
        "Vdd VDD 0 {vdd}",
        "Ven sen 0 {vdd}",
        "Ren sen en 1k",
        "",
        "* ---- bank codes",
        *code_sources(CENTRE_CODE),
        "",
        "* ---- reference through 50 ohm, idle until the control section sets its period",
        "Vref sref 0 pulse(0 0 1u 100p 100p 1n 2n)",
    ]
    if floor:
        lines += [
            "* Floor run: the reference source keeps its breakpoints on a dummy pad, and REF_IN",
            "* is held low through 50 ohm, so the TDC is never clocked.",
            f"Rref sref dummy {R_SOURCE:g}",
            "Cdummy dummy 0 0.5p",
            "Vidle sidle 0 0",
            f"Ridle sidle REF_IN {R_SOURCE:g}",
        ]
    else:
        lines.append(f"Rref sref REF_IN {R_SOURCE:g}")
    lines += [
        "Cpad REF_IN 0 0.5p $ estimate: input pad and bond",
        "",
        "* ---- the IP's analog top",
        "Xdut REF_IN CKREF " + " ".join(f"PH{k}" for k in range(TAPS)) + " div_clk "
        + " ".join(f"q{k}" for k in range(TAPS))
        + " lc0 lc1 lc2 lm0 lm1 lm2 lm3 lt0 lt1 lt2 lt3 en VDD 0 kusari_analog",
        "",
        "* ---- loads",
        "Cckl CKREF 0 5f $ estimate: the logic's clock pin",
    ]
    lines += [f"Cq{k} q{k} 0 5f $ estimate: the logic's capture flop and wire" for k in range(TAPS)]
    lines += [
        "",
        "* The ring is started by an initial condition across tap 0: a bench element cannot",
        "* reach a node inside the subcircuit, and the offset gates make the ring turn forward.",
        f".ic v(xdut.a0)={vdd / 2 - 0.1:.3f} v(xdut.b0)={vdd / 2 + 0.1:.3f}",
        control(vdd, WAVE),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- run and read

def run_ngspice(deck):
    with open("dco_tdc.sp", "w") as f:
        f.write(deck)
    start = time.monotonic()
    with open("dco_tdc.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "dco_tdc.sp"], stdout=log,
                            stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    text = open("dco_tdc.log").read()
    where = os.path.abspath("dco_tdc.log")
    if rc != 0:
        fail(f"ngspice failed (exit {rc}); see {where}")
    for bad in ("SPURERROR", "Timestep too small", "fatal", "could not find a valid modelname",
                "Error on line"):
        if bad in text:
            fail(f"ngspice reported '{bad}'; see {where}")
    return text, minutes


def markers(text):
    """The search stages and the reference the control section chose."""
    stages, ref, done = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "SPURSTAGE" and len(words) == 7:
                stages.append(tuple(int(float(w)) for w in words[1:5]) + (float(words[6]),))
            elif words[0] == "SPURREF" and len(words) == 4:
                ref = tuple(float(w) for w in words[1:4])
            elif words[0] == "SPURDONE":
                done = True
        except ValueError:
            fail(f"garbled marker line in the log: {line.strip()}")
    if not stages or ref is None or not done:
        fail("the log lacks the search stages, the reference or the end of the run")
    return stages, ref


def tool(root, name, args):
    return kusari_top.tool_output(root, name, args, fail)


def figures(text, names):
    return kusari_top.tool_figures(text, names, fail)


def rows(text, kind):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [kind]]


def period_error_ppm(t_ref, t_dco):
    """Reference period against N_DIV DCO periods: positive when the reference is long."""
    return (t_ref / (N_DIV * t_dco) - 1) * 1e6


def farthest_from_half(duties):
    """The duty cycle, in %, farthest from 50 %."""
    if not duties:
        fail("no duty cycle measured")
    return max(duties, key=lambda d: abs(d - 50.0))


# ---------------------------------------------------------------- figures

def measure(root, vdd, t1, t_ref):
    lanes = [f"v(ph{k})" for k in range(TAPS)]
    window_from = t1 + SETTLE_PERIODS * t_ref
    window_to = window_from + WINDOW_PERIODS * t_ref
    span = ["--from", f"{window_from:.9e}", "--to", f"{window_to:.9e}"]

    duties, periods = [], []
    for lane in lanes:
        tie = figures(tool(root, "kr_tie", [WAVE, "--sig", lane, "--th", f"{vdd / 2}", *span]),
                      ["duty_pct", "period_ps"])
        duties.append(tie["duty_pct"])
        periods.append(tie["period_ps"])
    t_dco = sum(periods) / len(periods) * 1e-12

    # The carrier is taken at its measured frequency, so that the spur bins lie exactly whole
    # bins from it and the window's zeros hold its leakage out of them.
    spur_text = tool(root, "kr_spur", [WAVE, *sum((["--sig", s] for s in lanes), []),
                                       "--carrier-ghz", f"{1e-9 / t_dco:.9f}",
                                       "--ref-period-ps", f"{t_ref * 1e12:.6f}",
                                       "--from", f"{window_from:.9e}",
                                       "--periods", str(WINDOW_PERIODS)])
    spur = figures(spur_text, ["spur_dbc"])
    tap0 = [r for r in rows(spur_text, "spur") if r[1] == lanes[0]]
    if len(tap0) != 1 or len(tap0[0]) != 5:
        fail("kr_spur gave no row for PH0")

    order = figures(tool(root, "kr_period", [WAVE, "--sig", lanes[1], "--ref", lanes[0], "--phase",
                                             "--th", f"{vdd / 2}", *span]), ["phase_mean_lsb"])
    if not DIRECTION_LSB[0] < order["phase_mean_lsb"] < DIRECTION_LSB[1]:
        fail(f"PH1 lies {order['phase_mean_lsb']:.2f} LSB after PH0: the ring does not turn forward")

    error_ppm = period_error_ppm(t_ref, t_dco)
    return {
        "spur_dbc": spur["spur_dbc"],
        "spur_ph0_dbc": max(float(tap0[0][3]), float(tap0[0][4])),
        "lane_duty_pct": farthest_from_half(duties),
        "ref_period_err_ppm": error_ppm,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", required=True)
    parser.add_argument("--floor", action="store_true",
                        help="hold REF_IN low: the bench's floor with the TDC never clocked")
    args = parser.parse_args()
    os.chdir(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    text, minutes = run_ngspice(deck_text(args.root, vdd, args.floor))
    stages, (t1, t_ref, f_dco) = markers(text)
    for stage, coarse, medium, track, f in stages:
        print(f"stage {stage}: coarse {coarse} medium {medium} tracking {track}: {f / 1e9:.5f} GHz")
    print(f"ngspice: {minutes:.1f} min")

    result = measure(args.root, vdd, t1, t_ref)
    if abs(result["ref_period_err_ppm"]) > ERR_LIMIT_PPM:
        fail(f"the reference period is {result['ref_period_err_ppm']:.1f} ppm from 32 DCO periods "
             f"over the window: the kicks do not land as in lock")
    _, coarse, medium, track, _ = stages[-1]
    print(f"dco_ghz = {f_dco / 1e9:.5f}")
    print(f"code_coarse = {coarse}")
    print(f"code_medium = {medium}")
    print(f"code_track = {track}")
    print(f"ref_period_ns = {t_ref * 1e9:.6f}")
    print(f"ref_period_err_ppm = {result['ref_period_err_ppm']:.1f}")
    print(f"spur_ph0_dbc = {result['spur_ph0_dbc']:.2f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"lane_duty_pct = {result['lane_duty_pct']:.2f}")


if __name__ == "__main__":
    main()
