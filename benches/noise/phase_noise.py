# ----------------------------------------------------------------------------
# phase_noise.py   Phase reading, impulse sensitivity and phase noise
# ----------------------------------------------------------------------------
# The phase-noise formulas follow A. Hajimiri and T. H. Lee, "A general theory of phase noise
# in electrical oscillators" (IEEE Journal of Solid-State Circuits, 1998), its sections on the
# impulse sensitivity function and the phase noise it gives (the 1/f^2 region through Gamma_rms,
# the 1/f^3 region through the dc term c_0 = 2 Gamma_dc) and on cyclostationary noise sources
# (the effective ISF Gamma x alpha). L is single-sideband, in dBc/Hz; current densities are
# single-sided (i_n^2 / delta f, A^2/Hz).
import math
import os

import numpy as np

TAPS = 16
PAIRS = 8


class NoiseError(Exception):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_table(path, first="time"):
    """ngspice wrdata with wr_singlescale and wr_vecnames: lower-case names to columns."""
    if not os.path.exists(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
        rows = []
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(names):
                raise NoiseError(f"{path}:{n}: {len(parts)} columns, expected {len(names)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise NoiseError(f"{path}:{n}: a field is not a number") from None
    if not names or names[0] != first or not rows:
        raise NoiseError(f"{path}: no {first} column or no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise NoiseError(f"{path}: a value is not finite or {first} runs backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise NoiseError(f"no column {name}")
    return table[name]


def crossings(t, v, rising=True):
    """Times at which v crosses zero in one direction, by linear interpolation."""
    a, b = v[:-1], v[1:]
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def line_events(wave, t_from, prefix=""):
    """Zero crossings of the sixteen taps as line pairs, a_k - b_k rising in slot k and falling
    in slot k + 8, from the first slot-0 crossing after t_from. A forward wave crosses the
    slots in order, 1/16 of a period apart; any other order is an error. Returns the times."""
    t = column(wave, "time")
    events = []
    for k in range(PAIRS):
        x = column(wave, f"v({prefix}a{k})") - column(wave, f"v({prefix}b{k})")
        events += [(time, k) for time in crossings(t, x, True) if time >= t_from]
        events += [(time, k + PAIRS) for time in crossings(t, x, False) if time >= t_from]
    events.sort()
    slots = [s for _, s in events]
    if 0 not in slots:
        raise NoiseError(f"no crossing of tap pair 0 after {t_from:.4e} s")
    start = slots.index(0)
    times = np.array([time for time, _ in events[start:]])
    slots = np.array(slots[start:])
    if len(times) < 3 * TAPS:
        raise NoiseError(f"fewer than three periods of tap crossings after {t_from:.4e} s")
    wrong = np.where(slots != np.arange(len(slots)) % TAPS)[0]
    if len(wrong):
        raise NoiseError(f"the taps leave forward order at {times[wrong[0]]:.4e} s "
                         f"(slot {slots[wrong[0]]} where {wrong[0] % TAPS} was due)")
    return times


def period_near(events, t):
    """Local period from the sixteen-slot crossings around t."""
    i = int(np.clip(np.searchsorted(events, t), TAPS, len(events) - TAPS))
    return (events[i + TAPS - 1] - events[i - TAPS - 1]) / 2


def phase_of(events, t, slot=0):
    """Phase in [0, 1) of instant t after the latest crossing of the given slot."""
    last = events[slot::TAPS]
    i = int(np.searchsorted(last, t)) - 1
    if i < 0 or i + 1 >= len(last):
        raise NoiseError(f"no crossing of slot {slot} around {t:.4e} s")
    return (t - last[i]) / (last[i + 1] - last[i])


def advance(reference, kicked):
    """Time advance of a kicked run against its reference at each crossing, t_ref - t_kick.
    The runs are one circuit until the first kick, so their crossings pair up by count."""
    n = min(len(reference), len(kicked))
    if n < 3 * TAPS:
        raise NoiseError("fewer than three periods of crossings in common")
    d = reference[:n] - kicked[:n]
    if np.max(np.abs(d)) > 0.25 * (reference[TAPS] - reference[0]) / TAPS:
        raise NoiseError("a kicked run moved by a quarter of a tap spacing: crossings lost")
    return reference[:n], d


def running_mean(t, v, width, at):
    """Mean of v(t) over a window of the given width centred on each time in at."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    lo, hi = at - width / 2, at + width / 2
    if np.any(lo < t[0]) or np.any(hi > t[-1]):
        raise NoiseError("a running mean reaches past the waveform")
    return (np.interp(hi, t, area) - np.interp(lo, t, area)) / width


# ============================================================================
# Kick responses
# ============================================================================

def least_squares(design, y):
    """Least squares with each column scaled to unit size first: the columns here span twenty
    orders of magnitude (steps in seconds against integrals in volt-seconds)."""
    scale = np.max(np.abs(design), axis=0)
    scale[scale == 0] = 1.0
    coef = np.linalg.lstsq(design / scale, y, rcond=None)[0] / scale
    return coef, design @ coef

def relaxation_fit(t, y, taus):
    """y(t) = sum of A_i exp(-t / tau_i) over the two time constants of the grid pairs that fit
    best. Returns (tau_1, tau_2, A_1, A_2, rms residual)."""
    best = None
    for i, tau_1 in enumerate(taus):
        for tau_2 in taus[i + 1:]:
            design = np.column_stack([np.exp(-t / tau_1), np.exp(-t / tau_2)])
            amp, model = least_squares(design, y)
            rms = float(np.sqrt(np.mean((y - model) ** 2)))
            if best is None or rms < best[4]:
                best = (tau_1, tau_2, float(amp[0]), float(amp[1]), rms)
    if best is None:
        raise NoiseError("no time constants to fit")
    return best


class Relaxation:
    """vr's response to charge arriving at it: g(t) = A_1 exp(-t/tau_1) + A_2 exp(-t/tau_2),
    per unit of the fitted kick's amplitude (g(0) = 1)."""

    def __init__(self, tau_1, tau_2, a_1, a_2):
        total = a_1 + a_2
        if total <= 0 or tau_1 <= 0 or tau_2 <= 0:
            raise NoiseError("vr's relaxation has no positive amplitude")
        self.tau = (tau_1, tau_2)
        self.weight = (a_1 / total, a_2 / total)

    def at(self, t):
        t = np.asarray(t, float)
        out = sum(w * np.exp(-np.maximum(t, 0) / tau) for w, tau in zip(self.weight, self.tau))
        return np.where(t >= 0, out, 0.0)

    def integral(self, t0, t1=math.inf):
        """Integral of g from t0 to t1 (t0 >= 0)."""
        out = 0.0
        for w, tau in zip(self.weight, self.tau):
            end = 0.0 if math.isinf(t1) else math.exp(-t1 / tau)
            out += w * tau * (math.exp(-t0 / tau) - end)
        return out

    def centroid(self):
        return (sum(w * tau * tau for w, tau in zip(self.weight, self.tau))
                / sum(w * tau for w, tau in zip(self.weight, self.tau)))


def fit_relaxation(t, dvr, t_kick, t_end, after=0.05e-9):
    """vr's relaxation from the step of a charge kick at vr, over [t_kick + after, t_end]."""
    sel = (t >= t_kick + after) & (t <= t_end)
    if sel.sum() < 20:
        raise NoiseError("too little of vr's relaxation after its kick")
    taus = np.geomspace(0.3e-9, 40e-9, 48)
    tau_1, tau_2, a_1, a_2, rms = relaxation_fit(t[sel] - t_kick, dvr[sel], taus)
    peak = float(np.max(np.abs(dvr[sel])))
    if rms > 0.05 * peak:
        raise NoiseError(f"vr's relaxation is no sum of two decays ({rms / peak:.1%} residual)")
    return Relaxation(tau_1, tau_2, a_1, a_2), a_1 + a_2, rms / peak


def kick_steps(t_event, adv, integral_dvr, dvr, kicks, t_stop, skip, before=0.0, tau_grid=None):
    """Steps of a run's advance over the reference at its kicks, with vr's share taken out.
    Between kicks the advance is

        adv(t) = sum over past kicks of (s_k + a_k exp(-(t - t_k)/tau_a)) + K int dvr + c dvr

    where dvr is vr's difference from the reference, K the ring's fractional frequency change
    per volt of vr, c dvr the lag of the swing behind vr, and the exponentials the amplitude's
    relaxation, whose time constant is kept under 1 ns, apart from vr's of 2 to 10 ns.
    Crossings from before ahead of a kick (the reach of dvr's running mean) to skip after it,
    and from t_stop on, are left out. A kick's settled shift
    is s_k plus K times the integral of its own share of dvr. Returns (s, K, tau_a, rms)."""
    if tau_grid is None:
        tau_grid = np.geomspace(0.1e-9, 1.0e-9, 16)
    sel = t_event < t_stop
    for tk in kicks:
        sel &= ~((t_event >= tk - before) & (t_event < tk + skip))
    t = t_event[sel]
    y = adv[sel]
    if len(t) < 4 * len(kicks) + 8:
        raise NoiseError("too few crossings between the kicks")
    best = None
    for tau in tau_grid:
        cols = [np.ones_like(t)]
        cols += [(t >= tk).astype(float) for tk in kicks]
        cols += [np.where(t >= tk, np.exp(-(t - tk) / tau), 0.0) for tk in kicks]
        cols += [integral_dvr[sel], dvr[sel]]
        coef, model = least_squares(np.column_stack(cols), y)
        rms = float(np.sqrt(np.mean((y - model) ** 2)))
        if best is None or rms < best[3]:
            best = (coef[1:1 + len(kicks)], float(coef[-2]), float(tau), rms)
    return best


def vr_charges(t, dvr, kicks, shape, t_stop, after):
    """Amplitudes b_k of vr's response to each line kick, dvr = sum b_k g(t - t_k), fitted
    from each kick's time plus after to t_stop."""
    sel = (t < t_stop)
    for tk in kicks:
        sel &= ~((t >= tk) & (t < tk + after))
    sel &= t >= kicks[0]
    design = np.column_stack([shape.at(t[sel] - tk) for tk in kicks])
    return least_squares(design, dvr[sel])[0]


def vr_share(t, dvr, kicks, amps, shape, after):
    """Integral to infinity of vr's response to each kick: the measured part over the kick's
    first after seconds, less the earlier kicks' modelled tails, plus the model beyond."""
    out = []
    for k, tk in enumerate(kicks):
        sel = (t >= tk) & (t <= tk + after)
        own = dvr[sel] - sum(b * shape.at(t[sel] - tj) for b, tj in zip(amps[:k], kicks[:k]))
        out.append(float(np.trapezoid(own, t[sel])) + amps[k] * shape.integral(after))
    return np.array(out)


# ============================================================================
# ISF
# ============================================================================

def periodic_interp(phase, values, at):
    """Linear interpolation of samples at phases in [0, 1), taken as periodic."""
    phase = np.asarray(phase, float)
    if len(phase) < 3 or np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 1:
        raise NoiseError("ISF samples must be three or more, at rising phases in [0, 1)")
    x = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    y = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at, float) % 1.0, x, y)


def gamma_figures(phase, h, q_max):
    """Gamma_dc and Gamma_rms of an ISF given as phase shift per unit charge (rad/C) at rising
    phases, joined by straight segments over the period."""
    phase = np.asarray(phase, float)
    periodic_interp(phase, h, [0.0])
    x = np.concatenate([phase, phase[:1] + 1])
    y = np.concatenate([h, h[:1]])
    width = np.diff(x)
    a, b = y[:-1], y[1:]
    dc = float(np.sum(width * (a + b) / 2))
    mean_square = float(np.sum(width * (a * a + a * b + b * b) / 3))
    return dc * q_max, math.sqrt(mean_square) * q_max


# ============================================================================
# Phase noise
# ============================================================================

def omega(df):
    return 2 * math.pi * np.asarray(df, float)


def white_l(gamma_rms, q_max, density, df):
    """1/f^2 region: L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2), as a power ratio."""
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * omega(df) ** 2)


