import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Picture of the drawn oscillator from its GDS.")
    parser.add_argument("gds", nargs="?", default="build/layout/oscillator.gds")
    parser.add_argument("--out", default=Path(__file__).with_name("oscillator_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=1000)
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        raise SystemExit(f"{arguments.gds} is missing; make layout writes it")
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), 0)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.out), arguments.width, arguments.height)


if __name__ == "__main__":
    main()
