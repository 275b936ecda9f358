# ---- test_shoal_model.py: known-answer tests of the model's parameter extraction ----------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

import shoal_model as model  # noqa: E402


def log_grid(f_start, f_stop, per_decade):
    decades = np.log10(f_stop / f_start)
    return f_start * 10.0 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


# ---- Output limits ------------------------------------------------------------------------------

def clipped_ramp(currents, low=0.13, high=1.44, rf=80e3, v_ref=0.9):
    """OUT and MIC of an ideal transimpedance stage whose output clips at low and high."""
    wanted = v_ref - rf * currents
    out = np.clip(wanted, low, high)
    mic = v_ref + (wanted - out) * 0.5
    return out, mic


@pytest.mark.parametrize("currents", [np.linspace(-15e-6, 15e-6, 301),
                                      np.linspace(15e-6, -15e-6, 301)])
def test_output_limits_either_ramp_direction(currents):
    out, mic = clipped_ramp(currents)
    low, high = model.output_limits(out, mic)
    assert low == pytest.approx(0.13, abs=5e-3)
    assert high == pytest.approx(1.44, abs=5e-3)


def test_output_limits_unequal_sides_not_swapped():
    out, mic = clipped_ramp(np.linspace(-15e-6, 15e-6, 301), low=0.30, high=1.20)
    assert model.output_limits(out, mic) == pytest.approx((0.30, 1.20), abs=5e-3)


def test_output_limits_refuses_a_ramp_that_stops_short():
    out, mic = clipped_ramp(np.linspace(-5e-6, 15e-6, 201))
    with pytest.raises(ValueError, match="past both limits"):
        model.output_limits(out, mic)


def test_output_limits_refuses_a_loop_never_held():
    out, mic = clipped_ramp(np.linspace(-15e-6, 15e-6, 301))
    with pytest.raises(ValueError, match="fewer than two"):
        model.output_limits(out, mic + 0.5)


# ---- Open loop and capacitances -----------------------------------------------------------------

@pytest.mark.parametrize("a0, f_pole", [(1.2e4, 20.0), (3e3, 150.0)])
def test_open_loop_single_pole(a0, f_pole):
    freq = log_grid(1.0, 1e6, 20)
    gain = -a0 / (1 + 1j * freq / f_pole)
    found_a0, found_pole = model.open_loop(freq, gain)
    assert found_a0 == pytest.approx(a0, rel=1e-3)
    assert found_pole == pytest.approx(f_pole, rel=0.02)


def test_open_loop_needs_the_pole_inside_the_sweep():
    freq = log_grid(1.0, 10.0, 20)
    with pytest.raises(ValueError, match="-3 dB"):
        model.open_loop(freq, 1e4 / (1 + 1j * freq / 1e3))


def test_capacitance_at():
    freq = log_grid(1.0, 1e5, 20)
    admittance = 1e-9 + 1j * 2 * np.pi * freq * 95e-12
    assert model.capacitance_at(freq, admittance, 100.0) == pytest.approx(95e-12, rel=1e-3)


def test_capacitance_refuses_an_inductive_reading():
    freq = log_grid(1.0, 1e5, 20)
    with pytest.raises(ValueError, match="not positive"):
        model.capacitance_at(freq, -1j * 2 * np.pi * freq * 95e-12, 100.0)


# ---- Source and servo ---------------------------------------------------------------------------

def test_source_point_square_law():
    vsg = np.linspace(0.3, 1.1, 401)
    k, vt = 1.0e-4, 0.4
    current = k * np.maximum(vsg - vt, 0.0) ** 2 + 1e-9 * vsg
    v_op, gm = model.source_point(vsg, current, 20e-6)
    expected_v = vt + np.sqrt(20e-6 / k)
    assert v_op == pytest.approx(expected_v, abs=2e-3)
    assert gm == pytest.approx(2 * k * (expected_v - vt), rel=0.02)


def test_source_point_refuses_a_current_out_of_range():
    vsg = np.linspace(0.3, 1.1, 401)
    with pytest.raises(ValueError, match="outside"):
        model.source_point(vsg, 1e-6 * vsg, 20e-6)


def test_servo_transfer_tanh():
    v_in = np.linspace(-0.2, 0.2, 401)
    gm, limit = 0.57e-9, 41e-12
    current = -limit * np.tanh(gm * v_in / limit)
    found_gm, found_limit = model.servo_transfer(v_in, current)
    assert found_gm == pytest.approx(gm, rel=0.01)
    assert found_limit == pytest.approx(limit, rel=0.01)


def test_servo_transfer_refuses_the_wrong_sign():
    v_in = np.linspace(-0.2, 0.2, 401)
    with pytest.raises(ValueError, match="VG must fall"):
        model.servo_transfer(v_in, 41e-12 * np.tanh(v_in / 0.07))


# ---- Noise --------------------------------------------------------------------------------------

@pytest.mark.parametrize("white, corner", [(50e-9, 300.0), (1.3e-12, 2000.0), (6e-15, 0.0)])
def test_white_flicker_fit(white, corner):
    freq = log_grid(10.0, 1e5, 20)
    density = white * np.sqrt(1 + corner / freq)
    found_white, found_corner = model.white_flicker(freq, density)
    assert found_white == pytest.approx(white, rel=1e-3)
    assert found_corner == pytest.approx(corner, rel=1e-3, abs=1e-6)


def test_white_flicker_refuses_pure_flicker():
    freq = log_grid(10.0, 1e5, 20)
    with pytest.raises(ValueError, match="white floor"):
        model.white_flicker(freq, 1e-6 / np.sqrt(freq) * (1 - 1e-3 * np.log10(freq)))


