#!/usr/bin/env python3
# ---- make_nodeset.py : operating-point guesses for the small-signal benches ----
"""Solve the core's operating point at the three corners and write benches/nodeset.inc, and the
same guesses for the pd bench's awake macro in benches/nodeset_awake.inc.

The core has a second, locked-up DC solution (M1 off, MIC collapsed), and a guess on a few nodes
is not enough for every mismatch sample to avoid it. Each node's guess is the quadratic in {vdd}
through its nominal solutions at the three corners, which have distinct supplies, so a sample
starts from its own corner's solution. The boost path differs between the loop bench's
released and boosted points and gets no guess.

    python3 scripts/make_nodeset.py [--out benches/nodeset.inc]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import tomllib

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias_gen", "mic_source", "ref_buf", "sense_amp", "servo_ota", "shoal_core"]
BENCH = ROOT / "benches" / "ac.sp"
LIMITS = ROOT / "signoff" / "shoal_sense.limits.toml"
VDD_TYPICAL = 1.80

# bench sources, the Rf replica, and the boost path are not guessed
SKIP = {"vdd", "en", "boost", "preset", "preset_b", "gate", "vrefs", "rfr"}
SKIP_PREFIX = ("xrfr.",)
DEFAULT_GUESSES = ".nodeset v(vg)={vdd - 0.9} v(out)=0.9 v(mic)=0.9 v(vrefq)=0.9 v(src)=0.4"
BOOST_PATH = {"xdut.ibb", "xdut.xbias.vb", "xdut.xbias.vbm", "xdut.xbias.sb", "xdut.xservo.nb"}


def corners():
    """The locked corners: name, process, supply, temperature, resistor and capacitor corner."""
    try:
        table = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"make_nodeset: no corners in {LIMITS}: {error}")
    return [(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
             corner.get("res", "typical"), corner.get("cap", "typical")) for corner in table]


def guessed(name):
    """Nets of the bench and of each block only: a kit device's inner nodes (resistor heads) are
    not there once a block is simulated from its extracted netlist."""
    return not ("#" in name or name in SKIP or name.startswith(SKIP_PREFIX) or name in BOOST_PATH
                or not re.fullmatch(r"[a-z0-9_]+(\.[a-z0-9_]+){0,2}", name))


def kit_header(pdk_root, process, res, cap):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
             f"continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SystemExit(f"make_nodeset: kit file {path} is missing")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def bench_netlist(vdd):
    """The ac bench's circuit, its title, includes and control block left out."""
    text = BENCH.read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    lines = [line for line in body.splitlines()
             if not line.lower().startswith((".include", ".nodeset"))]
    return "\n".join(lines).replace("{vdd}", str(vdd)).replace("{vdd-0.9}", str(vdd - 0.9))


def deck(header, vdd, temp, dump, guesses=DEFAULT_GUESSES):
    cells = "\n".join(f'.include "{ROOT / "cells" / (name + ".spice")}"' for name in CELLS)
    return f"""* operating point for nodeset.inc
{header}
.temp {temp}
.param vdd={vdd}
{cells}
.include "{ROOT / 'benches' / 'parts.inc'}"
{bench_netlist(vdd)}
{guesses}
.control
set num_threads=1
op
print all > {dump}
.endc
.end
"""


def node_voltages(dump):
    values = {}
    for number, line in enumerate(Path(dump).read_text().splitlines(), 1):
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise ValueError(f"{dump}:{number}: unexpected line {line!r}")
        values[match[1]] = float(match[2])
    return values


