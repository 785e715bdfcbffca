"""Load and clock sweeps of the model beside whole-circuit points from signoff runs, recorded with their plots."""

import argparse
import dataclasses
import glob
import math
import os
import re
import subprocess
import sys
import textwrap

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

from tensiondoubler import measure  # noqa: E402
from tensiondoubler.decks import RunError, tran_stop  # noqa: E402
from tensiondoubler.plots import save_small  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STYLES = {"tt": "-", "ss_hot": "--", "ss_cold": ":", "ff_cold": "-."}
LOADS = np.logspace(math.log10(10e-6), math.log10(2e-3), 61)
CLOCKS = np.logspace(math.log10(2e6), math.log10(100e6), 61)
CLOCK_TICKS = [2, 5, 10, 20, 50, 100]
SPECTRUM_LOAD = 1e-3
HARMONICS = 10
LOAD_TOLERANCE = 0.02

# point kind: signoff bench, waveform file, RANGE high
KINDS = {"hi_load": ("hi_load", "hi_load.txt", True), "hi_clock": ("hi_load", "hi_load.txt", True),
         "hi_slow": ("hi_slow", "hi_slow.txt", True), "lo_load": ("lo", "lo.txt", False),
         "lo_long": ("lo_long", "lo_long.txt", False)}
LOG = re.compile(r"^(hi_load|hi_clock|hi_slow|lo_load|lo_long)_([0-9.]+[a-z]?)\.log$")

# measured window: 500 ns in RANGE high, two pump periods (1 us) in RANGE low, as the hi and lo benches take them
WINDOW_HIGH = 500e-9
PERIODS_LOW = 2
DIVIDER_LOW = 10


class SweepError(Exception):
    pass


@dataclasses.dataclass
class Point:
    name: str
    kind: str
    log: str
    folder: str
    range_high: bool
    vin: float = math.nan
    load_a: float = math.nan
    clock_s: float = math.nan
    figures: dict = dataclasses.field(default_factory=dict)
    spectrum: list = dataclasses.field(default_factory=list)
    failure: str = ""

    @property
    def f_clk(self):
        return 1.0 / self.clock_s


def number(text):
    """A SPICE number with an optional scale letter (2m, 200u, 25n, 1.08)."""
    try:
        return measure.seconds(text)
    except ValueError:
        raise SweepError(f"'{text}' is not a number") from None


