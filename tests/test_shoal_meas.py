# ---- test_shoal_meas.py: known-answer tests of the bench measurements ---------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

import shoal_meas as sm  # noqa: E402

F_TONE = 1e3
PERIOD = 1.0 / F_TONE


# ---- Synthetic records --------------------------------------------------------------------------

def jittered_time(t_stop, points_per_period, seed=1):
    """Non-uniform transient time points, as a simulator's variable step gives."""
    rng = np.random.default_rng(seed)
    step = PERIOD / points_per_period
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def log_grid(f_start, f_stop, per_decade):
    decades = np.log10(f_stop / f_start)
    return f_start * 10.0 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def band_pass(freq, f_low, f_high, gain=1.0):
    s = 1j * freq
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def write_wrdata(path, scale, vectors, names, scale_name="time"):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, vector in zip(names, vectors):
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            header += [name, name]
            columns += [vector.real, vector.imag]
        else:
            header += [name]
            columns += [vector.astype(float)]
    lines = [" " + " ".join(f"{name:<15s}" for name in header)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_main(kind, run, capsys):
    code = sm.main([kind, str(run)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# ---- read_wrdata --------------------------------------------------------------------------------

def test_read_transient_single_scale():
    data = sm.read_wrdata(CASES / "tran_single.txt")
    assert data.names == ["v(in)", "v(out)"]
    assert data.scale[1] == pytest.approx(1e-7)
    assert data.vectors[0][1] == pytest.approx(6.28318489e-04)
    assert data.vectors[1][3] == pytest.approx(8.08754250e-08)


def test_read_transient_pairs_matches_single_scale():
    single = sm.read_wrdata(CASES / "tran_single.txt")
    paired = sm.read_wrdata(CASES / "tran_paired.txt")
    assert paired.names is None
    assert len(paired.vectors) == 2
    np.testing.assert_array_equal(paired.scale, single.scale)
    np.testing.assert_array_equal(paired.vectors[1], single.vectors[1])


def test_read_ac_complex_single_scale():
    data = sm.read_wrdata(CASES / "ac_single.txt", complex_=True)
    assert data.names == ["v(out)", "v(in)"]
    assert data.vectors[0][0] == pytest.approx(9.06134483e-01 - 5.17582806e-02j)
    np.testing.assert_array_equal(data.vectors[1], np.ones(3))


def test_read_ac_complex_pairs():
    data = sm.read_wrdata(CASES / "ac_paired.txt", 2, complex_=True)
    np.testing.assert_array_equal(data.vectors[0], np.ones(4))
    assert data.vectors[1][3] == pytest.approx(2.13267497e-01 - 3.85222685e-01j)


def test_read_noise_contributions_add_to_total():
    data = sm.read_wrdata(CASES / "noise_named.txt")
    assert data.names[0] == "onoise_spectrum"
    assert data.names[1] == "onoise_j.xmic.j1"
    assert sum(data.vectors[1:]) == pytest.approx(data.vectors[0], rel=1e-6)


def test_read_name_with_space_gives_no_names():
    data = sm.read_wrdata(CASES / "ac_named_with_space.txt", 1, complex_=True)
    assert data.names is None
    assert data.vectors[0][2] == pytest.approx(6.85764977e-01 - 3.91136840e-01j)


def test_read_complex_file_as_real_fails():
    with pytest.raises(ValueError, match="complex vectors read as real"):
        sm.read_wrdata(CASES / "ac_single.txt")


def test_read_real_file_as_complex_fails():
    with pytest.raises(ValueError, match="real vectors read as complex"):
        sm.read_wrdata(CASES / "tran_single.txt", complex_=True)


def test_read_wrong_vector_count_fails():
    with pytest.raises(ValueError, match="tran_single.txt: 3 columns do not hold 3 real"):
        sm.read_wrdata(CASES / "tran_single.txt", 3)


def test_read_pairs_with_differing_scales_fail():
    with pytest.raises(ValueError, match="paired_scale_mismatch.txt: the scale columns"):
        sm.read_wrdata(CASES / "paired_scale_mismatch.txt", 2)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        sm.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty.txt: empty file"),
    ("header_only.txt", "header_only.txt: names but no data rows"),
    ("non_numeric.txt", "non_numeric.txt:4: non-numeric line"),
    ("ragged.txt", "ragged.txt:3: 1 columns where the first row has 2"),
    ("not_finite.txt", "not_finite.txt:2: non-finite value"),
    ("blank_inside.txt", "blank_inside.txt:2: blank line inside the data"),
])
def test_read_garbled_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        sm.read_wrdata(CASES / name)


# ---- resample_uniform ---------------------------------------------------------------------------

def test_resample_ramp_linear_is_exact():
    t = np.array([0.0, 0.3e-3, 1.0e-3, 2.0e-3])
    grid, y = sm.resample_uniform(t, 5.0 * t + 1.0, 1e4)
    assert grid.size == 21
    assert grid[-1] == pytest.approx(2e-3)
    np.testing.assert_allclose(y, 5.0 * grid + 1.0, rtol=1e-12)


def test_resample_sine_cubic():
    t = jittered_time(3e-3, 60)
    grid, y = sm.resample_uniform(t, np.sin(2 * np.pi * F_TONE * t), 50e3, 1e-3, 50, "cubic")
    assert grid[0] == 1e-3
    np.testing.assert_allclose(y, np.sin(2 * np.pi * F_TONE * grid), atol=1e-5)


def test_resample_outside_record_fails():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError, match="outside the record"):
        sm.resample_uniform(t, t, 1e4, 0.5e-3, 10)


def test_resample_time_not_increasing_fails():
    with pytest.raises(ValueError, match="not strictly increasing"):
        sm.resample_uniform([0.0, 1e-3, 1e-3, 2e-3], [0, 1, 2, 3], 1e4)


# ---- tone_amplitude_phase and thd_db ------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.7, -2.0])
def test_tone_amplitude_phase_mean(phase):
    t = jittered_time(6e-3, 100)
    y = 0.9 + 0.05 * np.sin(2 * np.pi * F_TONE * t + phase) + 0.01 * np.sin(4 * np.pi * F_TONE * t)
    amplitude, measured_phase, mean = sm.tone_amplitude_phase(t, y, F_TONE, 1.3e-3, 4)
    assert amplitude == pytest.approx(0.05, rel=1e-5)
    assert measured_phase == pytest.approx(phase, abs=1e-4)
    assert mean == pytest.approx(0.9, abs=1e-7)


def test_tone_beyond_record_fails():
    t = jittered_time(3e-3, 100)
    with pytest.raises(ValueError, match="outside the record"):
        sm.tone_amplitude_phase(t, np.sin(2 * np.pi * F_TONE * t), F_TONE, 0.5e-3, 3)


