"""Chosen timing core of vaf_osc and the figures derived from it."""

import math
import sys

from lugworm.sizing import period as p

PERIOD = 31.25e-9
ALPHA = 0.25
ALPHA_LOW = 0.236  # lowest fine-trim code
ALPHA_HIGH = 0.264
RATIO = 1 / 6  # R1 / (R1 + R2)
CAPACITANCE = 200e-15
RINT = 500e3
CINT = 100e-15
LATCH_AND_DRIVERS = 1e-9

FINE_CODES = 32
RANGES = 4
COVERAGE = (0.70, 1.45)  # of the typical frequency, fine and coarse together

# timing resistors: xhigh and high units in series, all 1.41 um wide
R1_UNITS = (1, 2)
R2_UNITS = (5, 10)


def core(alpha=ALPHA):
    """Core sized so that this alpha gives the nominal period."""
    return p.size(PERIOD, alpha, RATIO, CAPACITANCE, rint=RINT)


def threshold_window(vdd, delays=(0.0, PERIOD / 8)):
    """Comparator threshold over the fine trim window and the given total delays, in volts."""
    if not (p.real("vdd", vdd) > 0 and math.isfinite(vdd)):
        raise ValueError(f"vdd = {vdd:g} V must be positive and finite")
    levels = [core(alpha).node.level(delay) * vdd
              for alpha in (ALPHA_LOW, ALPHA_HIGH) for delay in delays]
    return min(levels), max(levels)


def fine_trim():
    """Frequency of each fine code at the nominal core, as a share of the nominal frequency."""
    tau = core().tau
    rint = RINT / (core().r1 + core().r2)
    alphas = [ALPHA_LOW + (ALPHA_HIGH - ALPHA_LOW) * code / (FINE_CODES - 1) for code in range(FINE_CODES)]
    return [PERIOD / p.solve_period(tau, alpha, RATIO, rint=rint) for alpha in alphas]


def coarse_trim():
    """Coarse step, range centres, coverage and overlap of neighbouring ranges in fine steps.

    The ranges are spread evenly so that together they just reach the coverage; whatever
    the fine span has left over goes into the overlap of neighbouring ranges.
    """
    shares = fine_trim()
    span = shares[0] / shares[-1]
    step = (COVERAGE[1] / COVERAGE[0] / span) ** (1 / (RANGES - 1))
    bottom = COVERAGE[0] / shares[-1]
    centres = [bottom * step ** index for index in range(RANGES)]
    largest = max(shares[code] / shares[code + 1] for code in range(FINE_CODES - 1))
    overlap = math.log(span / step) / math.log(largest)
    return step, centres, (centres[0] * shares[-1], centres[-1] * shares[0]), overlap


def main():
    nominal = core()
    print("| quantity | value |")
    print("|---|---|")
    for name, value in (
            ("T (ns)", PERIOD * 1e9), ("alpha", ALPHA), ("n = (R1+R2)/R1", 1 / RATIO),
            ("C (fF)", CAPACITANCE * 1e15), ("(R1+R2)C (ns)", nominal.tau * 1e9),
            ("R1 (kOhm)", nominal.r1 / 1e3), ("R2 (kOhm)", nominal.r2 / 1e3),
            ("Rint (kOhm)", RINT / 1e3), ("Cint (fF)", CINT * 1e15),
            ("peak (vdd)", nominal.node.peak), ("trough (vdd)", nominal.node.trough),
            ("slope at peak (vdd/ns)", nominal.node.slope * 1e-9),
            ("dT/T per unit alpha", p.sensitivity(PERIOD, ALPHA, RATIO, RINT / (nominal.r1 + nominal.r2)))):
        print(f"| {name} | {value:.5g} |")
    for alpha in (ALPHA_LOW, ALPHA_HIGH):
        node = core(alpha).node
        print(f"| peak at alpha {alpha} (vdd) | {node.peak:.4f} |")
        print(f"| slope at alpha {alpha} (vdd/ns) | {node.slope * 1e-9:.5f} |")
    print()
    print("| alpha | (R1+R2)C exact (ns) | with Rint (ns) | thesis closed form (ns) | thesis against exact (%) |")
    print("|---|---|---|---|---|")
    for alpha in (0.20, 0.25, 0.30):
        exact = p.solve_tau(PERIOD, alpha, RATIO)
        thesis = p.thesis_tau(PERIOD, alpha, RATIO)
        print(f"| {alpha:.2f} | {exact * 1e9:.4f} | {core(alpha).tau * 1e9:.4f} | {thesis * 1e9:.4f} | "
              f"{100 * (thesis / exact - 1):+.2f} |")
    four = p.solve_tau(PERIOD, ALPHA, 1 / 4)
    print(f"| 0.25, n = 4 | {four * 1e9:.4f} | | {p.thesis_tau(PERIOD, ALPHA, 1 / 4) * 1e9:.4f} | "
          f"{100 * (p.thesis_tau(PERIOD, ALPHA, 1 / 4) / four - 1):+.2f} |")
    print()
    low, high = threshold_window(1.0)
    shares = fine_trim()
    steps = [100 * (shares[code] / shares[code + 1] - 1) for code in range(FINE_CODES - 1)]
    step, centres, reach, overlap = coarse_trim()
    print("| trim | value |")
    print("|---|---|")
    print(f"| threshold over the fine window, total delay 0 to T/8 (vdd) | {low:.3f} to {high:.3f} |")
    print(f"| fine trim span, {FINE_CODES} codes (of nominal frequency) | {shares[-1]:.4f} to {shares[0]:.4f} |")
    print(f"| fine step (%) | {min(steps):.3f} to {max(steps):.3f} |")
    print(f"| coarse step, ratio of neighbouring ranges | {step:.4f} |")
    print(f"| range centres (of nominal frequency) | {', '.join(f'{c:.3f}' for c in centres)} |")
    print(f"| timing capacitor per range (of nominal C) | {', '.join(f'{1 / c:.3f}' for c in centres)} |")
    print(f"| coverage, fine and coarse (of nominal frequency) | {reach[0]:.3f} to {reach[1]:.3f} |")
    print(f"| overlap of neighbouring ranges (fine steps) | {overlap:.1f} |")
    met = reach[0] <= COVERAGE[0] + 1e-9 and reach[1] >= COVERAGE[1] - 1e-9 and overlap >= 2
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
