"""Whole-circuit and logic decks composed and run as signoff runs a plain deck, for the command benches."""

import os
import re
import subprocess

import numpy as np

from tensiondoubler import measure

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# a co-simulator that finds no ports leaves the logic's outputs at rest with nothing worse than a warning
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted|"
                     r"cannot open|could not find|unknown subckt|mismatched xspice/co-simulator",
                     re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set; run this command as a signoff bench")
    return value


def subcircuits(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt") and len(line.split()) > 1}


def tran_stop(lines, path):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".tran":
            if len(words) < 3:
                raise RunError(f"{path}: the .tran line gives no stop time")
            return measure.seconds(words[2])
    raise RunError(f"{path}: no .tran line")


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error}") from None


def expand(lines, root, cells, depth=0):
    """Inline the project's own includes with $ROOT resolved, and leave out models and listed cells."""
    if depth > 8:
        raise RunError("includes nested more than 8 deep")
    body = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        # the header brings the corner's models and the netlist the listed cells, as for a plain deck
        if keyword == ".lib":
            continue
        if keyword == ".include" and len(words) > 1:
            target = words[1].strip("'\"").replace("$ROOT", root)
            if os.path.splitext(os.path.basename(target))[0].lower() in cells:
                continue
            # ngspice lowers the case of what it reads, so $ROOT can't be left to it inside a file
            if os.path.abspath(target).startswith(root + os.sep):
                body += expand(read_lines(target), root, cells, depth + 1)
                continue
        body.append(line.replace("$ROOT", root))
    return body


def link_cosim(body, directory):
    """Point every d_cosim model at a link in the run folder, whose name survives ngspice's lower case."""
    count = 0

    def link(match):
        nonlocal count
        target = match.group(1)
        if not os.path.isfile(target):
            raise RunError(f"d_cosim names {target}, which does not exist")
        count += 1
        name = f"cosim{count}"
        destination = os.path.join(directory, name)
        if os.path.lexists(destination):
            os.remove(destination)
        os.symlink(os.path.abspath(target), destination)
        return f'"./{name}"'

    pattern = re.compile(r'"([^"]+\.vvp)"')
    return [pattern.sub(link, line) if "sim_args" in line.lower() else line for line in body]


def compose(path, header, netlist, vdd, root, stop=None, directory=None):
    """The deck as signoff would run it: corner header and cells first, the corner's vdd last."""
    lines = read_lines(path)
    if not lines:
        raise RunError(f"{path}: empty deck")
    body = [line for line in expand(lines[1:], root, subcircuits(netlist)) if line.split()[:1] != [".end"]]
    if directory is not None:
        body = link_cosim(body, directory)

    # kit cells outside the kit-cell netlist, such as the buffers of the mixed-signal view
    text = "\n".join(body).lower()
    extra = []
    if re.search(r"^x.*\bsg13g2_\w+", text, re.MULTILINE) and "sg13g2_stdcell.spice" not in text:
        extra.append(f".include {os.path.join(setting('PDK_ROOT'), STDCELL)}")

    composed = []
    for line in body:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".tran" and stop is not None:
            words[2] = f"{stop:.6g}"
            line = " ".join(words)
        composed.append(line)
        if keyword == ".control":
            composed.append("set num_threads=1")
    if "set num_threads=1" not in composed:
        raise RunError(f"{path}: no .control section to write the waveforms")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *composed,
                      f".param vdd={vdd}", ".end", ""])


def simulate(text, name, waves, directory, stop):
    """Run one deck in its own ngspice, one thread, and return its waveforms, which must reach the stop time."""
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    output = os.path.join(directory, waves)
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=directory, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    try:
        with open(log, errors="replace") as handle:
            messages = handle.read()
    except OSError:
        messages = ""
    failure = FAILURE.search(messages)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise RunError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    try:
        data = measure.read_waves(output)
    except measure.MeasureError as error:
        raise RunError(f"ngspice wrote no usable waveform for {name}.sp: {error}") from None
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RunError(f"{name}.sp stopped at {data['time'][-1] * 1e6:.4g} us, short of {stop * 1e6:.4g} us")
    return data


def logic_running(data, period, count):
    """The logic must be out of reset and its ck switching through the window, else its current means nothing."""
    start, stop = measure.window(data, period, count)
    time, vin = data["time"], measure.wave(data, "vin")
    inside = (time >= start) & (time <= stop)
    if np.min(measure.wave(data, "rst_n")[inside] - 0.5 * vin[inside]) <= 0:
        raise measure.MeasureError("the logic's reset is asserted within the window")
    if np.max(measure.wave(data, "pre")[inside] - 0.5 * vin[inside]) >= 0:
        raise measure.MeasureError("the logic's start-up sequence has not ended within the window (pre is high)")
    ck = measure.wave(data, "ck")[inside]
    edges = measure.crossings(time[inside], ck, 0.5 * vin[inside], True)
    if not len(edges):
        raise measure.MeasureError("the logic's ck does not switch within the window")