def deck_parameters(lines):
    """The last plain value given to each .param name in a deck, as ngspice takes it."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for assignment in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[len(words[0]):]):
            name, value = assignment
            try:
                found[name.lower()] = number(value)
            except SweepError:
                pass
    return found


def pump_window(point):
    if point.range_high:
        count = WINDOW_HIGH / point.clock_s
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise SweepError(f"a clock period of {point.clock_s * 1e9:g} ns does not divide the {WINDOW_HIGH * 1e9:g} ns "
                             "window into whole periods")
        return point.clock_s, int(round(count))
    return DIVIDER_LOW * point.clock_s, PERIODS_LOW


def ripple_spectrum(waves, period, count, harmonics, samples_per_period=1000):
    """Peak amplitude in mV of VOUT at each harmonic of the pump frequency, over whole periods of the settled window."""
    start, stop = measure.settled_window(waves, period, count)
    total = count * samples_per_period
    time = start + (stop - start) * np.arange(total) / total
    vout = np.interp(time, waves["time"], measure.wave(waves, "vout"))
    lines = np.fft.rfft(vout - vout.mean()) / total
    if harmonics * count >= len(lines):
        raise measure.MeasureError(f"{harmonics} harmonics need more than {samples_per_period} samples a period")
    return [(k / period, 2e3 * abs(lines[k * count])) for k in range(1, harmonics + 1)]


def point_figures(waves, point):
    period, count = pump_window(point)
    start, stop = measure.settled_window(waves, period, count)
    time = waves["time"]
    load = measure.mean(time, measure.wave(waves, "iload"), start, stop)
    if not math.isfinite(load) or abs(load - point.load_a) > LOAD_TOLERANCE * point.load_a:
        raise SweepError(f"the load drew {load * 1e6:.4g} uA, not the {point.load_a * 1e6:.4g} uA set")
    vin = measure.mean(time, measure.wave(waves, "vin"), start, stop)
    vout = measure.vout_v(waves, period, count)
    return {"vout_v": vout, "ripple_mv": measure.ripple_mv(waves, period, count),
            "eff_pct": measure.eff_pct(waves, period, count), "iin_ua": measure.iin_ua(waves, period, count),
            "drop_ohm": (2 * vin - vout) / load, "well_margin_v": measure.well_margin_v(waves)}


def failure_line(log):
    """The first line of a signoff log that says why a run gave nothing."""
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError:
        return f"no log {log}"
    for line in text.splitlines():
        if re.search(r"error|fail|timestep too small|no value|stopped|not settled", line, re.IGNORECASE):
            return line.strip()[:300]
    return ""


def read_point(runs, log_name):
    match = LOG.match(log_name)
    if not match:
        raise SweepError(f"{log_name}: not a sweep log")
    kind = match.group(1)
    bench, wave_file, range_high = KINDS[kind]
    name = log_name[:-len(".log")]
    point = Point(name, kind, os.path.join(runs, log_name), os.path.join(runs, name), range_high)
    try:
        found = sorted(glob.glob(os.path.join(point.folder, "spec", bench, "*", "run.sp")))
        if len(found) != 1:
            reason = failure_line(point.log)
            raise SweepError(f"{len(found)} run decks of bench {bench} in {point.folder}" + f" ({reason})" * bool(reason))
        deck = found[0]
        with open(deck) as handle:
            lines = handle.read().splitlines()
        parameters = deck_parameters(lines)
        for needed in ("vdd", "iload"):
            if needed not in parameters:
                raise SweepError(f"{deck} sets no {needed}")
        point.vin, point.load_a = parameters["vdd"], parameters["iload"]
        point.clock_s = parameters.get("tclk", 50e-9)
        stop = tran_stop(lines, deck)
        waves = measure.read_waves(os.path.join(os.path.dirname(deck), wave_file))
        if waves["time"][-1] < stop * (1 - 1e-6):
            raise SweepError(f"{wave_file} stops at {waves['time'][-1] * 1e6:.4g} us, short of {stop * 1e6:.4g} us "
                             f"({failure_line(os.path.join(os.path.dirname(deck), 'run.log')) or 'see its run.log'})")
        point.figures = point_figures(waves, point)
        if kind == "hi_load" and abs(point.load_a - SPECTRUM_LOAD) < 1e-9 and abs(point.clock_s - 50e-9) < 1e-15:
            period, count = pump_window(point)
            point.spectrum = ripple_spectrum(waves, period, count, HARMONICS)
    except (SweepError, RunError, measure.MeasureError, OSError) as error:
        point.failure = str(error)
    return point


def read_points(runs):
    if not os.path.isdir(runs):
        raise SweepError(f"{runs}: no such folder of sweep runs")
    names = sorted(name for name in os.listdir(runs) if LOG.match(name))
    return [read_point(runs, name) for name in names]


def load_model():
    from tensiondoubler import model
    return model


def read_parameters(model, runs, vin):
    """{corner: Parameters} taken at VIN from the model bench's runs, and {corner: reason} for those missing."""
    failures = (OSError, ValueError, KeyError, TypeError, getattr(model, "ModelError", ValueError))
    found, missing = {}, {}
    for corner in CORNERS:
        paths = sorted(glob.glob(os.path.join(runs, f"model_{corner}", "**", "model_params.json"), recursive=True))
        chosen, reasons = [], []
        for path in paths:
            try:
                parameters = model.Parameters.from_json(path)
            except failures as error:
                reasons.append(f"{path}: {error}")
                continue
            supply = getattr(parameters, "vdd_v", vin)
            if abs(supply - vin) < 1e-6:
                chosen.append(parameters)
            else:
                reasons.append(f"{path} holds VIN {supply:g} V")
        if len(chosen) == 1:
            found[corner] = chosen[0]
            continue
        log = failure_line(os.path.join(runs, f"model_{corner}.log"))
        reasons += [log] if log else []
        missing[corner] = (f"{len(chosen)} parameter files at VIN {vin:g} V under {runs}/model_{corner}"
                           + (f" ({'; '.join(reasons)})" if reasons else ""))
    return found, missing


def evaluated(model, parameters, vin, load, range_high=True, f_clk=None):
    """The model's figures, or None where it refuses the point (a clock whose dead times fill the period)."""
    try:
        return model.evaluate(parameters, vin, float(load), range_high=range_high, f_clk=f_clk)
    except getattr(model, "ModelError", ValueError):
        return None


def model_figure(model, parameters, point):
    result = evaluated(model, parameters, point.vin, point.load_a, point.range_high, point.f_clk)
    if result is None:
        return {}
    figures = {name: float(result[name]) for name in ("vout_v", "ripple_mv", "eff_pct", "rout_ohm")}
    figures["drop_ohm"] = (2 * point.vin - figures["vout_v"]) / point.load_a
    return figures


