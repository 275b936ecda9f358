# ---- shoal_meas.py: bench measurements on ngspice wrdata files ----------------------------------

import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 128
HALF_POWER_DB = 10.0 * np.log10(2.0)

Wrdata = namedtuple("Wrdata", "scale vectors names")


# ---- Reading wrdata files -----------------------------------------------------------------------

def read_wrdata(path, n_vectors=None, complex_=False):
    """Read an ngspice wrdata file into Wrdata(scale, vectors, names).

    Both of ngspice's layouts are read: one scale column (set wr_singlescale) or a scale column
    before every vector. A complex vector takes two columns, real then imaginary. An optional first
    line of names (set wr_vecnames) gives names, or None where a name holds a space, because
    ngspice writes an expression such as "v(a) -v(b)" as one vector under a name with a space.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    header = None
    rows = []
    blank_after_data = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            if rows:
                blank_after_data = number
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            if not rows and header is None and not any(_is_number(token) for token in tokens):
                header = tokens
                continue
            raise ValueError(f"{path}:{number}: non-numeric line {line.strip()[:60]!r}") from None
        if blank_after_data is not None:
            raise ValueError(f"{path}:{blank_after_data}: blank line inside the data "
                             "(a sweep of several blocks is not read)")
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(values)} columns where the first row "
                             f"has {len(rows[0])}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()[:60]!r}")
        rows.append(values)

    if header is None and not rows:
        raise ValueError(f"{path}: empty file")
    if not rows:
        raise ValueError(f"{path}: names but no data rows")

    data = np.array(rows)
    columns = data.shape[1]
    width = 2 if complex_ else 1
    kind = "complex" if complex_ else "real"

    # layout from the column count
    single = (columns - 1) // width if columns > 1 and (columns - 1) % width == 0 else None
    paired = columns // (width + 1) if columns % (width + 1) == 0 else None
    repeated_scale = paired is not None and all(
        np.array_equal(data[:, k * (width + 1)], data[:, 0]) for k in range(paired))
    if n_vectors is None:
        if paired is not None and paired > 1 and repeated_scale:
            layout, count = "paired", paired
        elif single:
            layout, count = "single", single
        else:
            raise ValueError(f"{path}: {columns} columns hold no scale and {kind} vectors")
    elif single == n_vectors:
        layout, count = "single", n_vectors
    elif paired == n_vectors:
        if not repeated_scale:
            raise ValueError(f"{path}: the scale columns of the {n_vectors} vector pairs differ")
        layout, count = "paired", n_vectors
    else:
        raise ValueError(f"{path}: {columns} columns do not hold {n_vectors} {kind} vector(s) "
                         f"(expected {1 + n_vectors * width} with one scale column or "
                         f"{n_vectors * (width + 1)} in pairs)")

    # vectors
    step = width if layout == "single" else width + 1
    vectors = []
    for k in range(count):
        first = 1 + k * step
        if complex_:
            vectors.append(data[:, first] + 1j * data[:, first + 1])
        else:
            vectors.append(data[:, first].copy())

    # names, checked against the layout
    names = None
    if header is not None and len(header) == columns:
        value_names = [header[1 + k * step:1 + k * step + width] for k in range(count)]
        if complex_ and any(pair[0] != pair[1] for pair in value_names):
            raise ValueError(f"{path}: names {header} do not repeat in pairs: real vectors "
                             "read as complex")
        if not complex_ and count > 1 and layout == "single" and count % 2 == 0 and all(
                header[1 + 2 * k] == header[2 + 2 * k] for k in range(count // 2)):
            raise ValueError(f"{path}: names {header} repeat in pairs: complex vectors read "
                             "as real")
        names = [pair[0] for pair in value_names]

    return Wrdata(data[:, 0].copy(), vectors, names)


def read_vectors(path, names):
    """read_wrdata of a record that holds the vectors names, in that order where it names them."""
    data = read_wrdata(path, len(names))
    if data.names is not None and tuple(data.names) != tuple(names):
        raise ValueError(f"{path}: vectors {data.names}, expected {tuple(names)}")
    return data


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ---- Records and grids --------------------------------------------------------------------------

def _check_record(x, y, what="record"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{what}: scale and values differ in shape ({x.shape}, {y.shape})")
    if x.size < 2:
        raise ValueError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: non-finite values")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{what}: scale not strictly increasing")
    return x, y


def resample_uniform(t, y, fs, t_start=None, n_samples=None, kind="linear"):
    """Samples of y at t_start + k/fs, k = 0 .. n_samples-1 (linear or cubic interpolation)."""
    t, y = _check_record(t, y, "transient")
    if t_start is None:
        t_start = t[0]
    if n_samples is None:
        n_samples = int(np.floor((t[-1] - t_start) * fs * (1 + 1e-12))) + 1
    grid = t_start + np.arange(n_samples) / fs

    # rounding at the ends is clipped, anything more is an error
    slack = 1e-6 / fs
    if n_samples < 2 or grid[0] < t[0] - slack or grid[-1] > t[-1] + slack:
        raise ValueError(f"uniform grid {grid[0]:.6g} s to {grid[-1]:.6g} s lies outside the "
                         f"record {t[0]:.6g} s to {t[-1]:.6g} s")
    grid = np.clip(grid, t[0], t[-1])

    if kind == "linear":
        return grid, np.interp(grid, t, y)
    if kind == "cubic":
        first = max(np.searchsorted(t, grid[0], side="right") - 3, 0)
        last = min(np.searchsorted(t, grid[-1], side="left") + 3, t.size)
        return grid, CubicSpline(t[first:last], y[first:last])(grid)
    raise ValueError(f"unknown interpolation {kind!r}")


def _whole_periods(t, y, f0, t_start, n_periods, points=POINTS_PER_PERIOD, kind="cubic"):
    if n_periods < 1 or int(n_periods) != n_periods:
        raise ValueError(f"n_periods must be a whole number of at least 1, not {n_periods}")
    return resample_uniform(t, y, f0 * points, t_start, int(n_periods) * points, kind)


def _integrate_band(x, y, lo, hi, what):
    x, y = _check_record(x, y, what)
    if not lo < hi:
        raise ValueError(f"{what}: band {lo:.6g} to {hi:.6g} is empty")
    if lo < x[0] or hi > x[-1]:
        raise ValueError(f"{what}: band {lo:.6g} to {hi:.6g} exceeds the data "
                         f"{x[0]:.6g} to {x[-1]:.6g}")
    inner = (x > lo) & (x < hi)
    xs = np.concatenate(([lo], x[inner], [hi]))
    ys = np.concatenate(([np.interp(lo, x, y)], y[inner], [np.interp(hi, x, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(xs)))


# ---- Tones in a transient -----------------------------------------------------------------------

def tone_amplitude_phase(t, y, f0, t_start, n_periods):
    """Peak amplitude, phase (rad) and mean of y = mean + A*sin(2*pi*f0*t + phase), t absolute.

    Single-bin DFT of a uniform cubic resampling over exactly n_periods whole periods from t_start.
    """
    grid, samples = _whole_periods(t, y, f0, t_start, n_periods)
    bin_ = 2.0 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid))
    phase = np.angle(bin_ * 1j)
    return float(np.abs(bin_)), float(phase), float(np.mean(samples))


def tone_amplitude_drift(t, y, f0, t_start, n_periods, order=2):
    """Peak amplitude of a tone of known frequency beside a bias drift of the given order.

    Least-squares fit of a sine, a cosine and a polynomial in time over exactly n_periods whole
    periods from t_start. A single-bin DFT reads a bias that drifts by D over one period as a
    tone of about D/pi; this fit does not.
    """
    grid, samples = _whole_periods(t, y, f0, t_start, n_periods)
    local = (grid - grid[0]) * f0 / n_periods - 0.5
    angle = 2.0 * np.pi * f0 * grid
    design = np.column_stack([local ** power for power in range(order + 1)]
                             + [np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(design, samples, rcond=None)
    return float(np.hypot(fit[-2], fit[-1]))


def thd_db(t, y, f0, n_periods, n_harmonics=9):
    """THD in dB from harmonics 2..n_harmonics, FFT over the last n_periods whole periods."""
    t, y = _check_record(t, y, "transient")
    points = max(POINTS_PER_PERIOD, 4 * n_harmonics)
    _, samples = _whole_periods(t, y, f0, t[-1] - n_periods / f0, n_periods, points)
    spectrum = np.abs(np.fft.rfft(samples))
    n = int(n_periods)
    fundamental = spectrum[n]
    if fundamental <= 1e-9 * samples.size * np.max(np.abs(samples)):
        raise ValueError(f"no tone at {f0:.6g} Hz in the record")
    harmonics = spectrum[n * np.arange(2, n_harmonics + 1)]
    return float(10.0 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2))


# ---- Frequency responses ------------------------------------------------------------------------

def _response_db(freq, h):
    freq, h = _check_record(freq, h, "response")
    if freq[0] <= 0:
        raise ValueError("response: frequencies must be positive")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("response: zero magnitude has no dB value")
    return np.log10(freq), 20.0 * np.log10(magnitude)


def gain_db_at(freq, h, f0):
    """|H| in dB at f0, linear in dB against log frequency."""
    freq = np.asarray(freq, dtype=float)
    log_f, gain = _response_db(freq, h)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(np.log10(f0), log_f, gain))


def f_minus3db(freq, h, f_ref, side):
    """Lower ("low") or upper ("high") half-power point relative to |H(f_ref)|, in Hz."""
    if side not in ("low", "high"):
        raise ValueError(f"side must be 'low' or 'high', not {side!r}")
    freq = np.asarray(freq, dtype=float)
    log_f, gain = _response_db(freq, h)
    level = gain_db_at(freq, h, f_ref) - HALF_POWER_DB
    log_ref = np.log10(f_ref)

    # walk away from f_ref
    if side == "high":
        beyond = log_f > log_ref
        xs = np.concatenate(([log_ref], log_f[beyond]))
        gs = np.concatenate(([level + HALF_POWER_DB], gain[beyond]))
    else:
        beyond = log_f < log_ref
        xs = np.concatenate(([log_ref], log_f[beyond][::-1]))
        gs = np.concatenate(([level + HALF_POWER_DB], gain[beyond][::-1]))
    below = np.nonzero(gs < level)[0]
    if below.size == 0:
        edge = freq[-1] if side == "high" else freq[0]
        raise ValueError(f"response never falls 3 dB below its level at {f_ref:.6g} Hz "
                         f"on the {side} side (sweep ends at {edge:.6g} Hz)")
    k = below[0]
    fraction = (gs[k - 1] - level) / (gs[k - 1] - gs[k])
    return float(10.0 ** (xs[k - 1] + fraction * (xs[k] - xs[k - 1])))


def worst_in_band(freq, h, f_lo, f_hi):
    """Largest |H| in dB within f_lo..f_hi (band edges interpolated) and its frequency."""
    freq = np.asarray(freq, dtype=float)
    log_f, gain = _response_db(freq, h)
    if not (freq[0] <= f_lo < f_hi <= freq[-1]):
        raise ValueError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is empty or exceeds the sweep "
                         f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    inner = (freq > f_lo) & (freq < f_hi)
    fs = np.concatenate(([f_lo], freq[inner], [f_hi]))
    gs = np.concatenate(([gain_db_at(freq, h, f_lo)], gain[inner], [gain_db_at(freq, h, f_hi)]))
    k = int(np.argmax(gs))
    return float(gs[k]), float(fs[k])


def phase_margin(freq, loop_gain):
    """Unity-gain frequency (Hz), phase margin (deg) and number of unity crossings of T(f).

    T is the return ratio, positive at low frequency for negative feedback. The margin is
    180 + angle(T) at the first downward unity crossing, phase unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    log_f, gain = _response_db(freq, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 135.0:
        raise ValueError(f"loop gain starts at {phase[0]:.1f} deg at {freq[0]:.6g} Hz: "
                         "expected the return ratio, near 0 deg at low frequency")

    above = gain >= 0.0
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    down = np.nonzero(above[:-1] & ~above[1:])[0]
    if down.size == 0:
        raise ValueError(f"|T| never falls through 1 between {freq[0]:.6g} and "
                         f"{freq[-1]:.6g} Hz")
    k = down[0]
    fraction = gain[k] / (gain[k] - gain[k + 1])
    log_unity = log_f[k] + fraction * (log_f[k + 1] - log_f[k])
    phase_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(10.0 ** log_unity), float(180.0 + phase_unity), crossings


# ---- Noise --------------------------------------------------------------------------------------

def integrate_noise(freq, psd, f_lo, f_hi):
    """rms from a PSD in V^2/Hz over f_lo..f_hi (trapezoid, band edges interpolated)."""
    power = _integrate_band(freq, psd, f_lo, f_hi, "noise")
    if power < 0:
        raise ValueError(f"noise power over {f_lo:.6g} to {f_hi:.6g} Hz is negative ({power:.3g})")
    return float(np.sqrt(power))


def input_referred_rms(freq, out_psd, gain, f_lo, f_hi):
    """Output PSD divided by |gain|^2 point by point, integrated to rms over f_lo..f_hi."""
    gain = np.abs(np.broadcast_to(np.asarray(gain), np.shape(out_psd)))
    if np.any(gain == 0):
        raise ValueError("noise: zero gain cannot refer noise to the input")
    return integrate_noise(freq, np.asarray(out_psd) / gain ** 2, f_lo, f_hi)


# ---- Settling and currents ----------------------------------------------------------------------

def settle_time(t, y, final, tol_abs, t0):
    """Time after t0 from which y stays within final +- tol_abs to the end (last exit)."""
    t, y = _check_record(t, y, "settling record")
    after = t >= t0
    t, y = t[after], y[after]
    if t.size == 0:
        raise ValueError(f"settling record ends before t0 = {t0:.6g} s")

    outside = np.abs(y - final) > tol_abs
    if outside[-1]:
        raise ValueError(f"never settles within {tol_abs:.3g} of {final:.6g} by the end of the "
                         f"record at {t[-1]:.6g} s (last value {y[-1]:.6g})")
    if not outside.any():
        return float(t[0] - t0)

    # interpolated crossing of the band edge after the last exit
    k = np.nonzero(outside)[0][-1]
    edge = final + tol_abs if y[k] > final else final - tol_abs
    crossing = t[k] + (t[k + 1] - t[k]) * (y[k] - edge) / (y[k] - y[k + 1])
    return float(crossing - t0)


def moving_mean_over_period(t, y, f_tone, t0, points=POINTS_PER_PERIOD):
    """Window centres and means of y over one tone period, windows starting at or after t0."""
    grid, samples = _period_grid(t, y, f_tone, t0, points)
    means = np.convolve(samples, np.ones(points) / points, mode="valid")
    return grid[:means.size] + 0.5 / f_tone - 0.5 / (f_tone * points), means


def amplitude_per_period(t, y, f_tone, t0, points=POINTS_PER_PERIOD):
    """Window centres and tone amplitudes, fitted over one period beside a cubic bias drift.

    A bias that moves fast within one period still leaks into the amplitude. Where it does, y
    can be half the difference of two runs with opposite tone phases, which holds no bias.
    """
    grid, samples = _period_grid(t, y, f_tone, t0, points)

    # one design matrix serves every window, in the window's own time
    offset = (np.arange(points) - 0.5 * (points - 1)) / points
    angle = 2.0 * np.pi * offset
    drift = [offset ** power for power in range(4)]
    design = np.column_stack(drift + [np.cos(angle), np.sin(angle)])
    windows = np.lib.stride_tricks.sliding_window_view(samples, points)
    fit = windows @ np.linalg.pinv(design).T
    centres = grid[:fit.shape[0]] + 0.5 / f_tone - 0.5 / (f_tone * points)
    return centres, np.hypot(fit[:, -2], fit[:, -1])


def _period_grid(t, y, f_tone, t0, points):
    # samples at the middles of points equal steps, so the first window spans t0 .. t0 + 1/f_tone
    t, y = _check_record(t, y, "settling record")
    step = 1.0 / (f_tone * points)
    count = int(np.floor((t[-1] - t0) / step * (1 + 1e-12)))
    if count < points:
        raise ValueError(f"record after t0 is shorter than one period at {f_tone:.6g} Hz")
    return resample_uniform(t, y, f_tone * points, t0 + 0.5 * step, count)


def bias_settle_time(t, y, f_tone, t0, tol_rel, settled):
    """Settling time after t0 of the mean over one tone period, within tol_rel of settled.

    Each mean is timed at its window's centre, so the earliest answer is half a period.
    """
    centres, means = moving_mean_over_period(t, y, f_tone, t0)
    return settle_time(centres, means, settled, tol_rel * abs(settled), t0)


def bias_error_after(t, y, f_tone, t_from, settled):
    """Largest error (signed, as a share of settled) of the mean over one tone period from t_from
    on, and the errors over the last whole period and over the period ending BIAS_END_WINDOW
    before the end."""
    t, y = _check_record(t, y, "settling record")
    if t[-1] - t_from < BIAS_END_WINDOW + 1.0 / f_tone:
        raise ValueError(f"record ends {1e3 * (t[-1] - t_from):.3g} ms after {t_from:.6g} s: "
                         f"too short to judge its end")
    _, means = moving_mean_over_period(t, y, f_tone, t_from)
    errors = (means - settled) / abs(settled)
    peak = errors[np.argmax(np.abs(errors))]
    end = tone_amplitude_phase(t, y, f_tone, t[-1] - 1.0 / f_tone, 1)[2]
    before = tone_amplitude_phase(t, y, f_tone, t[-1] - BIAS_END_WINDOW - 1.0 / f_tone, 1)[2]
    return float(peak), (end - settled) / abs(settled), (before - settled) / abs(settled)


def gain_settle_time(t, y, f_tone, t0, tol_db, final_periods=3):
    """Settling time after t0 of the tone amplitude per period, within tol_db of the final one."""
    t, y = _check_record(t, y, "settling record")
    final = tone_amplitude_drift(t, y, f_tone, t[-1] - final_periods / f_tone, final_periods)
    if final <= 1e-9 * np.max(np.abs(y)):
        raise ValueError(f"no tone at {f_tone:.6g} Hz at the end of the record")
    centres, amplitudes = amplitude_per_period(t, y, f_tone, t0)
    with np.errstate(divide="ignore"):
        error_db = 20.0 * np.log10(amplitudes / final)
    error_db = np.where(np.isfinite(error_db), error_db, -1e3)
    return settle_time(centres, error_db, 0.0, tol_db, t0)


def mean_current(t, i, t_from, t_to):
    """Time-weighted (trapezoid) mean of i over t_from..t_to."""
    return _integrate_band(t, i, t_from, t_to, "current") / (t_to - t_from)


def first_rise(t, v, level):
    """Time at which v first rises through level, interpolated."""
    return _first_crossing(t, v, level, "rise")


def first_fall(t, v, level):
    """Time at which v first falls through level, interpolated."""
    return _first_crossing(t, v, level, "fall")


def _first_crossing(t, v, level, way):
    t, v = _check_record(t, v, "logic record")
    if way == "rise":
        crossing = (v[:-1] < level) & (v[1:] >= level)
    else:
        crossing = (v[:-1] > level) & (v[1:] <= level)
    indices = np.nonzero(crossing)[0]
    if indices.size == 0:
        raise ValueError(f"signal never {way}s through {level:.3g}")
    k = indices[0]
    return float(t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k]))


