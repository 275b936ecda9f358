# ---- shoal_model.py: Verilog-A model parameters from block runs ---------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shoal_meas import (F_TONE, NOISE_BAND, gain_db_at, f_minus3db, noise_figures,  # noqa: E402
                        read_figures, read_wrdata, thd_db, tone_amplitude_phase)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "shoal_sense.osdi"

I_MICROPHONE = 20e-6
REFERENCE_V = 0.9
SWING_TOLERANCE_V = 0.01
CIN_AT_HZ = 10e3
CINT_AT_HZ = 100.0
RELEASE_EDGE_S = 20e-6


class SpiceError(RuntimeError):
    pass


# ---- Decks and runs -----------------------------------------------------------------------------

def prepare(template, destination, includes=(), params=None, substitutions=None):
    """Copy a deck, its title line first, with include and parameter lines placed below it."""
    template = Path(template)
    if not template.is_file():
        raise FileNotFoundError(f"{template}: no such deck")
    lines = template.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError(f"{template}: the first line must be the deck's title")
    head = [f".include {Path(path)}" for path in includes]
    head += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    body = "\n".join(lines[1:])
    for name, value in (substitutions or {}).items():
        body = body.replace(f"${name}", str(value))
    leftover = re.search(r"\$[A-Z_]+", body)
    if leftover:
        raise ValueError(f"{template}: {leftover[0]} is not set")
    Path(destination).write_text("\n".join([lines[0], *head, body]) + "\n")
    return Path(destination)


def run_spice(deck, folder):
    """ngspice in batch mode in folder; any error line or a non-zero exit stops the bench."""
    deck = Path(deck)
    log = Path(folder) / (deck.stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|.*\berror:)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SpiceError(f"{deck.name}: {detail} (see {log})")
    return text


# ---- Parameters from block runs -----------------------------------------------------------------

def output_limits(v_out, v_mic, v_ref=REFERENCE_V, tolerance=SWING_TOLERANCE_V):
    """Lowest and highest OUT while the loop holds MIC near VREFQ, from a record that drives the
    output past both limits (the loop then lets MIC go)."""
    v_out, v_mic = np.asarray(v_out, dtype=float), np.asarray(v_mic, dtype=float)
    if v_out.shape != v_mic.shape or v_out.size < 3:
        raise ValueError("output swing: OUT and MIC records differ or are too short")
    held = np.abs(v_mic - v_ref) < tolerance
    if np.count_nonzero(held) < 2:
        raise ValueError("output swing: the loop holds MIC at fewer than two points")
    lost = v_mic[~held]
    if not (np.any(lost > v_ref) and np.any(lost < v_ref)):
        raise ValueError("output swing: the record does not drive the output past both limits")
    return float(v_out[held].min()), float(v_out[held].max())


def open_loop(freq, gain):
    """DC gain and dominant pole (Hz) of an open-loop response, from its first -3 dB point.

    The lowest frequency of the sweep already lies a little above DC, so the DC gain is taken
    back through the pole once it is found.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(gain)
    a0 = float(magnitude[0])
    for _ in range(3):
        level = a0 / np.sqrt(2.0)
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("open loop: no -3 dB point within the sweep")
        k = below[0]
        x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
        y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
        fraction = (y0 - np.log10(level)) / (y0 - y1)
        f_pole = float(10.0 ** (x0 + fraction * (x1 - x0)))
        a0 = float(magnitude[0] * np.sqrt(1.0 + (freq[0] / f_pole) ** 2))
    return a0, f_pole


def capacitance_at(freq, admittance, f_at):
    """C from the imaginary part of an admittance at f_at (linear interpolation)."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= f_at <= freq[-1]:
        raise ValueError(f"capacitance: {f_at:.6g} Hz lies outside the sweep")
    susceptance = np.interp(f_at, freq, np.imag(admittance))
    capacitance = susceptance / (2.0 * np.pi * f_at)
    if capacitance <= 0:
        raise ValueError(f"capacitance: {capacitance:.3g} F at {f_at:.6g} Hz is not positive")
    return float(capacitance)


def source_point(vsg, current, i_target=I_MICROPHONE):
    """M1's source-gate voltage at i_target and its transconductance there."""
    vsg, current = np.asarray(vsg, dtype=float), np.asarray(current, dtype=float)
    if np.any(np.diff(current) <= 0):
        raise ValueError("source: drain current does not rise with source-gate voltage")
    if not current[0] < i_target < current[-1]:
        raise ValueError(f"source: {i_target:.3g} A lies outside the swept current")
    v_op = float(np.interp(i_target, current, vsg))
    slope = np.gradient(current, vsg)
    return v_op, float(np.interp(v_op, vsg, slope))


