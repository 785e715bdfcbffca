"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

Magic writes every finger of a drawn transistor as a device of its own, which doubles the number of PSP
instances in a whole-circuit run. Fingers of one model, length and finger width whose gate and bulk share a
net and whose source and drain join the same two nets become one device with w the sum and ng the count. Their
junction areas and perimeters are summed on the net where each finger has them, and passed explicitly, so the
kit's subcircuits make no per-finger adjustment of their own. Every other line is kept as it is.

With --pre-layout 1 every merged device gets the kit's pre-layout setting back. The extraction writes
pre_layout=0, which drops the model's gate overlap and fringe capacitance, and a capacitance-only extraction
does not add them back, so the extracted gate charge would read low.
"""

import argparse
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_device(line):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a MOS line, or None for other lines."""
    words = line.split()
    if len(words) < 7 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"a transistor parameter without a value: '{line.strip()}'")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise NetlistError(f"a transistor without {key}: '{line.strip()}'")
    if parameters.get("ng", "1") not in ("1", "1.0") or "m" in parameters:
        raise NetlistError(f"a transistor that is already multi-finger or multiplied: '{line.strip()}'")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(lines, pre_layout_override=None):
    """The netlist with its parallel fingers merged; keeps the order of first appearance."""
    out, groups, order = [], {}, []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = device
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, parameters["l"], number(parameters["w"]),
               parameters.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {first: 0.0, second: 0.0},
                           "perimeter": {first: 0.0, second: 0.0}}
            order.append(key)
            out.append(("device", key))
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += number(parameters["ad"])
        group["perimeter"][drain] += number(parameters["pd"])
        group["area"][source] += number(parameters["as"])
        group["perimeter"][source] += number(parameters["ps"])

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, gate, bulk, first, second, length, width, pre_layout = item
        group = groups[item]
        count = group["count"]
        words = [group["name"], first, gate, second, bulk, model,
                 f"w={width * count * 1e6:.6g}u", f"l={length}", f"ng={count}",
                 f"ad={group['area'][first] * 1e12:.6g}p", f"pd={group['perimeter'][first] * 1e6:.6g}u",
                 f"as={group['area'][second] * 1e12:.6g}p", f"ps={group['perimeter'][second] * 1e6:.6g}u"]
        if pre_layout_override is not None:
            pre_layout = pre_layout_override
        if pre_layout:
            words.append(f"pre_layout={pre_layout}")
        text.append(" ".join(words) + "\n")
    return text, sum(group["count"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.merge_fingers")
    parser.add_argument("extracted")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--pre-layout", choices=["0", "1"],
                        help="set pre_layout on every merged device instead of keeping the extraction's")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.extracted}: no subcircuit")
        text, fingers, devices = merge(lines, args.pre_layout)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.writelines(text)
    print(f"{args.output}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
