# ==========================================================================
# startup_sweep.py  start-up study of ptat_ref
# ==========================================================================

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from slicebias.blocks import ptat
from slicebias.blocks.ptat import Sizes
from slicebias.hand import kit as hand_kit
from slicebias.verify.figures import FigureError, parse_run

CONFIG  = "signoff/study.toml"
STUDY   = Path("build/study")
RESULTS = STUDY / "results.json"
BUDGET  = STUDY / "budget.json"
TEMPS   = ("-40", "27", "125")
TIMEOUT = 3600

# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------
# The study starts from the sizes of the schematic before it (CC of 2 pF to
# vss), varies the T16 stack, the compensation and the filter one at a
# time, then the filter about the best Miller points. Labels name the change.
BASE = Sizes(cc=2e-12, miller_resistor=0.0, rf=500e3, cf=2e-12, start_series=4,
             start_w=0.42, start_l=20.0, mirror_w=4.0, mirror_l=8.0,
             mirror_units=(1, 1, 1, 1), tail_w=4.0, tail_l=8.0)

VARIANTS = [
    ("base",        BASE),
    ("t16_s2",      replace(BASE, start_series=2)),
    ("t16_s3",      replace(BASE, start_series=3)),
    ("t16_s5",      replace(BASE, start_series=5)),
    ("t16_s6",      replace(BASE, start_series=6)),
    ("t16_s4_l10",  replace(BASE, start_l=10.0)),
    ("t16_s4_w1",   replace(BASE, start_w=1.0)),
    ("cc_1p5",      replace(BASE, cc=1.5e-12)),
    ("cc_2p5",      replace(BASE, cc=2.5e-12)),
    ("cc_3p",       replace(BASE, cc=3e-12)),
    ("miller_0p3_r100k", replace(BASE, cc=0.3e-12, miller_resistor=100e3)),
    ("miller_0p5_r50k",  replace(BASE, cc=0.5e-12, miller_resistor=50e3)),
    ("miller_0p5_r100k", replace(BASE, cc=0.5e-12, miller_resistor=100e3)),
    ("miller_0p5_r150k", replace(BASE, cc=0.5e-12, miller_resistor=150e3)),
    ("miller_0p5_r200k", replace(BASE, cc=0.5e-12, miller_resistor=200e3)),
    ("miller_0p5_r400k", replace(BASE, cc=0.5e-12, miller_resistor=400e3)),
    ("miller_1p_r50k",   replace(BASE, cc=1e-12, miller_resistor=50e3)),
    ("miller_1p_r100k",  replace(BASE, cc=1e-12, miller_resistor=100e3)),
    ("rf_250k",     replace(BASE, rf=250e3)),
    ("rf_350k",     replace(BASE, rf=350e3)),
    ("rf_700k",     replace(BASE, rf=700e3)),
    ("cf_1p",       replace(BASE, cf=1e-12)),
    ("cf_3p",       replace(BASE, cf=3e-12)),
    ("cf_1p5",      replace(BASE, cf=1.5e-12)),
    ("rf_1m",       replace(BASE, rf=1e6)),
    ("t16_s3_cf_1p5", replace(BASE, start_series=3, cf=1.5e-12)),
    ("mirror_8_16", replace(BASE, mirror_w=8.0, mirror_l=16.0)),
    ("pair_60_8",   replace(BASE, pair_w=60.0)),
    ("loads_6_8",   replace(BASE, load_l=8.0)),
    ("miller_0p5_r100k_rf_700k", replace(BASE, cc=0.5e-12, miller_resistor=100e3, rf=700e3)),
    ("miller_0p5_r100k_rf_1m",   replace(BASE, cc=0.5e-12, miller_resistor=100e3, rf=1e6)),
    ("miller_1p_r100k_rf_700k",  replace(BASE, cc=1e-12, miller_resistor=100e3, rf=700e3)),
    ("miller_1p_r100k_rf_1m",    replace(BASE, cc=1e-12, miller_resistor=100e3, rf=1e6)),
    ("miller_1p_r100k_cf_3p",    replace(BASE, cc=1e-12, miller_resistor=100e3, cf=3e-12)),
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
    overshoot:    float = None
    o_where:      str = ""
    kick_settle:  float = None
    k_where:      str = ""
    spread:       float = None
    step_dip:     float = None
    d_where:      str = ""
    failure:      str = ""


# ===========================================================================
# Runs
# ===========================================================================

def simulate(label, bench, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "-D", f"variant={label}", "--schematic",
               "--out", str(STUDY / label / f"sim_{bench}"), *extra]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)

    # exit 1 is a missed row, which a study expects; each run is still parsed
    if result.returncode not in (0, 1):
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