# ---- Run-folder files ---------------------------------------------------------------------------
# Each bench writes its files in its run folder with set wr_singlescale and set wr_vecnames, one
# scale column first. Currents are written positive into the macro (e.g. let i_vdd = -i(Vvdd)),
# and vectors are named with let, since wrdata takes "a -b" for one expression. Single values
# from an operating point go in NAME_ref.txt as "name = number" lines (ngspice echo).
#
# kind   file                  contents
# thd    thd_out.txt           v(out)                                  real, time
# ac     ac_out.txt            v(out)/v(src)                           complex, frequency
#        ac_ref.txt            gain_rf_db, op_out_err_mv
# noise  noise_out.txt         the noise spectrum plot: onoise_spectrum and every contribution,
#                              V^2/Hz
#        noise_gain.txt        v(out)/v(src)                           complex, frequency
# psrr   psrr_out.txt          v(out)/v(vdd)                           complex, frequency
# loop   loop_NAME.txt         T, the return ratio of loop NAME        complex, frequency
# sense_loop  loop_sense.txt alone, from sense_amp's own bench
# vpc_loop  loop_vpc_10u.txt, loop_vpc_40u.txt, loop_vpc_50u.txt: mic_source's cascode-gate loop
#           at each microphone current
# wake   wake_out.txt          en ready out src vdd i_vdd i_mic vrefq  real, time
#        wake_ref.txt          gain_rf_db
#        settled_ref.txt       settled_out, settled_vrefq, settled_i_mic: the released core's
#                              operating point (benches/settled.sp, run by python/shoal_wake.py)
# por    por_out.txt, por_ref.txt, as for wake, with EN tied high through the supply ramp
# noise_range  noise_lo.txt, noise_gain_lo.txt and the same with _hi, as for noise, with 10 uA
#              and 40 uA microphones
# psrr_range   psrr_lo.txt and psrr_hi.txt, as psrr_out.txt
# pd     pd_out.txt            en vdd i_vdd_idle i_vdd_awake vg_awake out_awake vrefq_awake
#                              real, time: two macros, one idle, one powered down from
#                              operation by EN (en, vdd and the last three are its own)
# rect   rect_out.txt          v(out) v(vdd)                           real, time
#        rect_ref.txt          gain_db, from the microphone's source at 1 kHz