def servo_transfer(v_in, current):
    """Servo transconductance at zero input and its output current limit, from a DC sweep.

    The current is into VG; it falls as OUT rises, so the transconductance is the slope's
    magnitude and the limit the mean of the two ends' magnitudes.
    """
    v_in, current = np.asarray(v_in, dtype=float), np.asarray(current, dtype=float)
    if not v_in[0] < 0 < v_in[-1]:
        raise ValueError("servo: the sweep does not cross zero input")
    slope = np.gradient(current, v_in)
    gm = float(np.interp(0.0, v_in, slope))
    if gm >= 0:
        raise ValueError(f"servo: slope {gm:.3g} S at zero input: VG must fall as OUT rises")
    limit = 0.5 * (abs(current[0]) + abs(current[-1]))
    if np.sign(current[0]) == np.sign(current[-1]):
        raise ValueError("servo: the output current does not change sign over the sweep")
    return -gm, float(limit)


def release_time_constant(time, current, t_edge):
    """Time constant of a current's exponential decay after t_edge, from its 50% and 10% points
    against its level before the edge."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    before = time < t_edge
    if np.count_nonzero(before) < 2 or not np.any(~before):
        raise ValueError("release: the record must span the edge")
    level = float(np.mean(current[before]))
    if level <= 0:
        raise ValueError(f"release: current {level:.3g} A before the edge is not positive")
    after_t, after_i = time[~before], current[~before] / level

    def crossing(share):
        below = np.nonzero(after_i < share)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError(f"release: the current never falls below {share:.0%} of its level")
        k = below[0]
        return float(np.interp(share, [after_i[k], after_i[k - 1]], [after_t[k], after_t[k - 1]]))

    return (crossing(0.1) - crossing(0.5)) / np.log(5.0)


def white_flicker(freq, density, band=NOISE_BAND):
    """White density and flicker corner of S(f) = w^2 (1 + f_c/f), fitted over band.

    density is per root hertz; the fit weighs each point by its own power, so every decade counts.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"noise fit: fewer than three points in {band[0]:.6g} to "
                         f"{band[1]:.6g} Hz")
    f, power = freq[inside], density[inside] ** 2
    if np.any(power <= 0):
        raise ValueError("noise fit: non-positive density")
    design = np.column_stack([np.ones_like(f), 1.0 / f]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white_power <= 0:
        raise ValueError("noise fit: no white floor in the band")
    return float(np.sqrt(white_power)), float(max(flicker, 0.0) / white_power)


# ---- Block runs ---------------------------------------------------------------------------------

def _block(name, folder, header, netlist, params=None):
    deck = prepare(DECKS / f"{name}.sp", Path(folder) / f"{name}.sp", (header, netlist), params)
    run_spice(deck, folder)


def block_parameters(folder, header, netlist):
    """Every model parameter, from the sense, source, servo and reference runs."""
    folder = Path(folder)
    parameters = {}

    # sense amplifier
    _block("sense", folder, header, netlist)
    figures = read_figures(folder / "sense_dc.txt", ("rf_ohm", "vout_op_v"))
    parameters["rf"] = figures["rf_ohm"]
    swing = read_wrdata(folder / "sense_swing.txt", 2)
    parameters["out_low"], out_high = output_limits(swing.vectors[0], swing.vectors[1])
    ac = read_wrdata(folder / "sense_ac.txt", 3, complex_=True)
    parameters["a0"], parameters["f_pole"] = open_loop(ac.scale, ac.vectors[1])
    parameters["c_in"] = capacitance_at(ac.scale, ac.vectors[2], CIN_AT_HZ)
    noise = read_wrdata(folder / "sense_noise.txt", 1)
    parameters["en_white"], parameters["en_corner"] = white_flicker(noise.scale, noise.vectors[0])

    # microphone source
    _block("source", folder, header, netlist)
    dc = read_wrdata(folder / "source_dc.txt", 1)
    parameters["vsg_source"], parameters["gm_source"] = source_point(dc.scale, dc.vectors[0])
    parameters["i_source"] = I_MICROPHONE
    ac = read_wrdata(folder / "source_ac.txt", 2, complex_=True)
    parameters["c_int"] = capacitance_at(ac.scale, ac.vectors[1], CINT_AT_HZ)
    noise = read_wrdata(folder / "source_noise.txt", 1)
    parameters["in_white"], parameters["in_corner"] = white_flicker(noise.scale, noise.vectors[0])

    # servo, at M1's operating point
    _block("servo", folder, header, netlist, {"vsg_op": parameters["vsg_source"]})
    dc = read_wrdata(folder / "servo_dc.txt", 1)
    parameters["gm_servo"], parameters["i_servo"] = servo_transfer(dc.scale, dc.vectors[0])
    dc = read_wrdata(folder / "servo_boost_dc.txt", 1)
    parameters["gm_boost"], parameters["i_boost"] = servo_transfer(dc.scale, dc.vectors[0])
    release = read_wrdata(folder / "servo_release.txt", 1)
    parameters["tau_release"] = release_time_constant(release.scale, release.vectors[0],
                                                      RELEASE_EDGE_S)
    noise = read_wrdata(folder / "servo_noise.txt", 1)
    parameters["is_white"], parameters["is_corner"] = white_flicker(noise.scale, noise.vectors[0])

    # drain reference
    _block("reference", folder, header, netlist)
    parameters["v_ref"] = read_figures(folder / "reference_op.txt", ("vrefq_v",))["vrefq_v"]
    noise = read_wrdata(folder / "reference_noise.txt", 1)
    parameters["er_white"], parameters["er_corner"] = white_flicker(noise.scale, noise.vectors[0])

    return parameters, out_high


def write_card(path, parameters, out_high, vdd, temp):
    """The model card: .model line, supply and temperature of the corner."""
    parameters = dict(parameters)
    parameters["out_top"] = vdd - out_high
    parameters["v_logic"] = vdd
    fields = [f"{name}={value:.6g}" for name, value in sorted(parameters.items())]
    lines = [f".param vdd={vdd:.6g}", f".temp {temp:.6g}", ".model shoal_card shoal_sense"]
    lines += [f"+ {' '.join(fields[k:k + 4])}" for k in range(0, len(fields), 4)]
    Path(path).write_text("\n".join(lines) + "\n")
    return parameters


def signoff_spiceinit(folder, lines=()):
    """The run folder's .spiceinit: signoff's own settings, then lines.

    ngspice reads a .spiceinit in its working folder in place of signoff's, so the runs of a
    command bench would otherwise leave signoff's compatibility settings behind and differ from
    its plain decks.
    """
    init = Path(_environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not init.is_file():
        raise FileNotFoundError(f"{init}: signoff's ngspice settings are missing")
    text = init.read_text().rstrip("\n") + "\n" + "".join(f"{line}\n" for line in lines)
    (Path(folder) / ".spiceinit").write_text(text)


def prepare_model_folder(folder):
    """The run folder's .spiceinit: signoff's own settings, then the compiled model."""
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI}: the compiled model is missing (make build)")
    signoff_spiceinit(folder, [f"osdi {OSDI}"])


# ---- Model and transistor figures ---------------------------------------------------------------

def model_noise_uv(spectra_path, gain_path):
    """The model's input-referred noise over the band, the microphone model's own removed."""
    return noise_figures(spectra_path, gain_path)["vn_in_uv"]


def model_figures(folder):
    folder = Path(folder)
    prepare(DECKS / "model.sp", folder / "model.sp", (),
            substitutions={"ROOT": ROOT, "RUN": folder.resolve()})
    run_spice(folder / "model.sp", folder)
    ac = read_wrdata(folder / "model_ac.txt", 1, complex_=True)
    return {
        "gain_db": gain_db_at(ac.scale, ac.vectors[0], F_TONE),
        "f_low_hz": f_minus3db(ac.scale, ac.vectors[0], F_TONE, "low"),
        "f_high_hz": f_minus3db(ac.scale, ac.vectors[0], F_TONE, "high"),
        "vn_in_uv": model_noise_uv(folder / "model_noise.txt", folder / "model_ac.txt"),
    }


def transistor_gain_db(folder, header, netlist):
    """Midband gain of the whole core on transistors, from the small-signal bench's own deck."""
    folder = Path(folder)
    deck = prepare(ROOT / "benches" / "ac.sp", folder / "core_ac.sp", (header, netlist),
                   substitutions={"ROOT": ROOT})
    run_spice(deck, folder)
    if not (folder / "ac_out.txt").is_file():
        raise ValueError("transistors: the small-signal bench's operating point failed its check")
    data = read_wrdata(folder / "ac_out.txt", 1, complex_=True)
    return gain_db_at(data.scale, data.vectors[0], F_TONE)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise KeyError(f"{name} is not set: run through signoff")
    return value


def bench():
    folder = Path(_environment("SIGNOFF_DIR"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
    prepare_model_folder(folder)

    parameters, out_high = block_parameters(folder, header, netlist)
    parameters = write_card(folder / "model_card.inc", parameters, out_high, vdd, temp)
    model = model_figures(folder)
    transistors = transistor_gain_db(folder, header, netlist)

    for name, value in sorted(parameters.items()):
        print(f"parameter {name} {value:.6g}", file=sys.stderr)
    figures = dict(model)
    figures["gain_transistor_db"] = transistors
    figures["gain_error_db"] = abs(model["gain_db"] - transistors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ---- Dynamic-range record -----------------------------------------------------------------------

DR_LEVELS_RMS = (5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3, 5e-3, 10e-3,
                 20e-3, 50e-3, 70e-3, 85e-3, 100e-3, 120e-3)
DR_PERIODS = 10
DR_THD_LIMIT_DB = -40.0
DR_CORNERS = ("tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c")


def tone_levels(folder, level_rms):
    """Source and output rms at 1 kHz and the output's THD, over the record's last periods."""
    folder = Path(folder)
    prepare(DECKS / "dynamic_range.sp", folder / "dynamic_range.sp", (),
            {"amplitude": level_rms * np.sqrt(2.0)},
            {"ROOT": ROOT, "RUN": folder.resolve()})
    run_spice(folder / "dynamic_range.sp", folder)
    data = read_wrdata(folder / "dynamic_range_out.txt", 2)
    time, out, source = data.scale, data.vectors[0], data.vectors[1]
    start = time[-1] - DR_PERIODS / F_TONE
    source_peak, _, _ = tone_amplitude_phase(time, source, F_TONE, start, DR_PERIODS)
    out_peak, _, _ = tone_amplitude_phase(time, out, F_TONE, start, DR_PERIODS)
    return (source_peak / np.sqrt(2.0), out_peak / np.sqrt(2.0),
            thd_db(time, out, F_TONE, DR_PERIODS))


def dynamic_range_db(levels_in, thd, noise_in, limit=DR_THD_LIMIT_DB):
    """20 log10 of the largest input whose THD meets the limit, below which every level meets
    it too, over the input-referred noise."""
    levels_in, thd = np.asarray(levels_in, dtype=float), np.asarray(thd, dtype=float)
    if levels_in.size == 0 or noise_in <= 0 or np.any(np.diff(levels_in) <= 0):
        raise ValueError("dynamic range: levels must rise and the noise be positive")
    failing = np.nonzero(thd > limit)[0]
    top = levels_in.size if failing.size == 0 else failing[0]
    if top == 0:
        raise ValueError("dynamic range: the smallest level already misses the THD limit")
    return float(20.0 * np.log10(levels_in[top - 1] / noise_in)), float(levels_in[top - 1])


def _parameters_of(card):
    text = Path(card).read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)
            if name not in ("vdd",)}


def _corner_cards(runs):
    """Each corner's run folder and model card from the model bench's signoff sim."""
    for corner in DR_CORNERS:
        folder = Path(runs) / "spec" / "model" / corner
        card = folder / "model_card.inc"
        if not card.is_file():
            raise FileNotFoundError(f"{card}: run the model bench at {corner} first")
        yield corner, folder, card


def dr_record(runs, record, table):
    """Model sweeps at each corner's card, a Markdown record and a CSV for the datasheet."""
    runs, record = Path(runs), Path(record)
    rows, sections = [], []
    for corner, folder, card in _corner_cards(runs):
        model = model_figures(folder)
        noise_in = model["vn_in_uv"] * 1e-6
        gain = 10.0 ** (model["gain_db"] / 20.0)
        measured = []
        for level in DR_LEVELS_RMS:
            source, out, thd = tone_levels(folder, level)
            snr = 20.0 * np.log10(source / noise_in)
            measured.append((source, out, thd, snr))
            rows.append((corner, source, out, thd, snr, noise_in * gain))
        within = [m for m, level in zip(measured, DR_LEVELS_RMS) if level <= 50e-3 + 1e-12]
        dr, top = dynamic_range_db([m[0] for m in within], [m[2] for m in within], noise_in)
        dr_all, top_all = dynamic_range_db([m[0] for m in measured], [m[2] for m in measured],
                                           noise_in)
        parameters = _parameters_of(card)
        sections.append((corner, model, noise_in, gain, measured, dr, top, dr_all, top_all,
                         parameters))

    lines = ["# Input dynamic range from the Verilog-A model", "",
             "Made by `make dr-record`, which runs the model bench at the three corners",
             "(`signoff sim signoff/shoal_sense.toml model --corner ... --samples 0 --out "
             f"{runs}`) and then `python3 python/shoal_model.py dr-record {runs} {record}`.",
             f"Tree: {_tree_state()}.", "",
             "The model's parameters come from the block runs of the model bench at each corner",
             "(extracted sense_amp and mic_source; servo_ota, ref_buf and bias_gen on the "
             "schematic). A 1 kHz tone is set at the microphone's source through the bench's "
             "JFET, its gate predistorted as in the THD bench; the output and THD are read over "
             f"the last {DR_PERIODS} periods of a 40 ms transient. Noise is the model's .noise, "
             "input-referred over 100 Hz to 10 kHz with the microphone model's own removed: the "
             "transient is noiseless, so the SNR column is the tone over that noise. The model's "
             "only nonlinearity is its soft output limit, inside the sense loop: below a few "
             "millivolts its THD column is the measurement's floor near -95 dB, above that the "
             "limit's. The transistors distort in ways that the model does not carry, and the "
             "THD row of the specification is judged on them by the THD bench.", ""]
    for corner, model, noise_in, gain, measured, dr, top, dr_all, top_all, parameters in sections:
        lines += [f"## {corner}", "",
                  f"Model gain {model['gain_db']:.2f} dB at 1 kHz, -3 dB points "
                  f"{model['f_low_hz']:.1f} Hz and {model['f_high_hz'] / 1e3:.0f} kHz, "
                  f"input-referred noise {noise_in * 1e6:.2f} uV rms.", "",
                  "| input (mV rms) | output (mV rms) | gain (dB) | THD (dB) | SNR (dB) |",
                  "|---:|---:|---:|---:|---:|"]
        for source, out, thd, snr in measured:
            lines.append(f"| {source * 1e3:.4g} | {out * 1e3:.4g} | "
                         f"{20 * np.log10(out / source):.2f} | {thd:.1f} | {snr:.1f} |")
        lines += ["", f"Dynamic range over 5 uV to 50 mV: {dr:.1f} dB (THD at most "
                  f"{DR_THD_LIMIT_DB:.0f} dB up to {top * 1e3:.4g} mV rms, over "
                  f"{noise_in * 1e6:.2f} uV rms of noise). Over the whole sweep: {dr_all:.1f} dB, "
                  f"up to {top_all * 1e3:.4g} mV rms.", ""]
    lines += ["## Parameters", "", "The cards, as the model bench wrote them:", "",
              "| parameter | " + " | ".join(s[0] for s in sections) + " |",
              "|---|" + "---:|" * len(sections)]
    for name in sorted(sections[0][9]):
        lines.append(f"| {name} | " + " | ".join(f"{s[9][name]:.4g}" for s in sections) + " |")
    record.write_text("\n".join(lines) + "\n")

    with open(table, "w") as stream:
        stream.write("corner,input_v_rms,output_v_rms,thd_db,snr_db,output_noise_v_rms\n")
        for row in rows:
            stream.write(",".join([row[0]] + [f"{value:.6g}" for value in row[1:]]) + "\n")


RELEASE_LEVELS_RMS = (0.1e-3, 0.3e-3, 1e-3, 2e-3, 3e-3, 5e-3, 10e-3, 20e-3, 50e-3)
RELEASE_PHASES_DEG = tuple(range(0, 360, 45))
RELEASE_AT_S = 5e-3
RELEASE_TOLERANCE = 0.01


def release_figures(time, out, v_final, t_release=RELEASE_AT_S, tolerance=RELEASE_TOLERANCE):
    """Bias error over the first tone period after the release, as a share of the final bias,
    and the time from the release until every later period's mean stays within tolerance."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    periods = int(np.floor((time[-1] - t_release) * F_TONE + 1e-9))
    if periods < 2:
        raise ValueError("release: fewer than two tone periods after the release")
    means = np.array([tone_amplitude_phase(time, out, F_TONE, t_release + k / F_TONE, 1)[2]
                      for k in range(periods)])
    errors = (means - v_final) / v_final
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size and outside[-1] == periods - 1:
        settle = float("inf")
    else:
        settle = 0.0 if outside.size == 0 else (outside[-1] + 1) / F_TONE
    return float(errors[0]), settle


def release_record(runs, record, table):
    """Release error against tone level at each corner, worst over the tone's phase."""
    runs, record = Path(runs), Path(record)
    sections, rows = [], []
    for corner, folder, card in _corner_cards(runs):
        v_final = _parameters_of(card)["v_ref"]
        measured = []
        for level in RELEASE_LEVELS_RMS:
            worst = None
            for phase in RELEASE_PHASES_DEG:
                prepare(DECKS / "release.sp", folder / "release.sp", (),
                        {"amplitude": level * np.sqrt(2.0), "phase": phase},
                        {"ROOT": ROOT, "RUN": folder.resolve()})
                run_spice(folder / "release.sp", folder)
                data = read_wrdata(folder / "release_out.txt", 1)
                error, settle = release_figures(data.scale, data.vectors[0], v_final)
                if worst is None or abs(error) > abs(worst[0]):
                    worst = (error, settle, phase)
            measured.append((level, *worst))
            rows.append((corner, level, worst[0], worst[1]))
        sections.append((corner, measured))

    lines = ["# Release error against signal level, from the Verilog-A model", "",
             "Made by `make release-record`, which runs the model bench at the three corners",
             "(`signoff sim signoff/shoal_sense.toml model --corner ... --samples 0 --out "
             f"{runs}`) and then `python3 python/shoal_model.py release-record {runs} {record}`.",
             f"Tree: {_tree_state()}.", "",
             "The model starts with the servo boosted (its transconductance, tail current and "
             "release time constant from the servo's block run with its own bias generator) and "
             "a 1 kHz tone at the microphone's source, and releases BOOST at "
             f"{RELEASE_AT_S * 1e3:.0f} ms. The error is the mean of OUT over the first tone "
             "period after the release against the settled bias (VREFQ in the model), as the "
             "wake benches' release_error_pct is against the released core's operating point; "
             "the settling time is from the release until every later "
             f"period's mean stays within {RELEASE_TOLERANCE:.0%}, at most 40 ms (longer reads "
             f"inf). Each level is run at {len(RELEASE_PHASES_DEG)} phases of the tone, "
             f"{RELEASE_PHASES_DEG[1]} degrees apart, and the worst is given.", ""]
    for corner, measured in sections:
        lines += [f"## {corner}", "",
                  "| tone (mV rms) | release error (%) | settles within 1% after (ms) | "
                  "worst phase (deg) |", "|---:|---:|---:|---:|"]
        for level, error, settle, phase in measured:
            lines.append(f"| {level * 1e3:.4g} | {100 * error:.3f} | {settle * 1e3:.1f} | "
                         f"{phase} |")
        lines.append("")
    record.write_text("\n".join(lines) + "\n")

    with open(table, "w") as stream:
        stream.write("corner,tone_v_rms,release_error,settle_s\n")
        for corner, level, error, settle in rows:
            stream.write(f"{corner},{level:.6g},{error:.6g},{settle:.6g}\n")


def _tree_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":(exclude)doc"],
                               cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise OSError(f"git: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes outside doc/" if dirty.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shoal_model.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="command bench: block runs, model card, model figures")
    record = commands.add_parser("dr-record", help="the model's input dynamic range at 1 kHz")
    record.add_argument("runs", help="--out folder of the model bench's signoff sim")
    record.add_argument("record", help="Markdown record to write")
    record.add_argument("--table", help="CSV of the sweep for the datasheet's curve")
    release = commands.add_parser("release-record", help="the model's release error at 1 kHz")
    release.add_argument("runs", help="--out folder of the model bench's signoff sim")
    release.add_argument("record", help="Markdown record to write")
    release.add_argument("--table", help="CSV of the sweep for the datasheet's curve")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            bench()
        elif arguments.command == "dr-record":
            table = arguments.table or Path(arguments.runs) / "dynamic_range.csv"
            dr_record(arguments.runs, arguments.record, table)
        else:
            table = arguments.table or Path(arguments.runs) / "release_error.csv"
            release_record(arguments.runs, arguments.record, table)
    except (OSError, KeyError, ValueError, SpiceError) as error:
        print(f"shoal_model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
