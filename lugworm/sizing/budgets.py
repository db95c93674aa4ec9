"""Comparator headroom, loop delay, switch leakage and reference source budgets from the kit's device models."""

import argparse
import math
import re
import sys
from numbers import Real
from pathlib import Path

from lugworm import spice
from lugworm.sizing import choice

DECKS = Path(__file__).resolve().parents[2] / "benches" / "budget"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# typical transistors with both passives low or high
PASSIVE_SECTIONS = ("ll", "hh")
TIMEOUT_S = 300

# The kit's sf section holds the fast NMOS and the slow PMOS, and fs the reverse, so the
# slow corner of each pair's own device is ss, fs (NMOS) or sf (PMOS).
HEADROOM_CORNERS = (("ss", -40), ("fs", -40), ("sf", -40), ("tt", 27), ("ff", 125))
LEAKAGE_CORNERS = (("tt", 27), ("tt", 125), ("ff", 125), ("sf", 125), ("fs", 125))
HEADROOM_VDD = 1.35
LEAKAGE_VDD = 1.5

GRID = tuple(f"{flavour}{width}_{tail}" for flavour in "np" for width in (4, 20, 40) for tail in (5, 10))
PAIRS = GRID
# PMOS pairs on L = 2 um tails; t: n-well on the source
PAIRS += ("p40_20", "p80_20", "p40t_20", "p80t_20", "p80_15", "p80t_15",
          "p20t_5", "p40t_5", "p20t_10", "p40t_10", "p80t_5", "p80_5")
# grid pairs also run on an L = 2 um tail
GRID_ON_L2 = ("p40_5",)

# pair and tail of each comparator as drawn, both tails L = 2 um
DRAWN = {"comp_nin": ("n20_10", "tn20l2_10"), "comp_pin": ("p40_10", "tp88l2_10")}

TAILS = tuple(f"t{flavour}{width}_{tail}" for flavour in "np" for width in (2, 5, 10, 20, 40) for tail in (5, 10))
TAILS += tuple(tail for pair, tail in DRAWN.values()) + ("tp176l2_20", "tp132l2_15", "tp60l2_5")
# L = 2 um PMOS tails of the comp_pin options, by tail current
PMOS_L2_TAILS = {"20": "tp176l2_20", "15": "tp132l2_15", "5": "tp60l2_5", "10": "tp88l2_10"}
LEVELS_MV = tuple(range(50, 351, 25))
PLAIN = tuple(f"{flavour}_l{length}_{vds}" for flavour in "np" for length in ("0p35", "0p5", "1")
              for vds in ("0v8", "0v4"))

# timing node, from the chosen core at the lowest fine-trim code
_LOWEST = choice.core(choice.ALPHA_LOW)
PERIOD_NS = choice.PERIOD * 1e9
PEAK_SHARE = choice.core().node.peak
LOWEST_PEAK_SHARE = _LOWEST.node.peak
SLOPE_SHARE_PER_NS = _LOWEST.node.slope * 1e-9
LATCH_AND_DRIVERS_NS = choice.LATCH_AND_DRIVERS * 1e9

LEAKAGE_LIMIT_V = 3e-3
R2B_OHM = choice.core().r2

# reference string and its trees
SOURCE_CORNERS = tuple((process, temp_c, vdd) for process in PROCESSES for temp_c in (-40, 27, 125)
                       for vdd in (1.35, 1.65))
STRING_CORNERS = tuple((section, temp_c) for section in ("tt", *PASSIVE_SECTIONS) for temp_c in (-40, 27, 125))
STRING_CURRENT = 3e-6
STRING_VDD = 1.65
TAPS = {"a236": 0.236, "a264": 0.264, "b736": 0.736, "b764": 0.764}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
FAILURE = re.compile(r"^\s*(Error|.*\bfailed!|Warning from checkvalid|.*\bnot found\b)", re.IGNORECASE)


class BudgetError(Exception):
    pass


def library():
    return spice.library(BudgetError)


def number(name, value, unit, positive=False):
    """value if it is a finite number, and above zero where positive is asked."""
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise BudgetError(f"{name} = {value!r} {unit} must be a finite number")
    if positive and value <= 0:
        raise BudgetError(f"{name} = {value:g} {unit} must be positive")
    return value