F_TONE = 1e3
THD_PERIODS = 5
FINAL_PERIODS = 2
SIGNAL_BAND = (100.0, 10e3)
NOISE_BAND = SIGNAL_BAND
PSRR_BAND = (100.0, 1e6)
LOOPS = ("sense", "servo", "servo_boost", "buffer")
VPC_LOOPS = ("vpc_10u", "vpc_40u", "vpc_50u")
# three periods of the bench's 32.768 kHz clock, so that each window holds the same clock edges
PD_WINDOW = 3 / 32768.0
PD_VECTORS = ("en", "vdd", "i_vdd_idle", "i_vdd_awake", "vg_awake", "out_awake", "vrefq_awake")
PD_CASES = ("idle", "awake")
# the awake macro's state just before EN falls: OUT held at VREFQ as in the small-signal
# benches' operating-point check, and M1 on, VG well below VDD (the servo leaves it 0.7 to 1 V
# below; a macro that never woke has VG near VDD)
PD_AWAKE_LEAD = 1e-6
PD_AWAKE_BIAS_MV = 50.0
PD_AWAKE_VG_V = -0.4
# a current that still rises from one window to the next reads low: no figure beyond this
PD_RISE = 0.05
RANGE_CASES = ("lo", "hi")
RECT_BASE = (1e-6, 5e-6)
RECT_LATE = (25e-6, 45e-6)
WAKE_VECTORS = ("en", "ready", "out", "src", "vdd", "i_vdd", "i_mic", "vrefq")
SETTLED_REF = ("settled_out", "settled_vrefq", "settled_i_mic")
BIAS_TOLERANCE = 0.01
# the released core's operating point counts as the settled state only when OUT sits at VREFQ,
# as in the small-signal benches' check, and its microphone carries the wake-up's current
SETTLED_BIAS_MV = 50.0
SETTLED_MIC_SHARE = 0.05
# a bias more than a quarter of the band off its settled value and further off than one
# millisecond before the end is still leaving: the record is too short to judge
BIAS_END_WINDOW = 1e-3
BIAS_END_SHARE = 0.25
SUPPLY_SETTLED = 0.99

