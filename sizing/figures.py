import io

from matplotlib.figure import Figure
from PIL import Image

DPI = 100
PALETTE_COLORS = 128


def new(width, height, **layout):
    figure = Figure(figsize=(width, height), dpi=DPI)
    return figure, figure.subplots(**layout)


def save(figure, path):
    """Write the figure as a palette PNG."""
    # Antialiased curves give a true-colour PNG of over 100 kB. A palette keeps it near a
    # third of that without visible loss.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=PALETTE_COLORS).save(path, optimize=True)