def flicker_l(gamma_dc, q_max, density, df):
    """1/f^3 region: L = c_0^2 (i_n^2/df) (w_1/f / dw) / (8 q_max^2 dw^2) with c_0 = 2 Gamma_dc,
    where density is the 1/f density at the offset, (i_n^2/df) w_1/f / dw."""
    c0 = 2 * gamma_dc
    return c0 ** 2 * density / (8 * q_max ** 2 * omega(df) ** 2)


def white_l_cyclo(rate_density, df):
    """1/f^2 region of a cyclostationary source from its phase-rate density h(x)^2 S(x),
    averaged over the cycle (rad^2/s^2/Hz): the effective Gamma_rms^2 i_n^2 / q_max^2."""
    return np.asarray(rate_density, float) / (2 * omega(df) ** 2)


def flicker_l_cyclo(h, root_density, df):
    """1/f^3 region of a cyclostationary 1/f source with densities S(x) at the instants of the
    cycle and ISF h(x) (rad/C) there: effective Gamma_dc / q_max = mean(h sqrt(S / S_max)),
    so L = mean(h sqrt(S))^2 / (2 dw^2)."""
    h = np.asarray(h, float)
    root = np.asarray(root_density, float)
    amplitude = np.mean(h[:, None] * root, axis=0) if root.ndim == 2 else np.mean(h * root)
    return amplitude ** 2 / (2 * omega(df) ** 2)