def runnable(deck_text, process, temp_c, vdd=None, models=None):
    """The deck with the kit's corner and the temperature after its title, and vdd if given."""
    if process not in PROCESSES + PASSIVE_SECTIONS:
        raise BudgetError(f"unknown process corner {process!r}, expected one of {PROCESSES + PASSIVE_SECTIONS}")
    number("temperature", temp_c, "C")
    if vdd is not None:
        number("vdd", vdd, "V", positive=True)
    if "\n" not in deck_text or not deck_text.split("\n", 1)[0].strip():
        raise BudgetError("the deck has no title line")
    if ".control" not in deck_text:
        raise BudgetError("the deck has no .control section")

    if vdd is not None:
        deck_text, count = re.subn(r"(?m)^\.param vdd = \S+$", f".param vdd = {vdd:g}", deck_text)
        if count != 1:
            raise BudgetError(f"expected one '.param vdd = ...' line in the deck, found {count}")

    title, body = deck_text.split("\n", 1)
    models = models or library()
    return "\n".join([title, f'.lib "{models}" {process}', f".temp {temp_c:g}", body])


def parse_figures(log):
    """Every 'name = number' line of an ngspice log; a failed step or an unreadable value fails."""
    figures = {}
    for line in log.splitlines():
        if FAILURE.match(line):
            raise BudgetError(f"ngspice reported a failure: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"figure {name} is not finite: {text}")
        if name in figures:
            raise BudgetError(f"figure {name} is printed twice")
        figures[name] = value
    if not figures:
        raise BudgetError("the log holds no figures")
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"missing figures: {', '.join(missing[:8])}" + (" ..." if len(missing) > 8 else ""))


def simulate(deck, process, temp_c, folder, vdd=None):
    """One ngspice run of a budget deck at a corner; returns its figures."""
    deck = Path(deck)
    if not deck.is_file():
        raise BudgetError(f"no deck at {deck}")

    log = spice.run(folder, runnable(deck.read_text(), process, temp_c, vdd), BudgetError, TIMEOUT_S)

    figures = parse_figures(log)
    require(figures, ["temp_c", "vdd"])
    if abs(figures["temp_c"] - temp_c) > 1e-6:
        raise BudgetError(f"the run was at {figures['temp_c']} C, not {temp_c} C")
    if vdd is not None and abs(figures["vdd"] - vdd) > 1e-9:
        raise BudgetError(f"the run was at {figures['vdd']} V, not {vdd} V")
    return figures


def headroom_names():
    names = [f"vmin_{tag}" for tag in TAILS] + [f"vdsat_{tag}" for tag in TAILS]
    for tag in PAIRS:
        names += [f"tail_{tag}_edge", f"tail_{tag}_low", f"vgs_{tag}_edge", f"vgs_{tag}_low"]
        names += [f"rail_{tag}_h{level:03d}" for level in LEVELS_MV]
    return names


def leakage_names():
    names = [f"ioff_{tag}_na_um" for tag in PLAIN]
    names += ["w_switch_um", "plain_na", "plain_junction_na", "tee_na", "tee_junction_na", "tee_mid_mv"]
    names += [f"trim_{flavour}_{node}_pa" for flavour in "pn" for node in ("vrefa", "vrefb")]
    return names


# worst-of picks

def worst(values, pick=max):
    """The corner whose value is worst, and the value; values maps corner to number."""
    if not values:
        raise BudgetError("nothing to pick a worst from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{corner}: {value!r} is not a number")
    corner = pick(values, key=values.get)
    return corner, values[corner]


# comparator headroom and delay

def rail_at(figures, pair, headroom):
    """The gate's distance from the pair's rail that leaves the tail a given headroom."""
    number("headroom", headroom, "V")
    points = [(level / 1000, figures[f"rail_{pair}_h{level:03d}"]) for level in LEVELS_MV]
    if not points[0][0] <= headroom <= points[-1][0]:
        raise BudgetError(f"{pair}: headroom {headroom:.3f} V is outside the deck's "
                          f"{points[0][0]:.3f} to {points[-1][0]:.3f} V")
    for (low, rail_low), (high, rail_high) in zip(points, points[1:]):
        if low <= headroom <= high:
            return rail_low + (rail_high - rail_low) * (headroom - low) / (high - low)


def slope_v_per_ns(vdd):
    return SLOPE_SHARE_PER_NS * number("vdd", vdd, "V", positive=True)


def largest_delay_ns(peak, rail, slope):
    """Total loop delay that still leaves the gate at rail: the peak less slope times delay."""
    number("peak", peak, "V")
    number("rail", rail, "V")
    number("slope", slope, "V/ns", positive=True)
    return (peak - rail) / slope


