"""Block runs that give the model its parameters at one corner and supply, and the model command bench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from tensiondoubler import measure, model
from tensiondoubler.decks import FAILURE, RunError, compose, read_lines, setting, tran_stop

DECKS = ("switches", "caps", "driver", "lshift", "phases", "static")
DECK_FOLDER = "benches/model"
TOP_LEVEL = "blocks/tensiondoubler.spice"
# range_ctrl divides ck by 10 in RANGE low
LOW_DIVIDE = 10
# every figure that each deck must print
FIGURES = {
    "switches": ("r_pmos_hi_ohm", "r_pmos_lo_ohm", "r_nmos_ohm", "c_top_switches_f"),
    "caps": ("c_fly_f", "c_bottom_f", "c_top_caps_f", "c_hold_caps_f"),
    "driver": ("r_up_hi_ohm", "r_down_hi_ohm", "r_up_lo_ohm", "r_down_lo_ohm", "q_driver_one_hi_c",
               "q_driver_one_lo_c"),
    "lshift": ("q_gate_one_hi_c", "q_gate_one_lo_c", "q_shift_vin_one_hi_c", "q_shift_vin_one_lo_c"),
    "phases": ("period_s", "dead_plate_s", "dead_gate_s", "i_phase_a", "q_phase_c", "q_well_c"),
    "static": ("rst_n_v", "i_vin_static_a", "i_vout_static_a", "i_nw_static_a"),
}
FIGURE_LINE = re.compile(r"^figure\s+(\w+)\s*(.*)$")


def read_figures(text, names, source):
    """{name: value} from the 'figure NAME VALUE' lines of a log; every name must be there, once, and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"{source}: figure {name} reads '{value}', not a number") from None
        if not math.isfinite(number):
            raise RunError(f"{source}: figure {name} is {number}")
        if name in found:
            raise RunError(f"{source}: figure {name} is printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def wire_loads(path, names):
    """Capacitance of the named wire-load capacitors of the top level, in farads."""
    values = {}
    for line in read_lines(path):
        words = line.split()
        if len(words) >= 4 and words[0].lower() in names:
            try:
                values[words[0].lower()] = measure.seconds(words[3])
            except ValueError:
                raise RunError(f"{path}: {words[0]} has the value '{words[3]}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{path}: no wire load {', '.join(missing)}")
    return values


def run_block(name, header, netlist, vdd, root, directory):
    """One deck of benches/model in its own ngspice, one thread; returns (figures, simulated seconds)."""
    path = os.path.join(DECK_FOLDER, f"{name}.sp")
    stop = tran_stop(read_lines(path), path)
    deck = os.path.join(directory, f"model_{name}.sp")
    log = os.path.join(directory, f"model_{name}.log")
    with open(deck, "w") as handle:
        handle.write(compose(path, header, netlist, vdd, root))
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=directory, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"ngspice left no log for {deck}: {error}") from None
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise RunError(f"ngspice failed on model_{name}.sp ({reason}); see {log}")
    return read_figures(text, FIGURES[name], log), stop


