# ---- shoal_wake.py: a wake-up bench with its settled state ---------------------------------------
"""Run the released core's operating point, then a wake-up deck, at one corner, and print the
wake-up's figures against that operating point.

    python3 python/shoal_wake.py DECK SOURCE_V [--supply]

signoff runs it as a command bench, with the blocks in $SIGNOFF_NETLIST. The released core
(benches/settled.sp) carries a microphone whose source sits at SOURCE_V, the wake-up's own DC
point; it is a deck of its own because an operating point solved beside the unpowered macro fell
on the locked state at some corners. With --supply, times count from the supply reaching its
level (EN tied high through the ramp), and the records are named por_*.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shoal_meas import _measure_por, _measure_wake  # noqa: E402
from shoal_model import (SpiceError, _environment, prepare, run_spice,  # noqa: E402
                         signoff_spiceinit)

ROOT = Path(__file__).resolve().parent.parent
SETTLED = ROOT / "benches" / "settled.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the wake-up deck")
    parser.add_argument("source_v", type=float, help="the microphone source's DC level, V")
    parser.add_argument("--supply", action="store_true",
                        help="EN tied high: time from the supply, records por_*")
    args = parser.parse_args(argv)
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
        signoff_spiceinit(folder)

        deck = Path(args.deck)
        deck = prepare(deck if deck.is_absolute() else ROOT / deck, folder / deck.name,
                       (header, netlist), substitutions={"ROOT": ROOT})
        settled = prepare(SETTLED, folder / "settled.sp", (header, netlist),
                          {"source_v": args.source_v}, {"ROOT": ROOT})
        run_spice(settled, folder)
        run_spice(deck, folder)
        (_measure_por if args.supply else _measure_wake)(folder)
    except (KeyError, OSError, ValueError, SpiceError) as error:
        print(f"shoal_wake: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
