"""Plot the ramp bench's waveforms (VIN, VOUT, NW and the top plates v1, v2) as a small PNG for the datasheet."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tensiondoubler import measure  # noqa: E402

TRACES = [("vin", "VIN", "black"), ("vout", "VOUT", "tab:red"), ("nw", "NW", "tab:blue"),
          ("v1", "v1", "tab:green"), ("v2", "v2", "tab:olive")]


def plot(waves, path, corner, source, width_px=800, dpi=100):
    time = waves["time"] * 1e6
    traces = [(measure.wave(waves, name), label, colour, name in ("v1", "v2")) for name, label, colour in TRACES]
    figure, axes = plt.subplots(figsize=(width_px / dpi, 0.55 * width_px / dpi), dpi=dpi)
    # the top plates swing every period, so they are drawn thin and under the rails
    for values, label, colour, thin in traces:
        axes.plot(time, values, label=label, color=colour, linewidth=0.4 if thin else 1.4,
                  alpha=0.6 if thin else 1.0, zorder=1 if thin else 2, rasterized=thin)
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Start-up ramp at {corner}, from the {source}", fontsize=11)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8, ncol=5, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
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