def distorted(t, harmonics):
    y = 0.9 + 0.1 * np.sin(2 * np.pi * F_TONE * t)
    for order, fraction in harmonics.items():
        y = y + 0.1 * fraction * np.sin(2 * np.pi * order * F_TONE * t + 0.3 * order)
    return y


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_tone_amplitude_beside_drift(drift):
    t = jittered_time(4e-3, 200)
    y = 0.9 + drift * t / PERIOD + 1e-3 * (t / PERIOD) ** 2 + 5e-3 * np.sin(2 * np.pi * F_TONE * t + 0.3)
    assert sm.tone_amplitude_drift(t, y, F_TONE, 1e-3, 2) == pytest.approx(5e-3, rel=1e-3)
    # the single-bin DFT is off by about drift / pi
    dft, _, _ = sm.tone_amplitude_phase(t, y, F_TONE, 1e-3, 2)
    assert abs(dft - 5e-3) > 1e-4


def test_tone_amplitude_drift_outside_record_fails():
    t = np.linspace(0, 2e-3, 2001)
    with pytest.raises(ValueError, match="outside the record"):
        sm.tone_amplitude_drift(t, np.sin(2 * np.pi * F_TONE * t), F_TONE, 1e-3, 2)


@pytest.mark.parametrize("harmonics, expected", [
    ({2: 0.01}, -40.0),
    ({2: 0.02}, -33.979),
    ({2: 0.01, 3: 0.01}, -36.990),
    ({2: 0.01, 10: 0.1}, -40.0),
])
def test_thd(harmonics, expected):
    t = jittered_time(8e-3, 150)
    assert sm.thd_db(t, distorted(t, harmonics), F_TONE, 5) == pytest.approx(expected, abs=0.1)


def test_thd_uses_last_periods_only():
    t = jittered_time(10e-3, 150)
    y = distorted(t, {2: 0.01})
    early = t < 4.5e-3
    y[early] = np.clip(y[early], 0.85, 0.95)
    assert sm.thd_db(t, y, F_TONE, 5) == pytest.approx(-40.0, abs=0.1)


def test_thd_without_tone_fails():
    t = jittered_time(6e-3, 100)
    with pytest.raises(ValueError, match="no tone"):
        sm.thd_db(t, np.zeros_like(t), F_TONE, 5)


# ---- Frequency responses ------------------------------------------------------------------------

def test_gain_at_one_pole_corner():
    freq = log_grid(10, 1e6, 20)
    h = 4.0 / (1 + 1j * freq / 10e3)
    assert sm.gain_db_at(freq, h, 1e3) == pytest.approx(20 * np.log10(4 / np.sqrt(1.01)), abs=1e-3)
    assert sm.gain_db_at(freq, np.abs(h), 10e3) == pytest.approx(12.041 - 3.010, abs=0.01)


def test_gain_outside_sweep_fails():
    freq = log_grid(10, 1e4, 10)
    with pytest.raises(ValueError, match="outside the sweep"):
        sm.gain_db_at(freq, np.ones_like(freq), 26e6)


def exact_edge(h_of_f, f_ref, lo, hi):
    level = abs(h_of_f(f_ref)) / np.sqrt(2)
    return brentq(lambda f: abs(h_of_f(f)) - level, lo, hi)


def test_minus3db_band_pass_edges():
    freq = log_grid(1, 1e6, 20)
    h = band_pass(freq, 100.0, 20e3, 4.0)
    exact_low = exact_edge(lambda f: band_pass(f, 100.0, 20e3), 1e3, 10, 1e3)
    exact_high = exact_edge(lambda f: band_pass(f, 100.0, 20e3), 1e3, 1e3, 1e6)
    assert sm.f_minus3db(freq, h, 1e3, "low") == pytest.approx(exact_low, rel=0.01)
    assert sm.f_minus3db(freq, h, 1e3, "high") == pytest.approx(exact_high, rel=0.01)
    assert exact_low == pytest.approx(100.0, rel=0.02)
    assert exact_high == pytest.approx(20e3, rel=0.02)


def test_minus3db_one_pole():
    freq = log_grid(10, 1e6, 10)
    h = 1 / (1 + 1j * freq / 10e3)
    assert sm.f_minus3db(freq, h, 100.0, "high") == pytest.approx(10e3, rel=0.01)
    with pytest.raises(ValueError, match="never falls 3 dB .* low side"):
        sm.f_minus3db(freq, h, 100.0, "low")


def test_minus3db_bad_side_fails():
    freq = log_grid(10, 1e6, 10)
    with pytest.raises(ValueError, match="side must be"):
        sm.f_minus3db(freq, np.ones_like(freq), 100.0, "upper")


def two_peaks(freq, first, second):
    peak = lambda f0, height: height / (1 + ((freq - f0) / (0.05 * f0)) ** 2)
    return 0.01 * (1 + peak(1e3, first) + peak(100e3, second))


@pytest.mark.parametrize("first, second, f_worst", [(9.0, 4.0, 1e3), (4.0, 9.0, 100e3)])
def test_worst_in_band_picks_larger_peak(first, second, f_worst):
    freq = log_grid(10, 1e8, 100)
    worst, frequency = sm.worst_in_band(freq, two_peaks(freq, first, second), 100, 1e6)
    assert frequency == pytest.approx(f_worst, rel=0.03)
    assert worst == pytest.approx(20 * np.log10(0.1), abs=0.05)


def test_worst_in_band_ignores_outside_and_takes_edge():
    freq = log_grid(10, 1e8, 10)
    response = 1e-3 * freq / 100.0
    response[freq > 2e6] = 1.0
    worst, frequency = sm.worst_in_band(freq, response, 100, 1.5e6)
    assert frequency == 1.5e6
    assert worst == pytest.approx(20 * np.log10(15.0), abs=0.01)


def test_worst_band_outside_sweep_fails():
    freq = log_grid(10, 1e5, 10)
    with pytest.raises(ValueError, match="exceeds the sweep"):
        sm.worst_in_band(freq, np.ones_like(freq), 100, 1e6)


# ---- phase_margin -------------------------------------------------------------------------------

def poles(freq, dc_gain, *corners):
    loop = dc_gain * np.ones_like(freq, dtype=complex)
    for corner in corners:
        loop = loop / (1 + 1j * freq / corner)
    return loop


def exact_margin(dc_gain, *corners):
    magnitude = lambda f: abs(poles(np.array([f]), dc_gain, *corners)[0])
    unity = brentq(lambda f: magnitude(f) - 1, 1.0, 1e12)
    return unity, 180.0 - sum(np.degrees(np.arctan(unity / c)) for c in corners)


@pytest.mark.parametrize("corners", [(100.0, 150e3), (100.0, 40e3), (10.0, 10e3, 20e3)])
def test_phase_margin_known_loops(corners):
    freq = log_grid(0.1, 1e9, 10)
    unity, margin, crossings = sm.phase_margin(freq, poles(freq, 1e3, *corners))
    exact_unity, exact = exact_margin(1e3, *corners)
    assert margin == pytest.approx(exact, abs=0.5)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert crossings == 1


def test_phase_margin_of_unstable_loop_is_negative():
    freq = log_grid(0.1, 1e9, 10)
    unity, margin, _ = sm.phase_margin(freq, poles(freq, 1e4, 100.0, 2e3, 5e3))
    assert margin == pytest.approx(exact_margin(1e4, 100.0, 2e3, 5e3)[1], abs=0.5)
    assert margin < -20.0