def change_of(sizes):
    """Fields that differ from the study's base, as name=value text."""
    changed = [f"{name}={getattr(sizes, name):g}" for name in asdict(sizes)
               if getattr(sizes, name) != getattr(BASE, name)]
    return ", ".join(changed) or "base"


def study(label, sizes):
    result = Result(label, change_of(sizes))
    folder = STUDY / label
    ptat.ptat_ref(sizes=sizes).write(folder)
    failures = []

    def attempt(what, measure):
        try:
            return measure()
        except FigureError as error:
            failures.append(f"{what}: {str(error).splitlines()[0]}")
            return None, ""

    result.t_settle, result.t_where = attempt("startup", lambda: worst(
        parse_run(simulate(label, "startup"), "startup", "t_settle"), max))
    result.sensitivity, result.s_where = attempt("supply", lambda: worst(
        parse_run(simulate(label, "supply"), "supply", "sensitivity"), max))
    result.noise, result.n_where = attempt("noise", lambda: worst(
        parse_run(simulate(label, "noise"), "noise", "i_100k"), max))
    result.phase_margin, result.p_where = attempt("loop", lambda: worst(
        margins_of(label), min))
    result.start_error, result.e_where = attempt("error", lambda: worst(
        start_errors(label), max))
    kick = attempt("step", lambda: (simulate(label, "step", ("--at", "temp=" + ",".join(TEMPS))),
                                    ""))[0]
    if kick is not None:
        result.overshoot, result.o_where = attempt("step", lambda: worst(
            parse_run(kick, "step", "overshoot"), max))
        result.kick_settle, result.k_where = attempt("step", lambda: worst(
            parse_run(kick, "step", "settle_us"), max))
    result.spread, _ = attempt("spread", lambda: (spread_of(label), "tt"))
    result.step_dip, result.d_where = attempt("supply_step", lambda: step_dip_of(label))
    result.failure = "; ".join(failures)
    return result


def step_dip_of(label):
    text = simulate(label, "supply_step", ("--at", "temp=" + ",".join(TEMPS)))
    return worst(parse_run(text, "supply_step", "di_percent"), max)


def add_step_dips(results):
    """Measure the supply steps of variants already in the results."""
    known = dict(VARIANTS)
    for entry in results.values():
        ptat.ptat_ref(sizes=known[entry["label"]]).write(STUDY / entry["label"])
        failures = [part for part in entry["failure"].split("; ")
                    if part and not part.startswith("supply_step:")]
        try:
            entry["step_dip"], entry["d_where"] = step_dip_of(entry["label"])
        except FigureError as error:
            entry["step_dip"], entry["d_where"] = None, ""
            failures.append(f"supply_step: {str(error).splitlines()[0]}")
        entry["failure"] = "; ".join(failures)
        print(entry["label"], entry["step_dip"], flush=True)


def spread_of(label):
    """sigma/mean of dc.i_out over the mc_spread row's samples at tt."""
    text = simulate(label, "dc", ("--corner", "tt", "--at", "temp=27"))
    match = re.search(r"^row mc_spread, [^:]*: ([-+0-9.eE]+)", text, re.M)
    if not match:
        raise FigureError("no mc_spread row in the dc run")
    return float(match.group(1))


def margins_of(label):
    text = simulate(label, "loop", ("--at", "temp=" + ",".join(TEMPS)))
    return parse_run(text, "loop", "loop_pm")


def start_errors(label):
    """|I_out with T16 / I_out of the same core held up without it - 1|."""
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
    return errors


# ===========================================================================
# Report
# ===========================================================================

def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def cell(value, where):
    return f"{value} ({where})" if value else "failed"


def misses(entry):
    """Rows that a variant misses or could not measure."""
    found = []
    for name, limit in LIMITS.items():
        value = entry.get(name)
        if value is None or value > limit:
            found.append(ROW_NAMES[name])
    if entry.get("phase_margin") is None or entry["phase_margin"] < PHASE_LIMIT:
        found.append("phase margin")
    if not judged(entry["label"]):
        found.append("stability not judged")
    return ", ".join(found) or "none"