def supply_l(h_vr, tau, density, df):
    """A current into vr: the phase follows the charge through h_vr (rad/C), low-passed by vr's
    relaxation, so L = h_vr^2 S / (2 dw^2 (1 + (dw tau)^2))."""
    w = omega(df)
    return h_vr ** 2 * np.asarray(density, float) / (2 * w ** 2 * (1 + (w * tau) ** 2))


def dbc(ratio):
    ratio = np.asarray(ratio, float)
    if np.any(ratio <= 0) or not np.all(np.isfinite(ratio)):
        raise NoiseError("a phase-noise power is not positive")
    return 10 * np.log10(ratio)


def corner(offsets, flicker, white):
    """Offset at which the 1/f^3 part equals the 1/f^2 part, by log-log interpolation on the
    grid, or along the end segments beyond it."""
    x = np.log10(np.asarray(offsets, float))
    r = np.log10(np.asarray(flicker, float)) - np.log10(np.asarray(white, float))
    for i in range(len(x) - 1):
        if r[i] >= 0 > r[i + 1] or r[i] <= 0 < r[i + 1]:
            return 10 ** (x[i] + r[i] * (x[i + 1] - x[i]) / (r[i] - r[i + 1]))
    i = 0 if r[0] < 0 else len(x) - 2
    slope = (r[i + 1] - r[i]) / (x[i + 1] - x[i])
    if slope >= 0:
        raise NoiseError("the 1/f^3 part does not fall faster than the 1/f^2 part")
    return 10 ** (x[i] - r[i] / slope)


