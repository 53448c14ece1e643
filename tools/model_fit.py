"""Parameters of the gain block's real-number model from its bench results."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sparam import REL_TOL, SparamError, check_sweep, differential, read_wrdata  # noqa: E402

F0_RANGE = (0.5e9, 500e9)
Q_RANGE = (0.05, 5.0)
MAX_EVALUATIONS = 200

MAX_ERROR_DB = 0.5
MAX_ERROR_DEG = 5.0
MAX_GAIN_PHASE_DEG = 20.0

TANH_MIN_POINTS = 10
TANH_MIN_REACH = 0.5
TANH_MAX_RMS = 0.05
SHARPNESS_RANGE = (0.5, 10.0)

MIN_PERIODS = 3


class FitError(Exception):
    pass


@dataclass
class ResponseFit:
    gain: float
    f0_ghz: float
    q: float
    poles_ghz: tuple
    mag_error_db: float
    phase_error_deg: float


@dataclass
class TanhFit:
    g0: float
    vlim: float
    sharpness: float
    rms_rel: float


# Reading

def read_sdd21(path):
    """Frequencies and complex Sdd21 of a four-port wrdata file."""
    try:
        freq, s = read_wrdata(path)
    except SparamError as err:
        raise FitError(str(err)) from None
    return freq, differential(s)[:, 1, 0]


# Small-signal response

def pole_pair(freq, f0, q):
    """Two-pole response of unity DC gain."""
    x = np.asarray(freq) / f0
    return 1 / (1 - x ** 2 + 1j * x / q)


def response(params, freq):
    """Fitted H at the given frequencies."""
    return params.gain * pole_pair(freq, params.f0_ghz * 1e9, params.q)


def poles(f0, q):
    """The two poles as positive numbers, in ascending order of magnitude."""
    half = float(f0 / (2 * q))
    offset = float(f0 * math.sqrt(abs(1 / (4 * q * q) - 1)))
    if q <= 0.5:
        return (half - offset, half + offset)
    return (complex(half, offset), complex(half, -offset))


def crossing(freq, values, level):
    """First frequency where values fall through level, interpolated in log frequency, or None."""
    below = np.flatnonzero(values <= level)
    if not below.size or below[0] == 0:
        return None
    i = below[0]
    share = (level - values[i - 1]) / (values[i] - values[i - 1])
    return math.exp(math.log(freq[i - 1]) + share * math.log(freq[i] / freq[i - 1]))


def first_guess(freq, ratio):
    # The phase of a pole pair passes -90 degrees at F0, where the magnitude is Q.
    phase = np.unwrap(np.angle(ratio))
    f0 = crossing(freq, phase, -math.pi / 2)
    if f0 is None:
        f0 = crossing(freq, 20 * np.log10(np.abs(ratio)), -3.0)
    if f0 is None:
        f0 = freq[-1]
    q = np.interp(math.log(f0), np.log(freq), np.abs(ratio))
    f0 = np.clip(f0, F0_RANGE[0] * 1.01, F0_RANGE[1] / 1.01)
    q = np.clip(q, Q_RANGE[0] * 1.01, Q_RANGE[1] / 1.01)
    return f0, q


def fit_response(freq, h, gain_at=100e6, exclude=(0.7e9, 1.4e9), fit_stop=15e9, check_stop=10e9):
    """Gain and pole pair of H = GAIN / (1 + s/(Q w0) + (s/w0)^2) fitted to h.

    F0 and Q come from the shape of h / h(gain_at) between gain_at and
    fit_stop, outside the exclude band. GAIN comes from the point at gain_at.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 2:
        raise FitError("frequencies and response must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise FitError("the sweep holds values that are not finite")

    # Sweep coverage
    try:
        reference = check_sweep(freq, gain_at, max(fit_stop, check_stop), gain_at)
    except SparamError as err:
        raise FitError(str(err)) from None
    if h[reference] == 0:
        raise FitError(f"the response is zero at {gain_at / 1e6:g} MHz")

    # Points of the pole fit
    used = (freq >= gain_at * (1 - REL_TOL)) & (freq <= fit_stop * (1 + REL_TOL))
    if exclude is not None:
        used &= ~((freq >= exclude[0]) & (freq <= exclude[1]))
    if np.count_nonzero(used) < 3:
        raise FitError("fewer than 3 points are left for the pole fit")
    fit_freq = freq[used]
    ratio = h[used] / h[reference]
    if np.any(ratio == 0):
        raise FitError("the response is zero at a point of the fit")

    # Pole fit, log magnitude and phase together
    def residuals(x):
        f0, q = np.exp(x)
        model = pole_pair(fit_freq, f0, q) / pole_pair(gain_at, f0, q)
        error = np.log(ratio / model)
        return np.concatenate([error.real, error.imag])

    guess = np.log(first_guess(fit_freq, ratio))
    bounds = (np.log([F0_RANGE[0], Q_RANGE[0]]), np.log([F0_RANGE[1], Q_RANGE[1]]))
    result = least_squares(residuals, guess, bounds=bounds, max_nfev=MAX_EVALUATIONS)
    if not result.success:
        raise FitError(f"the pole fit did not converge ({result.message})")
    f0, q = np.exp(result.x)

    # Signed gain at gain_at
    gain = h[reference] / pole_pair(gain_at, f0, q)
    phase = math.degrees(np.angle(gain))
    if min(abs(phase), 180 - abs(phase)) > MAX_GAIN_PHASE_DEG:
        raise FitError(f"the phase at {gain_at / 1e6:g} MHz is {phase:.1f} degrees, "
                       f"more than {MAX_GAIN_PHASE_DEG:g} degrees from 0 or 180")
    gain = abs(gain) if abs(phase) < 90 else -abs(gain)

    # Check against h
    checked = (freq >= gain_at * (1 - REL_TOL)) & (freq <= check_stop * (1 + REL_TOL))
    error = np.log(gain * pole_pair(freq[checked], f0, q) / h[checked])
    mag_error = 20 / math.log(10) * np.max(np.abs(error.real))
    phase_error = math.degrees(np.max(np.abs(error.imag)))
    if mag_error > MAX_ERROR_DB or phase_error > MAX_ERROR_DEG:
        raise FitError(f"the fitted response misses by up to {mag_error:.3g} dB and {phase_error:.3g} degrees "
                       f"from {gain_at / 1e6:g} MHz to {check_stop / 1e9:g} GHz, "
                       f"more than {MAX_ERROR_DB:g} dB or {MAX_ERROR_DEG:g} degrees")

    return ResponseFit(gain=float(gain), f0_ghz=float(f0 / 1e9), q=float(q),
                       poles_ghz=poles(f0 / 1e9, q),
                       mag_error_db=float(mag_error), phase_error_deg=float(phase_error))


# Large-signal transfer

def limiter(y, vlim, sharpness):
    """Output limit of the model, vlim tanh(y / vlim) with its knee sharpened by the exponent."""
    ratio = np.abs(y / vlim)
    return vlim * np.sign(y) * np.tanh(ratio ** sharpness) ** (1 / sharpness)


def fit_tanh(vin, vout):
    """G0, VLIM and the knee's sharpness of vout = limiter(G0 vin, VLIM, sharpness) fitted to a DC sweep.

    Only the points up to the largest output on each side are fitted, because past it the
    block's output droops slowly, which a limiter can't follow.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise FitError("input and output must be equal-length 1-D arrays")
    if vin.size < TANH_MIN_POINTS:
        raise FitError(f"the sweep has {vin.size} points, at least {TANH_MIN_POINTS} are needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise FitError("the sweep holds values that are not finite")
    reach = np.max(np.abs(vout))
    if reach == 0 or not np.any(vin):
        raise FitError("the sweep never leaves zero")

    # points up to the peak on each side
    kept = np.zeros(vin.size, dtype=bool)
    for side in (vin >= 0, vin <= 0):
        if np.any(side):
            peak = np.max(np.abs(vout[side]))
            kept |= side & (np.abs(vin) <= np.max(np.abs(vin[side & (np.abs(vout) == peak)])))
    if np.count_nonzero(kept) < TANH_MIN_POINTS:
        raise FitError(f"only {np.count_nonzero(kept)} points lie below the output's peak, "
                       f"at least {TANH_MIN_POINTS} are needed")
    fitted_in, fitted_out = vin[kept], vout[kept]

    # slope guess from the lower half of the output swing
    small = np.abs(fitted_out) <= 0.5 * reach
    if np.count_nonzero(fitted_in[small]) < 2:
        small = np.ones_like(small)
    slope = np.sum(fitted_in[small] * fitted_out[small]) / np.sum(fitted_in[small] ** 2)

    def residuals(x):
        g0, vlim, sharpness = x
        return limiter(g0 * fitted_in, vlim, sharpness) - fitted_out

    guess = [slope, reach, 1.0]
    bounds = ([-np.inf, 0.1 * reach, SHARPNESS_RANGE[0]], [np.inf, 100 * reach, SHARPNESS_RANGE[1]])
    result = least_squares(residuals, guess, bounds=bounds, x_scale="jac", max_nfev=MAX_EVALUATIONS)
    if not result.success:
        raise FitError(f"the limiter fit did not converge ({result.message})")
    g0, vlim, sharpness = result.x

    if reach < TANH_MIN_REACH * vlim:
        raise FitError(f"the output reaches {reach:.3g} V, less than {TANH_MIN_REACH:.0%} "
                       f"of the fitted limit {vlim:.3g} V, so the limit is not defined")
    rms = math.sqrt(np.mean(result.fun ** 2)) / vlim
    if rms > TANH_MAX_RMS:
        raise FitError(f"the limiter fit leaves an rms residual of {rms:.1%} of the limit, "
                       f"more than {TANH_MAX_RMS:.0%}")
    return TanhFit(g0=float(g0), vlim=float(vlim), sharpness=float(sharpness), rms_rel=float(rms))


# Tone in a transient

def tone_phasor(t, x, freq):
    """Complex amplitude A of x = Re(A exp(j 2 pi freq t)) + c, by least squares."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise FitError("times and samples must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise FitError("the samples hold values that are not finite")
    periods = (t.max() - t.min()) * freq if t.size else 0.0
    if periods < MIN_PERIODS:
        raise FitError(f"the samples span {periods:.3g} periods, at least {MIN_PERIODS} are needed")

    angle = 2 * math.pi * freq * t
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(t)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return complex(cosine, -sine)