def test_phase_margin_reports_first_of_several_crossings():
    freq = log_grid(0.1, 1e9, 40)
    loop = poles(freq, 1e3, 100.0, 1e6)
    resonance = 1 / (1 - (freq / 2e6) ** 2 + 1j * freq / 2e6 / 100)
    unity, margin, crossings = sm.phase_margin(freq, loop * resonance)
    assert crossings == 3
    assert unity == pytest.approx(exact_margin(1e3, 100.0, 1e6)[0], rel=0.02)


def test_phase_margin_without_crossing_fails():
    freq = log_grid(0.1, 1e6, 10)
    with pytest.raises(ValueError, match="never falls through 1"):
        sm.phase_margin(freq, poles(freq, 1e6, 100.0, 1e9))


def test_phase_margin_inverted_loop_fails():
    freq = log_grid(0.1, 1e9, 10)
    with pytest.raises(ValueError, match="return ratio"):
        sm.phase_margin(freq, -poles(freq, 1e3, 100.0, 150e3))


# ---- Noise --------------------------------------------------------------------------------------

def test_white_noise_integrates_to_sqrt_s_b():
    freq = log_grid(1, 1e6, 7)
    psd = np.full_like(freq, 4e-16)
    assert sm.integrate_noise(freq, psd, 100.0, 10e3) == pytest.approx(np.sqrt(4e-16 * 9900),
                                                                         rel=1e-9)


def test_flicker_noise_integrates_to_log_ratio():
    freq = log_grid(1, 1e6, 200)
    rms = sm.integrate_noise(freq, 1e-12 / freq, 100.0, 10e3)
    assert rms == pytest.approx(np.sqrt(1e-12 * np.log(100)), rel=0.005)


def test_noise_bands_add_in_power():
    freq = log_grid(1, 1e6, 3)
    psd = 1e-15 * (1 + 300 / freq)
    low = sm.integrate_noise(freq, psd, 100.0, 777.0)
    high = sm.integrate_noise(freq, psd, 777.0, 10e3)
    assert low ** 2 + high ** 2 == pytest.approx(sm.integrate_noise(freq, psd, 100, 10e3) ** 2)


@pytest.mark.parametrize("band", [(100.0, 2e6), (10e3, 100.0)])
def test_noise_bad_band_fails(band):
    freq = log_grid(1, 1e6, 3)
    with pytest.raises(ValueError, match="band"):
        sm.integrate_noise(freq, np.ones_like(freq), *band)


def test_input_referred_divides_by_gain_squared():
    freq = log_grid(1, 1e6, 5)
    gain = band_pass(freq, 1e-3, 1e12, 4.0)
    rms = sm.input_referred_rms(freq, np.full_like(freq, 16 * 1e-16), gain, 100, 10e3)
    assert rms == pytest.approx(np.sqrt(1e-16 * 9900), rel=1e-6)
    assert sm.input_referred_rms(freq, np.full_like(freq, 1e-16), 0.5, 100, 10e3) == \
        pytest.approx(2 * np.sqrt(1e-16 * 9900), rel=1e-9)


# ---- Settling -----------------------------------------------------------------------------------

TAU = 100e-6
T0 = 1e-3


def test_settle_exponential_from_below_and_above():
    t = np.linspace(0, 3e-3, 30001)
    decay = np.exp(-np.clip(t - T0, 0, None) / TAU)
    for y in (1 - decay, 1 + 0.5 * decay):
        scale = 1.0 if y[0] < 1 else 0.5
        expected = TAU * np.log(100 * scale)
        assert sm.settle_time(t, y, 1.0, 0.01, T0) == pytest.approx(expected, rel=0.005)


def test_settle_is_timed_by_last_exit():
    t = np.linspace(0, 3e-3, 30001)
    y = 1 - np.exp(-np.clip(t - T0, 0, None) / TAU)
    glitch = (t > 2.0e-3) & (t < 2.05e-3)
    y[glitch] += 0.05
    assert sm.settle_time(t, y, 1.0, 0.01, T0) == pytest.approx(1.05e-3, abs=1e-6)


def test_settle_ringing_is_not_first_entry():
    t = np.linspace(0, 4e-3, 40001)
    x = np.clip(t - T0, 0, None)
    y = 1 - np.exp(-x / (3 * TAU)) * np.cos(2 * np.pi * 20e3 * x)
    first_entry = t[np.argmax(np.abs(y - 1) <= 0.01)] - T0
    settled = sm.settle_time(t, y, 1.0, 0.01, T0)
    assert settled > first_entry + 5 * TAU
    assert np.all(np.abs(y[t >= T0 + settled + 1e-7] - 1) <= 0.01)
    assert np.abs(y[np.searchsorted(t, T0 + settled) - 2] - 1) > 0.01


def test_settle_ignores_record_before_t0():
    t = np.linspace(0, 2e-3, 2001)
    y = np.where(t < T0, 0.0, 1.0)
    assert sm.settle_time(t, y, 1.0, 0.01, T0) == pytest.approx(0.0, abs=1e-12)


def test_settle_never_fails():
    t = np.linspace(0, 2e-3, 2001)
    with pytest.raises(ValueError, match="never settles"):
        sm.settle_time(t, 1 - np.exp(-t / 1e-3), 1.0, 0.01, 0.0)


def window_factor(tau):
    half = PERIOD / 2 / tau
    return np.sinh(half) / half


def test_bias_settle_through_tone():
    tau = 0.5e-3
    t = jittered_time(16e-3, 100)
    x = np.clip(t - T0, 0, None)
    y = 0.9 - 0.2 * np.exp(-x / tau) + 0.02 * np.sin(2 * np.pi * F_TONE * t)
    expected = tau * np.log(0.2 * window_factor(tau) / (0.01 * 0.9))
    assert sm.bias_settle_time(t, y, F_TONE, T0, 0.01, 0.9) == pytest.approx(expected, rel=0.01)
    assert sm.bias_settle_time(t, y, F_TONE, T0, 0.02, 0.9) == \
        pytest.approx(expected - tau * np.log(2), rel=0.01)


def test_bias_settle_of_settled_record_is_half_period():
    t = jittered_time(8e-3, 100)
    y = 0.9 + 0.05 * np.sin(2 * np.pi * F_TONE * t)
    assert sm.bias_settle_time(t, y, F_TONE, T0, 0.01, 0.9) == pytest.approx(PERIOD / 2, rel=1e-6)


def test_bias_settle_is_judged_against_the_settled_value():
    # a record that ends 0.5% high: against its own end the bias would settle at once
    t = jittered_time(8e-3, 100)
    y = 0.9045 + 0.05 * np.sin(2 * np.pi * F_TONE * t)
    assert sm.bias_settle_time(t, y, F_TONE, T0, 0.01, 0.9045) == pytest.approx(PERIOD / 2)
    with pytest.raises(ValueError, match="never settles"):
        sm.bias_settle_time(t, y, F_TONE, T0, 0.004, 0.9)


def test_gain_settle_of_growing_tone():
    tau = 3e-3
    t = jittered_time(40e-3, 100)
    x = np.clip(t - T0, 0, None)
    y = 0.9 + 0.01 * (1 - 0.5 * np.exp(-x / tau)) * np.sin(2 * np.pi * F_TONE * t)
    expected = tau * np.log(0.5 / (1 - 10 ** (-0.5 / 20)))
    assert sm.gain_settle_time(t, y, F_TONE, T0, 0.5) == pytest.approx(expected, rel=0.02)
    assert sm.gain_settle_time(t, 2 * y, F_TONE, T0, 0.5) == pytest.approx(expected, rel=0.02)


