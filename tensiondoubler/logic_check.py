"""Checks the range_ctrl outputs of the logic_cells bench against a clock-by-clock model of rtl/range_ctrl.sv."""

import argparse
import os
import sys

import numpy as np

from tensiondoubler.measure import MeasureError, mean, read_waves, seconds, wave

INPUTS = ("clk", "rst_n", "range_i")
OUTPUTS = ("ck", "en_main", "en_full", "pre")

# a level between these fractions of VIN at a sampling point is neither 0 nor 1
LOW, HIGH = 0.2, 0.8
# intervals between input edges shorter than this are not sampled
SHORTEST = 4e-9
# the start-up counter's top bit: en_main after 16 clk periods, done after 32
TOP = 4
# the count at which the fast start ends, 5 periods after the clamp opens
FAST = 4


class CheckError(Exception):
    pass


class RangeCtrl:
    """The register state of range_ctrl, stepped on the clock edges and on rst_n."""

    def __init__(self):
        self.set_reset(0)

    def clear(self):
        self.range_sync = [0, 0]
        self.count = 0
        self.en_main = 0
        self.pre = 1
        self.phase = 0
        self.div = 0
        self.en_full = 0
        self.sel_fast = 0
        self.settled = 0

    @property
    def reset_n(self):
        return self.reset_sync[1]

    @property
    def done(self):
        return (1 - self.pre) | (self.en_main & (1 - (self.count >> TOP & 1)))

    def set_reset(self, rst_n):
        self.rst_n = rst_n
        if not rst_n:
            self.reset_sync = [0, 0]
            self.clear()

    def rising(self, range_i):
        if not self.rst_n:
            return
        if self.reset_n:
            done, range_late, settled, count = self.done, self.range_sync[1], self.settled, self.count
            self.range_sync = [range_i, self.range_sync[0]]
            if count >> TOP & 1:
                self.en_main = 1
            if not settled:
                self.count = (count + 1) % (2 << TOP)
            if count == FAST and not self.pre:
                self.settled = 1
            self.pre = 1 - done
            if self.sel_fast:
                self.phase, self.div = 0, 0
            elif self.phase == 4:
                self.phase, self.div = 0, 1 - self.div
            else:
                self.phase += 1
            self.en_full = done & (range_late | (1 - settled)) & self.sel_fast
        self.reset_sync = [1, self.reset_sync[0]]

    def falling(self):
        if self.reset_n and not self.div:
            self.sel_fast = (1 - self.settled) | self.range_sync[1] | self.en_full

    def outputs(self, clk):
        return {"ck": clk if self.sel_fast else self.div, "en_main": self.en_main, "en_full": self.en_full, "pre": self.pre}


def level(value, supply):
    """0 or 1 for a sampled node, None where it sits between the logic levels."""
    if value < LOW * supply:
        return 0
    if value > HIGH * supply:
        return 1
    return None


def input_edges(time, values, supply):
    """Times where an input crosses half the supply, and the level it goes to."""
    above = values > 0.5 * supply
    where = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in where:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index] - 0.5 * supply[index], values[index + 1] - 0.5 * supply[index + 1]
        found.append((t0 + (t1 - t0) * v0 / (v0 - v1), int(above[index + 1])))
    return found


