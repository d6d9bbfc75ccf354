# ----------------------------------------------------------------------------
# kusari_top.py   Analog top and its drive for bench decks
# ----------------------------------------------------------------------------
import os
import subprocess

TAPS = 16
CODE_PINS = "c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3".split()
BANK_WIDTH = {"c": 3, "m": 4, "t": 4}
R_SOURCE = 50.0
EDGE = 100e-12
R_LOGIC = 200.0            # logic's code drivers (estimate)
CODE_WIRE = "10f"          # code wire from the logic to bank_drv (estimate)
STEPS_PER_DCO_CYCLE = 50
T_DCO_NOMINAL = 1 / 3.2e9
STEP = T_DCO_NOMINAL / STEPS_PER_DCO_CYCLE

# Ring supply vr of the running ring, set as its initial condition at the three corners and at
# the model fit's second temperatures. From the operating point vr falls 150 to 380 mV as the
# ring starts, which kicks the beta-multiplier core through the header's gate capacitance, and
# the core then drags the DCO period by up to 0.08% over 10 ns. A stale value or another corner
# only makes the warm-up wait longer. Read at coarse 4, medium 8, tracking 8 over 20 to 24 ns
# with the extracted ring.
VR_RUNNING = {("tt_27C_1v80", 27.0, 1.80): 1.313,
              ("tt_27C_1v80", 77.0, 1.80): 1.364,
              ("ss_125C_1v71", 125.0, 1.71): 1.401,
              ("ss_125C_1v71", 75.0, 1.71): 1.365,
              ("ff_n40C_1v89", -40.0, 1.89): 1.247,
              ("ff_n40C_1v89", 10.0, 1.89): 1.326}


def vr_start(corner, temp, vdd):
    for (name, t, v), vr in VR_RUNNING.items():
        if name == corner and abs(t - temp) < 1e-6 and abs(v - vdd) < 1e-6:
            return vr
    return None



def deck_command(python, script):
    """Interpreter and script linked into the run folder under lower-case names.

    ngspice lowercases the text inside a deck's backticks, so an absolute path holding a
    capital letter would name no file.
    """
    names = []
    for name, target in (("kr_python", python), ("kr_script.py", script)):
        if os.path.lexists(name):
            os.remove(name)
        os.symlink(os.path.abspath(target), name)
        names.append("./" + name)
    return names

def code_bits(code):
    """Pin levels (0 or 1) of a (coarse, medium, tracking) code."""
    out = {}
    for bank, value in zip("cmt", code):
        if not 0 <= value < 2 ** BANK_WIDTH[bank]:
            raise ValueError(f"{bank} code {value} out of range")
        for bit in range(BANK_WIDTH[bank]):
            out[f"{bank}{bit}"] = (value >> bit) & 1
    return out


def includes(root, header=None):
    lines = [f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    for level in ("ring", "tdc", "kusari_analog"):
        lines.append(f".include {root}/circuits/{level}.sp")
    return lines


def supply():
    return ["Vdd  VDD    0 {vdd}",
            "Ven  en_src 0 {vdd}",
            "Ren  en_src en 1k"]


def reference_pad(source):
    """The reference source's node through its source impedance onto REF_IN."""
    return [f"Rref  {source} REF_IN {R_SOURCE:g}",
            "Cpad  REF_IN 0 0.5p $ estimate: pad and bond"]


def dut(q_prefix="q"):
    ph = " ".join(f"PH{k}" for k in range(TAPS))
    q = " ".join(f"{q_prefix}{k}" for k in range(TAPS))
    codes = " ".join("d" + c for c in CODE_PINS)
    return [f"Xdut REF_IN CKREF {ph} div_clk {q} {codes} en VDD 0 kusari_analog"]


def code_drivers(source_prefix):
    """Each code pin from node SOURCE_PREFIX+pin through the logic's driver and wire."""
    lines = []
    for c in CODE_PINS:
        lines.append(f"Rlg_{c:<3} {source_prefix}{c:<3} d{c:<3} {R_LOGIC:g} $ estimate")
        lines.append(f"Cw_{c:<3}  d{c:<3} 0    {CODE_WIRE} $ estimate")
    return lines


def start(vdd, vr=None):
    return ["* An initial condition across tap 0 launches both directions alike; the offset gates",
            "* turn the ring forward. A kick at one line node would be shared by every node at DC.",
            f".ic v(xdut.a0)={vdd / 2 - 0.1:.3f} v(xdut.b0)={vdd / 2 + 0.1:.3f}"
            + (f" v(xdut.vr)={vr:.4f}" if vr else "")]


def tool_output(root, name, args, fail):
    """stdout of a measurement tool in tools/build; fail(message) on a missing tool or an error."""
    exe = os.path.join(root, "tools", "build", name)
    if not os.access(exe, os.X_OK):
        fail(f"{exe} is missing: run make -C tools")
    result = subprocess.run([exe] + args, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{name} failed: {result.stderr.strip()}")
    return result.stdout


def tool_figures(text, names, fail):
    """The "name = number" lines of a tool's output; every name must be there."""
    found = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                fail(f"garbled figure line: {line}")
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"no {', '.join(missing)} in the tool's output")
    return found