ROW_NAMES = {"t_settle": "startup", "sensitivity": "supply_sensitivity",
             "noise": "noise_100k", "spread": "mc_spread", "overshoot": "step_overshoot",
             "kick_settle": "step_settle", "step_dip": "supply step"}


def table(results):
    lines = [
        "| Variant | Change | t_settle (us) | Sensitivity | I_out error from T16 | "
        "Noise (pA/rtHz) | Phase margin (deg) | Kick overshoot (%) | Kick settling (us) | "
        "Supply step (%) | mc_spread | Misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        error = "" if r["start_error"] is None else f"{100 * r['start_error']:.2f}%"
        lines.append(f"| {r['label']} | {r['change']} | {cell(number(r['t_settle']), r['t_where'])} | "
                     f"{cell(number(r['sensitivity'], 2), r['s_where'])} | "
                     f"{cell(error, r['e_where'])} | "
                     f"{cell(number(r['noise']), r['n_where'])} | "
                     f"{cell(number(r['phase_margin']), r['p_where'])} | "
                     f"{cell(number(r['overshoot']), r['o_where'])} | "
                     f"{cell(number(r['kick_settle']), r['k_where'])} | "
                     f"{cell(number(r.get('step_dip')), r.get('d_where', ''))} | "
                     f"{number(r.get('spread'), 3) or 'failed'} | {misses(r)} |")
    return "\n".join(lines) + "\n"


def budget_table(found):
    rows = [
        ("t_core, VDD - viref at 90% of its final value after the ramp", "t_core_us", "{:.2f} us"),
        ("VSG of T0", "vsg_t0", "{:.3f} V"),
        ("gm/ID of T0", "gm_id_t0", "{:.2f} /V"),
        ("RF", "rf", "{:.0f} Ohm"),
        ("CF", "cf", "{:.3g} F"),
        ("tau = RF (CF + 2 pF)", "tau_us", "{:.2f} us"),
        ("ln(VSG / (0.1 / (gm/ID)))", "steps", "{:.2f}"),
        ("budget", "predicted_us", "{:.1f} us"),
        ("bench t_settle", "t_settle", "{:.1f} us"),
    ]
    lines = ["| Figure | " + " | ".join(entry["label"] for entry in found) + " |",
             "|---|" + "---|" * len(found)]
    for title, key, form in rows:
        lines.append(f"| {title} | " + " | ".join(form.format(entry[key]) for entry in found)
                     + " |")
    return "\n".join(lines) + "\n"


def report(results, found):
    known = dict(VARIANTS)
    for entry in results:
        if entry["label"] not in known:
            raise FigureError(f"the results hold {entry['label']}, which is no variant")
        entry["change"] = change_of(known[entry["label"]])
    value, chosen = choose(results)
    entries = {entry["label"]: entry for entry in results}
    base = entries.get("base")
    if base is None:
        raise FigureError("the sweep holds no base variant")
    failed = [f"{entry['label']} ({entry['failure']})" for entry in results if entry["failure"]]
    if dict(VARIANTS).get(chosen) == Sizes():
        adopted = "blocks.ptat_ref is built with these sizes."
    else:
        adopted = ("blocks.ptat_ref is not built with these sizes; its own differ as "
                   f"{change_of(Sizes()) or 'base'} against the base.")
    if not isinstance(found, list) or not found:
        raise FigureError("the budget file holds no point")
    corner, temp, vdd = found[0]["corner"], found[0]["temp"], found[0]["vdd"]
    budget_point = f"{corner}, {temp} C, {vdd} V"
    budget_labels = " ".join(entry["label"] for entry in found)
    over = " and ".join(f"{100 * (entry['predicted_us'] / entry['t_settle'] - 1):.0f}%"
                        f" ({entry['label']})" for entry in found)
    text = f"""<!-- Generated by `python -m slicebias.analysis.startup_sweep report` from the results
of `python -m slicebias.analysis.startup_sweep run` and `... budget`; edit the generator. -->

# Start-up study of ptat_ref

## 1. Problem

At power-up CF holds vbias, and through RF also viref, at VDD. The weak pull-down T16 must pull viref one threshold below VDD before the PMOS sources conduct, while RF draws current from CF into viref, so T16 first discharges the filter. Once the core runs, the filter settles with tau = RF (CF + 2 pF of load). T16 must also draw less than T18 carries at every corner, because the second stage can only sink current, and its current moves the amplifier's input, which sets most of the supply sensitivity.

## 2. Method

Each variant changes one lever from the sizes before the study (base: CC of 2 pF to vss, RF of 500 kOhm, CF of 2 pF, T16 as four 0.42/20 in series): the T16 stack, the compensation (CC to ground, or a smaller CC from the first-stage output to viref through a nulling resistor), RF and CF, the size of the viref mirror and T0, and the split of the mismatch budget between the pair and the loads. `python -m slicebias.analysis.startup_sweep run` writes the netlist of each variant under build/study and runs the benches of signoff/study.toml on it with `signoff sim --schematic`:

- the startup, supply_sensitivity and noise_100k rows at all their corners, temperatures and supplies, with 2 pF on vbias in the startup bench;
- the loop gain at every corner and at -40 C, 27 C and 125 C;
- the error of dc.i_out at -40 C and 125 C against the same core held up without T16 (the supply_ic bench, which starts the core from an initial condition with pwr_on low);
- mc_spread over the 40 samples of its row at tt;
- the kick rows at every corner and at -40 C, 27 C and 125 C;
- the deviation of I_out after a 0.6 V supply step at every corner and at -40 C, 27 C and 125 C.

"failed" marks a figure that could not be measured. The reasons are listed under the table.

## 3. Results

The worst figure of each variant and the point where it occurred are listed in the table below.

{table(results)}
""" + ("Figures that could not be measured:\n\n" + "\n".join(f"- {item}" for item in failed) + "\n\n"
       if failed else "") + f"""The phase margins of the Miller variants (miller_ in the label) come from the break at the drain of T17, which the Miller path bridges. The review of the Miller compensation (design review, section 6) found them about 30 degrees high, so they are not comparable with the others, and the kick rows and the supply step decide for those variants instead. The supply step is the largest deviation of I_out after VDD falls from 3.6 V to 3.0 V and rises back with 1 us edges (benches/ptat/supply_step.sp), held to 5%, because CF is tied to VDD so that the output current stays put when the supply steps.

The worst start-up time is plotted against the worst supply sensitivity in startup_study.svg. The dashed lines are the limits of the two rows.

![t_settle against supply sensitivity](startup_study.svg)

## 4. Start-up budget

At {budget_point} the budget t_core + tau ln(VSG / (0.1 / (gm/ID))) was checked against the bench (`python -m slicebias.analysis.startup_sweep budget --variant {budget_labels}`). The bench benches/ptat/startup_probe.sp gave the figures in the table below, and tau comes from the hand values of RF and CF at high resistors and capacitors, with the 2 pF load.

{budget_table(found)}
The budget lies {over} above the bench. It assumes that the filter starts its settling from a full VSG once the core runs, while vbias already follows viref as the core comes up, so it is an upper bound.

## 5. Choice

A variant is kept when it meets the startup, supply_sensitivity, noise_100k, mc_spread and kick rows, a phase margin of 60 degrees and a supply step of 5%, and when its stability can be judged, which rules out the Miller variants. Among those, the one whose least share of margin over the three figures that the levers trade (t_settle, supply sensitivity and noise) is largest is chosen. That is **{chosen}** ({entries[chosen]['change']}), with {100 * value:.0f}% of margin on its tightest figure. {adopted} The sizes before the study (base) gave t_settle {base['t_settle']:.1f} us, supply sensitivity {base['sensitivity']:.3f}, noise {base['noise']:.2f} pA/rtHz, a phase margin of {base['phase_margin']:.1f} degrees and mc_spread {base['spread']:.4f}.
"""
    return text


FAMILIES = [("t16_", "T16 stack", "firebrick"), ("cc_", "CC to vss", "navy"),
            ("miller_", "Miller CC", "seagreen"), ("rf_", "RF", "darkorange"),
            ("cf_", "CF", "purple"), ("", "other", "dimgray")]
SENSITIVITY_SPAN = 0.2


def family(label):
    return next(entry for entry in FAMILIES if label.startswith(entry[0]))


def scatter_svg(results, width=560, height=380):
    """t_settle against supply sensitivity, one dot per variant, by family.

    Sensitivities beyond the span are drawn at its right edge with their
    value, and a label is left out where it would fall on another one.
    """
    points = [(r.sensitivity, r.t_settle, r.label) for r in results
              if r.sensitivity is not None and r.t_settle is not None]
    if not points:
        raise FigureError("no variant to plot")
    left, right, top, bottom = 60, 150, 20, 50
    y_high = max(25.0, max(p[1] for p in points)) * 1.1

    def x(value):
        return left + min(value, SENSITIVITY_SPAN) / SENSITIVITY_SPAN * (width - left - right)

    def y(value):
        return height - bottom - value / y_high * (height - top - bottom)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="sans-serif" font-size="10">',
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{left}" y1="{y(0):.1f}" x2="{x(SENSITIVITY_SPAN):.1f}" y2="{y(0):.1f}" '
             'stroke="black"/>',
             f'<line x1="{left}" y1="{y(0):.1f}" x2="{left}" y2="{y(y_high):.1f}" stroke="black"/>',
             f'<line x1="{left}" y1="{y(20):.1f}" x2="{x(SENSITIVITY_SPAN):.1f}" y2="{y(20):.1f}" '
             'stroke="red" stroke-dasharray="4 3"/>',
             f'<line x1="{x(0.1):.1f}" y1="{y(0):.1f}" x2="{x(0.1):.1f}" y2="{y(y_high):.1f}" '
             'stroke="red" stroke-dasharray="4 3"/>',
             f'<text x="{(left + width - right) / 2}" y="{height - 15}" text-anchor="middle">'
             'worst supply sensitivity</text>',
             f'<text x="15" y="{(top + height) / 2}" transform="rotate(-90 15 {(top + height) / 2})" '
             'text-anchor="middle">worst t_settle (us)</text>']
    for tick in range(0, int(y_high) + 1, 5):
        parts.append(f'<text x="{left - 5}" y="{y(tick) + 3:.1f}" text-anchor="end">{tick}</text>')
    for step in range(0, 5):
        tick = SENSITIVITY_SPAN * step / 4
        parts.append(f'<text x="{x(tick):.1f}" y="{y(0) + 14:.1f}" text-anchor="middle">'
                     f'{tick:.2f}</text>')

    placed = []
    for sensitivity, settle, label in points:
        _, _, colour = family(label)
        cx, cy = x(sensitivity), y(settle)
        parts.append(f'<circle cx="{cx:.1f}" cy="{cy:.1f}" r="3" fill="{colour}"/>')
        text = label if sensitivity <= SENSITIVITY_SPAN else f"{label} ({sensitivity:.2g})"
        if all(abs(cx - px) > 40 or abs(cy - py) > 9 for px, py in placed):
            parts.append(f'<text x="{cx + 5:.1f}" y="{cy - 4:.1f}">{text}</text>')
            placed.append((cx, cy))
    for index, (_, name, colour) in enumerate(FAMILIES):
        row = top + 14 * index
        parts.append(f'<circle cx="{width - right + 20}" cy="{row}" r="3" fill="{colour}"/>')
        parts.append(f'<text x="{width - right + 28}" y="{row + 3}">{name}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# ===========================================================================
# Budget at one point
# ===========================================================================

BUDGET_POINT = ("ss", "125", "3.0")
LOAD         = 2e-12


def budget(label, sizes):
    """Start-up budget t_core + tau ln(VSG / (0.1 / (gm/ID))) against the bench."""
    corner, temp, vdd = BUDGET_POINT
    ptat.ptat_ref(sizes=sizes).write(STUDY / label)
    text = simulate(label, "startup_probe", ("--corner", corner, "--at", f"temp={temp}",
                                             "--at", f"vdd={vdd}"))
    figures = {}
    for name in ("t_core_us", "vsg_t0", "gm_id_t0", "t_settle"):
        values = [value for found in parse_run(text, "startup_probe", name).values()
                  for value in found]
        if len(values) != 1:
            raise FigureError(f"startup_probe printed {len(values)} values of {name}")
        figures[name] = values[0]

    # RF and CF at the corner's high resistors and capacitors
    length = ptat_rf_length(sizes)
    rf = ptat.RF_SEGMENTS * hand_kit.res_xhigh_po(ptat.RF_WIDTH, length, float(temp), "hh")
    side = hand_kit.mim_side(sizes.cf)
    cf = hand_kit.mim_capacitance(round(side, 2), round(side, 2), "hh")
    tau_us = rf * (cf + LOAD) * 1e6
    steps = math.log(figures["vsg_t0"] * figures["gm_id_t0"] / 0.1)
    predicted = figures["t_core_us"] + tau_us * steps
    return {"label": label, "corner": corner, "temp": temp, "vdd": vdd, "rf": rf, "cf": cf,
            "tau_us": tau_us, "steps": steps, "predicted_us": predicted, **figures}


def ptat_rf_length(sizes):
    return round(hand_kit.xhigh_strip_length(sizes.rf, ptat.RF_WIDTH, ptat.RF_SEGMENTS), 2)


# ===========================================================================
# Choice
# ===========================================================================

# The supply step has no row; 5% keeps the output current put on a 0.6 V
# step, as the filter to VDD intends, with margin over the 0.7% of the
# study's base.
LIMITS = {"t_settle": 20.0, "sensitivity": 0.1, "noise": 5.0, "spread": 0.02666666666666667,
          "overshoot": 15.0, "kick_settle": 1.3, "step_dip": 5.0}
PHASE_LIMIT = 60.0


# the three figures that the start-up levers trade against each other
TRADED = ("t_settle", "sensitivity", "noise")


def score(result):
    """Least share of margin over the traded figures, for a variant that meets
    every row; None where a row is missed or could not be measured."""
    values = {name: result.get(name) for name in LIMITS}
    if result.get("phase_margin") is None or any(value is None for value in values.values()):
        return None
    if result["phase_margin"] < PHASE_LIMIT or any(values[name] > LIMITS[name] for name in LIMITS):
        return None
    return min((LIMITS[name] - values[name]) / LIMITS[name] for name in TRADED)


def judged(label):
    """A Miller variant's stability is not judged by one break or the kick
    into the first-stage output, so it is never chosen."""
    sizes = dict(VARIANTS).get(label)
    return sizes is not None and sizes.miller_resistor == 0.0


def choose(results):
    scored = [(score(result), result["label"]) for result in results if judged(result["label"])]
    scored = [(value, label) for value, label in scored if value is not None]
    if not scored:
        raise FigureError("no variant meets every row")
    return max(scored)


def run(args):
    chosen = [(label, sizes) for label, sizes in VARIANTS
              if not args.only or label in args.only]
    if not chosen:
        print("startup_sweep: no variant chosen", file=sys.stderr)
        return 2
    results = {}
    if (args.only or args.steps_only) and RESULTS.is_file():
        results = {entry["label"]: entry for entry in json.loads(RESULTS.read_text())}
    if args.steps_only:
        add_step_dips({label: results[label] for label, _ in chosen if label in results})
        chosen = []
    for label, sizes in chosen:
        result = study(label, sizes)
        print(json.dumps(asdict(result)), flush=True)
        results[label] = asdict(result)

    order = [label for label, _ in VARIANTS if label in results]
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps([results[label] for label in order], indent=1) + "\n")
    return 0


