#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_figures.py   Tests of the logic flow's own reading
# ------------------------------------------------------------------------------
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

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
    except SystemExit as e:
        check(e.code not in (0, None), what)
        return
    check(False, what + " (did not fail)")


# ---- detailed router ---------------------------------------------------------

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 4822.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""
check(figures.route_violations(ROUTE) == 0, "the router's last count is read")
check(figures.route_violations(ROUTE.replace("= 0.", "= 12.")) == 12, "a count left at the end is read")
fails(lambda: figures.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
      "an unfinished router fails")
fails(lambda: figures.route_violations("[INFO DRT-0198] Complete detail routing.\n"), "a log with no count fails")
fails(lambda: figures.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 794.\n"),
      "a rerun after antenna repair that did not complete fails")
check(figures.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 3.\n"
                               "[INFO DRT-0198] Complete detail routing.\n") == 3,
      "the count of the last run is read")
fails(lambda: figures.route_violations(ROUTE.replace("= 0.", "= 1.5.")), "a count that is no count fails")

# ---- FIGURE markers ----------------------------------------------------------

PHYSICAL = """[INFO ANT-0002] Found 0 net violations.
FIGURE antenna_violations 3
FIGURE cell_count 17230
"""
got = figures.markers(PHYSICAL, ["antenna_violations", "cell_count"], "physical.log")
check(got == {"antenna_violations": 3, "cell_count": 17230}, "markers read")
fails(lambda: figures.markers(PHYSICAL, ["core_area_um2"], "physical.log"), "a missing marker fails")
fails(lambda: figures.markers(PHYSICAL.replace(" 3\n", " 3x\n"), ["antenna_violations"], "physical.log"),
      "a garbled marker fails")
fails(lambda: figures.markers(PHYSICAL + "FIGURE cell_count 1\n", ["cell_count"], "physical.log"),
      "a marker printed twice fails")
fails(lambda: figures.markers("FIGURE setup_slack_ns nan\n", ["setup_slack_ns"], "corner_slow.log"),
      "a slack that is not finite fails")

# ---- parasitics and power ----------------------------------------------------

ANNOTATION = "FIGURE unannotated_loads 0\n"

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.20000e-03 2.00000e-04 1.00000e-08 1.40001e-03  60.0%
Combinational          3.00000e-04 6.33000e-04 2.00000e-08 9.33020e-04  40.0%
----------------------------------------------------------------
Total                  1.50000e-03 8.33000e-04 3.00000e-08 2.33303e-03 100.0%
                          64.3%      35.7%       0.0%
"""
internal, switching, leakage, total = figures.power(POWER)
check(abs(switching - 8.33e-4) < 1e-12 and abs(internal - 1.5e-3) < 1e-12,
      "switching and internal power read from the Total row, not swapped")
fails(lambda: figures.power(POWER.replace("Total ", "Sum ")), "a report with no Total row fails")
fails(lambda: figures.power(POWER.replace("8.33000e-04 3.00000e-08", "8.3x000e-04 3.00000e-08")),
      "a garbled Total row fails")
fails(lambda: figures.power(POWER.replace("2.33303e-03", "4.66606e-03")), "columns that do not add up fail")

# ---- activity ----------------------------------------------------------------

SIM = "lock_activity: locked 412 cycles after release\nlock_activity: 1000 cycles dumped, 0 of them unlocked\n"
check(figures.activity(SIM) == 1000, "locked cycles read")
fails(lambda: figures.activity("lock_activity: no lock within 2000 cycles (state 5)\n"), "no lock fails")
fails(lambda: figures.activity(SIM.replace(", 0 of", ", 3 of")), "a lock lost in the dump fails")

ANNOTATED = """Annotated pin activities
  vcd            45000
  unannotated     5000
"""
check(abs(figures.annotated_share(ANNOTATED) - 90.0) < 1e-9, "annotated share read")
fails(lambda: figures.annotated_share(ANNOTATED.replace("45000", "0")), "no pin from the VCD fails")
fails(lambda: figures.annotated_share(""), "a missing annotation report fails")

# ---- whole set: worst corner and missing logs -------------------------------

CORNER = ANNOTATION + "FIGURE setup_slack_ns {setup}\nFIGURE hold_slack_ns {hold}\n"
FULL_PHYSICAL = "\n".join(f"FIGURE {n} 1" for n in ["antenna_violations", "cell_count", "antenna_diodes",
                                                     "core_width_um", "core_height_um", "core_area_um2",
                                                     "utilisation_pct"]) + "\n"


def write_set(folder, slow, fast, skip=None):
    logs = {"route.log": ROUTE, "physical.log": FULL_PHYSICAL,
            "corner_slow.log": CORNER.format(setup=slow[0], hold=slow[1]),
            "corner_fast.log": CORNER.format(setup=fast[0], hold=fast[1]),
            "activity.log": SIM, "power.log": ANNOTATION + ANNOTATED + POWER}
    for name, text in logs.items():
        if name != skip:
            with open(os.path.join(folder, name), "w") as f:
                f.write(text)


with tempfile.TemporaryDirectory() as folder:
    route = os.path.join(folder, "route.log")
    for slow, fast in (((0.12, 0.60), (0.90, 0.05)), ((0.90, 0.05), (0.12, 0.60))):
        write_set(folder, slow, fast)
        got = figures.figures(folder, route)
        check(got["setup_slack_ns"] == 0.12 and got["hold_slack_ns"] == 0.05,
              f"worst setup and hold taken over both corners in either order ({slow}, {fast})")
    check(abs(got["switching_power_mw"] - 0.833) < 1e-9, "switching power in mW")
    write_set(folder, (0.1, 0.1), (1e30, 0.2))
    fails(lambda: figures.figures(folder, route), "an unconstrained corner fails")
    write_set(folder, (0.1, 0.1), (0.2, 0.2))
    with open(os.path.join(folder, "corner_fast.log"), "w") as f:
        f.write(CORNER.format(setup=0.2, hold=0.2).replace("unannotated_loads 0", "unannotated_loads 3"))
    fails(lambda: figures.figures(folder, route), "loaded nets without parasitics fail")
    for name in ("route.log", "physical.log", "corner_fast.log", "activity.log", "power.log"):
        for old in os.listdir(folder):
            os.remove(os.path.join(folder, old))
        write_set(folder, (0.1, 0.1), (0.2, 0.2), skip=name)
        fails(lambda: figures.figures(folder, route), f"a missing {name} fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