def check(waves):
    """Compares every output at the middle of every interval between input edges: the failure count, report and trace."""
    time = waves["time"]
    supply = wave(waves, "vin")
    if np.min(supply) <= 0:
        raise CheckError("the supply is not positive throughout the run")
    nodes = {name: wave(waves, name) for name in INPUTS + OUTPUTS}

    events = []
    for name in ("clk", "rst_n"):
        events += [(when, name, value) for when, value in input_edges(time, nodes[name], supply)]
    events.sort()
    if sum(name == "clk" for _, name, _ in events) < 4:
        raise CheckError("clk has fewer than four edges")

    model = RangeCtrl()
    start = time[0]
    initial = {name: level(nodes[name][0], supply[0]) for name in ("clk", "rst_n")}
    if None in initial.values():
        raise CheckError("clk or rst_n starts between the logic levels")
    if initial["rst_n"]:
        raise CheckError("the run does not start in reset")
    clk = initial["clk"]

    failures, trace, report = 0, [], []
    bounds = [start] + [when for when, _, _ in events] + [time[-1]]
    for number, (left, right) in enumerate(zip(bounds[:-1], bounds[1:])):
        if number:
            _, name, value = events[number - 1]
            if name == "rst_n":
                model.set_reset(value)
            elif value:
                range_i = level(np.interp(left, time, nodes["range_i"]), np.interp(left, time, supply))
                if range_i is None:
                    raise CheckError(f"range_i is between the logic levels at the clk edge at {left * 1e9:.2f} ns")
                model.rising(range_i)
                clk = 1
            else:
                model.falling()
                clk = 0
        if right - left < SHORTEST:
            continue

        middle = 0.5 * (left + right)
        expected = model.outputs(clk)
        state = {"time": middle, "done": model.done, "settled": model.settled, "sel_fast": model.sel_fast,
                 "reset_n": model.reset_n, **expected}
        trace.append(state)
        for name in OUTPUTS:
            seen = level(np.interp(middle, time, nodes[name]), np.interp(middle, time, supply))
            if seen != expected[name]:
                failures += 1
                shown = "between levels" if seen is None else seen
                report.append(f"{middle * 1e9:10.2f} ns  {name}: expected {expected[name]}, seen {shown}")
    return failures, report, trace


def coverage(trace):
    """The steps of the sequence that the run must pass through, each with whether it did."""
    steps = {}
    seen_done = False
    for state in trace:
        if not state["reset_n"] and not seen_done:
            steps["reset"] = True
        if state["en_main"] and state["pre"]:
            steps["en_main"] = True
        if state["done"] and not state["settled"] and state["en_full"] and not state["pre"]:
            steps["fast_start"] = True
        if state["settled"] and state["en_full"] and steps.get("divided"):
            steps["full_again"] = True
        if state["done"] and not state["sel_fast"] and not state["en_full"]:
            steps.setdefault("divided_levels", set()).add(state["ck"])
            if steps["divided_levels"] == {0, 1}:
                steps["divided"] = True
        if state["done"]:
            seen_done = True
        if seen_done and not state["reset_n"]:
            steps["reset_again"] = True
    return {name: bool(steps.get(name)) for name in ("reset", "en_main", "fast_start", "divided", "full_again", "reset_again")}


def full_rate_current(waves, trace, start, stop):
    """Mean supply current in uA over [start, stop], which must lie where ck runs at the clk rate with en_full high."""
    time = waves["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise CheckError(f"the current window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = [state for state in trace if start <= state["time"] <= stop]
    if not inside or not all(state["done"] and state["sel_fast"] and state["en_full"] for state in inside):
        raise CheckError("the current window is not all at the full clock rate after start-up")
    return mean(time, wave(waves, "iin"), start, stop) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.logic_check", description=__doc__)
    parser.add_argument("waves", help="wrdata file with vin, iin, the inputs and the outputs; relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--current-window", nargs=2, metavar=("START", "STOP"), required=True,
                        help="window of the mean supply current, at the full clock rate after start-up")
    parser.add_argument("--report", help="file for the list of mismatches, beside the waveforms")
    args = parser.parse_args(argv)

    try:
        waves = read_waves(os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves))
        failures, report, trace = check(waves)
        steps = coverage(trace)
        missed = [name for name, done in steps.items() if not done]
        if missed:
            raise CheckError(f"the run never reached these steps of the sequence: {', '.join(missed)}")
        current = full_rate_current(waves, trace, *(seconds(text) for text in args.current_window))
    except (MeasureError, CheckError) as error:
        print(f"logic_check: error: {error}", file=sys.stderr)
        return 1

    if args.report:
        with open(os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.report), "w") as handle:
            handle.write("".join(line + "\n" for line in report))
    for line in report[:20]:
        print(line)
    print(f"failures = {failures}")
    print(f"iin_ua = {current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
