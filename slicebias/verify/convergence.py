# ==========================================================================
# convergence.py  sign-off run logs free of gmin and source stepping
# ==========================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ngspice notes such as "Note: Starting dynamic gmin stepping" and
# "Warning: source stepping failed"
STEPPING = re.compile(r"\b(gmin|source) stepping\b", re.IGNORECASE)
RUN_LOG  = "run.log"

# The fault copies rerun rows on purposely broken circuits; their logs,
# under faults/ at the top of the run's folder, are judged by the faults
# check, not here.
SKIPPED = {"faults"}


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Report:
    folder:  Path
    logs:    int = 0
    notes:   list = field(default_factory=list)       # (log, line number, text)

    @property
    def passed(self):
        return self.logs > 0 and not self.notes


# ===========================================================================
# Reading
# ===========================================================================

def run_logs(folder):
    """Every ngspice run log below `folder`, the fault copies aside, in order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ConvergenceError(f"{folder}: no log folder")
    # os.walk, unlike Path.rglob, also lists a log that is a broken link
    logs = []
    for top, folders, files in os.walk(folder):
        folders[:] = sorted(name for name in folders
                            if not (Path(top) == folder and name in SKIPPED))
        logs += [Path(top, name) for name in sorted(files) if name == RUN_LOG]
    if not logs:
        raise ConvergenceError(f"{folder}: no {RUN_LOG} below it")
    return logs


def stepping_notes(path):
    """(line number, text) of each stepping note in one log."""
    try:
        text = Path(path).read_bytes().decode("utf-8", errors="replace")
    except OSError as error:
        raise ConvergenceError(f"{path}: unreadable log: {error.strerror or error}") from None
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if STEPPING.search(line)]


def check(folder):
    report = Report(Path(folder))
    for path in run_logs(folder):
        report.logs += 1
        report.notes += [(path, number, text) for number, text in stepping_notes(path)]
    return report


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.verify.convergence",
                                     description="fail on gmin or source stepping in the "
                                                 "run logs of whole sign-off runs")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of a whole run")
    parser.add_argument("--most", type=int, default=20, help="notes printed for each folder")
    args = parser.parse_args(argv)

    failed = 0
    for folder in args.folders:
        try:
            report = check(folder)
        except ConvergenceError as error:
            print(f"FAIL  {error}")
            failed += 1
            continue
        stepped = sorted({str(path) for path, _, _ in report.notes})
        if report.passed:
            print(f"PASS  {folder}: {report.logs} run logs, no gmin or source stepping")
            continue
        failed += 1
        print(f"FAIL  {folder}: {len(stepped)} of {report.logs} run logs step, "
              f"{len(report.notes)} note lines")
        for path, number, text in report.notes[:args.most]:
            print(f"      {path}:{number}: {text}")
        if len(report.notes) > args.most:
            print(f"      ({len(report.notes) - args.most} more)")

    print(f"convergence: {len(args.folders) - failed} of {len(args.folders)} folders free of stepping")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
