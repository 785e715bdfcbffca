"""The self-checking bench of range_ctrl and its reset test in Icarus, on the RTL and on the gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys

RTL = "rtl/range_ctrl.sv"
NETLIST = "build/range_ctrl.v"
BENCH = ("benches/logic/range_ctrl_tb.sv", "benches/logic/range_ctrl_model.sv")
RESET = ("benches/logic/range_ctrl_reset_tb.sv",)
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

FIGURE = re.compile(r"([a-z_]+) = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")

# a run of either bench takes about a second
TIMEOUT = 300


class LogicError(Exception):
    pass


def parse(text, names):
    """Figures and miss lines of one bench run; every other line, a missing figure or a repeated one is an error."""
    figures, misses, finished = {}, [], False
    for line in text.splitlines():
        figure = FIGURE.fullmatch(line)
        if figure and figure.group(1) in names:
            if figure.group(1) in figures:
                raise LogicError(f"{figure.group(1)} is printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif line.startswith("miss "):
            misses.append(line)
        elif line.startswith("note ") or not line.strip():
            continue
        elif FINISH.fullmatch(line) and not finished:
            finished = True
        else:
            raise LogicError(f"unexpected line: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"no {', '.join(missing)} printed")
    if not finished:
        raise LogicError("the bench did not reach its $finish")
    return figures, misses


def views(kit):
    """Sources and compiler options of the RTL and of the gate-level netlist with the kit's cells."""
    if not os.path.exists(NETLIST):
        raise LogicError(f"{NETLIST} is missing: run make build")
    if os.path.getmtime(NETLIST) < os.path.getmtime(RTL):
        raise LogicError(f"{NETLIST} is older than {RTL}: run make build")
    cells = [os.path.join(kit, KIT_VERILOG, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in cells:
        if not os.path.exists(path):
            raise LogicError(f"the kit's cell models are missing: {path}")
    return {"rtl": ([RTL], []), "gates": ([NETLIST, *cells], ["-gno-specify"])}


def run(name, top, sources, options, directory):
    """Compile one bench with iverilog -g2012 and run it in vvp; returns what it printed."""
    program = os.path.join(directory, f"{name}.vvp")
    log = os.path.join(directory, f"{name}.log")
    if os.path.exists(program):
        os.remove(program)
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-s", top, "-o", program, *sources],
                              capture_output=True, text=True, timeout=TIMEOUT)
    with open(log, "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not os.path.exists(program):
        raise LogicError(f"iverilog failed on {name} (exit status {compiled.returncode}); see {log}")

    try:
        result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} ran longer than {TIMEOUT} s") from None
    with open(log, "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit status {result.returncode}); see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.logic", description=__doc__)
    parser.add_argument("--directory", help="folder for the compiled benches and logs; $SIGNOFF_DIR where set, "
                        "else build/logic")
    args = parser.parse_args(argv)
    directory = args.directory or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")

    failures, unknown = 0, 0
    try:
        os.makedirs(directory, exist_ok=True)
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise LogicError("PDK_ROOT is not set")
        for view, (design, options) in views(kit).items():
            text = run(f"bench_{view}", "range_ctrl_tb", [*BENCH, *design], options, directory)
            figures, misses = parse(text, ("checks", "failures"))
            if figures["checks"] == 0:
                raise LogicError(f"the {view} bench compared nothing")
            print(f"bench, {view}: {figures['failures']} failures in {figures['checks']} comparisons")
            for line in misses:
                print(f"  {line}")
            failures += figures["failures"]

            text = run(f"reset_{view}", "range_ctrl_reset_tb", [*RESET, *design], options, directory)
            figures, misses = parse(text, ("unknown_outputs",))
            print(f"reset test, {view}: {figures['unknown_outputs']} outputs unknown after the reset")
            for line in misses:
                print(f"  {line}")
            unknown += figures["unknown_outputs"]
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
