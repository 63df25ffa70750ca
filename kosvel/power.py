import os
import sys
from pathlib import Path

from kosvel.measure import MeasureError, amplitude_vpp, frequency
from kosvel.noise import TRIMMED
from kosvel.trim import (DISABLED_STOP, DISABLED_WINDOW, ROOT, SimulationError, child_cpu, differential,
                         drawn_current, fixed_deck, simulate)


# Enabled run: en high through the operating point and a 0.2 V kick, as in the trim's frequency runs
RUN_STOP = 30e-9
RUN_WINDOW = (15e-9, 30e-9)
KICK_MV = 200

SUM_TOLERANCE = 0.01
SUPPLY = "i(Vsup)"

# PROBED INSTANCES
# Block name of every instance whose vdd pin gets a probe, by subcircuit. The oscillator
# is split as well, because the pair and tail current enters through the tank coil's
# centre tap (core_tap) and not through the drawn core's own vdd pin (core_cell).
PROBED = {
    "kosvel_inner": {"XOSC": "core", "XBIAS": "bias", "XBUF": "buffer", "XDET": "detector",
                     "XCMP": "comparator", "XDEC0": "decoupling", "XDEC1": "decoupling"},
    "kosvel_oscillator": {"XLT": "core_tap", "XCORE": "core_cell"},
}
SOURCES = {"kosvel_inner": ROOT / "circuits" / "kosvel.spice",
           "kosvel_oscillator": ROOT / "circuits" / "kosvel_oscillator.spice"}
PATHS = {"kosvel_inner": "xdut.xin", "kosvel_oscillator": "xdut.xin.xosc"}  # instance paths in the fixture
BLOCKS = list(dict.fromkeys(PROBED["kosvel_inner"].values()))
CORE_PARTS = list(dict.fromkeys(PROBED["kosvel_oscillator"].values()))


class RewriteError(Exception):
    """A netlist that the probe rewrite cannot handle."""


# NETLIST REWRITE

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or not lines[-1].strip() or lines[-1].lstrip().startswith("*"):
                raise RewriteError(f"continuation line {line!r} follows no element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _split_comment(line):
    body, mark, comment = line.partition(";")
    return body, mark + comment


def _element(line):
    """(name, nodes, model, parameters) of an instance line, (name, None, None, None) of
    another element, or None for a comment, a blank or a dot line."""
    tokens = _split_comment(line)[0].split()
    if not tokens or tokens[0].startswith(("*", ".")):
        return None
    if not tokens[0].upper().startswith("X"):
        return tokens[0], None, None, None
    positional = [index for index, token in enumerate(tokens) if "=" not in token]
    last = positional[-1]
    if last < 2:
        raise RewriteError(f"instance line {line.strip()!r} has no nodes")
    return tokens[0], tokens[1:last], tokens[last], tokens[last + 1:]


def _inventory(lines):
    elements = [element for element in map(_element, lines) if element is not None]
    return [(name.lower(), model.lower() if model else None) for name, _, model, _ in elements]


def _find_subckt(lines, subckt):
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", subckt.lower()]]
    if not starts:
        raise RewriteError(f"no .subckt {subckt}")
    if len(starts) > 1:
        raise RewriteError(f".subckt {subckt} is defined {len(starts)} times")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise RewriteError(f".subckt {words[1] if len(words) > 1 else ''} inside {subckt}")
        if words and words[0].lower() == ".ends":
            return start, index
    raise RewriteError(f".subckt {subckt} has no .ends")


def check_same_instances(before, after, added):
    """Fail unless after holds the elements of before, in order, plus the added names at the end."""
    old = _inventory(before)
    new = _inventory(after)
    extra = [(name.lower(), None) for name in added]
    if new != old + extra:
        missing = sorted(set(old + extra) - set(new))
        unexpected = sorted(set(new) - set(old + extra))
        raise RewriteError(f"element list changed (missing {missing}, unexpected {unexpected})")


def split_supply(text, subckt, blocks, supply="vdd", port=True):
    """The .subckt of text with each listed instance's supply pin on a net of its own.

    blocks maps instance names to block names, several instances may share a block. Every
    node of a listed instance named supply moves to supply_BLOCK, which the 0 V source Vprobe_BLOCK feeds from supply. The plus
    side of each probe faces its block, as the bench supply's does, so both read negative.
    With port False, supply may be a net inside the subcircuit.
    """
    lines = _logical_lines(text)
    start, end = _find_subckt(lines, subckt)
    header, body = lines[start], lines[start + 1:end]
    if port and supply.lower() not in (name.lower() for name in header.split()[2:]):
        raise RewriteError(f".subckt {subckt} has no port {supply}")

    wanted = {name.lower(): block for name, block in blocks.items()}
    found = []
    rewritten = []
    for line in body:
        element = _element(line)
        if element is None or element[0].lower() not in wanted:
            rewritten.append(line)
            continue
        name, nodes, model, parameters = element
        if nodes is None:
            raise RewriteError(f"{name} in {subckt} is not a subcircuit instance")
        if name.lower() in found:
            raise RewriteError(f"{name} appears twice in {subckt}")
        block = wanted[name.lower()]
        moved = [f"{supply}_{block}" if node.lower() == supply.lower() else node for node in nodes]
        if moved == nodes:
            raise RewriteError(f"{name} in {subckt} has no {supply} pin")
        comment = _split_comment(line)[1]
        rewritten.append(" ".join([name, *moved, model, *parameters] + ([comment] if comment else [])))
        found.append(name.lower())

    missing = [name for name in blocks if name.lower() not in found]
    if missing:
        raise RewriteError(f"no instance {', '.join(missing)} in {subckt}")

    names = list(dict.fromkeys(blocks.values()))
    probes = [f"Vprobe_{block} {supply}_{block} {supply} 0" for block in names]
    rewritten += ["", "* SUPPLY PROBES"] + probes
    check_same_instances(body, rewritten, [f"Vprobe_{block}" for block in names])
    return "\n".join([header, *rewritten, lines[end]]) + "\n"


def probed_netlist(sources=SOURCES, probed=PROBED):
    parts = ["* Copies of circuits/kosvel.spice and circuits/kosvel_oscillator.spice with a 0 V",
             "* probe in the vdd line of every block, written by kosvel.power"]
    for subckt, blocks in probed.items():
        path = Path(sources[subckt])
        try:
            text = path.read_text()
        except OSError as error:
            raise RewriteError(f"{path}: cannot read ({error.strerror})") from error
        parts += ["", split_supply(text, subckt, blocks)]
    return "\n".join(parts)


def probe_vectors(probed=PROBED, paths=PATHS):
    return {block: f"i(v.{paths[subckt]}.vprobe_{block.lower()})"
            for subckt, blocks in probed.items() for block in blocks.values()}


# DECK

def probed_deck(deck, copy, vectors):
    """A trim deck that reads the probed copy and writes the probe currents.

    ngspice keeps the first definition of a subcircuit and ignores any later one with a
    warning, so the copy is included ahead of the circuits that it replaces. Were the
    originals taken, the probes would not exist, and ngspice reports an error on save.
    """
    lines = deck.splitlines()
    anchors = [index for index, line in enumerate(lines)
               if line.startswith(".include") and line.rstrip().endswith('/circuits/kosvel_oscillator.spice"')]
    if len(anchors) != 1:
        raise RewriteError(f"{len(anchors)} includes of circuits/kosvel_oscillator.spice in the deck, need 1")
    lines.insert(anchors[0], f'.include "{copy}"')

    extra = " ".join(vectors.values())
    for command in ("save", "wrdata"):
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [command]]
        if len(found) != 1:
            raise RewriteError(f"{len(found)} {command} lines in the deck, need 1")
        lines[found[0]] += " " + extra
    return "\n".join(lines) + "\n"


