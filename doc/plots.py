#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from a spec run and the model
# ----------------------------------------------------------------------------
# Generates doc/tuning_curves.png from the model bench's fit files of a spec run, and
# doc/lock_transient.png from a cold-start trace of kr_model fitted at tt.
import argparse
import io
import os
import subprocess
import sys

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import fit as block_fit  # noqa: E402

# ============================================================================
# Settings
# ============================================================================

CORNERS = (("tt_27C_1v80", "tt", "tab:blue"),
           ("ss_125C_1v71", "ss", "tab:red"),
           ("ff_n40C_1v89", "ff", "tab:green"))
TRACE_CORNER = "tt_27C_1v80"
TRACE_CYCLES = 5000
ERROR_CLIP_LSB = 10.0

SIZE_IN = (7.0, 4.5)
DPI = 100

TRACE_HEADER = "# edge time_us phase_error_lsb e code coarse medium track seq_state locked"
STATES = {0: "reset", 1: "bias wait", 2: "coarse search", 3: "medium search", 4: "calibrate",
          5: "acquire", 6: "lock", 7: "monitor", 8: "fail"}


class PlotError(Exception):
    pass


def save_png(figure, png):
    """Saves the figure with a 256-colour palette, which keeps each plot near 25 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(png, optimize=True)


# ============================================================================
# Inputs
# ============================================================================

def read_fits(spec_dir):
    fits = {}
    for corner, _, _ in CORNERS:
        path = os.path.join(spec_dir, "model", corner, "model.fit")
        if not os.path.isfile(path):
            raise PlotError(f"{path} is missing (run the spec check first)")
        with open(path) as f:
            try:
                fits[corner] = block_fit.read_fit(f.read())
            except block_fit.FitError as error:
                raise PlotError(f"{path}: {error}") from None
        if fits[corner]["corner"] != corner:
            raise PlotError(f"{path} holds corner {fits[corner]['corner']}, not {corner}")
    return fits


def parse_trace(text):
    lines = text.splitlines()
    if not lines or lines[0].strip() != TRACE_HEADER:
        raise PlotError("trace: the first line is not the expected header")
    rows = []
    for n, raw in enumerate(lines[1:], 2):
        fields = raw.split()
        if len(fields) != 10:
            raise PlotError(f"trace line {n}: {len(fields)} fields, not 10")
        try:
            row = [int(fields[0]), float(fields[1]), float(fields[2])] + [int(x) for x in fields[3:]]
        except ValueError:
            raise PlotError(f"trace line {n}: '{raw.strip()}' does not parse") from None
        _, _, _, _, code, coarse, medium, track, state, locked = row
        if not (0 <= code <= 15 and 0 <= coarse <= 7 and 0 <= medium <= 15 and 0 <= track <= 15
                and state in STATES and locked in (0, 1)):
            raise PlotError(f"trace line {n}: a code, state or flag out of range")
        rows.append(row)
    if len(rows) != TRACE_CYCLES:
        raise PlotError(f"trace: {len(rows)} cycles, not {TRACE_CYCLES}")
    return rows


def run_trace(model, fit_path):
    if not (os.path.isfile(model) and os.access(model, os.X_OK)):
        raise PlotError(f"{model} is missing or not executable (make -C model)")
    command = [model, "--fit", fit_path, "trace", "--cycles", str(TRACE_CYCLES)]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}")
    return parse_trace(result.stdout)


# ============================================================================
# Tuning curves
# ============================================================================

def plot_tuning(fits, png):
    figure, (coarse_axes, medium_axes, track_axes) = plt.subplots(1, 3, figsize=SIZE_IN, dpi=DPI)

    for corner, label, colour in CORNERS:
        fit = fits[corner]
        codes = sorted(fit["coarse"])
        coarse_axes.plot(codes, [fit["coarse"][c] / 1e9 for c in codes], "o-", ms=3,
                         color=colour, label=label)

        codes = sorted(fit["medium"])
        medium_axes.plot(codes, [fit["medium"][c] / 1e9 for c in codes], "o-", ms=3,
                         color=colour, label=f"{label}, coarse {fit['medium_at'][0]}")

        # Tracking curves are drawn from code 0 because the corners lie 100 MHz apart.
        codes = sorted(fit["track"])
        base = fit["track"][0]
        track_axes.plot(codes, [(fit["track"][c] - base) / 1e6 for c in codes], "o-", ms=3,
                        color=colour, label=f"{label}, coarse {fit['track_at'][0]}")

    held = fits[CORNERS[0][0]]
    coarse_axes.set_title(f"coarse (medium {held['coarse_at'][0]}, tracking {held['coarse_at'][1]})",
                          fontsize=9)
    medium_axes.set_title(f"medium (tracking {held['medium_at'][1]})", fontsize=9)
    track_axes.set_title(f"tracking (medium {held['track_at'][1]})", fontsize=9)

    coarse_axes.set_ylabel("DCO frequency (GHz)")
    medium_axes.set_ylabel("DCO frequency (GHz)")
    track_axes.set_ylabel("change from tracking code 0 (MHz)")
    coarse_axes.set_xticks(range(8))
    medium_axes.set_xticks(range(0, 16, 3))
    track_axes.set_xticks(sorted(held["track"]))
    for axes in (coarse_axes, medium_axes, track_axes):
        axes.set_xlabel("code")
        axes.grid(True, lw=0.4, alpha=0.5)
        axes.legend(fontsize=7)
        axes.tick_params(labelsize=8)

    figure.tight_layout()
    save_png(figure, png)


# ============================================================================
# Lock transient
# ============================================================================

def plot_lock(rows, png):
    time_us = [r[1] for r in rows]
    error_lsb = [max(-ERROR_CLIP_LSB, min(ERROR_CLIP_LSB, r[3] / 2)) for r in rows]
    lock_rows = [r for r in rows if r[9] == 1]
    if not lock_rows:
        raise PlotError(f"trace: the lock flag never rises in {TRACE_CYCLES} cycles")
    lock_us = lock_rows[0][1]

    figure, (code_axes, error_axes) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                                   gridspec_kw={"height_ratios": (3, 2)})

    # codes
    for column, name, colour in ((5, "coarse", "tab:purple"), (6, "medium", "tab:orange"),
                                 (7, "tracking", "tab:cyan")):
        code_axes.step(time_us, [r[column] for r in rows], where="post", lw=1.0, color=colour,
                       label=name)
    code_axes.set_ylabel("code")
    code_axes.set_ylim(-0.5, 19.5)
    code_axes.set_yticks(range(0, 16, 3))
    code_axes.legend(fontsize=7, loc="upper left", ncol=3)

    # sequencer states
    # Names of states shorter than 3 us go on a second row above the first.
    state = None
    starts = []
    for r in rows:
        if r[8] != state:
            state = r[8]
            starts.append((r[1], state))
    starts.append((time_us[-1], None))
    for (start, state), (end, _) in zip(starts, starts[1:]):
        if state in (0, 1):
            continue
        for axes in (code_axes, error_axes):
            axes.axvline(start, color="0.6", lw=0.5, ls=":")
        height = 1.02 if end - start >= 3.0 else 1.09
        code_axes.text(start + 0.2, height, STATES[state], fontsize=7, color="0.3",
                       transform=code_axes.get_xaxis_transform())

    # phase error
    error_axes.plot(time_us, error_lsb, lw=0.6, color="tab:blue")
    error_axes.set_ylabel(f"phase error e/2 (LSB,\nclipped to ±{ERROR_CLIP_LSB:g})", fontsize=8)
    error_axes.set_ylim(-ERROR_CLIP_LSB * 1.1, ERROR_CLIP_LSB * 1.1)
    error_axes.set_xlabel("time from reset release (us)")

    for axes in (code_axes, error_axes):
        axes.axvline(lock_us, color="k", lw=0.9, ls="--")
        axes.grid(True, lw=0.4, alpha=0.5)
        axes.tick_params(labelsize=8)
    error_axes.text(lock_us - 0.4, -ERROR_CLIP_LSB * 0.8, f"locked {lock_us:.2f} us", fontsize=7,
                    ha="right")
    figure.suptitle("cold start at tt, model fitted to the extracted ring, noiseless", fontsize=9)

    figure.tight_layout()
    save_png(figure, png)


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Generates the datasheet's tuning and lock plots.")
    parser.add_argument("--spec", default=os.path.join(ROOT, "build", "signoff", "kusari", "spec"),
                        help="folder of a signoff spec run")
    parser.add_argument("--model", default=os.path.join(ROOT, "build", "model", "kr_model"),
                        help="loop model binary")
    parser.add_argument("--out", default=HERE, help="folder for the PNGs")
    args = parser.parse_args()

    try:
        if not os.path.isdir(args.spec):
            raise PlotError(f"{args.spec} is not a folder")
        fits = read_fits(args.spec)
        trace_fit = os.path.join(args.spec, "model", TRACE_CORNER, "model.fit")
        rows = run_trace(args.model, trace_fit)
        plot_tuning(fits, os.path.join(args.out, "tuning_curves.png"))
        plot_lock(rows, os.path.join(args.out, "lock_transient.png"))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote tuning_curves.png and lock_transient.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
