# ==========================================================================
# mc.py  mismatch spread of one figure at one point
# ==========================================================================

import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

SPREAD_LIMIT = 8.0                    # percent of the mean, at 3 sigma
LOG          = "run.log"
NGSPICE_ERROR = re.compile(r"^\s*Error\b", re.IGNORECASE)
NUMBER       = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SEED         = re.compile(r"[1-9]\d*")

# histogram
WIDTH        = 6.4                    # in, at 100 dpi
HEIGHT       = 4.0
DPI          = 100


class SampleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    seed:  int
    value: float


@dataclass(frozen=True)
class Spread:
    point:   str
    figure:  str
    samples: tuple
    mean:    float
    sigma:   float
    limit:   float                    # percent of the mean, at 3 sigma

    @property
    def count(self):
        return len(self.samples)

    @property
    def ratio(self):
        return self.sigma / abs(self.mean)

    @property
    def spread(self):
        return 300.0 * self.ratio

    @property
    def met(self):
        return self.spread <= self.limit

    @property
    def status(self):
        return "met" if self.met else "missed"

    @property
    def least(self):
        return min(self.samples, key=lambda sample: sample.value)

    @property
    def greatest(self):
        return max(self.samples, key=lambda sample: sample.value)

    @property
    def worst(self):
        """The sample farthest from the mean; the lowest seed of equal ones."""
        return max(self.samples, key=lambda sample: abs(sample.value - self.mean))

    def sigmas(self, sample):
        return (sample.value - self.mean) / self.sigma if self.sigma else 0.0


# ===========================================================================
# Samples of a run
# ===========================================================================

def read_value(path, figure):
    """The one value of `figure` that a run.log echoes as 'figure = number'."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SampleError(f"{path}: {error}") from None
    # signoff voids a run in which ngspice printed an error, even where a
    # later attempt of the operating point printed a value
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.match(line)]
    if errors:
        raise SampleError(f"{path}: ngspice error, so the run is void: {errors[0]}")
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=(.*)$")
    found = [match[1].strip() for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise SampleError(f"{path}: no line '{figure} = ...'")
    if len(found) > 1:
        raise SampleError(f"{path}: {figure} is printed {len(found)} times")
    if not NUMBER.fullmatch(found[0]):
        raise SampleError(f"{path}: {figure} = {found[0]!r} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise SampleError(f"{path}: {figure} = {found[0]} is not finite")
    return value


def read_samples(folder, point, figure, count):
    """Samples 1 to `count` of `point`, from FOLDER/POINT_sample_K/run.log."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise SampleError(f"a spread needs 2 or more samples, not {count!r}")
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"folder of the run not found: {folder}")

    prefix = f"{point}_sample_"
    seeds = set()
    for entry in folder.iterdir():
        if not entry.name.startswith(prefix):
            continue
        tail = entry.name[len(prefix):]
        if not SEED.fullmatch(tail) or int(tail) > count:
            raise SampleError(f"{entry}: not one of the samples 1 to {count} asked for")
        seeds.add(int(tail))

    missing = [seed for seed in range(1, count + 1) if seed not in seeds]
    if missing:
        listed = ", ".join(map(str, missing[:5])) + (", ..." if len(missing) > 5 else "")
        raise SampleError(f"{folder}: {len(missing)} of {count} samples of {point} are "
                          f"missing (seed {listed})")
    samples = []
    for seed in range(1, count + 1):
        log = folder / f"{prefix}{seed}" / LOG
        if not log.is_file():
            raise SampleError(f"sample {seed} has no {LOG}: {log}")
        samples.append(Sample(seed, read_value(log, figure)))
    return samples


def spread(samples, point, figure, limit=SPREAD_LIMIT):
    """Mean, sample sigma (n - 1) and the worst sample."""
    samples = tuple(samples)
    if len(samples) < 2:
        raise SampleError(f"a spread needs 2 or more samples, not {len(samples)}")
    if not (math.isfinite(limit) and limit > 0.0):
        raise SampleError(f"limit must be a positive percentage, not {limit!r}")
    values = [sample.value for sample in samples]
    mean = statistics.fmean(values)
    if mean == 0.0:
        raise SampleError(f"{figure} at {point} has a mean of zero, so sigma/mean is undefined")
    return Spread(point, figure, samples, mean, statistics.stdev(values), float(limit))


# ===========================================================================
# Text and histogram
# ===========================================================================

def quantity(value, unit):
    return f"{value:.6g} {unit}".strip()


def figures(result, unit=""):
    """(name, value) of every figure, in the order they are printed."""
    worst = result.worst
    return [
        ("point",         result.point),
        ("figure",        result.figure),
        ("samples",       str(result.count)),
        ("mean",          quantity(result.mean, unit)),
        ("sigma",         quantity(result.sigma, unit)),
        ("sigma/mean",    f"{result.ratio:.6g}"),
        ("spread_3sigma", f"{result.spread:.4g} %"),
        ("limit",         f"{result.limit:g} %"),
        ("status",        result.status),
        ("least",         f"{quantity(result.least.value, unit)} (seed {result.least.seed})"),
        ("greatest",      f"{quantity(result.greatest.value, unit)} "
                          f"(seed {result.greatest.seed})"),
        ("worst",         f"{quantity(worst.value, unit)} (seed {worst.seed}, "
                          f"{result.sigmas(worst):+.2f} sigma)"),
    ]


