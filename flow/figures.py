#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py   Figures of the logic flow from its logs
# ------------------------------------------------------------------------------
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        fail(f"{what} is not finite: {text!r}")
    return value


# ---- readers -----------------------------------------------------------------

def markers(text, names, where):
    """FIGURE lines of the Tcl steps: each name exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0] == "FIGURE" and parts[1] in names:
            if parts[1] in found:
                fail(f"{parts[1]} printed twice in {where}")
            if len(parts) != 3:
                fail(f"garbled line in {where}: {line!r}")
            found[parts[1]] = number(parts[2], f"{parts[1]} in {where}")
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"no {', '.join(missing)} in {where}")
    return found


def route_violations(text):
    """Violations left by the detailed router: the last count of its last run, which completed."""
    counts = list(re.finditer(rf"Number of violations = ({NUMBER})\.?\s*$", text, re.M))
    if not counts:
        fail("the detailed router's log holds no violation count")
    if "Complete detail routing" not in text[counts[-1].end():]:
        fail("the detailed router's last run did not complete")
    value = number(counts[-1].group(1), "violation count")
    if value != int(value) or value < 0:
        fail(f"violation count is not a count: {counts[-1].group(1)}")
    return int(value)


def power(text):
    """Total row of report_power, in W: internal, switching, leakage, total."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0+%\s*$",
                      text, re.M)
    if len(rows) != 1:
        fail("no single Total row in the power report")
    internal, switching, leakage, total = (number(v, "power") for v in rows[0])
    if min(internal, switching, leakage, total) < 0:
        fail("negative power in the report")
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        fail("the power report's columns do not add up to its total")
    return internal, switching, leakage, total


def activity(text):
    """Lock of the activity run: cycles dumped, all locked."""
    if not re.search(r"^lock_activity: locked \d+ cycles after release$", text, re.M):
        fail("the activity run did not lock")
    m = re.search(r"^lock_activity: (\d+) cycles dumped, (\d+) of them unlocked$", text, re.M)
    if not m:
        fail("the activity run dumped no locked cycles")
    if int(m.group(1)) == 0 or int(m.group(2)) != 0:
        fail(f"the activity run lost lock in {m.group(2)} of {m.group(1)} cycles")
    return int(m.group(1))


def annotated_share(text):
    """Share of the netlist's pins whose activity came from the VCD."""
    vcd = re.search(r"^\s*vcd\s+(\d+)\s*$", text, re.M)
    none = re.search(r"^\s*unannotated\s+(\d+)\s*$", text, re.M)
    if not vcd or not none:
        fail("no activity annotation report")
    pins = int(vcd.group(1)) + int(none.group(1))
    if pins == 0 or int(vcd.group(1)) == 0:
        fail("no pin activity read from the VCD")
    return 100.0 * int(vcd.group(1)) / pins


# ---- all figures -------------------------------------------------------------

def figures(work, route_log):
    out = {}
    out["drc_violations"] = route_violations(read(route_log))

    text = read(os.path.join(work, "physical.log"))
    out.update(markers(text, ["antenna_violations", "cell_count", "antenna_diodes", "core_width_um",
                              "core_height_um", "core_area_um2", "utilisation_pct"], "physical.log"))

    for corner in CORNERS:
        where = f"corner_{corner}.log"
        text = read(os.path.join(work, where))
        got = markers(text, ["unannotated_loads", "setup_slack_ns", "hold_slack_ns"], where)
        if got.pop("unannotated_loads"):
            fail(f"loaded nets without parasitics at the {corner} corner")
        for name, value in got.items():
            if abs(value) > 1e6:
                fail(f"{name} at the {corner} corner is unconstrained ({value})")
            out[name.replace("_slack", f"_slack_{corner}")] = value
    out["setup_slack_ns"] = min(out[f"setup_slack_{c}_ns"] for c in CORNERS)
    out["hold_slack_ns"] = min(out[f"hold_slack_{c}_ns"] for c in CORNERS)

    out["locked_cycles"] = activity(read(os.path.join(work, "activity.log")))
    text = read(os.path.join(work, "power.log"))
    if markers(text, ["unannotated_loads"], "power.log")["unannotated_loads"]:
        fail("loaded nets without parasitics in the power run")
    out["activity_annotated_pct"] = annotated_share(text)
    internal, switching, leakage, total = power(text)
    out["switching_power_mw"] = switching * 1e3
    out["internal_power_mw"] = internal * 1e3
    out["total_power_mw"] = total * 1e3
    return out


def main():
    if len(sys.argv) != 3:
        fail("usage: figures.py WORK ROUTE_LOG")
    for name, value in figures(sys.argv[1], sys.argv[2]).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
