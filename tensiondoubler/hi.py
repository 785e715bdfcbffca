"""Full load, RANGE high: the whole circuit at every supply, at the efficiency supply the logic's kit cells too, and
at the lowest supply the model from its block runs at the same corner."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from tensiondoubler import measure, model, model_blocks
from tensiondoubler.decks import RunError, compose, logic_running, setting, simulate, tran_stop

CIRCUIT_DECK = "benches/hi.sp"
LOGIC_DECK = "benches/hi_logic.sp"


def input_power(waves, start, stop):
    return measure.mean(waves["time"], measure.wave(waves, "vin") * measure.wave(waves, "iin"), start, stop)


def eff_pct(circuit, logic, period, count, logic_count):
    """Output power over the input power of the circuit and of the logic's own kit cells, each in its own window."""
    start, stop = measure.settled_window(circuit, period, count)
    delivered = measure.mean(circuit["time"], measure.wave(circuit, "vout") * measure.wave(circuit, "iload"),
                             start, stop)
    drawn = input_power(circuit, start, stop)
    logic_start, logic_stop = measure.window(logic, period, logic_count)
    logic_drawn = input_power(logic, logic_start, logic_stop)
    if drawn <= 0 or logic_drawn <= 0:
        raise measure.MeasureError(f"input power {drawn:.4g} W (circuit) and {logic_drawn:.4g} W (logic) "
                                   "must both be positive")
    return 100.0 * delivered / (drawn + logic_drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.hi")
    parser.add_argument("--deck", default=CIRCUIT_DECK, help="whole circuit, writes hi.txt")
    parser.add_argument("--logic-deck", default=LOGIC_DECK, help="the logic as kit cells, writes hi_logic.txt")
    parser.add_argument("--period", default="50n", help="pump period")
    parser.add_argument("--periods", type=int, default=20, help="whole periods of the circuit measured at the end")
    parser.add_argument("--logic-periods", type=int, default=4, help="whole periods of the logic measured at the end")
    parser.add_argument("--logic-at", type=float, default=1.2, help="the supply at which efficiency is taken")
    parser.add_argument("--model-at", type=float, default=1.08, help="the supply at which the model is compared")
    parser.add_argument("--load", default="1m", help="the deck's load current, at which the model is evaluated")
    args = parser.parse_args(argv)

    try:
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        directory, vdd = setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD"))
        root = os.getcwd()
        period = measure.seconds(args.period)

        decks = [(args.deck, "hi_circuit", "hi.txt")]
        with_logic = abs(vdd - args.logic_at) < 1e-6
        if with_logic:
            decks.append((args.logic_deck, "hi_logic", "hi_logic.txt"))
        runs = []
        for path, name, waves in decks:
            with open(path) as handle:
                stop = tran_stop(handle.read().splitlines(), path)
            runs.append((compose(path, header, netlist, vdd, root, None, directory), name, waves, directory, stop))

        # one thread each, side by side, so the logic and the model's block runs add no wall time to the circuit's
        with_model = abs(vdd - args.model_at) < 1e-6
        with ThreadPoolExecutor(len(runs) + (2 if with_model else 0)) as pool:
            futures = [pool.submit(simulate, *run) for run in runs]
            blocks = model_blocks.submit_blocks(pool, header, netlist, vdd, root, directory) if with_model else None
            results = [future.result() for future in futures]
            params = model_blocks.collect(blocks, vdd, root, directory)[0] if with_model else None
        circuit = results[0]

        result = {"vout_v": measure.vout_v(circuit, period, args.periods),
                  "ripple_mv": measure.ripple_mv(circuit, period, args.periods),
                  "vgs_max_v": measure.vgs_max_v(circuit), "well_margin_v": measure.well_margin_v(circuit)}
        if with_logic:
            logic = results[1]
            logic_running(logic, period, args.logic_periods)
            result["eff_pct"] = eff_pct(circuit, logic, period, args.periods, args.logic_periods)
            result["iin_logic_ua"] = measure.iin_ua(logic, period, args.logic_periods, settle=False)
        if with_model:
            predicted = model.evaluate(params, vdd, measure.seconds(args.load), range_high=True)["vout_v"]
            result["model_vout_v"] = predicted
            result["err_mv"] = abs(predicted - result["vout_v"]) * 1e3
    except (RunError, measure.MeasureError, model.ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    return measure.report(result)


if __name__ == "__main__":
    sys.exit(main())
