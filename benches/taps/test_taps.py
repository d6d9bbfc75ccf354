#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_taps.py   Tests of the taps bench's own reading
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import taps  # noqa: E402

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


# markers of the control section
LOG = """
midb7               =  6.997322e-01 from=  1.600000e-08 to=  2.200000e-08
TAPSMID 0.701145
TAPSSETTLE 1.4001 1.39978 0.804954 0.804666
"""
check(taps.marker(LOG, "TAPSMID", 1) == [0.701145], "tap mid level read")
check(taps.marker(LOG, "TAPSSETTLE", 4)[1] == 1.39978, "vr in the window read")
fails(lambda: taps.marker(LOG, "TAPSEND", 1), "a missing marker fails")
fails(lambda: taps.marker(LOG, "TAPSSETTLE", 3), "a marker with an extra field fails")
fails(lambda: taps.marker(LOG.replace("0.701145", "0.70x145"), "TAPSMID", 1), "a garbled marker fails")

# figures of the tool's output, the worst and the lowest read as printed
OUT = """# spacing edge index from to mean_ps error_ps
spacing rise 0 ph0 ph1 20.6264 0.0141
spacing_err_ps = 2.1359
duty_min_pct = 49.5490
duty_max_pct = 50.5620
period_ps = 329.9220
"""
got = taps.figures(OUT, ["spacing_err_ps", "duty_min_pct", "duty_max_pct", "period_ps"])
check(got["spacing_err_ps"] == 2.1359 and got["duty_min_pct"] == 49.549, "figures read")
fails(lambda: taps.figures(OUT, ["cycles_rise"]), "a missing figure fails")
fails(lambda: taps.figures("spacing_err_ps = 2.1x\n", ["spacing_err_ps"]), "a garbled figure fails")

# a missing tool fails
fails(lambda: taps.tool("/nonexistent", ["taps.txt"]), "a missing kr_spacing fails")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