def run_budget(args):
    known = dict(VARIANTS)
    missing = [label for label in args.variant if label not in known]
    if missing:
        print(f"startup_sweep: no variant {', '.join(missing)}", file=sys.stderr)
        return 2
    found = [budget(label, known[label]) for label in args.variant]
    BUDGET.write_text(json.dumps(found, indent=1) + "\n")
    print(json.dumps(found))
    return 0


def run_report(args):
    for path in (RESULTS, BUDGET):
        if not path.is_file():
            print(f"startup_sweep: {path} is missing; run the sweep and the budget first",
                  file=sys.stderr)
            return 2
    results = json.loads(RESULTS.read_text())
    found = json.loads(BUDGET.read_text())
    Path(args.doc).write_text(report(results, found))
    Path(args.doc).with_suffix(".svg").write_text(
        scatter_svg([Result(**entry) for entry in results]))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.analysis.startup_sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("run", help="simulate the variants")
    sweep.add_argument("--only", nargs="*", help="variant labels (default all)")
    sweep.add_argument("--steps-only", action="store_true",
                       help="measure only the supply steps of variants already run")
    sweep.set_defaults(action=run)
    point = commands.add_parser("budget", help="start-up budget at one point")
    point.add_argument("--variant", nargs="+", default=["base"])
    point.set_defaults(action=run_budget)
    write = commands.add_parser("report", help="write the study's report")
    write.add_argument("--doc", default="doc/startup_study.md")
    write.set_defaults(action=run_report)
    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except FigureError as error:
        print(f"startup_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
