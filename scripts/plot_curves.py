#!/usr/bin/env python3
# ---- plot_curves.py : datasheet curves from a sign-off run ----
"""Draw the datasheet's main curves from the run folders of the last `signoff run`.

    python3 scripts/plot_curves.py [--run build/signoff/shoal_sense/spec] [--out doc/plots]
                                   [--dynamic-range build/dr_record/dynamic_range.csv]
                                   [--release build/release_record/release_error.csv]

Writes gain.png (gain from the microphone's source to OUT), supply.png (supply-to-output gain),
noise.png (input-referred noise density), wake.png (OUT after EN rises, typical corner),
wake_bias.png (each tone period's mean of OUT against its settled value, both tone phases),
dynamic_range.png (the model's output and THD against input, from `make dr-record`) and
release.png (the model's release error against tone level, from `make release-record`). Every
input must be there.
"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import shoal_meas  # noqa: E402

CORNERS = ("tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c")


def response(ax, run, bench, name, ylabel, title):
    for corner in CORNERS:
        data = shoal_meas.read_wrdata(run / bench / corner / name, 1, complex_=True)
        ax.semilogx(data.scale, 20 * np.log10(np.abs(data.vectors[0])), label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()


def wake_bias(ax, run):
    """Each tone period's mean of OUT against the released core's operating point, after EN, for
    both tone phases at each corner."""
    for bench, style in (("wake", "-"), ("wake_trough", "--")):
        for colour, corner in enumerate(CORNERS):
            folder = run / bench / corner
            data = shoal_meas.read_vectors(folder / "wake_out.txt", shoal_meas.WAKE_VECTORS)
            vectors = dict(zip(shoal_meas.WAKE_VECTORS, data.vectors))
            settled = shoal_meas.read_figures(folder / "settled_ref.txt",
                                              shoal_meas.SETTLED_REF)["settled_out"]
            t_enable = shoal_meas.first_rise(data.scale, vectors["en"],
                                             0.5 * float(np.max(vectors["vdd"])))
            centres, means = shoal_meas.moving_mean_over_period(
                data.scale, vectors["out"], shoal_meas.F_TONE, t_enable)
            ax.plot((centres - t_enable) * 1e3, 100 * (means - settled) / settled, style,
                    color=f"C{colour}", linewidth=0.9, label=f"{bench} {corner}")
    for level in (-1, 1):
        ax.axhline(level, color="k", linestyle=":", linewidth=0.8)
    ax.set_ylim(-2, 2)
    ax.set_xlabel("time after EN (ms)")
    ax.set_ylabel("bias error (%)")
    ax.set_title("OUT's mean over each tone period against its settled value")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)


def noise_density(ax, run):
    """Input-referred density with the microphone model's own noise removed, each corner."""
    for corner in CORNERS:
        folder = run / "noise" / corner
        spectra = shoal_meas.read_wrdata(folder / "noise_out.txt")
        columns = dict(zip(spectra.names, spectra.vectors))
        devices = shoal_meas.noise_device_totals(spectra.names)
        microphone = sum(columns[name] for name in devices
                         if shoal_meas.noise_owner(name) == "microphone")
        gain = shoal_meas.read_wrdata(folder / "noise_gain.txt", 1, complex_=True)
        magnitude = np.interp(spectra.scale, gain.scale, np.abs(gain.vectors[0]))
        own = (columns["onoise_spectrum"] - microphone) / magnitude ** 2
        ax.loglog(spectra.scale, np.sqrt(own) * 1e9, label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise (nV/rtHz)")
    ax.set_title("Input-referred noise density, microphone model excluded")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()


def corner_rows(table):
    """A record's CSV rows, corner by corner; every corner must be there."""
    rows = np.genfromtxt(table, delimiter=",", names=True, dtype=None, encoding="ascii")
    if rows.size == 0:
        raise ValueError(f"{table}: no rows")
    for corner in CORNERS:
        mine = rows[rows["corner"] == corner]
        if mine.size == 0:
            raise ValueError(f"{table}: no rows for {corner}")
        yield corner, mine


def dynamic_range(top, bottom, table):
    for corner, mine in corner_rows(table):
        top.loglog(mine["input_v_rms"] * 1e3, mine["output_v_rms"] * 1e3, marker=".",
                   label=corner)
        top.loglog(mine["input_v_rms"] * 1e3, mine["output_noise_v_rms"] * 1e3, linestyle=":",
                   color=top.lines[-1].get_color())
        bottom.semilogx(mine["input_v_rms"] * 1e3, mine["thd_db"], marker=".", label=corner)
    top.set_ylabel("OUT (mV rms)")
    top.set_title("Model: output and noise (dotted) against input, 1 kHz")
    top.grid(True, which="both", alpha=0.3)
    top.legend()
    bottom.axhline(-40, color="k", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("input at the microphone's source (mV rms)")
    bottom.set_ylabel("THD (dB)")
    bottom.grid(True, which="both", alpha=0.3)


def release_error(ax, table):
    for corner, mine in corner_rows(table):
        ax.loglog(mine["tone_v_rms"] * 1e3, np.abs(mine["release_error"]) * 100, marker=".",
                  label=corner)
    ax.axhline(1.0, color="k", linestyle="--", linewidth=0.8)
    ax.set_xlabel("tone at the microphone's source (mV rms)")
    ax.set_ylabel("|bias error| (%)")
    ax.set_title("Model: bias error in the first period after release, worst phase")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "shoal_sense" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--dynamic-range",
                        default=str(ROOT / "build" / "dr_record" / "dynamic_range.csv"))
    parser.add_argument("--release",
                        default=str(ROOT / "build" / "release_record" / "release_error.csv"))
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    response(ax, run, "ac", "ac_out.txt", "gain (dB)", "Gain, microphone source to OUT")
    ax.set_ylim(-10, 20)
    fig.tight_layout()
    fig.savefig(out / "gain.png", dpi=80)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    response(ax, run, "psrr", "psrr_out.txt", "supply gain (dB)", "Supply to OUT")
    ax.axhline(-34, color="k", linestyle="--", linewidth=0.8)
    fig.tight_layout()
    fig.savefig(out / "supply.png", dpi=80)

    data = shoal_meas.read_wrdata(run / "wake" / CORNERS[0] / "wake_out.txt",
                                  len(shoal_meas.WAKE_VECTORS))
    vectors = dict(zip(shoal_meas.WAKE_VECTORS, data.vectors))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(data.scale * 1e3, vectors["out"], linewidth=0.8)
    top.set_ylabel("OUT (V)")
    top.set_title("Wake-up at typical, 1 mV rms tone at the source")
    bottom.plot(data.scale * 1e3, vectors["en"], label="EN")
    bottom.plot(data.scale * 1e3, vectors["ready"], label="READY")
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("V")
    bottom.legend()
    fig.tight_layout()
    fig.savefig(out / "wake.png", dpi=80)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    wake_bias(ax, run)
    fig.tight_layout()
    fig.savefig(out / "wake_bias.png", dpi=80)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    noise_density(ax, run)
    fig.tight_layout()
    fig.savefig(out / "noise.png", dpi=80)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.0), sharex=True)
    dynamic_range(top, bottom, Path(args.dynamic_range))
    fig.tight_layout()
    fig.savefig(out / "dynamic_range.png", dpi=80)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    release_error(ax, Path(args.release))
    fig.tight_layout()
    fig.savefig(out / "release.png", dpi=80)
    print(f"plot_curves: gain, supply, noise, wake, wake_bias, dynamic_range and release PNGs written "
          f"to {out}")


if __name__ == "__main__":
    main()
