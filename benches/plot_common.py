"""Shared parts of the datasheet plots"""

import io
import pathlib

SIZE_INCHES = (6, 4)
DPI = 100
PALETTE_COLOURS = 96


def core_view(folder):
    """Return how the run in folder simulated the core, read from its netlists."""
    folder = pathlib.Path(folder)
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if path.exists():
            text = path.read_text(errors="replace")
            if "extracted by Magic" in text or "build/extracted/core.spice" in text:
                return "extracted core"
            return "schematic core"
    raise ValueError(f"no cells.spice or run.sp in {folder}")


def new_axes():
    """Return a figure of the datasheet size and its one set of axes."""
    # Import matplotlib here so that a missing package fails the plot alone
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.add_subplot()


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    write_small_png(buffer.getvalue(), path)


def shrink(path):
    """Rewrite a PNG in place with a small palette."""
    write_small_png(pathlib.Path(path).read_bytes(), path)


def write_small_png(data, path):
    # Map to a palette, because antialiased traces give a full-colour PNG several times the size
    from PIL import Image

    image = Image.open(io.BytesIO(data)).convert("RGB")
    image.quantize(colors=PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT).save(path, format="PNG", optimize=True)
    print(f"wrote {path} ({pathlib.Path(path).stat().st_size / 1024:.0f} kB)")
