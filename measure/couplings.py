import re

from measure import MeasureError, naming
from measure.waves import read_text

CELL = "bowfin_pump"
UP_SWING = ("up", "up_b", "up_gn", "up_gnb", "up_gp", "up_gpb")
DN_SWING = ("dn", "dn_b", "dn_gn", "dn_gnb", "dn_gp", "dn_gpb")
FOLLOWER = ("fold1", "fold2", "top1", "top2", "bot1", "bot2", "tailp", "tailn", "vcasp", "vcasn", "vbp", "vbn")
NETS = UP_SWING + DN_SWING + ("upx", "dnx", "vc", "dummy") + FOLLOWER

# ngspice's scale factors
SCALES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
# meg and mil come before m, which would read them as milli
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)", re.I)

# nodes of each element letter that is not a subcircuit instance
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "l": 2, "m": 4, "q": 3,
               "r": 2, "s": 4, "v": 2, "w": 2, "z": 3}


def capacitor_value(text):
    """A value as ngspice reads it: 1.2e-15, 1.2f, 12.3a, 1.2fF. ngspice also ignores letters that are no scale
    factor, as in 2V, but a capacitor written so is a slip, so it is refused."""
    match = VALUE.fullmatch(text)
    if not match or match[3] and not match[2]:
        raise MeasureError(f"capacitor value {text!r} can't be read")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def statements(text):
    """(line number, words in lower case) of each element or dot line, continuations joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s*=\s*", "=", re.split(r";|\s\$", line, maxsplit=1)[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise MeasureError(f"line {number} continues no line")
            found[-1][1].extend(line[1:].lower().split())
        else:
            found.append((number, line.lower().split()))
    return found


def element_nodes(words):
    if words[0].startswith("x"):
        return [word for word in words[1:] if "=" not in word][:-1]
    return words[1:1 + NODE_COUNTS.get(words[0][0], 0)]


def read_cell(path, cell=CELL):
    """The nets of one subcircuit and its own capacitors as (net, net, farads). Those of subcircuits defined
    inside it or elsewhere in the file are left out."""
    text = read_text(path)
    nets, capacitors, definitions, depth = set(), [], 0, 0
    with naming(path):
        for number, words in statements(text):
            if depth == 0:
                if words[0] == ".subckt" and words[1:2] == [cell.lower()]:
                    definitions += 1
                    depth = 1
                    nets.update(word for word in words[2:] if "=" not in word and word != "params:")
                continue
            if words[0] == ".subckt":
                depth += 1
            elif words[0] == ".ends":
                depth -= 1
            elif depth > 1:
                continue
            elif words[0] in (".include", ".inc", ".lib"):
                raise MeasureError(f"line {number}: {cell} reads another file, whose capacitors are not read here")
            elif not words[0].startswith("."):
                nets.update(element_nodes(words))
                if words[0].startswith("c"):
                    if len(words) != 4:
                        raise MeasureError(f"line {number}: capacitor {words[0]} is not 'name net net value'")
                    try:
                        value = capacitor_value(words[3])
                    except MeasureError as error:
                        raise MeasureError(f"line {number}: {error}") from None
                    if value < 0:
                        raise MeasureError(f"line {number}: capacitor {words[0]} is negative")
                    capacitors.append((words[1], words[2], value))
        if definitions == 0:
            raise MeasureError(f"no subcircuit {cell}")
        if definitions > 1:
            raise MeasureError(f"subcircuit {cell} is defined {definitions} times")
        if depth:
            raise MeasureError(f"subcircuit {cell} has no .ends")
    return nets, capacitors


def pair_sums(capacitors):
    """Summed capacitance of each unordered pair of nets."""
    sums = {}
    for first, second, value in capacitors:
        if first != second:
            pair = tuple(sorted((first, second)))
            sums[pair] = sums.get(pair, 0.0) + value
    return sums


def coupling(sums, first, second):
    return sums.get(tuple(sorted((first, second))), 0.0)


def largest(sums, firsts, seconds):
    """(capacitance, net, net) of the largest coupling between the two groups, the first found among equals."""
    return max(((coupling(sums, first, second), first, second) for first in firsts for second in seconds),
               key=lambda found: found[0])


def total(sums, net):
    return sum(value for pair, value in sums.items() if net in pair)


def couplings(path, cell=CELL):
    """Figures in F and the notes that name their nets."""
    nets, capacitors = read_cell(path, cell)
    missing = [net for net in NETS if net not in nets]
    if missing:
        raise MeasureError(f"{path}: subcircuit {cell} has no net {', '.join(missing)}")
    sums = pair_sums(capacitors)
    paths = largest(sums, UP_SWING + ("upx",), DN_SWING + ("dnx",))
    follower = largest(sums, ("vc",), FOLLOWER)
    figures = {
        "coupling_upx_from_dn": sum(coupling(sums, "upx", net) for net in DN_SWING),
        "coupling_dnx_from_up": sum(coupling(sums, "dnx", net) for net in UP_SWING),
        "coupling_up_dn": paths[0],
        "coupling_vc_dummy": coupling(sums, "vc", "dummy"),
        "coupling_vc_follower": follower[0],
        "capacitance_upx": total(sums, "upx"),
        "capacitance_dnx": total(sums, "dnx"),
    }
    notes = []
    if not capacitors:
        notes.append(f"{cell} holds no capacitor, as a schematic does, so every coupling reads 0 and only its nets "
                     "were checked")
    for name, (value, first, second) in (("coupling_up_dn", paths), ("coupling_vc_follower", follower)):
        notes.append(f"{name}_af: {first} to {second}" if value > 0 else f"{name}_af: no capacitor")
    return figures, notes