def report(result, folder, unit="", command=None, png=None, out=None):
    """Markdown of the spread; the histogram is linked from the report's folder."""
    worst = result.worst
    made = f", written by `{command}`" if command else ""
    lines = [
        f"# Mismatch spread of {result.figure} at {result.point}",
        "",
        f"The figure {result.figure} was read from {result.count} mismatch samples at "
        f"{result.point} (seeds 1 to {result.count}) in {folder}{made}. The 3-sigma spread "
        f"is {result.spread:.3g}% of the mean against a limit of {result.limit:g}%, so the "
        f"spread is {result.status}.",
        "",
        "## 1. Figures",
        "",
        "The figures of the samples are given in the table below. Sigma is the sample "
        "standard deviation (n - 1).",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Mean | {quantity(result.mean, unit)} |",
        f"| Sigma | {quantity(result.sigma, unit)} |",
        f"| Sigma / mean | {result.ratio:.6g} |",
        f"| 3-sigma spread | {result.spread:.4g}% of the mean |",
        f"| Limit | {result.limit:g}% |",
        f"| Status | {result.status} |",
        f"| Least | {quantity(result.least.value, unit)} (seed {result.least.seed}) |",
        f"| Greatest | {quantity(result.greatest.value, unit)} (seed {result.greatest.seed}) |",
        f"| Worst sample | {quantity(worst.value, unit)} (seed {worst.seed}), "
        f"{result.sigmas(worst):+.2f} sigma from the mean |",
    ]
    if png is not None:
        link = os.path.relpath(png, Path(out).parent) if out is not None else str(png)
        lines += [
            "",
            "## 2. Histogram",
            "",
            f"The histogram of the samples is shown below. The solid line marks the mean, "
            f"the dashed lines 3 sigma either side and the dotted lines {result.limit:g}% "
            f"of the mean either side.",
            "",
            f"![Histogram of {result.figure} at {result.point}]({link})",
        ]
    return "\n".join(lines) + "\n"


def histogram(result, path, unit=""):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path)
    values = [sample.value for sample in result.samples]
    band = result.limit / 100.0 * abs(result.mean)
    pyplot.rcParams.update({"font.size": 9})
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    axes.hist(values, bins="auto", color="tab:blue", alpha=0.7, edgecolor="white")
    axes.axvline(result.mean, color="black", linewidth=1.2, label="mean")
    for side in (-1, 1):
        first = side < 0
        axes.axvline(result.mean + side * 3 * result.sigma, color="tab:orange", linestyle="--",
                     linewidth=1.2, label="±3 sigma" if first else None)
        axes.axvline(result.mean + side * band, color="tab:red", linestyle=":", linewidth=1.4,
                     label=f"±{result.limit:g}% of mean" if first else None)
    axes.set_xlabel(f"{result.figure} ({unit})" if unit else result.figure)
    axes.set_ylabel("Samples")
    axes.set_title(f"{result.figure} at {result.point}, {result.count} samples, "
                   f"3 sigma = {result.spread:.3g}% of mean", fontsize=9)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.25)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", ncol=3, fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    return path


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.analysis.mc",
                                     description="mismatch spread of a figure over the "
                                                 "samples of one point of a signoff sim run")
    parser.add_argument("folder", help="bench folder of the run, such as "
                                       "build/signoff/ptat.sim.dc/spec/dc")
    parser.add_argument("--point", required=True, help="prefix of the sample folders (tt)")
    parser.add_argument("--figure", required=True, help="name echoed in each run.log (i_out)")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    parser.add_argument("--limit", type=float, default=SPREAD_LIMIT,
                        help=f"3-sigma spread allowed, percent of the mean "
                             f"(default {SPREAD_LIMIT:g})")
    parser.add_argument("--unit", default="", help="unit of the figure")
    parser.add_argument("--png", help="histogram to write")
    parser.add_argument("--report", help="Markdown report to write")
    parser.add_argument("--command", help="command that made the run, named in the report")
    args = parser.parse_args(argv)

    try:
        samples = read_samples(args.folder, args.point, args.figure, args.samples)
        result = spread(samples, args.point, args.figure, args.limit)
    except SampleError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    written = []
    if args.png:
        written.append(("histogram", histogram(result, args.png, args.unit)))
    if args.report:
        out = Path(args.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(result, args.folder, args.unit, args.command, args.png, out))
        written.append(("report", out))
    for name, value in figures(result, args.unit) + written:
        print(f"{name:13s} = {value}")
    return 0 if result.met else 1


if __name__ == "__main__":
    sys.exit(main())
