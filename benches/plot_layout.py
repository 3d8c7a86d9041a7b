"""Picture of the routed controller from the flow's GDS, drawn with the asap7 layer properties."""
import argparse
import datetime
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "rx_ctrl" / "base" / "6_final.gds"
OUTPUT = ROOT / "doc" / "controller_layout.png"
TITLE_LAYER = (255, 0)
SHOWN = {"M2", "M3", "M4", "M5", "M6", "M7", "V1", "V2", "V3", "V4", "V5", "V6", "BOUNDARY"}
WIDTH = 640
SIZE_LIMIT = 200_000


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("plot_layout: FLOW_HOME is not set")
    path = pathlib.Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {path}")
    return path


def add_title(layout, top, title):
    # The title is drawn as polygons, so it scales with the die and needs no font setting.
    box = top.dbbox()
    generator = db.TextGenerator.default_generator()
    text = generator.text(title, layout.dbu, 1.0)
    width = text.bbox().width() * layout.dbu
    text = generator.text(title, layout.dbu, 0.95 * box.width() / width)
    gap = 0.03 * box.height()
    shift = db.Trans(db.Point(round(box.left / layout.dbu), round((box.top + gap) / layout.dbu)))
    top.shapes(layout.layer(*TITLE_LAYER)).insert(text.transformed(shift))


def plot(gds, output, title):
    if not gds.is_file():
        raise SystemExit(f"plot_layout: no GDS at {gds}; run make flow first")
    view = lay.LayoutView()
    # the platform's colours are pale, made for a dark background
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    add_title(layout, top, title)

    view.load_layer_props(str(layer_properties()))
    for layer in view.each_layer():
        words = layer.name.replace("/", " ").split()
        layer.visible = layer.source_datatype == 0 and len(words) > 2 and words[2] in SHOWN
    title = lay.LayerProperties()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
    title.fill_color = 0xffffff
    title.frame_color = 0xffffff
    title.dither_pattern = 0
    view.insert_layer(view.end_layers(), title)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), WIDTH, height, 0, 0, 0, db.DBox(), False)
    size = output.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_layout: {output} is {size} bytes, over {SIZE_LIMIT}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--title", help="default: the run that wrote the GDS")
    args = parser.parse_args(argv)
    gds = pathlib.Path(args.gds)
    title = args.title
    if title is None and gds.is_file():
        made = datetime.date.fromtimestamp(gds.stat().st_mtime).isoformat()
        title = f"rx_ctrl on asap7, flow/run.sh of {made}"
    size = plot(gds, pathlib.Path(args.out), title)
    print(f"plot_layout: wrote {args.out} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
