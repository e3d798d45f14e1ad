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
        # A dummy with every terminal on one net carries nothing, so it is dropped, as LVS drops it.
        name, drain, gate, source, bulk, model = words[:6]
        if drain == gate == source == bulk:
            merged_count += 1
            continue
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
    return "\n".join(output) + "\n", merged_count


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


def passive_key(words, passives):
    """Key of a kit resistor or capacitor by model, its two ends in either order, any further nets, width and length."""
    model_index = next((index for index, word in enumerate(words) if word in passives), None)
    if model_index is None or model_index < 3:
        return None
    nets = words[1:model_index]
    sizes = {}
    for word in words[model_index + 1:]:
        key, _, value = word.partition("=")
        if key.lower() in ("w", "l") and value:
            sizes[key.lower()] = round(parse_value(value) * 1e9)
    if len(sizes) != 2:
        return None
    return (words[model_index], frozenset(nets[:2]), tuple(nets[2:]), sizes["w"], sizes["l"])


def schematic_passives(text, passives):
    """Instance names of a schematic's resistors and capacitors, where their key is unique."""
    names = {}
    for line in logical_lines(text):
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        key = passive_key(words, passives)
        if key is not None:
            names[key] = None if key in names else words[0]
    return {key: name for key, name in names.items() if name}


def merge_passives(text, passives, widened=("rppd",)):
    """One instance for each group of equal resistors or capacitors on the same nets, such as a capacitor's units.

    Parallel resistor units become one resistor of their summed width, as the schematic draws it,
    and capacitor units one instance with m. The kit draws one mismatch sample for either, as for
    the schematic's single device.
    """
    lines = []
    groups = OrderedDict()
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not any(word in passives for word in words):
            lines.append(line)
            continue
        if any(word.lower().startswith("m=") for word in words):
            raise NetlistError(f"{words[0]}: already holds several copies")
        count += 1
        key = tuple(words[1:])
        if key not in groups:
            groups[key] = [words[0], 0, len(lines)]
            lines.append(None)
        groups[key][1] += 1
    for key, (name, copies, index) in groups.items():
        words = list(key)
        if copies > 1 and any(word in widened for word in words):
            words = [f"w={parse_value(word[2:]) * copies:.6g}" if word.lower().startswith("w=") else word for word in words]
        elif copies > 1:
            words.append(f"m={copies}")
        lines[index] = " ".join([name, *words])
    return "\n".join(lines) + "\n", count


def ground_couplings(text, ground, smallest):
    """Put each wiring capacitor under `smallest` between two signal nets on the ground net at both ends.

    The half at the first net keeps the capacitor's name, which benches probe to refuse a schematic.

    Hundreds of such capacitors below a femtofarad slowed every factorisation of the default
    solver by twenty times, and the KLU solver, which is not slowed, cannot run .noise.
    """
    lines = []
    moved = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][:1] in "Cc" and ground not in words[1:3] and "0" not in words[1:3]:
            value = parse_value(words[3])
            if value < smallest:
                lines += [f"{words[0]} {words[1]} {ground} {value:.6g}", f"{words[0]}b {words[2]} {ground} {value:.6g}"]
                moved += 1
                continue
        lines.append(line)
    return "\n".join(lines) + "\n", moved


def name_passives(text, names, passives):
    """Rename each resistor or capacitor that matches one of the schematic's alone, so that probes by name reach it."""
    lines = []
    used = set()
    for line in text.splitlines():
        words = line.split()
        key = passive_key(words, passives) if words and words[0].lower().startswith("x") else None
        name = names.get(key) if key is not None else None
        if name is not None and name not in used:
            used.add(name)
            line = " ".join([name] + words[1:])
        lines.append(line)
    return "\n".join(lines) + "\n"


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
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist into multi-finger instances, and equal parallel resistors and capacitors into one instance with m")
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--model", action="append", default=[], help="MOS model to merge (repeatable)")
    parser.add_argument("--schematic", help="schematic whose instance names the merged devices take, so that probes by name reach them")
    parser.add_argument("--ground", default="vss", help="ground net of the subcircuit")
    parser.add_argument("--smallest-coupling", type=float, default=1e-15, help="coupling capacitors below this, in F, go to ground at both ends")
    arguments = parser.parse_args(argv)
    models = arguments.model or ["sg13_lv_nmos", "sg13_lv_pmos"]
    passives = ["cap_cmim", "rppd"]

    # read, merge and write
    print(f"merge_fingers: reading {arguments.source}", file=sys.stderr)
    try:
        with open(arguments.source) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{arguments.source}: {error.strerror}") from None
    names, passive_names = {}, {}
    if arguments.schematic:
        try:
            with open(arguments.schematic) as handle:
                schematic = handle.read()
        except OSError as error:
            raise NetlistError(f"{arguments.schematic}: {error.strerror}") from None
        names = schematic_names(schematic, models)
        passive_names = schematic_passives(schematic, passives)
    merged, transistors = merge(text, models, names)
    merged, resistors_and_capacitors = merge_passives(merged, passives)
    if transistors + resistors_and_capacitors == 0:
        raise NetlistError(f"the netlist holds no instance of {', '.join(models + passives)}")
    merged = name_passives(merged, passive_names, passives)
    merged, grounded = ground_couplings(merged, arguments.ground, arguments.smallest_coupling)
    before = sum(1 for line in logical_lines(text) if line.split()[:1] and line.split()[0].lower().startswith("x"))
    after = sum(1 for line in merged.splitlines() if line.split()[:1] and line.split()[0].lower().startswith("x"))
    with open(arguments.target, "w") as handle:
        handle.write(merged)
    schematic_instances = set(names.values()) | set(passive_names.values())
    named = sum(1 for line in merged.splitlines() if line.split()[:1] and line.split()[0] in schematic_instances)
    print(f"merge_fingers: {before} instances became {after}, {named} named as in the schematic, "
          f"{grounded} couplings under {arguments.smallest_coupling:g} F put on {arguments.ground}, written to {arguments.target}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