def test_gain_settle_ignores_bias_drift():
    t = jittered_time(20e-3, 100)
    x = np.clip(t - T0, 0, None)
    y = 0.9 - 0.1 * np.exp(-x / 3e-3) + 0.01 * np.sin(2 * np.pi * F_TONE * t)
    assert sm.gain_settle_time(t, y, F_TONE, T0, 0.5) == pytest.approx(PERIOD / 2, rel=1e-6)


def test_gain_settle_without_tone_fails():
    t = jittered_time(8e-3, 100)
    with pytest.raises(ValueError, match="no tone"):
        sm.gain_settle_time(t, np.full_like(t, 0.9), F_TONE, T0, 0.5)


# ---- Currents and edges -------------------------------------------------------------------------

def test_mean_current_is_time_weighted():
    t = np.concatenate((np.linspace(0, 1e-3, 1001), np.linspace(1.001e-3, 2e-3, 10)))
    i = np.where(t <= 1e-3, 1e-6, 0.0)
    assert mean_exact(t, i) == pytest.approx(sm.mean_current(t, i, 0.0, 2e-3), rel=1e-12)
    assert sm.mean_current(t, i, 0.0, 2e-3) == pytest.approx(0.5e-6, rel=0.001)


def mean_exact(t, i):
    return np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0])


def test_mean_current_window_edges():
    t = np.linspace(0, 1e-3, 11)
    i = 10e-9 + 20e-6 * t
    assert sm.mean_current(t, i, 0.25e-3, 0.87e-3) == pytest.approx(10e-9 + 20e-6 * 0.56e-3)
    with pytest.raises(ValueError, match="exceeds the data"):
        sm.mean_current(t, i, 0.5e-3, 2e-3)


def test_first_rise():
    t = np.linspace(0, 1e-3, 101)
    v = np.where(t < 0.3e-3, 0.0, 1.8)
    assert sm.first_rise(t, v, 0.9) == pytest.approx(0.295e-3)
    with pytest.raises(ValueError, match="never rises"):
        sm.first_rise(t, 1.8 - v, 2.0)


def test_first_fall():
    t = np.linspace(0, 1e-3, 101)
    v = np.where(t < 0.3e-3, 1.8, 0.0)
    # a dip at 50 to 90 us: its edge is the first fall; after it, the fall at 0.3 ms
    v[5:10] = 0.0
    assert sm.first_fall(t, v, 0.9) == pytest.approx(0.045e-3)
    assert sm.first_fall(t[12:], v[12:], 0.9) == pytest.approx(0.295e-3)
    with pytest.raises(ValueError, match="never falls"):
        sm.first_fall(t, 1.8 - v, -1.0)


# ---- Post-script --------------------------------------------------------------------------------

def write_ac_run(run, gain_rf_db=12.5, op_out_err_mv=-7.0):
    freq = log_grid(0.1, 1e9, 20)
    write_wrdata(run / "ac_out.txt", freq, [band_pass(freq, 100.0, 20e3, 4.0)], ["gain"],
                 "frequency")
    (run / "ac_ref.txt").write_text(f"gain_rf_db = {gain_rf_db}\nop_out_err_mv = {op_out_err_mv}\n")


def test_main_ac(tmp_path, capsys):
    write_ac_run(tmp_path)
    code, figures, _ = run_main("ac", tmp_path, capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(band_pass(1e3, 100.0, 20e3, 4.0))),
                                               abs=0.01)
    assert figures["f_low_hz"] == pytest.approx(100.0, rel=0.02)
    assert figures["f_high_hz"] == pytest.approx(20e3, rel=0.02)
    assert figures["gain_track_db"] == pytest.approx(12.5 - figures["gain_db"], abs=1e-4)
    assert figures["bias_offset_mv"] == pytest.approx(7.0)


def test_main_ac_tracks_in_both_directions(tmp_path, capsys):
    write_ac_run(tmp_path, gain_rf_db=11.0, op_out_err_mv=7.0)
    _, low, _ = run_main("ac", tmp_path, capsys)
    write_ac_run(tmp_path, gain_rf_db=13.0, op_out_err_mv=-7.0)
    _, high, _ = run_main("ac", tmp_path, capsys)
    assert low["gain_track_db"] == pytest.approx(low["gain_db"] - 11.0, abs=1e-4)
    assert high["gain_track_db"] == pytest.approx(13.0 - high["gain_db"], abs=1e-4)
    assert low["bias_offset_mv"] == high["bias_offset_mv"] == pytest.approx(7.0)


def test_main_ac_without_reference_fails(tmp_path, capsys):
    write_ac_run(tmp_path)
    (tmp_path / "ac_ref.txt").write_text("gain_rf_db = 12.0\n")
    code, figures, error = run_main("ac", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "no value for op_out_err_mv" in error


@pytest.mark.parametrize("text, message", [
    ("gain_rf_db = twelve\n", "not a 'name = number' line"),
    ("gain_rf_db = 12\ngain_rf_db = 13\n", "given twice"),
    ("gain_rf_db 12\n", "not a 'name = number' line"),
])
def test_read_figures_garbled_fails(tmp_path, text, message):
    path = tmp_path / "ref.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        sm.read_figures(path, ("gain_rf_db",))


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="ref.txt"):
        sm.read_figures(tmp_path / "ref.txt", ("gain_rf_db",))


