#!/usr/bin/env python3
import re
import sys
from pathlib import Path

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
OUTPUT_SUFFIXES = (("t", 1e12), ("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0),
                   ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.IGNORECASE)
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil"}
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SIZES = {"w", "l", *JUNCTION}  # keyed or averaged apart from the other parameters


class NetlistError(Exception):
    def __init__(self, number, message):
        super().__init__(f"line {number}: {message}" if number else message)


class Element:
    def __init__(self, number, name, nodes, model, params):
        self.number = number
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params  # lower-case key -> (key as written, text, value)

    def value(self, key, default=None):
        return self.params[key][2] if key in self.params else default

    def text(self):
        words = [self.name, *self.nodes]
        if self.model:
            words.append(self.model)
        words += [f"{key}={text}" for key, text, _ in self.params.values()]
        return " ".join(words)


# NUMBERS

def parse_number(text, number):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(number, f"cannot read the number '{text}'")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2).lower()] if match.group(2) else value


def format_number(value):
    if value == 0:
        return "0"
    # Milli is left out, so widths of a millimetre still read in um.
    for suffix, scale in OUTPUT_SUFFIXES:
        if abs(value) >= (1e-3 if scale == 1.0 else 0.1 * scale) * (1 - 1e-9):
            return f"{value / scale:.10g}{suffix}"
    return f"{value:.10g}"


# LOGICAL LINES

def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r";|\s\$\s|\s\$$|//", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(number, "a continuation line with nothing to continue")
            lines[-1][1] += " " + text[1:].strip()
            continue
        lines.append([number, text])
    return lines


def parse_element(number, text):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    name, positional, params = tokens[0], [], {}
    for token in tokens[1:]:
        if "=" not in token:
            if params:
                raise NetlistError(number, f"'{token}' follows the parameters of {name}")
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(number, f"cannot read the parameter '{token}' of {name}")
        if key.lower() in params:
            raise NetlistError(number, f"{name} gives {key} twice")
        params[key.lower()] = (key, value, parse_number(value, number))

    letter = name[0].lower()
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(number, f"{name} has no nodes or no subcircuit name")
        element = Element(number, name, positional[:-1], positional[-1], params)
        model = element.model.lower()
        if MOS_MODEL.fullmatch(model) or model in KIT_PASSIVES:
            missing = [key for key in ("w", "l") if key not in params]
            if missing:
                raise NetlistError(number, f"{name} ({element.model}) has no {' or '.join(missing)}")
        if MOS_MODEL.fullmatch(model):
            if len(element.nodes) != 4:
                raise NetlistError(number, f"{name} ({element.model}) has {len(element.nodes)} nodes, not 4")
            ng = element.value("ng", 1)
            if ng < 1 or ng != int(ng):
                raise NetlistError(number, f"{name} has ng={params['ng'][1]}, not a whole number of fingers")
        return element
    if letter == "c":
        if len(positional) != 3 or params:
            raise NetlistError(number, f"cannot read the capacitor {name} (expected: name node node value)")
        value = parse_number(positional[2], number)
        return Element(number, name, positional[:2], None, {"c": ("", positional[2], value)})
    if letter == "r":
        if len(positional) != 3:
            raise NetlistError(number, f"cannot read the resistor {name} (expected: name node node value)")
        parse_number(positional[2], number)
        return Element(number, name, positional, None, params)
    raise NetlistError(number, f"unknown element '{name}' (only X, C and R are read)")


def read_netlist(path):
    subcircuit, ports, elements, names, ended = None, None, [], set(), False
    for number, text in logical_lines(path):
        word = text.split()[0].lower()
        if word == ".subckt":
            if subcircuit:
                raise NetlistError(number, "a second .subckt; the netlist must be one flat subcircuit")
            words = text.split()
            if len(words) < 2:
                raise NetlistError(number, ".subckt has no name")
            subcircuit, ports = words[1], words[2:]
        elif word == ".ends":
            if not subcircuit or ended:
                raise NetlistError(number, ".ends without .subckt")
            words = text.split()
            if len(words) > 1 and words[1].lower() != subcircuit.lower():
                raise NetlistError(number, f".ends {words[1]} closes {subcircuit}")
            ended = True
        elif word == ".end":
            break
        elif word.startswith("."):
            raise NetlistError(number, f"cannot read the statement {text.split()[0]}")
        elif not subcircuit or ended:
            raise NetlistError(number, "an element outside .subckt and .ends")
        else:
            element = parse_element(number, text)
            if element.name.lower() in names:
                raise NetlistError(number, f"a second element named {element.name}")
            names.add(element.name.lower())
            elements.append(element)
    if not subcircuit:
        raise NetlistError(None, "no .subckt")
    if not ended:
        raise NetlistError(None, f"no .ends for {subcircuit}")
    return subcircuit, ports, elements


