"""Device rule check of SPICE netlists."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path


@dataclass(frozen=True)
class Kit:
    transistors: frozenset
    passives: dict
    min_length_um: Decimal
    min_width_um: Decimal


RESISTOR_WIDTHS = ("", "_0p35", "_0p69", "_1p41", "_2p85", "_5p73")

KITS = {
    "sky130": Kit(
        transistors=frozenset({"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}),
        passives={
            **{f"sky130_fd_pr__res_{kind}_po{width}": 3 for kind in ("high", "xhigh") for width in RESISTOR_WIDTHS},
            "sky130_fd_pr__cap_mim_m3_1": 2,
        },
        min_length_um=Decimal("0.35"),
        min_width_um=Decimal("0.42"),
    ),
}

TRANSISTOR_NODES = 4

IDEAL = {
    "r": "resistor",
    "c": "capacitor",
    "l": "inductor",
    "v": "voltage source",
    "i": "current source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "b": "behavioural source",
    "k": "inductor coupling",
    "s": "voltage-controlled switch",
    "w": "current-controlled switch",
    "t": "transmission line",
    "a": "XSPICE code model",
}

ACCEPTED_CONTROLS = {".include", ".inc", ".lib", ".endl", ".param", ".option", ".options", ".global", ".end"}

# Magic ends some parasitic cards with "**FLOATING". A double star after a blank is therefore read as a comment.
INLINE_COMMENT = re.compile(r";.*|(?:^|\s)\$.*|\s\*\*.*")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
NAME = re.compile(r"[a-z_][a-z0-9_.]*", re.IGNORECASE)
SCALES = (
    ("meg", "1e6"), ("mil", "25.4e-6"), ("t", "1e12"), ("g", "1e9"), ("k", "1e3"),
    ("m", "1e-3"), ("u", "1e-6"), ("n", "1e-9"), ("p", "1e-12"), ("f", "1e-15"), ("a", "1e-18"),
)
KIT_SCALE = Decimal("1e-6")
METRE_LIMIT = Decimal("1e-3")
MICRONS_PER_METRE = Decimal("1e6")


class CardError(Exception):
    pass


@dataclass
class Netlist:
    path: str
    cards: list = field(default_factory=list)
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    read: bool = False
    empty: bool = False


@dataclass
class Definition:
    path: str
    line: int
    ports: int


@dataclass
class Report:
    files: int = 0
    devices: int = 0
    unread: int = 0
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and not self.unread

    def lines(self):
        for path, line, message in self.problems:
            yield f"devices: {message}" if path is None else f"{path}:{line}: {message}"
        yield f"devices: {self.files} files, {self.devices} devices, {len(self.problems)} problems"


# numbers and tokens

def parse_number(text):
    """Value in SI units and whether a scale suffix was given, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = Decimal(match[1])
    suffix = match[2].lower()
    if not suffix:
        return value, False
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * Decimal(scale), True
    return None


def size_um(text):
    # A plain size is in um, as the kit's ".option scale=1.0u" reads it, and a plain value
    # below 1e-3 can only be metres. Suffixed and metre values are taken at face value here,
    # although ngspice with the kit scales them once more and then finds no model bin.
    parsed = parse_number(text)
    if parsed is None:
        return None
    value, suffixed = parsed
    if suffixed or abs(value) < METRE_LIMIT:
        return value * MICRONS_PER_METRE
    return value


def split_tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, word, depth, quoted = [], "", 0, False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
            if depth < 0:
                raise CardError("unbalanced braces")

        if character.isspace() and not depth and not quoted:
            if word:
                tokens.append(word)
            word = ""
        else:
            word += character

    if depth or quoted:
        raise CardError("unbalanced braces or quotes")
    if word:
        tokens.append(word)
    return tokens


