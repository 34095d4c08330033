#!/usr/bin/env python3
# ============================================================================
# layout_plot.py    PNG of the drawn core for the datasheet
# ============================================================================
# Writes doc/layout.png from build/layout/hokdec_core.gds, with the kit's
# layer colours. Run it with $PYTHON_EXE, which has the klayout module.

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/hokdec_core.gds"
    target = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/layout.png"
    for path in (source, LAYERS):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(round(WIDTH * box.height() / box.width())))
    view.save_image(str(target), WIDTH, height)
    print(f"wrote {target} ({WIDTH} x {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
