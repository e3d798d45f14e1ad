"""Finger merging of an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict


class NetlistError(Exception):
    pass


AREA_KEYS = ("ad", "as", "pd", "ps")


def parse_value(text):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text, models, names=None):
    """Merge parallel fingers of the given MOS models into one instance with ng fingers."""
    names = names or {}
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no .subckt")
    output = []
    groups = OrderedDict()
    merged_count = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or words[5] not in models:
            if line.lower().startswith(".ends"):
                output.extend(emit(groups, names))
                groups.clear()
            output.append(line)
            continue

        # read one finger
        name, drain, gate, source, bulk, model = words[:6]
        parameters = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{name}: parameter {word!r} has no value")
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{name}: no {key}")
        if int(round(parse_value(parameters.get("ng", "1")))) != 1 or parse_value(parameters.get("m", "1")) != 1:
            raise NetlistError(f"{name}: already holds several fingers or copies")

        # group fingers by their nets, with drain and source in one order
        if drain > source:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
            parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREA_KEYS + ("w",)))
        key = (model, drain, gate, source, bulk, parameters["w"], others)
        groups.setdefault(key, []).append((name, parameters))
        merged_count += 1
    if merged_count == 0:
        raise NetlistError(f"the netlist holds no instance of {', '.join(models)}")
    return "\n".join(output) + "\n"


def schematic_names(text, models):
    """Instance names of a schematic's MOS devices, keyed by model, drain and source, gate and bulk."""
    names = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in models:
            continue
        name, drain, gate, source, bulk, model = words[:6]
        length = next((word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")), None)
        if length is None:
            raise NetlistError(f"schematic {name}: no l")
        key = (model, frozenset((drain, source)), gate, bulk, round(parse_value(length) * 1e9))
        names[key] = None if key in names else name
    return {key: name for key, name in names.items() if name}


def emit(groups, names):
    """One instance line for each group of parallel fingers, named as in the schematic where it can be."""
    lines = []
    used = set()
    for (model, drain, gate, source, bulk, width, others), fingers in groups.items():
        count = len(fingers)
        total_width = parse_value(width) * count
        areas = {key: sum(parse_value(parameters.get(key, "0")) for _, parameters in fingers) for key in AREA_KEYS}
        length = round(parse_value(dict(others)["l"]) * 1e9)
        name = names.get((model, frozenset((drain, source)), gate, bulk, length))
        if name is None or name in used:
            name = fingers[0][0]
        used.add(name)
        words = [f"w={total_width:.6g}", f"ng={count}"] + [f"{key}={value}" for key, value in others]
        words += [f"{key}={areas[key]:.6g}" for key in AREA_KEYS]
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} " + " ".join(words))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist into multi-finger instances")
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--model", action="append", default=[], help="MOS model to merge (repeatable)")
    parser.add_argument("--schematic", help="schematic whose instance names the merged devices take, so that probes by name reach them")
    arguments = parser.parse_args(argv)
    models = arguments.model or ["sg13_lv_nmos", "sg13_lv_pmos"]

    # read, merge and write
    print(f"merge_fingers: reading {arguments.source}", file=sys.stderr)
    try:
        with open(arguments.source) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{arguments.source}: {error.strerror}") from None
    names = {}
    if arguments.schematic:
        try:
            with open(arguments.schematic) as handle:
                names = schematic_names(handle.read(), models)
        except OSError as error:
            raise NetlistError(f"{arguments.schematic}: {error.strerror}") from None
    merged = merge(text, models, names)
    before = sum(1 for line in logical_lines(text) if line.split()[:1] and line.split()[0].lower().startswith("x"))
    after = sum(1 for line in merged.splitlines() if line.split()[:1] and line.split()[0].lower().startswith("x"))
    with open(arguments.target, "w") as handle:
        handle.write(merged)
    named = sum(1 for line in merged.splitlines() if line.split()[:1] and line.split()[0] in names.values())
    print(f"merge_fingers: {before} instances became {after}, {named} named as in the schematic, written to {arguments.target}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