# noise contributions by owner: the core's instances, then the bench's own elements
NOISE_OWNERS = {
    "xdut.xsense.": "sense_amp", "xdut.xservo.": "servo_ota", "xdut.xsrc.": "mic_source",
    "xdut.xref.": "ref_buf", "xdut.xbias.": "bias_gen",
    "xmic.": "microphone", "rrfn": "sense_amp", "rref": "vref_source", "xrfr.": "rf_replica",
    "ndut": "model",
}
NOISE_SUM_TOLERANCE = 1e-3


def _figure(name, value):
    print(f"{name} = {value:.6g}")


def read_figures(path, names):
    """Values of "name = number" lines in path; every name asked for must be there, once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match or not _is_number(match[2]):
            raise ValueError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        if match[1] in values:
            raise ValueError(f"{path}:{number}: {match[1]} given twice")
        values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def _measure_thd(run):
    data = read_wrdata(run / "thd_out.txt", 1)
    time, out = data.scale, data.vectors[0]
    amplitude, _, _ = tone_amplitude_phase(time, out, F_TONE, time[-1] - THD_PERIODS / F_TONE,
                                           THD_PERIODS)
    _figure("thd_db", thd_db(time, out, F_TONE, THD_PERIODS))
    _figure("out_rms_mv", amplitude / np.sqrt(2.0) * 1e3)


def _measure_ac(run):
    data = read_wrdata(run / "ac_out.txt", 1, complex_=True)
    ref = read_figures(run / "ac_ref.txt", ("gain_rf_db", "op_out_err_mv"))
    freq, gain = data.scale, data.vectors[0]
    gain_db = gain_db_at(freq, gain, F_TONE)
    _figure("gain_db", gain_db)
    _figure("f_low_hz", f_minus3db(freq, gain, F_TONE, "low"))
    _figure("f_high_hz", f_minus3db(freq, gain, F_TONE, "high"))
    _figure("gain_track_db", abs(gain_db - ref["gain_rf_db"]))
    _figure("bias_offset_mv", abs(ref["op_out_err_mv"]))


def noise_device_totals(names):
    """The contributions that are a device's total, not one of its parts (name.id, name_thermal)."""
    contributions = [name for name in names
                     if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(contributions)
    return [name for name in contributions
            if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                       for other in present)]


