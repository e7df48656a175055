# ==========================================================================
# startup_sweep.py  start-up study of ptat_ref
# ==========================================================================

import argparse
import json
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from slicebias.blocks import ptat
from slicebias.blocks.ptat import Sizes
from slicebias.verify.figures import FigureError, parse_run

CONFIG  = "signoff/study.toml"
STUDY   = Path("build/study")
TEMPS   = ("-40", "27", "125")
TIMEOUT = 3600

# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------
# T16 stacks, then compensation, then the filter, each about the block's
# own sizes. Labels name the change.
VARIANTS = [
    ("base",        Sizes()),
    ("t16_s2",      Sizes(start_series=2)),
    ("t16_s3",      Sizes(start_series=3)),
    ("t16_s5",      Sizes(start_series=5)),
    ("t16_s6",      Sizes(start_series=6)),
    ("t16_s4_l10",  Sizes(start_l=10.0)),
    ("t16_s4_w1",   Sizes(start_w=1.0)),
    ("cc_1p5",      Sizes(cc=1.5e-12)),
    ("cc_2p5",      Sizes(cc=2.5e-12)),
    ("cc_3p",       Sizes(cc=3e-12)),
    ("miller_0p5",  Sizes(cc=0.5e-12, miller_resistor=200e3)),
    ("miller_1p",   Sizes(cc=1e-12, miller_resistor=100e3)),
    ("rf_250k",     Sizes(rf=250e3)),
    ("rf_350k",     Sizes(rf=350e3)),
    ("rf_700k",     Sizes(rf=700e3)),
    ("cf_1p",       Sizes(cf=1e-12)),
    ("cf_3p",       Sizes(cf=3e-12)),
    ("mirror_8_16", Sizes(mirror_w=8.0, mirror_l=16.0)),
]


@dataclass
class Result:
    label:        str
    change:       str
    t_settle:     float = None
    t_where:      str = ""
    sensitivity:  float = None
    s_where:      str = ""
    start_error:  float = None
    e_where:      str = ""
    noise:        float = None
    n_where:      str = ""
    phase_margin: float = None
    p_where:      str = ""
    failure:      str = ""


# ===========================================================================
# Runs
# ===========================================================================

def simulate(label, bench, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "-D", f"variant={label}", "--schematic",
               "--out", str(STUDY / label / f"sim_{bench}"), *extra]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise FigureError(f"{' '.join(command)} exited with {result.returncode}:\n"
                          f"{(result.stdout + result.stderr)[-1500:]}")
    return result.stdout


def worst(found, pick):
    """(value, where) of the worst point; pick is max or min."""
    if not found:
        raise FigureError("no point was measured")
    points = [(pick(values), f"{corner} {conditions}".strip())
              for (corner, conditions), values in found.items()]
    return pick(points, key=lambda point: point[0])


def study(label, sizes):
    result = Result(label, sizes.changed() or "block as built")
    folder = STUDY / label
    ptat.ptat_ref(sizes=sizes).write(folder)

    try:
        text = simulate(label, "startup")
        result.t_settle, result.t_where = worst(parse_run(text, "startup", "t_settle"), max)

        text = simulate(label, "supply")
        result.sensitivity, result.s_where = worst(parse_run(text, "supply", "sensitivity"), max)

        text = simulate(label, "noise")
        result.noise, result.n_where = worst(parse_run(text, "noise", "i_100k"), max)

        margins = {}
        for temp in TEMPS:
            text = simulate(label, "loop", ("--at", f"temp={temp}"))
            margins.update(parse_run(text, "loop", "loop_pm"))
        result.phase_margin, result.p_where = worst(margins, min)

        # error of I_out with T16 against the same core held up without it
        errors = {}
        for temp in ("-40", "125"):
            with_t16 = parse_run(simulate(label, "dc", ("--samples", "0", "--at", f"temp={temp}")),
                                 "dc", "i_out")
            without = simulate(label, "supply_ic", ("--at", f"temp={temp}"))
            low = parse_run(without, "supply_ic", "i_out_3v0")
            high = parse_run(without, "supply_ic", "i_out_3v6")
            for key, values in with_t16.items():
                corner, conditions = key
                base = low if "vdd=3.0" in conditions else high
                matches = [value for (c, _), value in base.items() if c == corner]
                if len(matches) != 1:
                    raise FigureError(f"no run without T16 at {corner} temp={temp}")
                errors[key] = [abs(values[0] / matches[0][0] - 1.0)]
        result.start_error, result.e_where = worst(errors, max)
    except FigureError as error:
        result.failure = str(error).splitlines()[0]
    return result


