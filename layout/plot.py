# Layout pictures for the documentation
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"gorkey_extractor": "doc/extractor_layout.png", "gorkey_detector": "doc/detector_layout.png"}
WIDTH = 900

# Leave out the marker layers that only clutter the picture
HIDDEN = ("Substrate", "HeatTrans", "TEXT", "nBuLay", "pSD", "Vmim", "Cont", "Via", "TopVia")

for block, picture in BLOCKS.items():
    gds = ROOT / "build/layout" / f"{block}.gds"
    if not gds.exists():
        sys.exit(f"{gds} is missing; run layout/{block.split('_')[1]}.py first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(draw.LAYER_MAP))
    for node in view.each_layer():
        if node.name.startswith(HIDDEN) or ".drawing" not in node.name:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    target = ROOT / picture
    view.save_image_with_options(str(target), WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {picture}: {WIDTH} x {height} px, {target.stat().st_size // 1024} kB")
