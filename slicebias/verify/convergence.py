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
# a row under the block's own item on the pending list holds it open
OPEN_KEY = "slicebias:{name}:core:convergence"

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


def open_keys(path):
    """Keys of the pending list, the first word of each row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConvergenceError(f"{path}: unreadable pending list: {error.strerror or error}") \
            from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.verify.convergence",
                                     description="fail on gmin or source stepping in the "
                                                 "run logs of whole sign-off runs")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of a whole run")
    parser.add_argument("--pending", help="pending list whose rows " + OPEN_KEY.format(name="NAME")
                                          + " hold a folder's stepping open")
    parser.add_argument("--most", type=int, default=20, help="notes printed for each folder")
    args = parser.parse_args(argv)

    try:
        listed = open_keys(args.pending) if args.pending else set()
    except ConvergenceError as error:
        print(f"FAIL  {error}")
        return 1

    failed = opened = 0

    for folder in args.folders:
        key = OPEN_KEY.format(name=Path(folder).name)
        try:
            report = check(folder)
        except ConvergenceError as error:
            print(f"FAIL  {error}")
            failed += 1
            continue
        stepped = sorted({str(path) for path, _, _ in report.notes})
        if report.passed:
            if key in listed:
                print(f"FAIL  {folder}: {report.logs} run logs, no gmin or source stepping, "
                      f"but {key} is still on the pending list")
                failed += 1
            else:
                print(f"PASS  {folder}: {report.logs} run logs, no gmin or source stepping")
            continue
        verdict = "OPEN" if key in listed else "FAIL"
        opened += verdict == "OPEN"
        failed += verdict == "FAIL"
        print(f"{verdict}  {folder}: {len(stepped)} of {report.logs} run logs step, "
              f"{len(report.notes)} note lines" + (f" ({key})" if verdict == "OPEN" else ""))
        for path, number, text in report.notes[:args.most]:
            print(f"      {path}:{number}: {text}")
        if len(report.notes) > args.most:
            print(f"      ({len(report.notes) - args.most} more)")

    total = len(args.folders)
    print(f"convergence: {total - failed - opened} of {total} folders free of stepping, "
          f"{opened} open, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
