#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_dco_tdc.py   Tests of the dco_tdc bench's own reading
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_tdc  # noqa: E402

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


# duty cycle farthest from 50 %, either side and in either order
check(dco_tdc.farthest_from_half([49.0, 52.5, 50.2]) == 52.5, "52.5 beats 49.0")
check(dco_tdc.farthest_from_half([52.5, 49.0, 50.2]) == 52.5, "52.5 beats 49.0, other order")
check(dco_tdc.farthest_from_half([51.0, 47.0]) == 47.0, "47.0 beats 51.0")
check(dco_tdc.farthest_from_half([47.0, 51.0]) == 47.0, "47.0 beats 51.0, other order")
fails(lambda: dco_tdc.farthest_from_half([]), "no duty cycle fails")

# reference period error: 10 ns against 32 periods of 312.5 ps is exact; 1 ps long is +100 ppm
check(abs(dco_tdc.period_error_ppm(10e-9, 312.5e-12)) < 1e-9, "exact lock reads 0 ppm")
check(abs(dco_tdc.period_error_ppm(10.001e-9, 312.5e-12) - 100.0) < 1e-6, "1 ps long reads +100 ppm")
check(abs(dco_tdc.period_error_ppm(10e-9, 312.5e-12 * 1.0001) + 99.99) < 0.01, "a slow DCO reads -100 ppm")

# markers of the control section
LOG = """
SPURSTAGE 0 4 8 8 7E-09 3.12741E+09
SPURSTAGE 1 3 8 8 1.19688E-08 3.19357E+09
SPURSTAGE 3 3 11 8 2.3E-08 3.20012E+09
SPURREF 3.1E-08 9.99963E-09 3.20012E+09
SPURDONE 9.1E-08
"""
stages, ref = dco_tdc.markers(LOG)
check(len(stages) == 3, "three stages read")
check(stages[-1][:4] == (3, 3, 11, 8), "last stage: coarse 3, medium 11, tracking 8")
check(abs(stages[-1][4] - 3.20012e9) < 1, "last stage frequency")
check(abs(ref[0] - 31e-9) < 1e-15 and abs(ref[1] - 9.99963e-9) < 1e-15, "reference edge and period")
fails(lambda: dco_tdc.markers(LOG.replace("SPURDONE 9.1E-08", "")), "a run that did not end fails")
fails(lambda: dco_tdc.markers(LOG.replace("SPURREF", "SPURREFX")), "no reference line fails")
fails(lambda: dco_tdc.markers("SPURREF 1 2 3\nSPURDONE 4\n"), "no stage fails")
fails(lambda: dco_tdc.markers(LOG.replace("3.19357E+09", "3.19x57E+09")), "a garbled stage fails")

# figures and rows of a tool's output
OUT = """# spur signal carrier_v lower_dbc upper_dbc
spur v(ph0) 1.100000 -55.000 -54.000
spur v(ph1) 1.100000 -50.000 -57.000
spur_dbc = -50.000
"""
check(dco_tdc.figures(OUT, ["spur_dbc"])["spur_dbc"] == -50.0, "spur_dbc read")
check([r[1] for r in dco_tdc.rows(OUT, "spur")] == ["v(ph0)", "v(ph1)"], "two spur rows")
fails(lambda: dco_tdc.figures(OUT, ["lane_duty_pct"]), "a missing figure fails")
fails(lambda: dco_tdc.figures("spur_dbc = -5x0\n", ["spur_dbc"]), "a garbled figure fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