def noise_owner(name):
    body = re.sub(r"^onoise[._](?:[a-z]\.)?", "", name)
    for prefix, owner in NOISE_OWNERS.items():
        if body.startswith(prefix):
            return owner
    raise ValueError(f"noise contribution {name!r} belongs to no known block or bench part")


def noise_figures(spectra_path, gain_path):
    """Input-referred noise, the microphone model's removed, and each block's share, as a dict."""
    spectra = read_wrdata(spectra_path)
    if spectra.names is None or "onoise_spectrum" not in spectra.names:
        raise ValueError(f"{spectra_path}: needs wr_vecnames names without spaces, "
                         "onoise_spectrum among them")
    columns = dict(zip(spectra.names, spectra.vectors))
    devices = noise_device_totals(spectra.names)
    total = columns["onoise_spectrum"]
    summed = sum(columns[name] for name in devices) if devices else np.zeros_like(total)
    if np.max(np.abs(summed - total) / total) > NOISE_SUM_TOLERANCE:
        raise ValueError(f"{spectra_path}: the device contributions do not add up to "
                         "onoise_spectrum")

    shares = {}
    for name in devices:
        owner = noise_owner(name)
        shares[owner] = shares.get(owner, 0.0) + columns[name]
    if "microphone" not in shares:
        raise ValueError(f"{spectra_path}: no microphone contribution (xmic) to remove")

    freq = spectra.scale
    gain_data = read_wrdata(gain_path, 1, complex_=True)
    gain_db = np.array([gain_db_at(gain_data.scale, gain_data.vectors[0], f) for f in freq])
    gain = 10.0 ** (gain_db / 20.0)
    figures = {"vn_in_uv": 1e6 * input_referred_rms(freq, total - shares["microphone"], gain,
                                                    *NOISE_BAND)}
    for owner in sorted(shares):
        figures[f"vn_{owner}_uv"] = 1e6 * input_referred_rms(freq, shares[owner], gain,
                                                             *NOISE_BAND)
    return figures