def split_card(tokens):
    positional, parameters = [], {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in parameters:
                raise CardError(f"bad parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise CardError(f"'{token}' follows the parameters")
        else:
            positional.append(token)
    return positional, parameters


def resolve(text, values):
    for _ in range(len(values) + 1):
        text = text.strip()
        if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
            text = text[1:-1].strip()
        if parse_number(text) is not None:
            return text
        if not (NAME.fullmatch(text) and text.lower() in values):
            return None
        text = values[text.lower()]
    return None


def shown(size):
    return f"{size.normalize():f}"


# reading

def logical_lines(text, netlist):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = INLINE_COMMENT.sub("", stripped).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                netlist.problems.append((number, "continuation line without a card before it"))
                continue
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def read_netlist(path, kit, definitions):
    netlist = Netlist(path=str(path))
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        netlist.problems.append((0, f"cannot read: {error}"))
        return netlist

    netlist.read = True
    if not text.strip():
        netlist.empty = True
        netlist.problems.append((0, "file is empty"))
        return netlist

    open_subcircuits = []
    for number, line in logical_lines(text, netlist):
        first = line.split()[0]
        keyword = first.lower()
        try:
            if keyword in (".subckt", ".ends", ".param", ".option", ".options"):
                tokens = split_tokens(line)

            if keyword == ".subckt":
                positional, _ = split_card(tokens)
                if len(positional) < 2:
                    raise CardError(".subckt without a name")
                name = positional[1].lower()
                open_subcircuits.append((number, name))
                if name in kit.transistors or name in kit.passives:
                    netlist.problems.append((number, f"subcircuit {positional[1]} takes the name of a kit device"))
                if name in definitions:
                    first_seen = definitions[name]
                    netlist.problems.append(
                        (number, f"subcircuit {positional[1]} is defined again (first at {first_seen.path}:{first_seen.line})"))
                else:
                    definitions[name] = Definition(str(path), number, len(positional) - 2)
            elif keyword == ".ends":
                if not open_subcircuits:
                    raise CardError(".ends without .subckt")
                _, name = open_subcircuits.pop()
                if len(tokens) > 1 and tokens[1].lower() != name:
                    raise CardError(f".ends {tokens[1]} closes subcircuit {name}")
            elif keyword == ".param":
                _, parameters = split_card(tokens[1:])
                netlist.values.update(parameters)
            elif keyword in (".option", ".options"):
                _, options = split_card(tokens[1:])
                if "scale" in options:
                    parsed = parse_number(options["scale"])
                    if parsed is None or parsed[0] != KIT_SCALE:
                        raise CardError(f"scale={options['scale']} is not supported, only the kit's 1u")
            elif keyword.startswith("."):
                if keyword not in ACCEPTED_CONTROLS:
                    raise CardError(f"unsupported control line {first}")
            elif first[0].isalpha():
                netlist.cards.append((number, line))
            else:
                raise CardError(f"cannot parse '{line[:40]}'")
        except CardError as error:
            netlist.problems.append((number, str(error)))

    for number, name in open_subcircuits:
        netlist.problems.append((number, f"subcircuit {name} has no .ends"))
    return netlist


# devices

def size_problems(name, parameters, values, kit):
    problems = []
    fingers = Decimal(1)
    if "nf" in parameters:
        text = resolve(parameters["nf"], values)
        parsed = None if text is None else parse_number(text)
        if parsed is None or parsed[1] or parsed[0] < 1 or parsed[0] != parsed[0].to_integral_value():
            return [f"{name}: cannot read nf={parameters['nf']}"]
        fingers = parsed[0]

    for key, limit in (("l", kit.min_length_um), ("w", kit.min_width_um)):
        if key not in parameters:
            problems.append(f"{name}: no {key}=")
            continue
        text = resolve(parameters[key], values)
        size = None if text is None else size_um(text)
        if size is None:
            problems.append(f"{name}: cannot read {key}={parameters[key]}")
            continue

        # the width limit holds for every finger
        if key == "w" and fingers != 1:
            size /= fingers
            if size < limit:
                problems.append(f"{name}: W = {shown(size)} um a finger ({key}={parameters[key]}, "
                                f"nf={parameters['nf']}) is below {shown(limit)} um")
        elif size < limit:
            problems.append(f"{name}: {key.upper()} = {shown(size)} um ({key}={parameters[key]}) is below {shown(limit)} um")
    return problems


def node_problem(name, nodes, expected, subcircuit):
    if len(nodes) != expected:
        return [f"{name}: {len(nodes)} nodes for {subcircuit}, which has {expected}"]
    return []


def check_element(line, values, definitions, kit, kit_name, extracted):
    """Problems of one element card, and whether it is an allowed parasitic."""
    name = line.split()[0]
    letter = name[0].lower()

    if letter in "rc" and extracted:
        positional, parameters = split_card(split_tokens(line))
        if len(positional) != 4 or parameters or parse_number(positional[3]) is None:
            return [f"{name}: {IDEAL[letter]} is not a plain parasitic (two nodes and a value)"], False
        return [], True

    if letter in IDEAL:
        return [f"{name}: ideal {IDEAL[letter]} is not allowed"], False

    if letter == "x":
        positional, parameters = split_card(split_tokens(line))
        if len(positional) < 2:
            raise CardError(f"{name}: no subcircuit name")
        subcircuit, nodes = positional[-1], positional[1:-1]
        model = subcircuit.lower()

        if model in definitions:
            problems = node_problem(name, nodes, definitions[model].ports, subcircuit)
            if "m" in parameters:
                problems.append(f"{name}: m= on own subcircuit {subcircuit}; ngspice can drop it, repeat the instance")
            return problems, False
        if model in kit.transistors:
            return node_problem(name, nodes, TRANSISTOR_NODES, subcircuit) + size_problems(name, parameters, values, kit), False
        if model in kit.passives:
            return node_problem(name, nodes, kit.passives[model], subcircuit), False
        return [f"{name}: {subcircuit} is neither an allowed {kit_name} device nor a subcircuit of the files checked"], False

    if letter == "m":
        positional, parameters = split_card(split_tokens(line))
        if len(positional) != TRANSISTOR_NODES + 2:
            raise CardError(f"{name}: expected {TRANSISTOR_NODES} nodes and a model")
        model = positional[-1]
        if model.lower() not in kit.transistors:
            return [f"{name}: model {model} is not an allowed {kit_name} transistor"], False
        return size_problems(name, parameters, values, kit), False

    return [f"{name}: {letter.upper()} cards are not allowed, only the kit's devices"], False


def check_files(paths, extracted=False, kit="sky130"):
    report = Report()
    if kit not in KITS:
        report.problems.append((None, 0, f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})"))
        return report
    rules = KITS[kit]

    # definitions from every file first
    definitions = {}
    netlists = []
    for path in paths:
        netlist = read_netlist(path, rules, definitions)
        netlists.append(netlist)
        if netlist.read:
            report.files += 1
        else:
            report.unread += 1

    for netlist in netlists:
        devices = 0
        for number, line in netlist.cards:
            try:
                problems, parasitic = check_element(line, netlist.values, definitions, rules, kit, extracted)
            except CardError as error:
                problems, parasitic = [str(error)], False
            if not parasitic:
                devices += 1
            netlist.problems.extend((number, message) for message in problems)

        if netlist.read and not netlist.empty and not devices:
            netlist.problems.append((0, "no device in file"))
        report.devices += devices
        report.problems.extend((netlist.path, number, message) for number, message in sorted(netlist.problems))
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lugworm.checks.devices",
                                     description="Fails unless every device of the netlists is allowed.")
    parser.add_argument("--extracted", action="store_true", help="allow the plain R and C cards of extraction")
    parser.add_argument("--kit", default="sky130", help="kit whose device rules apply (default: sky130)")
    parser.add_argument("files", nargs="+", metavar="FILE")
    options = parser.parse_args(arguments)

    report = check_files(options.files, extracted=options.extracted, kit=options.kit)
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
