"""Layout plot of the routed logic."""

import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "layout_logic.png"
PIXELS = 480

# GDS layers drawn, M1 to M7, and their colours
SHOWN = {
    (19, 0): 0xb0b0b0, (20, 0): 0x3060d0, (30, 0): 0x30a040, (40, 0): 0xe08020,
    (50, 0): 0xd02040, (60, 0): 0x8040c0, (70, 0): 0x604020,
}
SIZE_LIMIT = 150_000


def log(text):
    print(f"layout_plot: {text}", file=sys.stderr, flush=True)


def render(gds, layers, png, pixels):
    """Draw the GDS with KLayout's own view, run under the Python that has the klayout module."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Show the metals alone, each in one solid colour
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current().dup()
        colour = SHOWN.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = properties.frame_color = colour
            properties.dither_pattern = 0
        view.set_layer_properties(entry, properties)
        entry.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), pixels, pixels, 0, 2, 0, db.DBox(), False)


def plot(folder, output, pixels=PIXELS):
    """Render the run's final GDS and write it with a title that names the run."""
    work = Path(folder).resolve() / "flow"
    gds = work / "results" / "asap7" / "dasher_lane" / "base" / "6_final.gds"
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, layers):
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE is not set, so no Python with the klayout module is known")

    # Render in the klayout Python, then title the image here
    with tempfile.TemporaryDirectory(dir="/tmp") as scratch:
        raw = Path(scratch) / "layout.png"
        log(f"rendering {gds}")
        subprocess.run([python, __file__, "--render", str(gds), str(layers), str(raw), str(pixels)], check=True)

        from . import plots
        plt = plots.pyplot()
        image = plt.imread(raw)
        made = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(gds.stat().st_mtime))
        title = f"dasher_lane routed on ASAP7, flow run of {made}"
        figure, axes = plt.subplots(figsize=(5, 5.25), dpi=100)
        axes.imshow(image, interpolation="nearest")
        axes.set_axis_off()
        axes.set_title(title, fontsize=8)
        figure.tight_layout()
        output = Path(output)
        output.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(output, metadata={"Title": title, "Source": str(gds.relative_to(work)),
                                         "Software": "dasher.layout_plot with KLayout"})
        plt.close(figure)

    size = output.stat().st_size
    log(f"wrote {output}, {size} bytes")
    if size > SIZE_LIMIT:
        raise RuntimeError(f"{output} is {size} bytes, over {SIZE_LIMIT}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the routed logic from a flow run folder.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "flow"), help="run folder of the flow bench")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--render", nargs=4, metavar=("GDS", "LAYERS", "PNG", "PIXELS"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        if args.render:
            gds, layers, png, pixels = args.render
            render(gds, layers, png, int(pixels))
        else:
            plot(args.folder, args.output)
    except (OSError, RuntimeError, subprocess.CalledProcessError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