def test_main_psrr(tmp_path, capsys):
    freq = log_grid(1, 1e9, 20)
    supply_gain = two_peaks(freq, 4.0, 9.0)
    write_wrdata(tmp_path / "psrr_out.txt", freq, [supply_gain + 0j], ["psrr"], "frequency")
    code, figures, _ = run_main("psrr", tmp_path, capsys)
    assert code == 0
    assert figures["supply_gain_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["supply_gain_f_hz"] == pytest.approx(100e3, rel=0.02)
    # the signal band ends at 10 kHz, below the larger peak
    assert figures["supply_gain_inband_db"] == pytest.approx(20 * np.log10(0.05), abs=0.05)
    assert figures["supply_gain_1k_db"] == pytest.approx(20 * np.log10(0.05), abs=0.05)
    assert figures["supply_gain_26m_db"] == pytest.approx(-40.0, abs=0.05)


SERVO_DEVICE = "onoise.m.xdut.xservo.xmna.msky130_fd_pr__nfet_01v8"
SENSE_DEVICE = "onoise.m.xdut.xsense.xm1.msky130_fd_pr__pfet_01v8_lvt"
MIC_DEVICE = "onoise_r.xmic.rs"


def write_noise_run(run, names, psds, total=None):
    freq = log_grid(1, 1e6, 10)
    gain = band_pass(freq, 1e-3, 1e12, 4.0)
    spectra = [16 * psd * np.ones_like(freq) for psd in psds]
    total = 16 * (sum(psds) if total is None else total) * np.ones_like(freq)
    write_wrdata(run / "noise_out.txt", freq, [total] + spectra, ["onoise_spectrum"] + names,
                 "frequency")
    write_wrdata(run / "noise_gain.txt", freq, [gain], ["gain"], "frequency")


def test_main_noise_groups_blocks_and_removes_microphone(tmp_path, capsys):
    servo, sense, microphone = 1e-16, 3e-16, 9e-16
    # a device's parts (.id, _thermal) come beside its total and are not added again
    write_noise_run(tmp_path, [SERVO_DEVICE, SERVO_DEVICE + ".id", SENSE_DEVICE, "onoise_rrfn",
                               MIC_DEVICE, MIC_DEVICE + "_thermal"],
                    [servo, servo, sense / 2, sense / 2, microphone, microphone],
                    total=servo + sense + microphone)
    code, figures, _ = run_main("noise", tmp_path, capsys)
    assert code == 0
    assert figures["vn_in_uv"] == pytest.approx(1e6 * np.sqrt((servo + sense) * 9900), rel=1e-4)
    assert figures["vn_microphone_uv"] == pytest.approx(1e6 * np.sqrt(microphone * 9900), rel=1e-4)
    assert figures["vn_servo_ota_uv"] == pytest.approx(1e6 * np.sqrt(servo * 9900), rel=1e-4)
    assert figures["vn_sense_amp_uv"] == pytest.approx(1e6 * np.sqrt(sense * 9900), rel=1e-4)


def test_main_noise_without_microphone_fails(tmp_path, capsys):
    write_noise_run(tmp_path, [SERVO_DEVICE], [1e-16])
    code, _, error = run_main("noise", tmp_path, capsys)
    assert code == 1
    assert "no microphone contribution" in error


def test_main_noise_unknown_owner_fails(tmp_path, capsys):
    write_noise_run(tmp_path, [MIC_DEVICE, "onoise.m.xother.xm1.nfet"], [1e-16, 1e-16])
    code, _, error = run_main("noise", tmp_path, capsys)
    assert code == 1
    assert "belongs to no known block" in error


def test_main_noise_parts_not_adding_up_fails(tmp_path, capsys):
    write_noise_run(tmp_path, [MIC_DEVICE, SERVO_DEVICE], [1e-16, 1e-16], total=3e-16)
    code, _, error = run_main("noise", tmp_path, capsys)
    assert code == 1
    assert "do not add up" in error


def test_main_loop(tmp_path, capsys):
    freq = log_grid(0.1, 1e9, 10)
    corners = {"sense": 150e3, "servo": 40e3, "servo_boost": 80e3, "buffer": 1e6}
    for loop, corner in corners.items():
        write_wrdata(tmp_path / f"loop_{loop}.txt", freq, [poles(freq, 1e3, 100.0, corner)],
                     ["t"], "frequency")
    code, figures, _ = run_main("loop", tmp_path, capsys)
    assert code == 0
    for loop, corner in corners.items():
        assert figures[f"{loop}_pm_deg"] == pytest.approx(exact_margin(1e3, 100.0, corner)[1],
                                                          abs=0.5)


def test_main_sense_loop_reads_its_loop_alone(tmp_path, capsys):
    freq = log_grid(0.1, 1e9, 10)
    write_wrdata(tmp_path / "loop_sense.txt", freq, [poles(freq, 1e3, 100.0, 150e3)], ["t"],
                 "frequency")
    code, figures, _ = run_main("sense_loop", tmp_path, capsys)
    assert code == 0
    assert set(figures) == {"sense_pm_deg", "sense_fu_hz"}
    assert figures["sense_pm_deg"] == pytest.approx(exact_margin(1e3, 100.0, 150e3)[1], abs=0.5)


def test_main_sense_loop_missing_record_fails(tmp_path, capsys):
    code, figures, error = run_main("sense_loop", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "loop_sense.txt" in error


@pytest.mark.parametrize("order", [(30e3, 90e3, 300e3), (300e3, 90e3, 30e3)])
def test_main_vpc_loop_takes_the_worst_current(tmp_path, capsys, order):
    freq = log_grid(0.1, 1e9, 10)
    for loop, corner in zip(("vpc_10u", "vpc_40u", "vpc_50u"), order):
        write_wrdata(tmp_path / f"loop_{loop}.txt", freq, [poles(freq, 1e3, 100.0, corner)],
                     ["t"], "frequency")
    code, figures, _ = run_main("vpc_loop", tmp_path, capsys)
    assert code == 0
    worst = exact_margin(1e3, 100.0, 30e3)[1]
    assert worst < exact_margin(1e3, 100.0, 300e3)[1] - 10
    assert figures["vpc_loop_pm_deg"] == pytest.approx(worst, abs=0.5)


def test_main_vpc_loop_missing_current_fails(tmp_path, capsys):
    freq = log_grid(0.1, 1e9, 10)
    for loop in ("vpc_10u", "vpc_50u"):
        write_wrdata(tmp_path / f"loop_{loop}.txt", freq, [poles(freq, 1e3, 100.0, 1e5)],
                     ["t"], "frequency")
    code, figures, error = run_main("vpc_loop", tmp_path, capsys)
    assert code == 1
    assert "vpc_loop_pm_deg" not in figures
    assert "loop_vpc_40u.txt" in error


def test_main_thd(tmp_path, capsys):
    t = jittered_time(8e-3, 150)
    write_wrdata(tmp_path / "thd_out.txt", t, [distorted(t, {2: 0.01})], ["out"])
    code, figures, _ = run_main("thd", tmp_path, capsys)
    assert code == 0
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["out_rms_mv"] == pytest.approx(100 / np.sqrt(2), rel=1e-4)


WAKE_ENABLE, WAKE_READY = 0.2e-3, 1.3e-3
SETTLED_REF = "settled_out = 0.9\nsettled_vrefq = 0.898\nsettled_i_mic = 2e-05\n"


def write_wake_run(run, drift=None, tau=0.5e-3, ref=SETTLED_REF):
    """A wake-up from EN at 0.2 ms, READY at 1.3 ms, its bias settling to 0.9 V with tau and the
    drift (a share of 0.9 V, a function of time) added."""
    t = jittered_time(8e-3, 100)
    x = np.clip(t - WAKE_ENABLE, 0, None)
    source = 10e-3 * np.sqrt(2) * np.sin(2 * np.pi * F_TONE * t)
    out = 0.9 - 0.05 * np.exp(-x / tau) + 4 * source
    if drift is not None:
        out = out + 0.9 * drift(t)
    vdd = np.full_like(t, 1.8)
    i_mic = np.where(t < WAKE_ENABLE, 0.0, 20e-6)
    i_vdd = i_mic + np.where(t < WAKE_ENABLE, 50e-9, 10e-6)
    vrefq = np.full_like(t, 0.88)
    vectors = [np.where(t < WAKE_ENABLE, 0.0, 1.8), np.where(t < WAKE_READY, 0.0, 1.8), out,
               source, vdd, i_vdd, i_mic, vrefq]
    write_wrdata(run / "wake_out.txt", t, vectors, list(sm.WAKE_VECTORS))
    (run / "wake_ref.txt").write_text("gain_rf_db = 12.3\n")
    (run / "settled_ref.txt").write_text(ref)


def triangle(t_peak, peak, t_end, end, t_from=WAKE_READY):
    """A drift rising linearly from zero at t_from to peak, held for one period from t_peak,
    then falling linearly to end at t_end: a period's mean is its value at the centre, away
    from the corners, and the peak's own mean is the peak."""
    return lambda t: np.interp(t, [t_from, t_peak, t_peak + PERIOD, t_end], [0.0, peak, peak, end])


def test_main_wake(tmp_path, capsys):
    tau = 0.5e-3
    t_enable, t_ready = WAKE_ENABLE, WAKE_READY
    write_wake_run(tmp_path, tau=tau)
    code, figures, _ = run_main("wake", tmp_path, capsys)
    assert code == 0
    expected_bias = tau * np.log(0.05 * window_factor(tau) / 0.009)
    assert figures["t_bias_ms"] == pytest.approx(1e3 * expected_bias, rel=0.01)
    assert figures["t_gain_ms"] == pytest.approx(0.5, rel=0.01)
    assert figures["t_ready_ms"] == pytest.approx(1.1, rel=0.01)
    # the first whole period after READY, against the final bias
    release = (-0.05 * np.exp(-(t_ready - t_enable) / tau) * tau / PERIOD
               * (1 - np.exp(-PERIOD / tau)) / 0.9)
    assert figures["release_error_pct"] == pytest.approx(100 * release, rel=0.02)
    assert figures["gain_db"] == pytest.approx(12.041, abs=0.01)
    assert figures["p_active_uw"] == pytest.approx(18.0, rel=1e-6)
    assert figures["gain_track_db"] == pytest.approx(12.3 - 12.041, abs=0.01)
    assert figures["bias_offset_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["settled_out_v"] == pytest.approx(0.9)
    assert figures["bias_peak_pct"] == pytest.approx(100 * release, rel=0.02)
    assert figures["bias_end_pct"] == pytest.approx(0.0, abs=1e-4)


def test_main_wake_drift_after_release_is_judged_against_the_settled_bias(tmp_path, capsys):
    # the bias leaves the band after the release, holds +1.5% from 3 to 4 ms and falls back to
    # +0.5% at the end of the record; it re-enters the 1% band at 6 ms, 5.8 ms after EN, and its
    # last period's mean is its value at 7.5 ms
    write_wake_run(tmp_path, triangle(3e-3, 0.015, 8e-3, 0.005))
    code, figures, _ = run_main("wake", tmp_path, capsys)
    assert code == 0
    assert figures["t_bias_ms"] == pytest.approx(5.8, abs=0.01)
    assert figures["bias_peak_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["bias_end_pct"] == pytest.approx(0.625, abs=0.01)
    # the same drift negative
    write_wake_run(tmp_path, triangle(3e-3, -0.015, 8e-3, -0.005))
    code, figures, _ = run_main("wake", tmp_path, capsys)
    assert code == 0
    assert figures["t_bias_ms"] == pytest.approx(5.8, abs=0.01)
    assert figures["bias_peak_pct"] == pytest.approx(-1.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.008, -0.006), (-0.008, 0.006), (0.006, -0.008),
                                           (-0.006, 0.008)])
def test_main_wake_peak_is_the_larger_error_either_way(tmp_path, capsys, first, second):
    # two plateaus of 1.5 periods, so that each one's largest mean is its level
    drift = lambda t: np.interp(  # noqa: E731
        t, [WAKE_READY, 2e-3, 3.5e-3, 4e-3, 4.5e-3, 6e-3, 6.5e-3],
        [0.0, first, first, 0.0, second, second, 0.0])
    # a fast wake-up, so that its own tail leaves the plateaus alone
    write_wake_run(tmp_path, drift, tau=0.2e-3)
    code, figures, _ = run_main("wake", tmp_path, capsys)
    assert code == 0
    larger = first if abs(first) > abs(second) else second
    assert figures["bias_peak_pct"] == pytest.approx(100 * larger, abs=0.01)


@pytest.mark.parametrize("drift, ref, message", [
    (triangle(4e-3, 0.002, 8e-3, 0.006), SETTLED_REF,
     "the bias still leaves its settled value at the end of the record"),
    (None, "settled_out = 0.9\nsettled_vrefq = 0.82\nsettled_i_mic = 2e-05\n",
     "the released core is not live: OUT - VREFQ = 80 mV"),
    (None, "settled_out = 0.9\nsettled_vrefq = 0.898\nsettled_i_mic = 3e-05\n",
     "the released core's microphone carries 30 uA, the wake-up's 20 uA"),
    (None, "settled_vrefq = 0.898\nsettled_i_mic = 2e-05\n", "no value for settled_out"),
    (None, "settled_out = 0.9 0.91\nsettled_vrefq = 0.898\nsettled_i_mic = 2e-05\n",
     "not a 'name = number' line"),
])
def test_main_wake_without_a_settled_state_fails(tmp_path, capsys, drift, ref, message):
    write_wake_run(tmp_path, drift, ref=ref)
    code, figures, error = run_main("wake", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert message in error


def test_main_wake_without_the_settled_record_fails(tmp_path, capsys):
    write_wake_run(tmp_path)
    (tmp_path / "settled_ref.txt").unlink()
    code, figures, error = run_main("wake", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "settled_ref.txt: no such file" in error


def test_main_wake_small_error_growing_at_the_end_is_a_figure(tmp_path, capsys):
    # within a quarter of the band the end is not judged: a settled bias that wanders stays in
    write_wake_run(tmp_path, triangle(4e-3, 0.0005, 8e-3, 0.002))
    code, figures, _ = run_main("wake", tmp_path, capsys)
    assert code == 0
    assert figures["bias_end_pct"] == pytest.approx(0.05 + 0.15 * 2.5 / 3, abs=0.002)


def write_por_run(run, en_rise=None, supply_ramp=50e-6, names=sm.WAKE_VECTORS):
    """A wake-up with EN tied high (or rising at en_rise) while VDD ramps from zero."""
    t = jittered_time(6e-3, 1000)
    t_ready, tau = 1.15e-3, 0.5e-3
    vdd = 1.8 * np.clip(t / supply_ramp, 0, 1) if supply_ramp else np.full_like(t, 1.8)
    enable = vdd if en_rise is None else np.where(t < en_rise, 0.0, vdd)
    # the bias settles from VDD reaching 99% of its level, at 49.5 us
    x = np.clip(t - 0.99 * supply_ramp, 0, None)
    source = 10e-3 * np.sqrt(2) * np.sin(2 * np.pi * F_TONE * t)
    out = 0.9 - 0.05 * np.exp(-x / tau) + 4 * source
    ready = 1.8 * np.clip((t - t_ready) / 40e-6 + 0.5, 0, 1)
    i_mic = np.full_like(t, 20e-6)
    i_vdd = i_mic + 10e-6
    vrefq = np.full_like(t, 0.88)
    vectors = [enable, ready, out, source, vdd, i_vdd, i_mic, vrefq]
    write_wrdata(run / "por_out.txt", t, vectors, list(names))
    (run / "por_ref.txt").write_text("gain_rf_db = 12.3\n")
    (run / "settled_ref.txt").write_text(SETTLED_REF)
    return tau


def test_main_por_counts_from_the_supply(tmp_path, capsys):
    tau = write_por_run(tmp_path)
    code, figures, _ = run_main("por", tmp_path, capsys)
    assert code == 0
    # from EN crossing half the supply (25 us) every time would read 24.5 us longer
    assert figures["t_ready_ms"] == pytest.approx(1.15 - 0.0495, abs=0.002)
    expected_bias = tau * np.log(0.05 * window_factor(tau) / 0.009)
    assert figures["t_bias_ms"] == pytest.approx(1e3 * expected_bias, rel=0.01)
    assert figures["t_gain_ms"] == pytest.approx(0.5, rel=0.01)
    assert figures["gain_db"] == pytest.approx(12.041, abs=0.01)
    assert figures["gain_track_db"] == pytest.approx(12.3 - 12.041, abs=0.01)
    assert figures["bias_offset_mv"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("kwargs, message", [
    ({"en_rise": 0.2e-3}, "EN is low when VDD reaches its level"),
    ({"supply_ramp": 0.0}, "never rises"),
    ({"names": ("en", "ready", "src", "out", "vdd", "i_vdd", "i_mic", "vrefq")}, "expected"),
])
def test_main_por_bad_record_fails(tmp_path, capsys, kwargs, message):
    write_por_run(tmp_path, **kwargs)
    code, figures, error = run_main("por", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert message in error


def test_main_por_garbled_or_missing_input_fails(tmp_path, capsys):
    write_por_run(tmp_path)
    (tmp_path / "por_ref.txt").unlink()
    code, _, error = run_main("por", tmp_path, capsys)
    assert code == 1
    assert "por_ref.txt: no such file" in error
    write_por_run(tmp_path)
    (tmp_path / "por_out.txt").write_text((CASES / "ragged.txt").read_text())
    code, _, error = run_main("por", tmp_path, capsys)
    assert code == 1
    assert "columns where the first row has" in error


@pytest.mark.parametrize("lo, hi", [(9.0, 4.0), (4.0, 9.0)])
def test_main_psrr_range_takes_worst_of_both(tmp_path, capsys, lo, hi):
    freq = log_grid(1, 1e9, 20)
    for case, height in (("lo", lo), ("hi", hi)):
        write_wrdata(tmp_path / f"psrr_{case}.txt", freq, [two_peaks(freq, height, 1.0) + 0j],
                     ["psrr"], "frequency")
    code, figures, _ = run_main("psrr_range", tmp_path, capsys)
    assert code == 0
    assert figures["supply_gain_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["supply_gain_1k_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["supply_gain_inband_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["supply_gain_inband_db_lo"] == pytest.approx(20 * np.log10(0.01 * (1 + lo)),
                                                                abs=0.05)
    assert figures["supply_gain_db_lo"] == pytest.approx(20 * np.log10(0.01 * (1 + lo)), abs=0.05)
    assert figures["supply_gain_db_hi"] == pytest.approx(20 * np.log10(0.01 * (1 + hi)), abs=0.05)


def test_main_psrr_range_missing_record_fails(tmp_path, capsys):
    freq = log_grid(1, 1e9, 20)
    write_wrdata(tmp_path / "psrr_lo.txt", freq, [two_peaks(freq, 1.0, 1.0) + 0j], ["psrr"],
                 "frequency")
    code, figures, error = run_main("psrr_range", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "psrr_hi.txt" in error


@pytest.mark.parametrize("lo, hi", [(1e-16, 4e-16), (4e-16, 1e-16)])
def test_main_noise_range_takes_worst_of_both(tmp_path, capsys, lo, hi):
    for case, servo in (("lo", lo), ("hi", hi)):
        write_noise_run(tmp_path, [SERVO_DEVICE, MIC_DEVICE], [servo, 9e-16])
        (tmp_path / "noise_out.txt").rename(tmp_path / f"noise_{case}.txt")
        (tmp_path / "noise_gain.txt").rename(tmp_path / f"noise_gain_{case}.txt")
    code, figures, _ = run_main("noise_range", tmp_path, capsys)
    assert code == 0
    assert figures["vn_in_uv"] == pytest.approx(1e6 * np.sqrt(4e-16 * 9900), rel=1e-4)
    assert figures["vn_in_uv_lo"] == pytest.approx(1e6 * np.sqrt(lo * 9900), rel=1e-4)
    assert figures["vn_in_uv_hi"] == pytest.approx(1e6 * np.sqrt(hi * 9900), rel=1e-4)


def test_main_noise_range_missing_gain_fails(tmp_path, capsys):
    for case in ("lo", "hi"):
        write_noise_run(tmp_path, [SERVO_DEVICE, MIC_DEVICE], [1e-16, 9e-16])
        (tmp_path / "noise_out.txt").rename(tmp_path / f"noise_{case}.txt")
    (tmp_path / "noise_gain.txt").rename(tmp_path / "noise_gain_lo.txt")
    code, figures, error = run_main("noise_range", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "noise_gain_hi.txt" in error


def write_pd_run(run, idle_na=40.0, awake_na=120.0, bias_mv=3.0, vg_vdd=-0.8, t_fall=5e-6,
                 t_end=0.5e-3, names=sm.PD_VECTORS, step_na=(5.0, 10.0)):
    """Two macros' supply currents: each is its figure over the last window and step_na (idle,
    awake) more over the window before; the awake one draws 30 uA and decays after EN falls
    (t_fall None: EN stays high)."""
    window = sm.PD_WINDOW
    edges = [] if t_fall is None else [t_fall, t_fall + 5e-9]
    time = np.unique(np.round(np.concatenate((np.linspace(0.0, t_end, 5001), edges,
                                              [t_end - window - 1e-9, t_end - window])), 15))
    vdd = np.full_like(time, 1.98)
    before = np.full(time.shape, True) if t_fall is None else time <= t_fall
    enable = np.where(before, vdd, 0.0)
    previous = time < t_end - window
    i_idle = 1e-9 * (idle_na + step_na[0] * previous)
    decay = np.exp(-np.clip(time - (t_fall or 0.0), 0.0, None) / 10e-6)
    i_awake = np.where(before, 30e-6, 1e-9 * (awake_na + step_na[1] * previous) + 2e-6 * decay)
    vrefq = np.full_like(time, 0.9)
    out = np.where(before, vrefq + 1e-3 * bias_mv, 0.1)
    vg = vdd + np.where(before, vg_vdd, vg_vdd + 0.01)
    write_wrdata(run / "pd_out.txt", time, [enable, vdd, i_idle, i_awake, vg, out, vrefq], names)


def test_main_pd_known_answer(tmp_path, capsys):
    write_pd_run(tmp_path)
    code, figures, _ = run_main("pd", tmp_path, capsys)
    assert code == 0
    assert figures["i_pd_idle_na"] == pytest.approx(40.0, rel=1e-3)
    assert figures["i_pd_awake_na"] == pytest.approx(120.0, rel=1e-3)
    assert figures["i_pd_idle_prev_na"] == pytest.approx(45.0, rel=1e-3)
    assert figures["i_pd_awake_prev_na"] == pytest.approx(130.0, rel=1e-3)
    assert figures["awake_bias_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["awake_vg_vdd_v"] == pytest.approx(-0.8, rel=1e-3)
    assert figures["i_pd_na"] == pytest.approx(120.0, rel=1e-3)


def test_main_pd_allows_small_rise(tmp_path, capsys):
    # 4% up from the window before, inside PD_RISE
    write_pd_run(tmp_path, step_na=(-1.6, -4.8))
    code, figures, _ = run_main("pd", tmp_path, capsys)
    assert code == 0
    assert figures["i_pd_idle_prev_na"] == pytest.approx(38.4, rel=1e-3)
    assert figures["i_pd_awake_prev_na"] == pytest.approx(115.2, rel=1e-3)
    assert figures["i_pd_na"] == pytest.approx(120.0, rel=1e-3)


@pytest.mark.parametrize("idle, awake", [(90.0, 30.0), (30.0, 90.0)])
def test_main_pd_takes_worse_of_both(tmp_path, capsys, idle, awake):
    write_pd_run(tmp_path, idle_na=idle, awake_na=awake)
    code, figures, _ = run_main("pd", tmp_path, capsys)
    assert code == 0
    assert figures["i_pd_idle_na"] == pytest.approx(idle, rel=1e-3)
    assert figures["i_pd_awake_na"] == pytest.approx(awake, rel=1e-3)
    assert figures["i_pd_na"] == pytest.approx(90.0, rel=1e-3)


@pytest.mark.parametrize("kwargs, message", [
    ({"bias_mv": 80.0}, "not awake before EN fell: |OUT - VREFQ| = 80 mV"),
    ({"bias_mv": -80.0}, "not awake before EN fell: |OUT - VREFQ| = 80 mV"),
    ({"vg_vdd": -0.05}, "VG - VDD = -0.05 V"),
    ({"t_fall": None}, "never falls"),
    ({"t_fall": 0.5e-6}, "no awake state to check"),
    ({"t_end": 0.15e-3}, "less than two windows"),
    ({"step_na": (0.0, -10.0)}, "the awake current still rises, 110 nA then 120 nA"),
    ({"step_na": (-3.0, 0.0)}, "the idle current still rises, 37 nA then 40 nA"),
    ({"names": ("en", "vdd", "i_vdd_awake", "i_vdd_idle", "vg_awake", "out_awake",
                "vrefq_awake")}, "expected"),
])
def test_main_pd_bad_record_gives_no_figure(tmp_path, capsys, kwargs, message):
    write_pd_run(tmp_path, **kwargs)
    code, figures, error = run_main("pd", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert message in error


@pytest.mark.parametrize("case, message", [
    (None, "pd_out.txt: no such wrdata file"),
    ("ragged.txt", "columns where the first row has"),
    ("non_numeric.txt", "non-numeric line"),
    ("empty.txt", "empty file"),
    ("tran_single.txt", "do not hold 7 real vector(s)"),
])
def test_main_pd_missing_or_garbled_input_fails(tmp_path, capsys, case, message):
    if case is not None:
        (tmp_path / "pd_out.txt").write_text((CASES / case).read_text())
    code, figures, error = run_main("pd", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert message in error


def test_pd_post_script_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "python" / "shoal_meas.py"), "pd",
                             str(tmp_path)], capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "shoal_meas: error: pd:" in result.stderr
    assert "pd_out.txt: no such wrdata file" in result.stderr


def test_main_missing_file_fails(tmp_path, capsys):
    code, figures, error = run_main("loop", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "loop_sense.txt" in error


def test_main_garbled_file_fails(tmp_path, capsys):
    write_ac_run(tmp_path)
    path = tmp_path / "ac_out.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:20]
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main("ac", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "ac_out.txt:6:" in error


def test_main_usage(tmp_path, capsys):
    assert sm.main(["fft", str(tmp_path)]) == 2
    assert sm.main(["ac", str(tmp_path / "absent")]) == 1
    assert "usage" in capsys.readouterr().err


def test_post_script_command_line(tmp_path):
    write_ac_run(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "python" / "shoal_meas.py"), "ac",
                             str(tmp_path)], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_db", "f_low_hz", "f_high_hz",
                                                         "gain_track_db", "bias_offset_mv"]
    assert all(np.isfinite(float(line.split(" = ")[1])) for line in lines)


# ---- rectification ------------------------------------------------------------------------------

def write_rect_run(run, shift, gain_db=12.0, drift=0.0, t_end=45e-6, carrier=26e6):
    """OUT steps by shift at 5 us and rides a carrier of 1 mV after it; VDD carries 150 mV."""
    time = 0.5e-9 * np.arange(int(round(t_end / 0.5e-9)) + 1)
    on = time >= 5e-6
    out = 0.9 + on * (shift + drift * (time - 5e-6) / 40e-6
                      + 1e-3 * np.sin(2 * np.pi * carrier * (time - 5e-6)))
    vdd = 1.8 + on * 0.15 * np.sin(2 * np.pi * carrier * (time - 5e-6))
    write_wrdata(run / "rect_out.txt", time, [out, vdd], ["v(out)", "v(vdd)"])
    (run / "rect_ref.txt").write_text(f"gain_db = {gain_db}\n")


@pytest.mark.parametrize("shift, gain", [(-100e-6, 4.0), (40e-6, 2.0)])
def test_main_rect_known_shift(tmp_path, capsys, shift, gain):
    write_rect_run(tmp_path, shift, gain_db=20 * np.log10(gain))
    code, figures, _ = run_main("rect", tmp_path, capsys)
    assert code == 0
    assert figures["shift_uv"] == pytest.approx(1e6 * shift, abs=0.2)
    # twice the shift as the 1 kHz peak, its rms over the corner's gain
    assert figures["vin_uv"] == pytest.approx(1e6 * np.sqrt(2) * abs(shift) / gain, rel=0.01)
    assert figures["settle_uv"] == pytest.approx(0.0, abs=0.2)
    assert figures["vdd_shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_main_rect_settle_sees_drift(tmp_path, capsys):
    write_rect_run(tmp_path, 0.0, drift=40e-6)
    code, figures, _ = run_main("rect", tmp_path, capsys)
    assert code == 0
    # OUT rises 1 uV per us: the halves of 25 to 45 us are 10 us apart
    assert figures["settle_uv"] == pytest.approx(10.0, abs=0.3)
    assert figures["shift_uv"] == pytest.approx(30.0, abs=0.3)


def test_main_rect_short_or_missing_record_fails(tmp_path, capsys):
    write_rect_run(tmp_path, 1e-5, t_end=30e-6)
    code, figures, error = run_main("rect", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "not 1e-06 to 4.5e-05 s" in error
    write_rect_run(tmp_path, 1e-5)
    (tmp_path / "rect_ref.txt").unlink()
    code, figures, error = run_main("rect", tmp_path, capsys)
    assert code == 1
    assert "rect_ref.txt" in error
    write_rect_run(tmp_path, 1e-5)
    (tmp_path / "rect_out.txt").write_text((CASES / "non_numeric.txt").read_text())
    code, figures, error = run_main("rect", tmp_path, capsys)
    assert code == 1
    assert "non-numeric" in error
