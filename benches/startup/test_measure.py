#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the start-up measurement
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "..", "tests", "cases", "startup")
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True
import measure  # noqa: E402

STEP = 5e-12
SPAN_AFTER = 60e-9


def ring(tramp, start_after, f_before=3.2e9, f_after=3.2e9, direction=1, bias_ma=4.5,
         amplitude=1.6, before=0.3, step=STEP):
    """Eight differential taps; the ring runs at f_before, small, until tramp + start_after."""
    t = np.arange(tramp - 2e-9, tramp + SPAN_AFTER, step)
    switch = tramp + start_after
    frequency = np.where(t < switch, f_before, f_after)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    envelope = np.where(t < switch, before * amplitude, amplitude) / 2
    cols = {}
    for k in range(8):
        cols[f"d{k}"] = envelope * np.sin(2 * np.pi * (phase - direction * k / 16))
    cols["cm0"] = np.full_like(t, 1.4)
    cols["vr"] = np.full_like(t, 1.3)
    cols["ib"] = np.full_like(t, bias_ma * 1e-3)
    return t, cols


def write(folder, name, t, cols):
    table = np.column_stack([t] + [cols[c] for c in measure.COLUMNS])
    header = " ".join(["time"] + measure.COLUMNS)
    np.savetxt(os.path.join(folder, name), table, header=header, comments="", fmt="%.9e")


def run(folder):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = measure.main(["measure.py", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def test_start_known():
    t, cols = ring(20e-9, 30e-9)
    result = measure.analyse(t, cols, 20e-9)
    assert abs(result["start_ns"] - 30) < 0.35, result
    assert abs(result["f_ghz"] - 3.2) < 1e-3, result
    assert abs(result["amplitude_v"] - 1.6) < 0.02, result
    assert result["forward"] == 1 and abs(result["bias_ma"] - 4.5) < 1e-9, result
    assert abs(result["tap_mid_v"] - 0.7) < 1e-9 and abs(result["vr_v"] - 1.3) < 1e-9, result


def test_two_percent_slow_is_not_started():
    t, cols = ring(20e-9, 25e-9, f_before=3.136e9, before=1.0)
    result = measure.analyse(t, cols, 20e-9)
    assert abs(result["start_ns"] - 25) < 0.35, result


def test_already_running_at_ramp_end_is_zero():
    t, cols = ring(500e-9, -5e-9)
    result = measure.analyse(t, cols, 500e-9)
    assert result["start_ns"] == 0.0, result


def test_backward_ring_has_no_start():
    t, cols = ring(20e-9, 10e-9, direction=-1)
    result = measure.analyse(t, cols, 20e-9)
    assert result["start_ns"] is None and result["forward"] == 0, result


def test_swapped_lines_have_no_start():
    t, cols = ring(20e-9, 10e-9)
    for k in range(8):
        cols[f"d{k}"] = -cols[f"d{k}"] if k % 2 else cols[f"d{k}"]
    result = measure.analyse(t, cols, 20e-9)
    assert result["start_ns"] is None, result


def test_bias_out_of_range_has_no_start():
    for bias in (0.2, 9.0):
        t, cols = ring(20e-9, 10e-9, bias_ma=bias)
        result = measure.analyse(t, cols, 20e-9)
        assert result["start_ns"] is None and "bias" in result["reason"], result


def test_small_amplitude_has_no_start():
    t, cols = ring(20e-9, 10e-9, amplitude=0.5)
    result = measure.analyse(t, cols, 20e-9)
    assert result["start_ns"] is None and "amplitude" in result["reason"], result


def test_coarse_step_has_no_start():
    t, cols = ring(20e-9, 10e-9, step=6.4e-12)
    result = measure.analyse(t, cols, 20e-9)
    assert result["start_ns"] is None and "steps" in result["reason"], result
    assert result["steps_per_period"] == 48, result


def test_coarse_step_before_the_start_is_accepted():
    t, cols = ring(20e-9, 10e-9, step=6e-12)
    keep = (t > 25e-9) | (np.arange(len(t)) % 4 == 0)
    result = measure.analyse(t[keep], {k: v[keep] for k, v in cols.items()}, 20e-9)
    assert abs(result["start_ns"] - 10) < 0.35 and result["steps_per_period"] >= 50, result


def test_worse_ramp_in_both_orders():
    for first, second in ((12e-9, 31e-9), (31e-9, 12e-9)):
        folder = tempfile.mkdtemp()
        try:
            write(folder, "ramp_20ns.txt", *ring(20e-9, first))
            write(folder, "ramp_500ns.txt", *ring(500e-9, second))
            code, figures = run(folder)
            assert code == 0, code
            assert abs(figures["start_ns"] - 31) < 0.35, figures
            assert abs(figures["start_ramp20_ns"] - first * 1e9) < 0.35, figures
            assert abs(figures["start_ramp500_ns"] - second * 1e9) < 0.35, figures
        finally:
            shutil.rmtree(folder)


def test_one_ramp_failing_prints_no_start():
    folder = tempfile.mkdtemp()
    try:
        write(folder, "ramp_20ns.txt", *ring(20e-9, 12e-9))
        write(folder, "ramp_500ns.txt", *ring(500e-9, 12e-9, direction=-1))
        code, figures = run(folder)
        assert code == 0 and "start_ns" not in figures and "start_ramp20_ns" in figures, figures
    finally:
        shutil.rmtree(folder)


def test_missing_file_fails():
    folder = tempfile.mkdtemp()
    try:
        write(folder, "ramp_20ns.txt", *ring(20e-9, 12e-9))
        code, figures = run(folder)
        assert code != 0 and "start_ns" not in figures, (code, figures)
    finally:
        shutil.rmtree(folder)


def test_garbled_file_fails():
    folder = tempfile.mkdtemp()
    try:
        write(folder, "ramp_20ns.txt", *ring(20e-9, 12e-9))
        shutil.copy(os.path.join(CASES, "garbled.txt"), os.path.join(folder, "ramp_500ns.txt"))
        code, figures = run(folder)
        assert code != 0 and "start_ns" not in figures, (code, figures)
    finally:
        shutil.rmtree(folder)


if __name__ == "__main__":
    tests = [(name, test) for name, test in sorted(globals().items()) if name.startswith("test_")]
    failed = 0
    for name, test in tests:
        try:
            test()
        except AssertionError as error:
            failed += 1
            print(f"FAIL {name}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
