# Generates doc/CELL.png, a plan view of build/layout/CELL.gds (strip or array), and its caption
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH = {"strip": 420, "array": 1200}

# IHP SG13G2 GDS layers, drawn bottom to top
LAYERS = [
    ("NWell", 31, 0, 0x268c6b, 1),
    ("Activ", 1, 0, 0x00ff00, 5),
    ("GatPoly", 5, 0, 0xbf4026, 5),
    ("Metal1", 8, 0, 0x39bfff, 9),
    ("Metal2", 10, 0, 0xccccd9, 9),
    ("Metal3", 30, 0, 0xd80000, 9),
    ("Metal4", 50, 0, 0x93e837, 9),
    ("Metal5", 67, 0, 0xdcd146, 10),
    ("MIM", 36, 0, 0x268c6b, 2),
    ("TopMetal1", 126, 0, 0xffe6bf, 10),
    ("TopMetal2", 134, 0, 0xff8000, 2),
]


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "strip"
    if cell not in WIDTH:
        sys.exit(f"usage: strip_png.py [{' | '.join(WIDTH)}]")
    gds = ROOT / f"build/layout/{cell}.gds"
    png = ROOT / f"doc/{cell}.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = WIDTH[cell]
    view.save_image(str(png), width, round(width * box.height() / box.width()))

    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", "layout"],
                            capture_output=True, text=True, check=True).stdout.strip()
    caption = (f"doc/{cell}.png: scripts/strip_png.py {cell} on build/layout/{cell}.gds "
               f"from layout/{cell}.tcl and layout/slice.tcl at commit {commit}\n")
    png.with_name(f"{cell}.png.txt").write_text(caption)


if __name__ == "__main__":
    main()
