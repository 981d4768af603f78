"""doc/layout.png, a picture of the drawn channel, from build/layout/quaspad_channel.gds."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def block_label(view, box, name, above=False):
    """Outline of a placed block, named inside its top right corner or above its top left one."""
    label = lay.Annotation()
    label.style = lay.Annotation.StyleLine
    label.outline = lay.Annotation.OutlineBox
    label.fmt = name
    label.fmt_x = ""
    label.fmt_y = ""
    if above:
        label.p1 = db.DPoint(box.left, box.top)
        label.p2 = db.DPoint(box.right, box.bottom)
        label.main_position = lay.Annotation.PositionP1
        label.main_xalign = lay.Annotation.AlignLeft
        label.main_yalign = lay.Annotation.AlignBottom
    else:
        label.p1 = box.p1
        label.p2 = box.p2
        label.main_position = lay.Annotation.PositionP2
        label.main_xalign = lay.Annotation.AlignRight
        label.main_yalign = lay.Annotation.AlignTop
    view.insert_annotation(label)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "quaspad_channel.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "layout.png"))
    parser.add_argument("--width", type=int, default=400)
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"layout_plot: {gds} is missing; run make layout first", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        print("layout_plot: no layer properties at PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    top = view.cellview(index).layout().top_cell()
    if top.name != "quaspad_channel":
        print(f"layout_plot: top cell is {top.name}, expected quaspad_channel", file=sys.stderr)
        return 1
    blocks = [(instance.cell.name.removeprefix("quaspad_"), instance.dbbox()) for instance in top.each_inst()]
    if len(blocks) != 7:
        print(f"layout_plot: {len(blocks)} blocks placed in the top cell, expected 7", file=sys.stderr)
        return 1
    # The three anode-side blocks are too small for their names, so they share one label.
    small = sorted((name, box) for name, box in blocks if name in ("load", "pullup", "reset"))
    for name, box in blocks:
        if (name, box) not in small:
            block_label(view, box, name)
    group = db.DBox()
    for _, box in small:
        group += box
    block_label(view, group, ", ".join(name for name, _ in small), above=True)

    # scale bar of 10 um under the cell
    whole = top.dbbox()
    scale = lay.Annotation()
    scale.p1 = db.DPoint(whole.right - 10, whole.bottom - 3)
    scale.p2 = db.DPoint(whole.right, whole.bottom - 3)
    scale.style = lay.Annotation.StyleRuler
    scale.fmt = "10 um"
    view.insert_annotation(scale)

    shown = whole.enlarged(3, 6)
    height = round(args.width * shown.height() / shown.width())
    view.resize(args.width, height)
    view.zoom_box(shown)
    view.save_image(args.out, args.width, height)
    print(f"layout_plot: {whole.width():.1f} by {whole.height():.1f} um, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
