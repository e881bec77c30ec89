"""Magic's extracted netlist with equal parallel MOS fingers folded into m and MIM capacitor units merged."""

import math
import re
import sys
from decimal import Decimal, InvalidOperation

from kokako.measure import MeasureError

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
SUFFIXES = {exponent: suffix for suffix, exponent in SCALES.items()}
SUFFIXES[0] = ""
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# Only MOS transistors merge, because other sg13_ cells (the svaricap) have no drain and source.
MOS = re.compile(r"sg13_\w*[np]mos", re.IGNORECASE)
MIM = "cap_cmim"
JUNCTIONS = ("ad", "pd", "as", "ps")
ELEMENTS = "xcr"


# VALUES

def value(text):
    """A SPICE number (4u, 1.36p, 1e-15) as an exact Decimal."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasureError(f"cannot read the value {text!r}")
    number, suffix = match.groups()
    try:
        return Decimal(number).scaleb(SCALES[suffix.lower()] if suffix else 0)
    except InvalidOperation as error:
        raise MeasureError(f"cannot read the value {text!r}") from error


def engineering(number):
    """Decimal in engineering notation (12u, 2.88p), exact to the last digit."""
    if number == 0:
        return "0"
    exponent = min(max(3 * math.floor(number.adjusted() / 3), -18), 12)
    mantissa = number.scaleb(-exponent).normalize()
    return format(mantissa, "f") + SUFFIXES[exponent]


def rounded(number):
    """Nine significant digits, enough for a junction area and short to print."""
    return Decimal(format(number, ".9g"))


# CARDS

class Card:
    """One logical line: its raw text lines and, for an element, what was read from it."""

    def __init__(self, number, raw):
        self.number = number
        self.raw = [raw]
        self.kind = None
        self.key = None

    @property
    def text(self):
        return " ".join([self.raw[0].strip()] + [line.strip()[1:] for line in self.raw[1:]])


def cards(text):
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            last = found[-1] if found else None
            if last is None or not last.text.strip() or last.text.startswith("*") \
                    or last.text.lower().startswith(".end"):
                raise MeasureError(f"line {number}: continuation with no element or .subckt before it")
            last.raw.append(raw)
        else:
            found.append(Card(number, raw))
    return found


def fields(text):
    """(words, parameters) of an element. Parameters are name: text, in order, names lower case."""
    words, parameters = [], {}
    for field in re.sub(r"\s*=\s*", "=", text).split():
        if "=" in field:
            name, _, setting = field.partition("=")
            if not name or not setting or name.lower() in parameters:
                raise MeasureError(f"cannot read the parameter {field!r}")
            parameters[name.lower()] = setting
        elif parameters:
            raise MeasureError(f"{field!r} after the parameters")
        else:
            words.append(field)
    return words, parameters


def read_instance(card, subckt):
    words, parameters = fields(card.text)
    if len(words) < 3:
        raise MeasureError("instance with no nodes or no model")
    name, nodes, model = words[0], words[1:-1], words[-1]
    card.name, card.nodes, card.model, card.parameters = name, nodes, model, parameters

    if MOS.fullmatch(model):
        if len(nodes) != 4:
            raise MeasureError(f"{model} {name} has {len(nodes)} nodes, needs drain, gate, source and bulk")
        for needed in ("w", "l"):
            if needed not in parameters:
                raise MeasureError(f"{model} {name} has no {needed}")
        drain, gate, source, bulk = nodes
        card.kind = "mos"
        card.key = (subckt, model.lower(), value(parameters["w"]), value(parameters["l"]),
                    value(parameters.get("ng", "1")), gate, bulk, frozenset((drain, source)))
        for known in ("w", "l", "ng", "m") + JUNCTIONS:
            if known in parameters:
                value(parameters[known])
    elif model.lower() == MIM:
        if len(nodes) != 2:
            raise MeasureError(f"{MIM} {name} has {len(nodes)} nodes, needs two")
        for needed in ("w", "l"):
            if needed not in parameters:
                raise MeasureError(f"{MIM} {name} has no {needed}")
        card.kind = "mim"
        card.key = (subckt, tuple(nodes), value(parameters["w"]), value(parameters["l"]))
        value(parameters.get("m", "1"))


def read_two_terminal(card):
    words, _ = fields(card.text)
    if len(words) != 4:
        raise MeasureError("a capacitor or resistor needs a name, two nodes and a value")
    value(words[3])


def read(text):
    """Cards of the netlist, every element read and checked."""
    found = cards(text)
    subckt, subckts = None, 0
    for card in found:
        line = card.text
        word = line.split()[0].lower() if line.strip() else ""
        try:
            if not word or word.startswith("*"):
                continue
            if word == ".subckt":
                if subckt is not None:
                    raise MeasureError(f".subckt inside .subckt {subckt}")
                if len(line.split()) < 2:
                    raise MeasureError(".subckt with no name")
                subckt = line.split()[1]
                subckts += 1
            elif word == ".ends":
                if subckt is None:
                    raise MeasureError(".ends with no .subckt")
                subckt = None
            elif word == ".end":
                if subckt is not None:
                    raise MeasureError(f".end inside .subckt {subckt}")
            elif word.startswith("."):
                raise MeasureError(f"no handling for {word}")
            elif word[0] not in ELEMENTS:
                raise MeasureError(f"no handling for the element letter {word[0]!r}")
            elif subckt is None:
                raise MeasureError("element outside a .subckt")
            elif word[0] == "x":
                read_instance(card, subckt)
            else:
                read_two_terminal(card)
        except MeasureError as error:
            raise MeasureError(f"line {card.number}: {error}") from None
    if subckt is not None:
        raise MeasureError(f".subckt {subckt} has no .ends")
    if subckts == 0:
        raise MeasureError("no .subckt")
    return found


# MERGING

def agreed(group, skip, optional):
    """Check that every member gives the same parameters, and alike unless they are in skip.

    A parameter in optional may be left out by some members.
    """
    first = group[0]
    for card in group[1:]:
        if set(card.parameters) - set(optional) != set(first.parameters) - set(optional):
            raise MeasureError(f"line {card.number}: {card.name} has parameters {sorted(card.parameters)},"
                               f" {first.name} has {sorted(first.parameters)}")
        for name, setting in card.parameters.items():
            if name in skip or name not in first.parameters:
                continue
            try:
                same = value(setting) == value(first.parameters[name])
            except MeasureError:
                same = setting.lower() == first.parameters[name].lower()
            if not same:
                raise MeasureError(f"line {card.number}: {card.name} has {name}={setting},"
                                   f" {first.name} has {name}={first.parameters[name]}")


def merged_mos(group):
    """Equal fingers as one device with m, each finger keeping its w and ng.

    The kit's MOS model scales its outer fringe capacitance with 1/ng, so folding the fingers
    into one wider device would drop most of that capacitance; m copies it exactly. Junction
    areas and perimeters become the mean per finger on each net, which keeps their totals.
    """
    agreed(group, JUNCTIONS + ("m",), ("m",))
    first = group[0]
    copies = sum(value(card.parameters.get("m", "1")) for card in group)

    # Areas and perimeters per net, whichever way round each finger is listed.
    per_net = {}
    for card in group:
        drain, _, source, _ = card.nodes
        many = value(card.parameters.get("m", "1"))
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals = per_net.setdefault(node, {"area": Decimal(0), "perimeter": Decimal(0)})
            totals["area"] += many * value(card.parameters.get(area, "0"))
            totals["perimeter"] += many * value(card.parameters.get(perimeter, "0"))

    drain, _, source, _ = first.nodes
    if drain == source:
        mean = {name: sum(value(card.parameters.get("m", "1")) * value(card.parameters.get(name, "0"))
                          for card in group) / copies for name in JUNCTIONS}
    else:
        mean = {"ad": per_net[drain]["area"] / copies, "pd": per_net[drain]["perimeter"] / copies,
                "as": per_net[source]["area"] / copies, "ps": per_net[source]["perimeter"] / copies}

    settings = []
    for name, setting in first.parameters.items():
        if name in mean:
            setting = engineering(rounded(mean[name]))
        elif name == "m":
            setting = engineering(copies)
        settings.append((name, setting))
    present = {name for name, _ in settings}
    settings += [(name, engineering(rounded(mean[name]))) for name in JUNCTIONS if name not in present and mean[name]]
    if "m" not in present:
        settings.append(("m", engineering(copies)))
    return element_line(first, settings)


def merged_mim(group):
    agreed(group, ("m",), ("m",))
    first = group[0]
    units = sum(value(card.parameters.get("m", "1")) for card in group)
    settings = list(first.parameters.items())
    if "m" in first.parameters:
        settings = [(name, engineering(units) if name == "m" else setting) for name, setting in settings]
    else:
        settings.append(("m", engineering(units)))
    return element_line(first, settings)


def element_line(card, settings):
    words = [card.name, *card.nodes, card.model]
    return " ".join(words + [f"{name}={setting}" for name, setting in settings])


def merge(text):
    """(merged netlist text, {kind: (lines in, lines out)})."""
    found = read(text)
    groups = {}
    for card in found:
        if card.kind:
            groups.setdefault((card.kind, card.key), []).append(card)

    lines, counts = [], {"mos": [0, 0], "mim": [0, 0]}
    for card in found:
        group = groups.get((card.kind, card.key)) if card.kind else None
        if group is None or len(group) == 1:
            lines.extend(card.raw)
        elif card is group[0]:
            try:
                lines.append(merged_mos(group) if card.kind == "mos" else merged_mim(group))
            except MeasureError as error:
                raise MeasureError(f"{card.name} and its parallel copies: {error}") from None
        if card.kind:
            counts[card.kind][0] += 1
            counts[card.kind][1] += card is group[0]
    ending = "\n" if text.endswith("\n") else ""
    return "\n".join(lines) + ending, {kind: tuple(count) for kind, count in counts.items()}


# COMMAND LINE

def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m kokako.pex EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        try:
            with open(source) as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(getattr(error, "strerror", None) or str(error)) from error
        merged, counts = merge(text)
    except MeasureError as error:
        print(f"pex: {source}: {error}", file=sys.stderr)
        return 1
    try:
        with open(target, "w") as handle:
            handle.write(merged)
    except OSError as error:
        print(f"pex: {target}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"{source}: {counts['mos'][0]} MOS lines into {counts['mos'][1]},"
          f" {counts['mim'][0]} {MIM} lines into {counts['mim'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