def _measure_noise(run):
    for name, value in noise_figures(run / "noise_out.txt", run / "noise_gain.txt").items():
        _figure(name, value)


def _range_figures(cases, worst):
    """Each microphone's figures with its case's suffix, then the worst of each name in worst."""
    for case, figures in cases.items():
        for name, value in figures.items():
            _figure(f"{name}_{case}", value)
    for name in worst:
        _figure(name, max(figures[name] for figures in cases.values()))


def _measure_noise_range(run):
    _range_figures({case: noise_figures(run / f"noise_{case}.txt", run / f"noise_gain_{case}.txt")
                    for case in RANGE_CASES}, ("vn_in_uv",))


def psrr_figures(path):
    """Worst supply gain over the band and over the signal band, and the gain at 1 kHz and 26 MHz."""
    data = read_wrdata(path, 1, complex_=True)
    freq, supply_gain = data.scale, data.vectors[0]
    worst, f_worst = worst_in_band(freq, supply_gain, *PSRR_BAND)
    worst_signal, _ = worst_in_band(freq, supply_gain, *SIGNAL_BAND)
    return {
        "supply_gain_db": worst,
        "supply_gain_f_hz": f_worst,
        "supply_gain_inband_db": worst_signal,
        "supply_gain_1k_db": gain_db_at(freq, supply_gain, 1e3),
        "supply_gain_26m_db": gain_db_at(freq, supply_gain, 26e6),
    }


def _measure_psrr(run):
    for name, value in psrr_figures(run / "psrr_out.txt").items():
        _figure(name, value)


def _measure_psrr_range(run):
    _range_figures({case: psrr_figures(run / f"psrr_{case}.txt") for case in RANGE_CASES},
                   ("supply_gain_db", "supply_gain_inband_db", "supply_gain_1k_db"))


def rect_figures(path, gain_db):
    """Shift of OUT's mean under a constant-envelope supply disturbance, and what it means at the
    microphone's source as a 1 kHz tone.

    Under square-law detection a carrier modulated 100% at 1 kHz gives a 1 kHz component at OUT
    whose peak is twice the shift of OUT's mean under the constant carrier, so its rms is
    sqrt(2) times the shift; it is referred to the source by the corner's gain. The shift is the
    mean over RECT_LATE, whole periods of the disturbance, against the mean over RECT_BASE before
    it starts; settle_uv is the second half of RECT_LATE against the first.
    """
    data = read_wrdata(path, 2)
    time, out, vdd = data.scale, data.vectors[0], data.vectors[1]
    if time[0] > RECT_BASE[0] or time[-1] < RECT_LATE[1]:
        raise ValueError(f"{path}: the record spans {time[0]:.3g} to {time[-1]:.3g} s, not "
                         f"{RECT_BASE[0]:.3g} to {RECT_LATE[1]:.3g} s")
    middle = 0.5 * (RECT_LATE[0] + RECT_LATE[1])
    shift = mean_current(time, out, *RECT_LATE) - mean_current(time, out, *RECT_BASE)
    return {
        "shift_uv": 1e6 * shift,
        "settle_uv": 1e6 * (mean_current(time, out, middle, RECT_LATE[1])
                            - mean_current(time, out, RECT_LATE[0], middle)),
        "vdd_shift_mv": 1e3 * (mean_current(time, vdd, *RECT_LATE)
                               - mean_current(time, vdd, *RECT_BASE)),
        "vin_uv": 1e6 * np.sqrt(2.0) * abs(shift) / 10.0 ** (gain_db / 20.0),
    }