def test_model_noise_removes_the_microphone():
    # own output density 1.6e-13 V^2/Hz, flat gain 4: sqrt(1e-14 * 9900 Hz)
    noise = model.model_noise_uv(CASES / "model_noise.txt", CASES / "model_gain_flat.txt")
    assert noise == pytest.approx(np.sqrt(1e-14 * 9900) * 1e6, rel=1e-6)


def test_model_noise_needs_a_microphone_to_remove():
    with pytest.raises(ValueError, match="xmic"):
        model.model_noise_uv(CASES / "model_noise_no_microphone.txt",
                             CASES / "model_gain_flat.txt")


def test_model_noise_missing_file():
    with pytest.raises(FileNotFoundError):
        model.model_noise_uv(CASES / "no_such_noise.txt", CASES / "model_gain_flat.txt")


def test_model_noise_garbled_file():
    with pytest.raises(ValueError):
        model.model_noise_uv(CASES / "non_numeric.txt", CASES / "model_gain_flat.txt")


# ---- Decks and runs -----------------------------------------------------------------------------

def test_prepare_places_includes_below_the_title(tmp_path):
    deck = model.prepare(ROOT / "benches" / "model" / "model.sp", tmp_path / "model.sp",
                         (Path("/a/header.spice"),), {"vsg_op": 0.81},
                         {"ROOT": "/root/of/project", "RUN": tmp_path})
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("shoal-sense model")
    assert lines[1] == ".include /a/header.spice"
    assert lines[2] == ".param vsg_op=0.81"
    assert ".include /root/of/project/benches/parts.inc" in lines


def test_prepare_refuses_a_deck_without_title(tmp_path):
    with pytest.raises(ValueError, match="title"):
        model.prepare(CASES / "model_deck_no_title.sp", tmp_path / "deck.sp")


def test_prepare_refuses_an_unset_variable(tmp_path):
    with pytest.raises(ValueError, match=r"\$NOTSET"):
        model.prepare(CASES / "model_deck_unset.sp", tmp_path / "deck.sp")


def test_prepare_missing_deck(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.prepare(CASES / "no_such_deck.sp", tmp_path / "deck.sp")


def test_run_spice_stops_on_an_error(tmp_path):
    deck = model.prepare(CASES / "model_deck_error.sp", tmp_path / "deck.sp")
    with pytest.raises(model.SpiceError):
        model.run_spice(deck, tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ---- Dynamic range ------------------------------------------------------------------------------

def test_dynamic_range_stops_at_the_first_miss():
    levels = [1e-3, 10e-3, 50e-3, 100e-3, 120e-3]
    thd = [-90.0, -70.0, -45.0, -30.0, -45.0]
    dr, top = model.dynamic_range_db(levels, thd, 5e-6)
    assert top == pytest.approx(50e-3)
    assert dr == pytest.approx(20 * np.log10(50e-3 / 5e-6))


def test_dynamic_range_every_level_met():
    dr, top = model.dynamic_range_db([1e-3, 50e-3], [-90.0, -60.0], 4e-6)
    assert top == pytest.approx(50e-3)
    assert dr == pytest.approx(81.94, abs=0.01)


def test_dynamic_range_refuses_falling_levels():
    with pytest.raises(ValueError, match="rise"):
        model.dynamic_range_db([50e-3, 1e-3], [-60.0, -90.0], 4e-6)


def test_dynamic_range_refuses_a_first_level_that_misses():
    with pytest.raises(ValueError, match="smallest"):
        model.dynamic_range_db([1e-3, 50e-3], [-30.0, -60.0], 4e-6)


# ---- Boost release ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [29e-6, 80e-6])
def test_release_time_constant(tau):
    time = np.linspace(0.0, 0.5e-3, 2001)
    current = np.where(time < 20e-6, 100e-9, 100e-9 * np.exp(-(time - 20e-6) / tau))
    assert model.release_time_constant(time, current, 20e-6) == pytest.approx(tau, rel=0.01)


def test_release_time_constant_needs_a_decay():
    time = np.linspace(0.0, 0.5e-3, 2001)
    with pytest.raises(ValueError, match="never falls"):
        model.release_time_constant(time, np.full_like(time, 100e-9), 20e-6)


def test_release_time_constant_refuses_a_negative_level():
    time = np.linspace(0.0, 0.5e-3, 2001)
    with pytest.raises(ValueError, match="not positive"):
        model.release_time_constant(time, -100e-9 * np.exp(-time / 30e-6), 20e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_release_figures_exponential_error(sign):
    time = np.linspace(0.0, 45e-3, 45001)
    after = np.clip(time - 5e-3, 0.0, None)
    decay = np.where(time >= 5e-3, np.exp(-after / 10e-3), 1.0)
    out = 0.9 * (1 + sign * 0.05 * decay) + 0.01 * np.sin(2 * np.pi * 1e3 * time)
    error, settle = model.release_figures(time, out, 0.9)
    assert error == pytest.approx(sign * 0.05 * 10 * (1 - np.exp(-0.1)), rel=2e-3)
    assert settle == pytest.approx(16e-3, abs=0.5e-3)


def test_release_figures_never_settled():
    time = np.linspace(0.0, 45e-3, 45001)
    error, settle = model.release_figures(time, np.full_like(time, 0.95), 0.9)
    assert error == pytest.approx(0.05 / 0.9, rel=1e-6)
    assert settle == float("inf")


def test_release_figures_refuses_a_short_record():
    time = np.linspace(0.0, 5.5e-3, 5501)
    with pytest.raises(ValueError, match="fewer than two"):
        model.release_figures(time, np.full_like(time, 0.9), 0.9)