# MERGING

def finger_key(element):
    drain, gate, source, bulk = element.nodes
    others = tuple(sorted((key, f"{value:.9e}") for key, (_, _, value) in element.params.items()
                          if key not in SIZES))
    present = frozenset(key for key in JUNCTION if key in element.params)
    return (element.model.lower(), gate, bulk, frozenset((drain, source)),
            f"{element.value('l'):.6e}", f"{element.value('w'):.6e}", others, present)


def merge_fingers(group):
    """N fingers become one finger with m = N. The kit divides its fringe
    capacitance by ng, so ng = N with pre_layout = 0 would drop it."""
    first = group[0]
    count = len(group)
    totals = {key: 0.0 for key in JUNCTION}
    for finger in group:
        for key in ("ng", "m"):
            if finger.value(key, 1) != 1:
                raise NetlistError(finger.number, f"{finger.name} has {key}={finger.params[key][1]}; "
                                                  "only single fingers can be merged")
        swapped = finger.nodes[0] != first.nodes[0]
        for key in JUNCTION:
            if key in finger.params:
                totals[SWAPPED[key] if swapped else key] += finger.value(key)

    params = {}
    for key, (written, text, value) in first.params.items():
        if key in JUNCTION:
            value = totals[key] / count
            text = format_number(value)
        params[key] = (written, text, value)
    params["m"] = ("m", str(count), float(count))
    return Element(first.number, first.name, list(first.nodes), first.model, params)


def merge(elements):
    slots, fingers, capacitors = [], {}, {}
    for element in elements:
        letter = element.name[0].lower()
        if letter == "x" and MOS_MODEL.fullmatch(element.model):
            key = finger_key(element)
            if key not in fingers:
                fingers[key] = []
                slots.append(("fingers", key))
            fingers[key].append(element)
        elif letter == "c":
            key = frozenset(element.nodes)
            if key not in capacitors:
                capacitors[key] = []
                slots.append(("capacitors", key))
            capacitors[key].append(element)
        else:
            slots.append(("kept", element))

    merged = []
    for kind, item in slots:
        if kind == "fingers":
            group = fingers[item]
            merged.append(merge_fingers(group) if len(group) > 1 else group[0])
        elif kind == "capacitors":
            group = capacitors[item]
            if len(group) == 1:
                merged.append(group[0])
                continue
            total = sum(capacitor.value("c") for capacitor in group)
            first = group[0]
            merged.append(Element(first.number, first.name, first.nodes, None,
                                  {"c": ("", format_number(total), total)}))
        else:
            merged.append(item)
    return merged


def capacitor_line(element):
    return " ".join([element.name, *element.nodes, element.params["c"][1]])


# MAIN

def main(arguments):
    if len(arguments) != 2:
        print("usage: merge.py IN OUT", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        if not source.is_file():
            raise NetlistError(None, "no such file")
        subcircuit, ports, elements = read_netlist(source)
        merged = merge(elements)
    except NetlistError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge: {source}: cannot read: {error}", file=sys.stderr)
        return 1

    lines = [f"* {subcircuit}, extracted by Magic, parallel fingers merged",
             " ".join([".subckt", subcircuit, *ports])]
    for element in merged:
        lines.append(capacitor_line(element) if element.name[0].lower() == "c" else element.text())
    lines.append(f".ends {subcircuit}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")

    def devices(items):
        return sum(1 for item in items if item.name[0].lower() != "c")

    capacitors_in = [item for item in elements if item.name[0].lower() == "c"]
    capacitors_out = [item for item in merged if item.name[0].lower() == "c"]
    total = sum(item.value("c") for item in capacitors_out)
    print(f"merge: {subcircuit}: {devices(elements)} devices in, {devices(merged)} out, "
          f"{len(capacitors_out)} capacitors kept ({len(capacitors_in)} read), "
          f"{total * 1e15:.6g} fF", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
