"""Routed naiphase_ctrl as a PNG, from the flow's final GDS: $PYTHON_EXE bench/plot_flow.py RUN_FOLDER PNG."""
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("results") / "asap7" / "naiphase" / "base" / "6_final.gds"
SIZE = 600


def main(run, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(Path(run) / GDS), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)


if __name__ == "__main__":
    main(*sys.argv[1:3])
