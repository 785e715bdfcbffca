"""PNG writing shared by the datasheet plots."""

import io

from PIL import Image


def save_small(figure, path, dpi=100, colours=64):
    """Save a figure as a palette PNG, which keeps a plot of dense waveforms to a few tens of kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