def delay_budget(results, pair, tail, vdd=HEADROOM_VDD, peak_share=LOWEST_PEAK_SHARE):
    """Largest total delay at each corner for one pair on one tail; results maps corner to figures."""
    number("vdd", vdd, "V", positive=True)
    number("peak share", peak_share, "of vdd", positive=True)
    delays = {}
    for corner, figures in results.items():
        rail = rail_at(figures, pair, figures[f"vmin_{tail}"])
        delays[corner] = largest_delay_ns(peak_share * vdd, rail, slope_v_per_ns(vdd))
    return delays


def margins(results, pair, tail, case="edge"):
    """Tail voltage left above the tail's knee at each corner, at one threshold case."""
    return {corner: figures[f"tail_{pair}_{case}"] - figures[f"vmin_{tail}"]
            for corner, figures in results.items()}


# drawn comparators

def drawn(results, comparator):
    """Pair and tail of a drawn comparator, once every corner holds the tail's figures."""
    if comparator not in DRAWN:
        raise BudgetError(f"no drawn comparator {comparator!r}, expected one of {tuple(DRAWN)}")
    pair, tail = DRAWN[comparator]

    for corner, figures in results.items():
        missing = [name for name in (f"vmin_{tail}", f"tail_{pair}_edge") if name not in figures]
        if missing:
            raise BudgetError(f"{comparator}: no {', '.join(missing)} at {corner_name(corner)}")
    return pair, tail


def drawn_delay(results, comparator, vdd=HEADROOM_VDD):
    """Worst corner and largest total delay at the lowest alpha for a drawn comparator."""
    pair, tail = drawn(results, comparator)
    return worst(delay_budget(results, pair, tail, vdd, LOWEST_PEAK_SHARE), pick=min)


def comparator_share(results, comparator, vdd=HEADROOM_VDD):
    """Worst corner and the delay left to a drawn comparator once the latch and drivers take theirs."""
    corner, delay = drawn_delay(results, comparator, vdd)
    return corner, delay - LATCH_AND_DRIVERS_NS


# leakage line

def line_drop(current, resistance):
    """Voltage that an off current sets up across the resistance it feeds, either sign."""
    number("current", current, "A")
    number("resistance", resistance, "ohm", positive=True)
    return abs(current) * resistance


def meets_line(current, resistance, limit=LEAKAGE_LIMIT_V):
    number("limit", limit, "V", positive=True)
    return line_drop(current, resistance) <= limit


def largest_width_um(current_per_um, resistance, limit=LEAKAGE_LIMIT_V):
    number("current per um", current_per_um, "A/um")
    if current_per_um == 0:
        raise BudgetError("current per um = 0 A/um leaves no off current to size against")
    number("limit", limit, "V", positive=True)
    return limit / line_drop(current_per_um, resistance)


# reports

def corner_name(corner):
    process, temp_c = corner
    return f"{process} {temp_c:g} C"


def run_corners(deck, corners, folder, vdd, names):
    results = {}
    for process, temp_c in corners:
        run_folder = Path(folder) / f"{deck.stem}_{process}_{temp_c:g}".replace("-", "m")
        figures = simulate(deck, process, temp_c, run_folder, vdd)
        require(figures, names)
        results[(process, temp_c)] = figures
    return results