# FIGURES

def check_sum(parts, whole, total, what, tolerance=SUM_TOLERANCE):
    """Fail unless the parts add up to whole within tolerance of the supply current total."""
    if not total > 0:
        raise MeasureError(f"{what}: supply current {total:.4g} A is not positive")
    added = sum(parts.values())
    if abs(added - whole) > tolerance * total:
        raise MeasureError(f"{what}: the parts add up to {added:.6g} A against {whole:.6g} A")


def supply_split(wave, window, vectors):
    """Mean current of every probe and of the supply over window, in A, checked to add up."""
    currents = {block: drawn_current(wave, vector, *window) for block, vector in vectors.items()}
    total = drawn_current(wave, SUPPLY, *window)
    check_sum({block: currents[block] for block in BLOCKS}, total, total, "blocks against the supply")
    check_sum({part: currents[part] for part in CORE_PARTS}, currents["core"], total, "core tap and cell")
    return currents, total


def held_codes(corner):
    if corner not in TRIMMED:
        raise MeasureError(f"no trimmed codes held for corner {corner}")
    return TRIMMED[corner]


def block_figures(currents, total, prefix, scale):
    figures = {f"{prefix}_{block}": currents[block] * scale for block in BLOCKS + CORE_PARTS}
    figures[f"{prefix}_sum"] = sum(currents[block] for block in BLOCKS) * scale
    figures[f"{prefix}_total"] = total * scale
    return figures


def power_by_block(folder, corner, vdd):
    bank, tail = held_codes(corner)
    copy = folder / "kosvel_probed.spice"
    copy.write_text(probed_netlist())
    vectors = probe_vectors()
    figures = {"bank_code": bank, "tail_code": tail}

    # en high
    deck = fixed_deck(bank, tail, RUN_STOP, "2p", KICK_MV, "power_on.txt", enable="high")
    wave = simulate("power_on", probed_deck(deck, copy, vectors), folder, kind="window")

    # Power is the nominal supply times the current, as in the trim's power figure.
    figures.update(block_figures(*supply_split(wave, RUN_WINDOW, vectors), "power_mw", vdd * 1e3))
    signal = differential(wave)
    figures["amp_vpp"] = amplitude_vpp(wave["time"], signal, *RUN_WINDOW)
    figures["freq_ghz"] = frequency(wave["time"], signal, *RUN_WINDOW, min_cycles=30) / 1e9

    # en low
    deck = fixed_deck(bank, tail, DISABLED_STOP, "10p", 0, "power_off.txt", enable="low")
    wave = simulate("power_off", probed_deck(deck, copy, vectors), folder, kind="idle")
    figures.update(block_figures(*supply_split(wave, DISABLED_WINDOW, vectors), "idle_ua", 1e6))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = power_by_block(folder, corner, vdd)
    except (SimulationError, MeasureError, RewriteError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
