"""No-load input current: the whole circuit with the mixed-signal logic, plus the logic alone as kit-cell transistors."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from tensiondoubler import measure
from tensiondoubler.decks import FAILURE, RunError, compose, logic_running, setting, simulate, tran_stop

CIRCUIT_DECK = "benches/idle.sp"
LOGIC_DECK = "benches/idle_logic.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.idle")
    parser.add_argument("--deck", default=CIRCUIT_DECK, help="whole circuit, writes idle.txt")
    parser.add_argument("--logic-deck", default=LOGIC_DECK, help="the logic as kit cells, writes idle_logic.txt")
    parser.add_argument("--period", default="500n", help="pump period")
    parser.add_argument("--periods", type=int, default=4, help="whole periods measured at the end of the run")
    parser.add_argument("--stop", help="stop time for both decks in place of their own")
    args = parser.parse_args(argv)

    try:
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        directory, vdd = setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD"))
        root = os.getcwd()
        period = measure.seconds(args.period)

        # the logic deck may end sooner: its current repeats once the start-up sequence has ended
        stops = {}
        for path in (args.deck, args.logic_deck):
            with open(path) as handle:
                stops[path] = measure.seconds(args.stop) if args.stop else tran_stop(handle.read().splitlines(), path)
        given = measure.seconds(args.stop) if args.stop else None

        # both decks run side by side, each on one thread, so the command takes as long as the longer one
        decks = [(compose(args.deck, header, netlist, vdd, root, given, directory), "idle_circuit", "idle.txt",
                  directory, stops[args.deck]),
                 (compose(args.logic_deck, header, netlist, vdd, root, given, directory), "idle_logic",
                  "idle_logic.txt", directory, stops[args.logic_deck])]
        with ThreadPoolExecutor(2) as pool:
            futures = [pool.submit(simulate, *deck) for deck in decks]
        circuit, logic = (future.result() for future in futures)

        circuit_ua = measure.iin_ua(circuit, period, args.periods)
        margin = measure.well_margin_v(circuit)
        logic_running(logic, period, args.periods)
        logic_ua = measure.iin_ua(logic, period, args.periods, settle=False)
        result = {"iin_ua": circuit_ua + logic_ua, "iin_circuit_ua": circuit_ua, "iin_logic_ua": logic_ua,
                  "well_margin_v": margin}
    except (RunError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    return measure.report(result)


if __name__ == "__main__":
    sys.exit(main())