def solve(pdk_root, corner, guesses=DEFAULT_GUESSES):
    name, process, vdd, temp, res, cap = corner
    header = kit_header(pdk_root, process, res, cap)
    with tempfile.TemporaryDirectory() as work:
        dump = Path(work) / "op.txt"
        (Path(work) / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (Path(work) / "op.sp").write_text(deck(header, vdd, temp, dump, guesses))
        run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True,
                             text=True, env={**os.environ, "SPICE_USERINIT_DIR": work})
        if run.returncode != 0 or not dump.exists():
            raise SystemExit(f"make_nodeset: ngspice failed at {name}\n"
                             f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        values = node_voltages(dump)
    # awake: the servo holds OUT and the sense amplifier holds MIC at VREFQ
    for node in ("out", "mic"):
        error = values.get(node, 0.0) - values.get("vrefq", 0.0)
        if abs(error) > 0.05:
            raise LockedUp(f"the operating point at {name} is locked up "
                           f"({node.upper()} - VREFQ = {error:.3f} V)")
    return vdd, values


class LockedUp(Exception):
    pass


def as_guesses(values):
    """A solution's bench and block nets as .nodeset lines."""
    return "\n".join(f".nodeset v({name})={value:.5f}" for name, value in sorted(values.items())
                     if guessed(name))


def solve_crossing(pdk_root, corner, fitted):
    """The crossing's awake solution, from the fitted guesses, then from each locked corner's."""
    tried = []
    candidates = [("the fit", fitted, None), ("a few nets", DEFAULT_GUESSES, None)]
    candidates += [(locked[0], None, locked) for locked in corners()]
    for label, guesses, locked in candidates:
        if locked is not None:
            try:
                guesses = as_guesses(solve(pdk_root, locked)[1])
            except LockedUp as error:
                tried.append(f"{label}: {error}")
                continue
        try:
            return solve(pdk_root, corner, guesses)
        except LockedUp as error:
            tried.append(f"from {label}: {error}")
    raise SystemExit(f"make_nodeset: no awake operating point at {corner[0]}\n  "
                     + "\n  ".join(tried))


# The pd bench's macro XAWAKE, powered down from operation, starts from the same solutions: its
# core is XAWAKE.XCORE and its bench nets carry the suffix a. VG is held by .ic through the
# operating point, as C_int holds it in operation: from guesses alone, the whole top with its
# sequencer fell back on gmin stepping at ss and landed on the locked state.
AWAKE_HEADER = ("* ---- nodeset_awake.inc : operating-point guesses for the pd bench's awake macro ----\n"
                "* Generated by scripts/make_nodeset.py from the guesses of nodeset.inc, named for\n"
                "* XAWAKE in benches/pd.sp, VG held by .ic; do not edit.")
AWAKE_NETS = {"mic": "mica", "out": "outa", "src": "srca", "vref": "vrefa", "iref": "irefa",
              "vg": "xawake.vg", "vrefq": "xawake.vrefq"}


def awake_line(line):
    """A nodeset.inc line for the pd bench's XAWAKE, or None for a net it does not have."""
    match = re.fullmatch(r"\.nodeset v\(([^)]+)\)=(.*)", line)
    if not match:
        raise ValueError(f"make_nodeset: unexpected guess line {line!r}")
    name, value = match[1], match[2]
    if name.startswith("xdut."):
        return f".nodeset v(xawake.xcore.{name[5:]})={value}"
    if name == "vg":
        return f".ic v({AWAKE_NETS[name]})={value}"
    if name in AWAKE_NETS:
        return f".nodeset v({AWAKE_NETS[name]})={value}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "benches" / "nodeset.inc"))
    parser.add_argument("--awake-out", default=str(ROOT / "benches" / "nodeset_awake.inc"),
                        help="the same guesses for the pd bench's awake macro")
    parser.add_argument("--corner", metavar="NAME,PROCESS,VDD,TEMP,RES,CAP",
                        help="one corner outside the locked ones: its own solution, as constants")
    parser.add_argument("--guesses", default=str(ROOT / "benches" / "nodeset.inc"),
                        help="with --corner: the fitted guesses to start from")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A").is_dir():
        sys.exit("make_nodeset: PDK_ROOT does not hold sky130A")

    if args.corner:
        fields = args.corner.split(",")
        if len(fields) != 6 or fields[1] not in ("tt", "ss", "ff", "sf", "fs"):
            sys.exit(f"make_nodeset: --corner {args.corner!r}: expected "
                     "NAME,PROCESS,VDD,TEMP,RES,CAP with a process of tt ss ff sf fs")
        try:
            corner = (fields[0], fields[1], float(fields[2]), float(fields[3]), fields[4],
                      fields[5])
        except ValueError:
            sys.exit(f"make_nodeset: --corner {args.corner!r}: VDD and TEMP must be numbers")
        # the locked corners' fit is the starting guess: a few guesses alone can land on a
        # locked state at a crossing
        fit = Path(args.guesses)
        if not fit.is_file():
            sys.exit(f"make_nodeset: {fit}: no fitted guesses to start the crossing from")
        guesses = "\n".join(line for line in fit.read_text().splitlines()
                              if line.startswith(".nodeset"))
        solutions = [solve_crossing(pdk_root, corner, guesses)]
        source = f"operating point of the ac bench's circuit at\n* {corner[0]}"
    else:
        try:
            solutions = [solve(pdk_root, corner) for corner in corners()]
        except LockedUp as error:
            sys.exit(f"make_nodeset: {error}")
        source = "nominal operating points of the ac\n* bench's circuit at the three corners"
    supplies = np.array([vdd for vdd, _ in solutions]) - VDD_TYPICAL
    names = sorted(set.intersection(*(set(values) for _, values in solutions)))
    degree = min(2, len(solutions) - 1)

    lines = ["* ---- nodeset.inc : operating-point guesses for the small-signal benches ----",
             f"* Generated by scripts/make_nodeset.py from the {source}; do not edit."]
    for name in names:
        if not guessed(name):
            continue
        levels = np.array([values[name] for _, values in solutions])
        coefficients = list(np.polyfit(supplies, levels, degree))[::-1] + [0.0] * (2 - degree)
        c0, c1, c2 = coefficients
        x = f"(vdd-{VDD_TYPICAL})"
        lines.append(f".nodeset v({name})={{{c0:.5f}{c1:+.5f}*{x}{c2:+.5f}*{x}*{x}}}")
    header = sum(line.startswith("*") for line in lines)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"make_nodeset: {len(lines) - header} nodes written to {args.out}")
    if not args.corner:
        awake = [AWAKE_HEADER] + [awake_line(line) for line in lines[header:]]
        awake = [line for line in awake if line]
        Path(args.awake_out).write_text("\n".join(awake) + "\n")
        print(f"make_nodeset: {len(awake) - 1} nodes written to {args.awake_out}")


if __name__ == "__main__":
    main()