def headroom_report(results, vdd=HEADROOM_VDD):
    corners = list(results)
    lines = [f"Pair headroom at {vdd:g} V, tail voltage left and Vgs per device (V)", ""]
    lines.append("| pair | case | " + " | ".join(corner_name(corner) for corner in corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for pair in PAIRS:
        for case in ("edge", "low"):
            cells = [f"{results[c][f'tail_{pair}_{case}']:.3f} / {results[c][f'vgs_{pair}_{case}']:.3f}"
                     for c in corners]
            lines.append(f"| {pair} | {case} | " + " | ".join(cells) + " |")

    lines += ["", "Tail knee (5 % below its saturation line) and BSIM vdsat (V)", ""]
    lines.append("| tail | " + " | ".join(corner_name(corner) for corner in corners) + " |")
    lines.append("|---|" + "---|" * len(corners))
    for tail in TAILS:
        cells = [f"{results[c][f'vmin_{tail}']:.3f} / {results[c][f'vdsat_{tail}']:.3f}" for c in corners]
        lines.append(f"| {tail} | " + " | ".join(cells) + " |")

    lines += ["", f"Tail margin above its knee (V), worst corner, at rail {results[corners[0]]['rail_edge']:.3f} "
              f"and {results[corners[0]]['rail_low']:.3f} V", ""]
    lines.append("| pair | tail | edge | corner | low | corner |")
    lines.append("|---|---|---|---|---|---|")
    for pair, tail in pairings():
        edge_corner, edge = worst(margins(results, pair, tail, "edge"), pick=min)
        low_corner, low = worst(margins(results, pair, tail, "low"), pick=min)
        lines.append(f"| {pair} | {tail} | {edge:.3f} | {corner_name(edge_corner)} | {low:.3f} | "
                     f"{corner_name(low_corner)} |")

    lines += ["", f"Largest total delay (ns), slope {1000 * slope_v_per_ns(vdd):.1f} mV/ns, peak "
              f"{LOWEST_PEAK_SHARE:.3f} vdd (lowest alpha) and {PEAK_SHARE:.3f} vdd (alpha 0.25), worst corner", ""]
    lines.append("| pair | tail | ss -40 C | corner | lowest alpha | comparator share | alpha 0.25 |")
    lines.append("|---|---|---|---|---|---|---|")
    for pair, tail in pairings():
        try:
            lowest = delay_budget(results, pair, tail, vdd, LOWEST_PEAK_SHARE)
            nominal = delay_budget(results, pair, tail, vdd, PEAK_SHARE)
        except BudgetError as error:
            lines.append(f"| {pair} | {tail} | {error} | | | | |")
            continue
        slow = f"{lowest[('ss', -40)]:.2f}" if ("ss", -40) in lowest else "-"
        corner, delay = worst(lowest, pick=min)
        lines.append(f"| {pair} | {tail} | {slow} | {corner_name(corner)} | {delay:.2f} | "
                     f"{delay - LATCH_AND_DRIVERS_NS:.2f} | {worst(nominal, pick=min)[1]:.2f} |")

    lines += ["", drawn_report(results, vdd)]
    return "\n".join(lines)


def drawn_report(results, vdd=HEADROOM_VDD):
    lines = [f"Drawn comparators, worst corner: tail margin at the edge threshold (V), largest total delay "
             f"at the lowest alpha (ns) and the comparator share, that delay less {LATCH_AND_DRIVERS_NS:g} ns "
             f"for the latch and drivers", ""]
    lines.append("| comparator | pair | tail | edge margin | corner | largest delay | corner | comparator share |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for comparator in DRAWN:
        pair, tail = drawn(results, comparator)
        margin_corner, margin = worst(margins(results, pair, tail, "edge"), pick=min)
        start = f"| {comparator} | {pair} | {tail} | {margin:.3f} | {corner_name(margin_corner)} |"
        try:
            corner, share = comparator_share(results, comparator, vdd)
        except BudgetError as error:
            lines.append(f"{start} {error} | | |")
            continue
        lines.append(f"{start} {share + LATCH_AND_DRIVERS_NS:.2f} | {corner_name(corner)} | {share:.2f} |")
    return "\n".join(lines)


def pairings():
    for pair in PAIRS:
        current = pair.split("_")[1]
        if pair[0] == "p" and (pair not in GRID or pair in GRID_ON_L2):
            yield pair, PMOS_L2_TAILS[current]
        if pair not in GRID:
            continue
        for width in (10, 20, 40):
            yield pair, f"t{pair[0]}{width}_{current}"


def leakage_report(results):
    corners = list(results)
    header = "| figure | " + " | ".join(corner_name(corner) for corner in corners) + " |"
    rule = "|---|" + "---|" * len(corners)
    lines = ["Off current per um of width, channel only (nA/um)", "", header, rule]
    for tag in PLAIN:
        lines.append(f"| {tag} | " + " | ".join(f"{results[c][f'ioff_{tag}_na_um']:.4g}" for c in corners) + " |")

    lines += ["", f"S1b into R2b = {R2B_OHM / 1e3:g} kOhm, current into the far node (nA) and drop (mV)", "",
              header, rule]
    for name in ("plain_na", "plain_junction_na", "tee_na", "tee_junction_na"):
        cells = [f"{results[c][name]:.4g} / {1e3 * line_drop(results[c][name] * 1e-9, R2B_OHM):.3g}"
                 for c in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("| tee_mid_mv | " + " | ".join(f"{results[c]['tee_mid_mv']:.3g}" for c in corners) + " |")

    lines += ["", "Largest width meeting the line into R2b (um)", "", header, rule]
    for name in ("plain_na", "plain_junction_na", "tee_na", "tee_junction_na"):
        cells = [f"{largest_width_um(results[c][name] * 1e-9 / results[c]['w_switch_um'], R2B_OHM):.3g}"
                 for c in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "Trim-tree half of 1/1 um, off, current into the reference node (pA)", "", header, rule]
    for name in ("trim_p_vrefa_pa", "trim_p_vrefb_pa", "trim_n_vrefa_pa", "trim_n_vrefb_pa"):
        lines.append(f"| {name} | " + " | ".join(f"{results[c][name]:.4g}" for c in corners) + " |")
    return "\n".join(lines)


def source_names():
    return [f"tree_{tag}_kohm" for tag in TAPS] + ["unit_kohm"]


def source_range(tree, units):
    """Least and largest resistance seen from each side's OTA input, string tap plus tree path.

    tree: {(corner): {tag: kOhm}}; units: {(corner): kOhm of one string unit}. The string is
    as long as the 3 uA line allows at the lowest unit resistance, and each tap is taken at
    alpha (1 - alpha) of it.
    """
    if not tree or not units:
        raise BudgetError("the source budget needs tree paths and string units")
    for corner, value in units.items():
        number(f"unit resistance at {corner}", value, "kOhm", positive=True)
    lowest = min(units.values())
    string = {corner: STRING_VDD / STRING_CURRENT / 1e3 * value / lowest for corner, value in units.items()}
    sides = {}
    for side in "ab":
        tags = [tag for tag in TAPS if tag[0] == side]
        paths = []
        for corner, values in tree.items():
            for tag in tags:
                paths.append((number(f"tree {tag} at {corner}", values[tag], "kOhm", positive=True), corner, tag))
        taps = [(TAPS[tag] * (1 - TAPS[tag]) * value, corner, tag) for corner, value in string.items() for tag in tags]
        sides[side] = dict(least=min(paths)[0] + min(taps)[0], largest=max(paths)[0] + max(taps)[0],
                           tree_least=min(paths), tree_largest=max(paths), tap_least=min(taps), tap_largest=max(taps))
    return sides, string


def source_report(tree, units):
    sides, string = source_range(tree, units)
    lines = [f"String of res_high_po at {STRING_CURRENT * 1e6:g} uA and {STRING_VDD:g} V at its lowest: "
             f"{min(string.values()):.0f} to {max(string.values()):.0f} kOhm", ""]
    lines.append("| side | tree path (kOhm) | string tap (kOhm) | source (kOhm) |")
    lines.append("|---|---|---|---|")
    for side, figures in sides.items():
        def place(entry):
            value, corner, tag = entry
            return f"{value:.1f} ({corner_name(corner[:2])}" + (f", {corner[2]:g} V" if len(corner) > 2 else "") + f", {tag})"
        lines.append(f"| {side} | {place(figures['tree_least'])} to {place(figures['tree_largest'])} | "
                     f"{place(figures['tap_least'])} to {place(figures['tap_largest'])} | "
                     f"{figures['least']:.1f} to {figures['largest']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("budget", choices=("headroom", "leakage", "source"))
    parser.add_argument("folder", type=Path, help="run folder")
    args = parser.parse_args(argv)

    try:
        if args.budget == "headroom":
            results = run_corners(DECKS / "headroom.sp", HEADROOM_CORNERS, args.folder, HEADROOM_VDD,
                                  headroom_names())
            print(headroom_report(results))
        elif args.budget == "leakage":
            results = run_corners(DECKS / "leakage.sp", LEAKAGE_CORNERS, args.folder, LEAKAGE_VDD,
                                  leakage_names())
            print(leakage_report(results))
        else:
            tree = {}
            for process, temp_c, vdd in SOURCE_CORNERS:
                folder = Path(args.folder) / f"tree_{process}_{temp_c:g}_{vdd:g}".replace("-", "m")
                figures = simulate(DECKS / "source.sp", process, temp_c, folder, vdd)
                require(figures, source_names())
                tree[(process, temp_c, vdd)] = {tag: figures[f"tree_{tag}_kohm"] for tag in TAPS}
            units = {}
            for section, temp_c in STRING_CORNERS:
                folder = Path(args.folder) / f"string_{section}_{temp_c:g}".replace("-", "m")
                units[(section, temp_c)] = simulate(DECKS / "source.sp", section, temp_c, folder)["unit_kohm"]
            print(source_report(tree, units))
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
