# ==========================================================================
# figures.py  bench figure held to a bound over corners
# ==========================================================================

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass

from slicebias.config import read_config

RESULT = re.compile(r"^(?P<bench>[\w.-]+) (?P<corner>[\w.-]+)(?P<conditions>(?: [\w.-]+=[^\s:]+)*): "
                    r"(?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[\w.]+)=(?P<value>[-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)$")
TIMEOUT = 1800


class FigureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp:   str
    values: tuple


@dataclass(frozen=True)
class Verdict:
    passed: bool
    worst:  float
    where:  str
    lines:  list


# ===========================================================================
# Output of signoff sim
# ===========================================================================

def parse_run(text, bench, figure):
    """{(corner, conditions): [values]} for `figure` of `bench` in the output.

    A result line of the bench without the figure, or with anything that is
    not a list of name=number, raises: it is a failed run.
    """
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match["bench"] != bench:
            continue
        key = (match["corner"], match["conditions"].strip())
        values = []
        for item in match["rest"].split(", "):
            pair = FIGURE.match(item.strip())
            if not pair:
                raise FigureError(f"run at {key[0]} {key[1]} gave no figures: {line.strip()}")
            if pair["name"] == figure:
                values += [float(part) for part in pair["value"].split("..")]
        if not values:
            raise FigureError(f"run at {key[0]} {key[1]} printed no {figure}: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"run at {key[0]} {key[1]} printed a non-finite {figure}")
        found.setdefault(key, []).extend(values)
    return found


def judge(points, minimum=None, maximum=None):
    """Worst point against the bound; min picks the least value, max the greatest."""
    if minimum is None and maximum is None:
        raise FigureError("no bound given")
    if not points:
        raise FigureError("no point to judge")
    worst, where, passed, lines = None, "", True, []
    for point in points:
        for value in point.values:
            low = minimum is not None and value < minimum
            high = maximum is not None and value > maximum
            lines.append(f"{point.corner:10s} temp={point.temp:>5s}  {value:10.4g}"
                         + ("  out" if low or high else ""))
            passed = passed and not (low or high)
            margin = min(value - minimum if minimum is not None else math.inf,
                         maximum - value if maximum is not None else math.inf)
            if worst is None or margin < worst[0]:
                worst = (margin, value)
                where = f"{point.corner} temp={point.temp}"
    return Verdict(passed, worst[1], where, lines)


# ===========================================================================
# Runs
# ===========================================================================

def collect(config, bench, figure, temps, signoff="signoff", schematic=True):
    corners = [corner["name"] for corner in read_config(config).get("corner", [])]
    if not corners:
        raise FigureError(f"{config} lists no corners")
    points = []
    for temp in temps:
        command = [signoff, "sim", config, bench, "--at", f"temp={temp}"]
        if schematic:
            command.append("--schematic")
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.SubprocessError) as error:
            raise FigureError(f"{' '.join(command)}: {error}") from None
        if result.returncode != 0:
            raise FigureError(f"{' '.join(command)} exited with {result.returncode}:\n"
                              f"{(result.stdout + result.stderr)[-2000:]}")
        found = parse_run(result.stdout, bench, figure)
        for corner in corners:
            keys = [key for key in found if key[0] == corner and _temp_of(key[1]) == float(temp)]
            if len(keys) != 1:
                raise FigureError(f"{bench} at {corner} temp={temp}: expected one result line, "
                                  f"found {len(keys)}")
            points.append(Point(corner, f"{float(temp):g}", tuple(found[keys[0]])))
    return points


def _temp_of(conditions):
    for item in conditions.split():
        name, _, value = item.partition("=")
        if name == "temp":
            return float(value)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.verify.figures")
    parser.add_argument("config")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--min", type=float)
    parser.add_argument("--max", type=float)
    parser.add_argument("--temps", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        points = collect(args.config, args.bench, args.figure, args.temps)
        verdict = judge(points, args.min, args.max)
    except FigureError as error:
        print(f"figures check: {args.bench}.{args.figure} FAIL: {error}")
        return 1

    print(f"{args.bench}.{args.figure} on the schematic of {args.config}")
    for line in verdict.lines:
        print("  " + line)
    bound = " ".join(part for part in (f"at least {args.min:g}" if args.min is not None else "",
                                       f"at most {args.max:g}" if args.max is not None else "")
                     if part)
    state = "pass" if verdict.passed else "FAIL"
    print(f"figures check: {args.bench}.{args.figure} {state}: worst {verdict.worst:.4g} at "
          f"{verdict.where} ({bound})")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
