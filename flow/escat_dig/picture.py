# ============================================================================
# picture.py  Picture of the routed escat_dig block
# ============================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = "results/ihp-sg13g2/escat_dig/base/6_final.gds"
LAYER_PROPERTIES = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
SIZE = 600


def main():
    parser = argparse.ArgumentParser(description="Writes a PNG of the routed escat_dig block.")
    parser.add_argument("flow_dir", help="folder of a finished flow run")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(Path(args.flow_dir) / GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.png, SIZE, SIZE, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