def _measure_rect(run):
    ref = read_figures(run / "rect_ref.txt", ("gain_db",))
    for name, value in rect_figures(run / "rect_out.txt", ref["gain_db"]).items():
        _figure(name, value)


def _measure_loops(run, loops):
    """Prints NAME_pm_deg and NAME_fu_hz of each loop; returns the margins by name."""
    margins = {}
    for loop in loops:
        path = run / f"loop_{loop}.txt"
        data = read_wrdata(path, 1, complex_=True)
        f_unity, margin, crossings = phase_margin(data.scale, data.vectors[0])
        if crossings > 1:
            print(f"shoal_meas: note: {path}: |T| crosses 1 {crossings} times, the first "
                  "downward crossing is reported", file=sys.stderr)
        _figure(f"{loop}_pm_deg", margin)
        _figure(f"{loop}_fu_hz", f_unity)
        margins[loop] = margin
    return margins


def _measure_loop(run):
    _measure_loops(run, LOOPS)


def _measure_sense_loop(run):
    _measure_loops(run, ("sense",))


def _measure_vpc_loop(run):
    margins = _measure_loops(run, VPC_LOOPS)
    _figure("vpc_loop_pm_deg", min(margins.values()))


def wake_figures(path, ref, start="enable"):
    """Figures of one wake-up record (WAKE_VECTORS), as a dict; ref holds gain_rf_db and the
    settled state (SETTLED_REF: the released core's operating point at the same corner).

    Times count from EN rising through half the supply, or with start="supply" from VDD
    reaching SUPPLY_SETTLED of its final value, for a host that ties EN high: EN's own rise is
    then the supply ramp seen through the host's driver, and no wake-up can start before the
    supply is up. The bias is judged against the released core's OUT. No figure is given unless
    that core is live and carries the wake-up's microphone current, or while the bias still
    leaves its settled value at the end of the record.
    """
    data = read_vectors(path, WAKE_VECTORS)
    time = data.scale
    enable, ready, out, source, vdd, i_vdd, i_mic, vrefq = data.vectors
    half = 0.5 * float(np.max(vdd))
    if start == "enable":
        t_start = first_rise(time, enable, half)
    elif start == "supply":
        t_start = first_rise(time, vdd, SUPPLY_SETTLED * vdd[-1])
        if np.interp(t_start, time, enable) < half:
            raise ValueError(f"{path}: EN is low when VDD reaches its level, at "
                             f"{t_start:.6g} s: not tied high")
    else:
        raise ValueError(f"start must be 'enable' or 'supply', not {start!r}")
    t_ready = first_rise(time, ready, half)
    t_final = time[-1] - FINAL_PERIODS / F_TONE
    if t_final < t_ready:
        raise ValueError(f"{path}: fewer than {FINAL_PERIODS} tone periods after READY")

    # the settled state: the released core, live and on the same microphone
    settled = ref["settled_out"]
    settled_bias_mv = 1e3 * (settled - ref["settled_vrefq"])
    if abs(settled_bias_mv) > SETTLED_BIAS_MV:
        raise ValueError(f"the released core is not live: OUT - VREFQ = {settled_bias_mv:.3g} mV")
    i_mic_final = mean_current(time, i_mic, t_final, time[-1])
    if abs(ref["settled_i_mic"] - i_mic_final) > SETTLED_MIC_SHARE * abs(i_mic_final):
        raise ValueError(f"the released core's microphone carries {1e6 * ref['settled_i_mic']:.4g}"
                         f" uA, the wake-up's {1e6 * i_mic_final:.4g} uA")

    # bias after EN rises, against the settled bias; the release over the first period after READY
    peak, end, before = bias_error_after(time, out, F_TONE, t_ready, settled)
    if abs(end) > BIAS_END_SHARE * BIAS_TOLERANCE and abs(end) > abs(before):
        raise ValueError(f"{path}: the bias still leaves its settled value at the end of the "
                         f"record ({100 * before:+.3g}% then {100 * end:+.3g}%)")
    _, _, release_bias = tone_amplitude_phase(time, out, F_TONE, t_ready, 1)

    # gain and offset at the end of the record
    _, _, final_bias = tone_amplitude_phase(time, out, F_TONE, t_final, FINAL_PERIODS)
    out_amplitude = tone_amplitude_drift(time, out, F_TONE, t_final, FINAL_PERIODS)
    source_amplitude = tone_amplitude_drift(time, source, F_TONE, t_final, FINAL_PERIODS)
    _, _, final_vrefq = tone_amplitude_phase(time, vrefq, F_TONE, t_final, FINAL_PERIODS)
    gain_db = 20.0 * np.log10(out_amplitude / source_amplitude)
    return {
        "t_bias_ms": 1e3 * bias_settle_time(time, out, F_TONE, t_start, BIAS_TOLERANCE, settled),
        "t_gain_ms": 1e3 * gain_settle_time(time, out, F_TONE, t_start, 0.5, FINAL_PERIODS),
        "t_ready_ms": 1e3 * (t_ready - t_start),
        "release_error_pct": 100.0 * (release_bias - settled) / abs(settled),
        "bias_peak_pct": 100.0 * peak,
        "bias_end_pct": 100.0 * end,
        "settled_out_v": settled,
        "gain_db": gain_db,
        "gain_track_db": abs(gain_db - ref["gain_rf_db"]),
        "bias_offset_mv": 1e3 * abs(final_bias - final_vrefq),
        "p_active_uw": 1e6 * mean_current(time, vdd * (i_vdd - i_mic), t_final, time[-1]),
    }