# ============================================================================
# .noise tables
# ============================================================================

MOS_GENERATORS = {"id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
                  "igs", "igd", "igb", "corl"}


def noise_generators(table):
    """(instance path, generator) of every noise generator column: ngspice names a MOS
    generator onoise.m.<path>.<generator> and a resistor's onoise_r.<path>_<generator>; a name
    without a generator is a device's total."""
    out = {}
    for name in table:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        kind, _, path = name[len("onoise") + 1:].partition(".")
        if kind == "m":
            device, _, generator = path.rpartition(".")
            if generator in MOS_GENERATORS:
                out[name] = (device, generator)
        elif kind == "r":
            device, _, generator = path.rpartition("_")
            if generator in ("thermal", "1overf"):
                out[name] = (device, generator)
    return out


def noise_contributions(table, owners, kind):
    """Summed power density of the noise generators of the devices under the listed instance
    paths, kind "flicker" (the 1/f generators) or "thermal" (every other one). Every owner
    must have a generator of that kind in the table."""
    if kind not in ("flicker", "thermal"):
        raise NoiseError(f"unknown noise kind {kind}")
    owners = [o.lower() for o in owners]
    wanted = set(owners)
    found = set()
    total = None
    for name, (device, generator) in noise_generators(table).items():
        if (generator == "1overf") != (kind == "flicker"):
            continue
        parts = device.split(".")
        owner = next((p for p in (".".join(parts[:i]) for i in range(len(parts), 0, -1))
                      if p in wanted), None)
        if owner is None:
            continue
        found.add(owner)
        power = table[name] ** 2
        total = power if total is None else total + power
    missing = [o for o in owners if o not in found]
    if missing:
        raise NoiseError(f"no {kind} noise of {', '.join(missing[:4])} in the table")
    return total