def assemble(figures, wires, vdd):
    """Model parameters from the block figures; charges a period and currents for both plates, shifters and drivers."""
    switches, caps, driver = figures["switches"], figures["caps"], figures["driver"]
    shifter, phases, static = figures["lshift"], figures["phases"], figures["static"]
    if static["rst_n_v"] < 0.5 * vdd:
        raise RunError(f"td_por holds RST_N at {static['rst_n_v']:.3g} V in the static run, so the clamp is not open")
    values = {
        "vdd_v": vdd, "f_clk_hz": 1.0 / phases["period_s"], "low_divide": float(LOW_DIVIDE),
        "c_fly_f": caps["c_fly_f"], "c_hold_f": caps["c_hold_caps_f"] + wires["cwire_vout"],
        "c_top_f": caps["c_top_caps_f"] + switches["c_top_switches_f"] + wires["cwire_v1"],
        "c_bottom_f": caps["c_bottom_f"],
        "r_nmos_ohm": switches["r_nmos_ohm"],
        "r_pmos_hi_ohm": switches["r_pmos_hi_ohm"], "r_pmos_lo_ohm": switches["r_pmos_lo_ohm"],
        "r_up_hi_ohm": driver["r_up_hi_ohm"], "r_down_hi_ohm": driver["r_down_hi_ohm"],
        "r_up_lo_ohm": driver["r_up_lo_ohm"], "r_down_lo_ohm": driver["r_down_lo_ohm"],
        "dead_plate_s": phases["dead_plate_s"], "dead_gate_s": phases["dead_gate_s"],
        "q_gate_hi_c": 2 * shifter["q_gate_one_hi_c"], "q_gate_lo_c": 2 * shifter["q_gate_one_lo_c"],
        "q_shift_vin_hi_c": 2 * shifter["q_shift_vin_one_hi_c"],
        "q_shift_vin_lo_c": 2 * shifter["q_shift_vin_one_lo_c"],
        "q_driver_hi_c": 2 * driver["q_driver_one_hi_c"], "q_driver_lo_c": 2 * driver["q_driver_one_lo_c"],
        "q_phase_c": phases["q_phase_c"], "q_well_c": phases["q_well_c"], "i_phase_a": phases["i_phase_a"],
        "i_vin_static_a": static["i_vin_static_a"], "i_vout_static_a": static["i_vout_static_a"],
        "i_nw_static_a": static["i_nw_static_a"],
    }
    try:
        return model.Parameters.from_dict(values)
    except model.ModelError as error:
        raise RunError(f"block runs give unusable parameters: {error}") from None


def submit_blocks(pool, header, netlist, vdd, root, directory):
    return {name: pool.submit(run_block, name, header, netlist, vdd, root, directory) for name in DECKS}


def collect(futures, vdd, root, directory):
    """Wait for the block runs, write model_params.json, and return the parameters and the simulated time."""
    results = {name: future.result() for name, future in futures.items()}
    figures = {name: result[0] for name, result in results.items()}
    simulated = sum(result[1] for result in results.values())
    wires = wire_loads(os.path.join(root, TOP_LEVEL), ("cwire_v1", "cwire_vout"))
    params = assemble(figures, wires, vdd)
    params.to_json(os.path.join(directory, "model_params.json"))
    return params, simulated


def figures_at(params, vin):
    """The bench's figures: RANGE high at 1 mA and RANGE low at 100 uA, both from VIN."""
    high = model.evaluate(params, vin, 1e-3, range_high=True)
    low = model.evaluate(params, vin, 100e-6, range_high=False)
    return {"vout_hi_v": high["vout_v"], "vout_lo_v": low["vout_v"],
            "rout_ohm": high["rout_ohm"], "rssl_ohm": high["rssl_ohm"], "rfsl_ohm": high["rfsl_ohm"],
            "rout_lo_ohm": low["rout_ohm"], "ripple_mv": high["ripple_mv"], "ripple_lo_mv": low["ripple_mv"],
            "eff_pct": high["eff_pct"], "iin_ua": high["iin_a"] * 1e6, "eff_lo_pct": low["eff_pct"],
            "vnoload_v": high["vnoload_v"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.model_blocks")
    parser.add_argument("--workers", type=int, default=3, help="block runs at a time, one thread each")
    args = parser.parse_args(argv)
    try:
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        directory, vdd = setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD"))
        root = os.getcwd()
        started = time.time()
        with ThreadPoolExecutor(max(1, args.workers)) as pool:
            futures = submit_blocks(pool, header, netlist, vdd, root, directory)
            params, simulated = collect(futures, vdd, root, directory)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = figures_at(params, vdd)
    except (RunError, model.ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result["blocks_sim_us"] = simulated * 1e6
    result["blocks_cpu_s"] = used.ru_utime + used.ru_stime
    result["blocks_wall_s"] = time.time() - started
    return measure.report(result)


if __name__ == "__main__":
    sys.exit(main())