def _wake_ref(run, name):
    ref = read_figures(run / name, ("gain_rf_db",))
    ref.update(read_figures(run / "settled_ref.txt", SETTLED_REF))
    return ref


def _measure_wake(run):
    ref = _wake_ref(run, "wake_ref.txt")
    for name, value in wake_figures(run / "wake_out.txt", ref).items():
        _figure(name, value)


def _measure_por(run):
    ref = _wake_ref(run, "por_ref.txt")
    for name, value in wake_figures(run / "por_out.txt", ref, "supply").items():
        _figure(name, value)


def pd_figures(path):
    """Power-down current of each macro over the last PD_WINDOW, the window before it, the
    awake macro's state before EN falls, and the worse case's current, as a dict.

    No figure is given unless the awake macro really was awake before EN fell, both windows lie
    after the fall, and neither current rises by more than PD_RISE from one window to the next.
    """
    data = read_vectors(path, PD_VECTORS)
    time = data.scale
    enable, vdd, i_idle, i_awake, vg, out, vrefq = data.vectors
    t_fall = first_fall(time, enable, 0.5 * float(np.max(vdd)))

    # awake before EN falls
    t_check = t_fall - PD_AWAKE_LEAD
    if t_check < time[0]:
        raise ValueError(f"{path}: EN falls at {t_fall:.6g} s, less than {PD_AWAKE_LEAD:.3g} s "
                         "after the start: no awake state to check")
    bias_mv = 1e3 * abs(np.interp(t_check, time, out) - np.interp(t_check, time, vrefq))
    vg_vdd = float(np.interp(t_check, time, vg) - np.interp(t_check, time, vdd))
    if not (bias_mv <= PD_AWAKE_BIAS_MV and vg_vdd <= PD_AWAKE_VG_V):
        raise ValueError(f"{path}: the macro was not awake before EN fell: |OUT - VREFQ| = "
                         f"{bias_mv:.4g} mV (at most {PD_AWAKE_BIAS_MV:g}), VG - VDD = "
                         f"{vg_vdd:.4g} V (at most {PD_AWAKE_VG_V:g})")

    # power-down current, last window and the one before it
    t_end = time[-1]
    if t_end - 2 * PD_WINDOW < t_fall:
        raise ValueError(f"{path}: the record ends {t_end - t_fall:.6g} s after EN falls, "
                         f"less than two windows of {PD_WINDOW:.3g} s")
    figures = {}
    for case, current in zip(PD_CASES, (i_idle, i_awake)):
        last = 1e9 * mean_current(time, current, t_end - PD_WINDOW, t_end)
        previous = 1e9 * mean_current(time, current, t_end - 2 * PD_WINDOW, t_end - PD_WINDOW)
        if last > previous + PD_RISE * abs(previous):
            raise ValueError(f"{path}: the {case} current still rises, {previous:.4g} nA then "
                             f"{last:.4g} nA over the last two windows: the record is too short")
        figures[f"i_pd_{case}_na"] = last
        figures[f"i_pd_{case}_prev_na"] = previous
    figures["awake_bias_mv"] = bias_mv
    figures["awake_vg_vdd_v"] = vg_vdd
    figures["i_pd_na"] = max(figures[f"i_pd_{case}_na"] for case in PD_CASES)
    return figures


def _measure_pd(run):
    for name, value in pd_figures(run / "pd_out.txt").items():
        _figure(name, value)


MEASUREMENTS = {
    "thd": _measure_thd,
    "ac": _measure_ac,
    "noise": _measure_noise,
    "psrr": _measure_psrr,
    "loop": _measure_loop,
    "sense_loop": _measure_sense_loop,
    "vpc_loop": _measure_vpc_loop,
    "wake": _measure_wake,
    "por": _measure_por,
    "noise_range": _measure_noise_range,
    "psrr_range": _measure_psrr_range,
    "pd": _measure_pd,
    "rect": _measure_rect,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in MEASUREMENTS:
        print(f"usage: python3 python/shoal_meas.py {{{','.join(MEASUREMENTS)}}} RUN_DIR",
              file=sys.stderr)
        return 2
    run = Path(argv[1])
    if not run.is_dir():
        print(f"shoal_meas: error: {run}: no such run folder", file=sys.stderr)
        return 1
    try:
        MEASUREMENTS[argv[0]](run)
    except (OSError, ValueError) as error:
        print(f"shoal_meas: error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
