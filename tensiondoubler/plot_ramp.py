"""Plot the ramp bench's waveforms (VIN, VOUT, NW, the top plates v1, v2) and the well margin as a small PNG."""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tensiondoubler import measure  # noqa: E402
from tensiondoubler.plots import save_small  # noqa: E402

TRACES = [("vin", "VIN", "black"), ("vout", "VOUT", "tab:red"), ("nw", "NW", "tab:blue"),
          ("v1", "v1", "tab:green"), ("v2", "v2", "tab:olive")]


WELL_LIMIT = -0.25


def plot(waves, path, corner, source, width_px=800, dpi=100):
    time = waves["time"] * 1e6
    traces = [(measure.wave(waves, name), label, colour, name in ("v1", "v2")) for name, label, colour in TRACES]
    terminals = np.max([measure.wave(waves, name) for name in ("v1", "v2", "vout")], axis=0)
    margin = measure.wave(waves, "nw") - terminals
    figure, (axes, lower) = plt.subplots(2, 1, figsize=(width_px / dpi, 0.7 * width_px / dpi), dpi=dpi, sharex=True,
                                         gridspec_kw={"height_ratios": [2.2, 1]})
    # the top plates swing every period, so they are drawn thin and under the rails
    for values, label, colour, thin in traces:
        axes.plot(time, values, label=label, color=colour, linewidth=0.4 if thin else 1.4,
                  alpha=0.6 if thin else 1.0, zorder=1 if thin else 2, rasterized=thin)
    axes.set_xlim(time[0], time[-1])
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Start-up ramp at {corner}, from the {source}", fontsize=11)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8, ncol=5, framealpha=0.9)

    least = int(np.argmin(margin))
    lower.plot(time, margin, color="tab:blue", linewidth=0.6, rasterized=True)
    lower.axhline(WELL_LIMIT, color="black", linewidth=0.8, linestyle="--", label=f"limit {WELL_LIMIT:g} V")
    lower.plot(time[least], margin[least], "o", color="tab:red", markersize=4)
    lower.annotate(f"least {margin[least]:.3f} V at {time[least]:.2f} us", (time[least], margin[least]),
                   xytext=(8, -4), textcoords="offset points", fontsize=8, va="top")
    lower.set_ylim(min(WELL_LIMIT, margin[least]) - 0.1, max(0.3, min(float(np.max(margin)), 1.5)))
    lower.set_xlabel("time (us)")
    lower.set_ylabel("NW less highest\nterminal (V)", fontsize=9)
    lower.grid(True, linewidth=0.3)
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    save_small(figure, path, dpi)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.plot_ramp")
    parser.add_argument("run", help="run folder holding ramp.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True, help="corner named in the title, for example tt")
    parser.add_argument("--source", default="schematic", help="netlist simulated, for example schematic")
    args = parser.parse_args(argv)
    try:
        waves = measure.read_waves(os.path.join(args.run, "ramp.txt"))
        plot(waves, args.output, args.corner, args.source)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
