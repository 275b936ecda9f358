#!/usr/bin/env python3
# ---- plot_layout.py : PNG pictures of the drawn blocks ----
"""Draw a drawn block's GDS as a small PNG for the README and the records.

    $PYTHON_EXE scripts/plot_layout.py build/layout/sense_amp.gds doc/plots/sense_amp_layout.png

Needs KLayout's Python module (the `klayout` package).
"""
import argparse
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"plot_layout: KLayout's Python module is missing: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=(900, 700), metavar=("W", "H"))
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"plot_layout: {args.gds}: no such GDS (make -C layout)")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, *args.size)
    print(f"plot_layout: {args.png} written from {args.gds}")


if __name__ == "__main__":
    main()
