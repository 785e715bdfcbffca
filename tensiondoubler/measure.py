"""Figures of the doubler's benches, taken from the waveforms that the decks write with wrdata."""

import argparse
import math
import os
import sys

import numpy as np

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MeasureError(Exception):
    pass


def seconds(text):
    text = text.strip().lower()
    scale = SUFFIX.get(text[-1:], 1.0)
    return float(text[:-1] if text[-1:] in SUFFIX else text) * scale


def read_waves(path):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        line = handle.readline()
        while line.startswith("#"):
            line = handle.readline()
        names = line.split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path}: the first line does not name the vectors, starting with time")
        rows = []
        for number, line in enumerate(handle, 2):
            if line.startswith("#"):
                continue
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise MeasureError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows, dtype=float)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def wave(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveforms hold no vector '{name}' (they hold {', '.join(sorted(waves))})")
    return waves[name]


def window(waves, period, count):
    """The last count whole periods of the run."""
    time = waves["time"]
    start = time[-1] - count * period
    if start < time[0] - 1e-15:
        raise MeasureError(f"the run holds {time[-1] - time[0]:.4g} s, less than {count} periods of {period:.4g} s")
    return start, time[-1]


def settled_window(waves, period, count, limit=2e-3):
    """The last count whole periods, refused while the mean of VOUT moves between the window's halves."""
    start, stop = window(waves, period, count)
    middle = 0.5 * (start + stop)
    time, vout = waves["time"], wave(waves, "vout")
    drift = mean(time, vout, middle, stop) - mean(time, vout, start, middle)
    if abs(drift) > limit:
        raise MeasureError(f"VOUT is not settled: the mean of the second half of the window ({start * 1e6:.3f} to "
                           f"{stop * 1e6:.3f} us) differs from the first by {drift * 1e3:+.2f} mV, more than "
                           f"{limit * 1e3:.0f} mV")
    return start, stop


def mean(time, values, start, stop):
    """Time average over [start, stop], with the waveform interpolated at both ends."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def span(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((np.interp([start, stop], time, values), values[inside]))
    return float(samples.min()), float(samples.max())


# output, ripple, efficiency, input current over a settled window

def vout_v(waves, period, count):
    start, stop = settled_window(waves, period, count)
    return mean(waves["time"], wave(waves, "vout"), start, stop)


def ripple_mv(waves, period, count):
    start, stop = settled_window(waves, period, count)
    low, high = span(waves["time"], wave(waves, "vout"), start, stop)
    return (high - low) * 1e3


def eff_pct(waves, period, count):
    start, stop = settled_window(waves, period, count)
    time = waves["time"]
    delivered = mean(time, wave(waves, "vout") * wave(waves, "iload"), start, stop)
    drawn = mean(time, wave(waves, "vin") * wave(waves, "iin"), start, stop)
    if drawn <= 0:
        raise MeasureError(f"input power {drawn:.4g} W is not positive")
    return 100.0 * delivered / drawn


def iin_ua(waves, period, count, settle=True):
    """Mean input current. A run without VOUT (the logic alone) passes settle=False."""
    start, stop = settled_window(waves, period, count) if settle else window(waves, period, count)
    return mean(waves["time"], wave(waves, "iin"), start, stop) * 1e6


# wells and thin-oxide stress over the whole run

def margin_v(waves, well, terminals):
    """Least value of the well less the highest of the device terminals."""
    highest = np.max([wave(waves, name) for name in terminals], axis=0)
    return float(np.min(wave(waves, well) - highest))


def well_margin_v(waves):
    return margin_v(waves, "nw", ["v1", "v2", "vout"])


def aux_margin_v(waves):
    return margin_v(waves, "nw", ["x1", "x2"])


def clamp_margin_v(waves):
    """The well precharge and the clamp-well switch sit in NW; the output clamp and its well tie in the clamp well cw."""
    return min(margin_v(waves, "nw", ["vin", "cw"]), margin_v(waves, "cw", ["vin", "vout"]))


def pair_stress(waves, first, second):
    """Cross-coupled NMOS pair with sources on VIN: drain first, gate second, and the mirror image."""
    a, b, vin = wave(waves, first), wave(waves, second), wave(waves, "vin")
    return float(np.max(np.abs([a - vin, b - vin, a - b])))


def vgs_max_v(waves):
    """Largest |VGS|, |VGD| or |VDS| of M1/M2 (v1, v2) and the well pump's pair XN1/XN2 (x1, x2)."""
    return max(pair_stress(waves, "v1", "v2"), pair_stress(waves, "x1", "x2"))


# start-up

def vout_end_v(waves, period, count):
    start, stop = window(waves, period, count)
    return mean(waves["time"], wave(waves, "vout"), start, stop)


def t90_us(waves, period, count, ramp_end):
    final = vout_end_v(waves, period, count)
    time, vout = waves["time"], wave(waves, "vout")
    above = np.nonzero(vout >= 0.9 * final)[0]
    if final <= 0 or not len(above):
        raise MeasureError(f"the output never reaches 90 % of its final {final:.4g} V")
    first = above[0]
    crossing = time[first] if first == 0 else np.interp(0.9 * final, vout[first - 1:first + 1], time[first - 1:first + 1])
    return max(0.0, crossing - ramp_end) * 1e6


# non-overlap gap

def crossings(time, values, level, rising):
    """Times where values cross level (an array, or a number) in one direction, interpolated."""
    delta = values - level
    if rising:
        where = np.nonzero((delta[:-1] < 0) & (delta[1:] >= 0))[0]
    else:
        where = np.nonzero((delta[:-1] > 0) & (delta[1:] <= 0))[0]
    fraction = delta[where] / (delta[where] - delta[where + 1])
    return time[where] + fraction * (time[where + 1] - time[where])


def edges(time, values, reference, rising, early, late):
    """Each transition found at half the reference, with the crossings of the early and late fractions next to it."""
    centres = crossings(time, values, 0.5 * reference, rising)
    first = crossings(time, values, early * reference, rising)
    second = crossings(time, values, late * reference, rising)
    found = []
    for centre in centres:
        before = first[first <= centre]
        after = second[second >= centre]
        if len(before) and len(after):
            found.append((before[-1], centre, after[0]))
    return found


def nearest(events, centre, reach):
    near = [event for event in events if abs(event[1] - centre) <= reach]
    if not near:
        return None
    return min(near, key=lambda event: abs(event[1] - centre))


def gap_ns(waves, period, skip):
    """Least interval at every phase change between the plates b1, b2 and the series PMOS gates g1a, g1b, g2a, g2b.

    A plate starts to move at 10 % (rising) or 90 % (falling) of VIN and has finished at 90 % or 10 %. A gate turns its
    PMOS on or off where it crosses 90 % of VOUT. Each event takes the threshold that makes its interval shortest.
    """
    time = waves["time"]
    vin, vout = wave(waves, "vin"), wave(waves, "vout")
    keep = time >= time[0] + skip
    reach = period / 4
    plates, gates = {}, {}
    for phase in (1, 2):
        plate = wave(waves, f"b{phase}")
        plates[phase] = {"rise": edges(time, plate, vin, True, 0.1, 0.9),
                         "fall": edges(time, plate, vin, False, 0.9, 0.1)}
        gates[phase] = []
        for segment in "ab":
            gate = wave(waves, f"g{phase}{segment}")
            # on: the gate falls through 90 % of VOUT; off: it rises through it
            on = [(event[0], event[1]) for event in edges(time, gate, vout, False, 0.9, 0.1)]
            off = [(event[2], event[1]) for event in edges(time, gate, vout, True, 0.1, 0.9)]
            gates[phase].append({"on": on, "off": off})

    intervals = []
    for incoming, outgoing in ((1, 2), (2, 1)):
        for start, centre, up in plates[incoming]["rise"]:
            if centre < time[0] + skip:
                continue
            ons = [nearest(segment["on"], centre, reach) for segment in gates[incoming]]
            fall = nearest(plates[outgoing]["fall"], centre, reach)
            offs = [nearest(segment["off"], centre, reach) for segment in gates[outgoing]]
            if None in ons or fall is None or None in offs:
                raise MeasureError(f"a phase change near {centre * 1e9:.2f} ns lacks a plate or gate edge within a quarter period")
            first_on = min(event[0] for event in ons)
            last_off = max(event[0] for event in offs)
            intervals.append(min(start, first_on) - max(fall[2], last_off))
            intervals.append(first_on - up)
        for fall_start, centre, done in plates[outgoing]["fall"]:
            if centre < time[0] + skip:
                continue
            offs = [nearest(segment["off"], centre, reach) for segment in gates[outgoing]]
            if None in offs:
                raise MeasureError(f"a plate fall near {centre * 1e9:.2f} ns has no gate turning off within a quarter period")
            intervals.append(fall_start - max(event[0] for event in offs))
    if not keep.any() or len(intervals) < 6:
        raise MeasureError(f"only {len(intervals)} intervals found after {skip * 1e9:.0f} ns; the phases do not run")
    return min(intervals) * 1e9


# range changes

def range_edges(waves):
    """Times at which RANGE crosses half of VIN, rising and then falling."""
    time, level = waves["time"], wave(waves, "range") - 0.5 * wave(waves, "vin")
    rising = crossings(time, level, 0.0, True)
    if len(rising) == 0:
        raise MeasureError("RANGE never rises")
    falling = [edge for edge in crossings(time, level, 0.0, False) if edge > rising[0]]
    if len(falling) == 0:
        raise MeasureError("RANGE never falls after it rises")
    return rising[0], falling[0]


def range_figures(waves, period, count):
    rise, fall = range_edges(waves)
    time, vout = waves["time"], wave(waves, "vout")
    if rise - count * period < time[0]:
        raise MeasureError(f"RANGE rises at {rise * 1e6:.3f} us, before {count} low-range periods have run")
    after = time >= rise
    return {"vout_min_v": float(np.min(vout[after])), "vout_before_v": mean(time, vout, rise - count * period, rise),
            "vgs_max_v": vgs_max_v(waves), "well_margin_v": well_margin_v(waves),
            "rise_us": rise * 1e6, "fall_us": fall * 1e6,
            "fast_after_us": rate_change(waves, rise, 100e-9, True) * 1e6,
            "slow_after_us": rate_change(waves, fall, 100e-9, False) * 1e6}


def rate_change(waves, since, spacing, faster):
    """Time from since to the first v1 lift that follows the previous one by less (or more) than spacing."""
    time, v1, vin = waves["time"], wave(waves, "v1"), wave(waves, "vin")
    lifts = crossings(time, v1 - 1.5 * vin, 0.0, True)
    lifts = lifts[lifts > since]
    for previous, lift in zip(lifts, lifts[1:]):
        if (lift - previous < spacing) == faster:
            return lift - since
    raise MeasureError(f"the pump rate does not change after {since * 1e6:.3f} us")


# supply transients

# the events of benches/transients.sp in order: steps in RANGE high at 1 mA and a dip
STEP_EVENTS = ("up_edge_high", "down_edge_high", "up_slow_high", "down_slow_high", "dip")
FULL_LOAD = STEP_EVENTS[:4]
# and of benches/brownout.sp: a brown-out with a new start-up, then steps in RANGE low with no load
BROWNOUT_EVENTS = ("brownout", "up_edge_low", "down_slow_low", "up_slow_low", "down_edge_low")


def event_windows(waves, events):
    """{name: (start, stop)} from the deck's event staircase, which must count 1, 2, ... in order."""
    time, number = waves["time"], np.rint(wave(waves, "event"))
    starts = {}
    for index, name in enumerate(events, 1):
        found = np.nonzero(number == index)[0]
        if not len(found):
            raise MeasureError(f"event {index} ({name}) is not in the run")
        starts[name] = time[found[0]]
    if np.nanmax(number) > len(events):
        raise MeasureError(f"the run counts {int(np.nanmax(number))} events, the deck {len(events)}")
    order = [starts[name] for name in events]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise MeasureError("the events are not in the order of the deck")
    stops = order[1:] + [time[-1]]
    return {name: (start, stop) for name, start, stop in zip(events, order, stops)}


def restart_vout_v(waves, start, stop, settle=200e-9):
    """Least VOUT over the last settle seconds of the brown-out event before the load is dropped."""
    time, vout, load = waves["time"], wave(waves, "vout"), wave(waves, "iload")
    inside = (time >= start) & (time <= stop)
    if load[inside].max() <= 0:
        raise MeasureError("no load is drawn after the brown-out")
    end = time[np.nonzero(inside & (load > 0.01 * load[inside].max()))[0][-1]]
    if end - settle < start:
        raise MeasureError("the load is dropped before the new start-up can be judged")
    return span(time, vout, end - settle, end)[0]


def margins(waves):
    return {"well_margin_v": well_margin_v(waves), "clamp_margin_v": clamp_margin_v(waves),
            "vgs_max_v": vgs_max_v(waves)}


def transients_figures(waves):
    windows = event_windows(waves, STEP_EVENTS)
    time, vout, load = waves["time"], wave(waves, "vout"), wave(waves, "iload")
    inside = time >= windows[STEP_EVENTS[0]][0]
    if load[inside].min() < 0.9 * load[inside].max() or load[inside].max() <= 0:
        raise MeasureError("the load is not held through the steps, so the least VOUT is not at full load")
    result = margins(waves)
    least = {name: span(time, vout, *windows[name])[0] for name in STEP_EVENTS}
    # the specification's 1.90 V holds at 1 mA in RANGE high from VIN 1.08 V up, which the four steps keep
    result["vout_min_v"] = min(least[name] for name in FULL_LOAD)
    for name, value in least.items():
        result[f"vout_min_{name}_v"] = value
    return result


def brownout_figures(waves):
    windows = event_windows(waves, BROWNOUT_EVENTS)
    time, vout = waves["time"], wave(waves, "vout")
    start, stop = windows["brownout"]
    inside = (time >= start) & (time <= stop)
    if not np.any(wave(waves, "rst_n")[inside] < 0.5 * wave(waves, "vin")[inside]):
        raise MeasureError(f"RST_N never fell below half of VIN in the brown-out ({start * 1e6:.3f} to "
                           f"{stop * 1e6:.3f} us), so the new start-up was not tested")
    result = margins(waves)
    result["vout_restart_v"] = restart_vout_v(waves, start, stop)
    for name in BROWNOUT_EVENTS[1:]:
        result[f"vout_min_{name}_v"] = span(time, vout, *windows[name])[0]
    return result


# benches

def figures(bench, waves, args):
    period = seconds(args.period)
    count = args.periods
    if bench == "hi":
        return {"vout_v": vout_v(waves, period, count), "ripple_mv": ripple_mv(waves, period, count),
                "eff_pct": eff_pct(waves, period, count), "vgs_max_v": vgs_max_v(waves),
                "well_margin_v": well_margin_v(waves)}
    if bench == "lo":
        return {"vout_v": vout_v(waves, period, count), "ripple_mv": ripple_mv(waves, period, count),
                "well_margin_v": well_margin_v(waves), "clamp_margin_v": clamp_margin_v(waves)}
    if bench == "idle":
        return {"iin_ua": iin_ua(waves, period, count), "well_margin_v": well_margin_v(waves)}
    if bench == "ramp":
        ramp_end = seconds(args.ramp_end)
        return {"well_margin_v": well_margin_v(waves), "aux_margin_v": aux_margin_v(waves),
                "clamp_margin_v": clamp_margin_v(waves), "vgs_max_v": vgs_max_v(waves),
                "vout_end_v": vout_end_v(waves, period, count), "t90_us": t90_us(waves, period, count, ramp_end)}
    if bench == "range":
        return range_figures(waves, period, count)
    if bench == "transients":
        return transients_figures(waves)
    if bench == "brownout":
        return brownout_figures(waves)
    if bench == "gap":
        return {"gap_ns": gap_ns(waves, period, seconds(args.skip))}
    raise MeasureError(f"no bench '{bench}'")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.measure")
    parser.add_argument("bench", choices=["hi", "lo", "idle", "ramp", "range", "transients", "brownout", "gap"])
    parser.add_argument("waves", help="wrdata file; relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--period", default="50n", help="pump period")
    parser.add_argument("--periods", type=int, default=20, help="whole periods measured at the end of the run")
    parser.add_argument("--ramp-end", default="5u")
    parser.add_argument("--skip", default="100n", help="start of the gap measurement")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        result = figures(args.bench, read_waves(path), args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(result)


def report(result):
    """Print the figures as name = value, or none of them if one is not finite; returns the exit status."""
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