def load_slope(points):
    """(CLK frequency, ohm, lightest, heaviest): the fall of VOUT over the rise of load between the lightest and
    heaviest RANGE high runs at the 20 MHz clock, or None with fewer than two."""
    chosen = sorted((point for point in points if point.kind == "hi_load" and not point.failure
                     and abs(point.clock_s - 50e-9) < 1e-15), key=lambda point: point.load_a)
    if len(chosen) < 2 or chosen[-1].load_a <= chosen[0].load_a:
        return None
    light, heavy = chosen[0], chosen[-1]
    slope = (light.figures["vout_v"] - heavy.figures["vout_v"]) / (heavy.load_a - light.load_a)
    return light.f_clk, slope, light, heavy


def curve(model, parameters, vin, range_high, name):
    results = [evaluated(model, parameters, vin, load, range_high) for load in LOADS]
    return np.array([math.nan if result is None else float(result[name]) for result in results])


# plots

def finish(figure, path):
    figure.tight_layout()
    save_small(figure, path)
    plt.close(figure)


def plot_load(model, parameters, points, vin, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True)
    for range_high, colour, label in ((True, "tab:red", "RANGE high"), (False, "tab:blue", "RANGE low")):
        for corner, values in parameters.items():
            style = dict(color=colour, linestyle=STYLES[corner], linewidth=1.4 if corner == "tt" else 0.8)
            title = f"{label}, model {corner}"
            upper.plot(LOADS * 1e3, curve(model, values, vin, range_high, "vout_v"), label=title, **style)
            lower.plot(LOADS * 1e3, curve(model, values, vin, range_high, "eff_pct"), **style)
        chosen = [point for point in points if point.kind in ("hi_load", "lo_load", "lo_long")
                  and point.range_high == range_high
                  and not point.failure and abs(point.clock_s - 50e-9) < 1e-15]
        if chosen:
            loads = [point.load_a * 1e3 for point in chosen]
            upper.plot(loads, [point.figures["vout_v"] for point in chosen], "o", color=colour,
                       label=f"{label}, transistors tt")
            lower.plot(loads, [point.figures["eff_pct"] for point in chosen], "o", color=colour)
    upper.axhline(1.90, color="black", linewidth=0.6)
    upper.annotate("1.90 V", (LOADS[0] * 1e3, 1.90), xytext=(2, 3), textcoords="offset points", fontsize=8)
    upper.set_ylim(1.5, 2 * vin + 0.05)
    upper.set_ylabel("VOUT (V)")
    upper.set_title(f"Output and efficiency against load, VIN {vin:g} V, CLK 20 MHz", fontsize=11)
    upper.legend(fontsize=7, ncol=2, loc="lower left")
    lower.set_ylim(0, 100)
    lower.set_ylabel("efficiency (%)")
    lower.set_xlabel("load (mA)")
    lower.set_xscale("log")
    lower.set_xlim(LOADS[0] * 1e3, LOADS[-1] * 1e3)
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    finish(figure, path)


def plot_impedance(model, parameters, points, vin, path):
    figure, axes = plt.subplots(figsize=(7, 4.4))
    for corner, values in parameters.items():
        results = [evaluated(model, values, vin, SPECTRUM_LOAD, True, float(f)) for f in CLOCKS]

        def trace(name):
            return [math.nan if result is None else float(result[name]) for result in results]

        axes.plot(CLOCKS / 1e6, trace("rout_ohm"), color="tab:red", linestyle=STYLES[corner],
                  linewidth=1.4 if corner == "tt" else 0.8, label=f"model {corner}")
        if corner == "tt":
            drop = [(2 * vin - value) / SPECTRUM_LOAD for value in trace("vout_v")]
            axes.plot(CLOCKS / 1e6, drop, color="tab:purple", linewidth=0.8,
                      label="model tt, (2 VIN - VOUT) / load")
            axes.plot(CLOCKS / 1e6, trace("rssl_ohm"), color="gray", linestyle="--", linewidth=0.8,
                      label="slow-switching limit, tt")
            axes.plot(CLOCKS / 1e6, trace("rfsl_ohm"), color="gray", linestyle=":", linewidth=0.8,
                      label="fast-switching limit, tt")
    chosen = [point for point in points if point.range_high and not point.failure
              and abs(point.load_a - SPECTRUM_LOAD) < 1e-9]
    if chosen:
        axes.plot([point.f_clk / 1e6 for point in chosen], [point.figures["drop_ohm"] for point in chosen], "o",
                  color="tab:purple", label="transistors tt, (2 VIN - VOUT) / load")
    slope = load_slope(points)
    if slope:
        frequency, ohm, light, heavy = slope
        axes.plot([frequency / 1e6], [ohm], "s", color="tab:red",
                  label=f"transistors tt, slope from {scaled(light.load_a, 'A')} to {scaled(heavy.load_a, 'A')}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(CLOCKS[0] / 1e6, CLOCKS[-1] / 1e6)
    axes.set_ylim(30, 3000)
    axes.set_xticks(CLOCK_TICKS)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("CLK frequency (MHz), RANGE high")
    axes.set_ylabel("output impedance (ohm)")
    axes.set_title(f"Output impedance at 1 mA, VIN {vin:g} V", fontsize=11)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, path)