# ===========================================================================
# Report
# ===========================================================================

def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def table(results):
    lines = [
        "| Variant | Change | t_settle (us) | Sensitivity | I_out error from T16 | "
        "Noise (pA/rtHz) | Phase margin (deg) |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in results:
        if r.failure:
            lines.append(f"| {r.label} | {r.change} | failed: {r.failure} | | | | |")
            continue
        lines.append(f"| {r.label} | {r.change} | {number(r.t_settle)} ({r.t_where}) | "
                     f"{number(r.sensitivity, 2)} ({r.s_where}) | "
                     f"{100 * r.start_error:.2f}% ({r.e_where}) | "
                     f"{number(r.noise)} ({r.n_where}) | "
                     f"{number(r.phase_margin)} ({r.p_where}) |")
    return "\n".join(lines) + "\n"


def scatter_svg(results, width=520, height=360):
    """t_settle against supply sensitivity, one labelled dot per variant."""
    points = [(r.sensitivity, r.t_settle, r.label) for r in results if not r.failure]
    if not points:
        raise FigureError("no variant to plot")
    left, right, top, bottom = 60, 20, 20, 50
    x_high = max(0.1, max(p[0] for p in points)) * 1.1
    y_high = max(25.0, max(p[1] for p in points)) * 1.1

    def x(value):
        return left + value / x_high * (width - left - right)

    def y(value):
        return height - bottom - value / y_high * (height - top - bottom)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="sans-serif" font-size="10">',
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{left}" y1="{y(0)}" x2="{x(x_high)}" y2="{y(0)}" stroke="black"/>',
             f'<line x1="{left}" y1="{y(0)}" x2="{left}" y2="{y(y_high)}" stroke="black"/>',
             f'<line x1="{left}" y1="{y(20)}" x2="{x(x_high)}" y2="{y(20)}" stroke="red" '
             'stroke-dasharray="4 3"/>',
             f'<line x1="{x(0.1)}" y1="{y(0)}" x2="{x(0.1)}" y2="{y(y_high)}" stroke="red" '
             'stroke-dasharray="4 3"/>',
             f'<text x="{(left + width) / 2}" y="{height - 15}" text-anchor="middle">'
             'worst supply sensitivity</text>',
             f'<text x="15" y="{(top + height) / 2}" transform="rotate(-90 15 {(top + height) / 2})" '
             'text-anchor="middle">worst t_settle (us)</text>']
    for tick in range(0, int(y_high) + 1, 5):
        parts.append(f'<text x="{left - 5}" y="{y(tick) + 3}" text-anchor="end">{tick}</text>')
    for step in range(0, 11):
        tick = x_high * step / 10
        parts.append(f'<text x="{x(tick)}" y="{y(0) + 14}" text-anchor="middle">{tick:.2f}</text>')
    for sensitivity, settle, label in points:
        parts.append(f'<circle cx="{x(sensitivity):.1f}" cy="{y(settle):.1f}" r="3" fill="navy"/>')
        parts.append(f'<text x="{x(sensitivity) + 5:.1f}" y="{y(settle) - 4:.1f}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.analysis.startup_sweep")
    parser.add_argument("--only", nargs="*", help="variant labels (default all)")
    parser.add_argument("--out", default="build/study/results.json")
    args = parser.parse_args(argv)

    chosen = [(label, sizes) for label, sizes in VARIANTS
              if not args.only or label in args.only]
    if not chosen:
        print("startup_sweep: no variant chosen", file=sys.stderr)
        return 2
    results = []
    for label, sizes in chosen:
        result = study(label, sizes)
        print(json.dumps(asdict(result)), flush=True)
        results.append(result)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps([asdict(r) for r in results], indent=1) + "\n")
    (out.parent / "table.md").write_text(table(results))
    (out.parent / "settle_vs_sensitivity.svg").write_text(scatter_svg(results))
    return 1 if any(r.failure for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