def plot_spectrum(model_lines, transistor_lines, vin, path):
    figure, axes = plt.subplots(figsize=(7, 3.8))
    width = 4.0
    if model_lines:
        axes.bar([f / 1e6 - width / 2 for f, _ in model_lines], [max(a, 1e-4) for _, a in model_lines], width,
                 color="tab:gray", label="model tt")
    if transistor_lines:
        axes.bar([f / 1e6 + width / 2 for f, _ in transistor_lines], [max(a, 1e-4) for _, a in transistor_lines], width,
                 color="tab:red", label="transistors tt")
    axes.set_yscale("log")
    axes.set_ylim(bottom=1e-2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("peak amplitude (mV)")
    axes.set_title(f"VOUT ripple spectrum at 1 mA, RANGE high, VIN {vin:g} V", fontsize=11)
    axes.grid(True, axis="y", which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, path)


# record

def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def scaled(value, unit):
    if unit == "A":
        return f"{value * 1e3:g} mA" if value >= 1e-3 else f"{value * 1e6:g} uA"
    return f"{value / 1e6:g} MHz"


def figure_text(value, digits):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def record(path, points, parameters, missing, modelled, spectrum_rows, runs, vin, plots):
    lines = [".. generated by tensiondoubler/sweeps.py (make sweeps); edit the generator, not this file", "",
             "Load and clock sweeps", "=====================", "",
             ("The curves come from the model with the parameters of its bench at each corner. " if parameters else "")
             + f"The transistor points are whole-circuit runs at tt and VIN {vin:g} V (schematic, with td_switches, "
             f"td_wellpump and td_lshift extracted), recorded by ``make sweeps`` at commit {commit()} from {runs}. "
             "Each point names its run folder, which holds the signoff log and the deck. The logic runs in Icarus and "
             "draws no current, so the transistor efficiency counts the analog blocks alone.", ""]
    if not parameters:
        lines += ["No model curve or model figure is given, because the model's parameters are missing at every "
                  "corner (see Failures).", ""]
    lines += ["Transistor points", "-----------------", ""]
    rows = []
    for point in points:
        if point.failure:
            continue
        model = modelled.get(point.name, {})
        rows.append([point.name, "high" if point.range_high else "low", scaled(point.load_a, "A"),
                     scaled(point.f_clk, "Hz"), figure_text(point.figures["vout_v"], 4),
                     figure_text(model.get("vout_v"), 4), figure_text(point.figures["eff_pct"], 1),
                     figure_text(model.get("eff_pct"), 1), figure_text(point.figures["ripple_mv"], 1),
                     figure_text(model.get("ripple_mv"), 1), figure_text(point.figures["drop_ohm"], 1),
                     figure_text(model.get("drop_ohm"), 1), figure_text(model.get("rout_ohm"), 1),
                     figure_text(point.figures["well_margin_v"], 3)])
    if rows:
        lines += table(["Run", "RANGE", "Load", "CLK", "VOUT (V)", "model", "Eff. (%)", "model", "Ripple (mV)",
                        "model", "Drop (ohm)", "model", "Model Rout (ohm)", "Well (V)"], rows)
    else:
        lines += ["No transistor point gave figures.", ""]
    lines += ["VOUT, ripple and efficiency are taken over the last 500 ns (RANGE high) or the last two pump periods "
              "(RANGE low), which the settled rule of the benches must accept. The drop is twice the mean VIN at the "
              "pin less VOUT, over the load current. It counts the loss of the no-load output to the top-plate "
              "parasitics and the current that the level shifters draw from VOUT, so it stands above the model's "
              "output impedance, which leaves both out. The well margin covers the whole run.", ""]
    slope = load_slope(points)
    if slope:
        frequency, ohm, light, heavy = slope
        model_rout = modelled.get(heavy.name, {}).get("rout_ohm")
        lines += [f"Between {light.name} and {heavy.name} at {scaled(frequency, 'Hz')} VOUT falls by "
                  f"{(light.figures['vout_v'] - heavy.figures['vout_v']) * 1e3:.1f} mV, an incremental output "
                  f"impedance of {ohm:.1f} ohm" + (f", against the model's {model_rout:.1f} ohm." if model_rout
                                                   else "."), ""]

    lines += ["Failures", "--------", ""]
    failures = [f"- {point.name}: {point.failure}" for point in points if point.failure]
    failures += [f"- model parameters at {corner}: {reason}" for corner, reason in missing.items()]
    lines += (failures or ["None."]) + [""]

    lines += ["Ripple spectrum", "---------------", ""]
    if spectrum_rows:
        lines += ["Peak amplitude of each harmonic of the pump frequency, at 1 mA, RANGE high, tt. The transistor "
                  "lines come from the settled VOUT window of the 1 mA run (hi_load_1m), whole periods, no taper. The model "
                  "takes both phases as equal, so it gives no line at the odd multiples of the clock, where the "
                  "transistor lines come from the difference between the phases.", ""]
        lines += table(["Harmonic", "Frequency", "Transistors (mV)", "Model (mV)"], spectrum_rows)
    else:
        lines += ["No spectrum: the 1 mA run or the model gave none.", ""]

    lines += ["Plots", "-----", ""]
    for name in plots:
        lines += [f".. image:: plots/{os.path.basename(name)}", ""]
    if parameters:
        lines += [f"Model corners drawn: {', '.join(parameters)}.", ""]
    wrapped = []
    for line in lines:
        plain = not line.startswith(("=", "..", "-", " ")) and "  " not in line
        wrapped += textwrap.wrap(line, 115, break_on_hyphens=False) if plain and len(line) > 115 else [line]
    with open(path, "w") as handle:
        handle.write("\n".join(wrapped))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.sweeps")
    parser.add_argument("--runs", default="build/sweeps", help="folder of the sweep runs and their logs")
    parser.add_argument("--vdd", type=float, default=1.08, help="VIN of the model curves")
    parser.add_argument("--record", default="doc/sweeps.rst")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)

    try:
        points = read_points(args.runs)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        model = load_model()
        parameters, missing = read_parameters(model, args.runs, args.vdd)
    except ImportError as error:
        model, parameters, missing = None, {}, {corner: f"the model does not import ({error})" for corner in CORNERS}

    modelled, model_lines = {}, []
    if model is not None and "tt" in parameters:
        for point in points:
            if not point.failure:
                modelled[point.name] = model_figure(model, parameters["tt"], point)
        model_lines = [(float(f), float(a)) for f, a in
                       model.spectrum(parameters["tt"], args.vdd, SPECTRUM_LOAD, range_high=True, harmonics=HARMONICS)]

    transistor_lines = next((point.spectrum for point in points if point.spectrum), [])
    spectrum_rows = []
    for index in range(max(len(model_lines), len(transistor_lines))):
        frequency = (transistor_lines or model_lines)[index][0]
        spectrum_rows.append([index + 1, f"{frequency / 1e6:g} MHz",
                              figure_text(transistor_lines[index][1], 3) if index < len(transistor_lines) else "",
                              figure_text(model_lines[index][1], 3) if index < len(model_lines) else ""])

    os.makedirs(args.plots, exist_ok=True)
    plots = [os.path.join(args.plots, name) for name in ("sweep_load.png", "sweep_impedance.png", "sweep_spectrum.png")]
    plot_load(model, parameters, points, args.vdd, plots[0])
    plot_impedance(model, parameters, points, args.vdd, plots[1])
    plot_spectrum(model_lines, transistor_lines, args.vdd, plots[2])
    record(args.record, points, parameters, missing, modelled, spectrum_rows, args.runs, args.vdd, plots)

    failed = [point.name for point in points if point.failure] + [f"model {corner}" for corner in missing]
    for point in points:
        print(f"{point.name}: " + (f"failed: {point.failure}" if point.failure else
                                   ", ".join(f"{name} = {value:.5g}" for name, value in point.figures.items())))
    if failed:
        print(f"error: no figures from {', '.join(failed)}; see {args.record}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
