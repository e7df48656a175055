# ==========================================================================
# passives.py  resistor and MIM values against the hand analysis
# ==========================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from slicebias.config import read_config
from slicebias.hand import kit as hand_kit

RECORD   = re.compile(r"^PASSIVE (res|cap) (\S+) (\S+)\s*$")
DEVICE   = re.compile(r"^X\S+ .*\b(sky130_fd_pr__(?:res_high_po|res_xhigh_po|cap_mim_m3_1))\b"
                      r".*\bw=([0-9.eE+-]+) l=([0-9.eE+-]+)")
MIM_NAME = re.compile(r"^mim_cap_(\d+(?:p\d+)?)pf$")
STRIPS   = {"sky130_fd_pr__res_high_po": hand_kit.res_high_po,
            "sky130_fd_pr__res_xhigh_po": hand_kit.res_xhigh_po}


class PassiveError(RuntimeError):
    pass


# ===========================================================================
# Inputs
# ===========================================================================

def read_records(text):
    """[(kind, cell, value)] from the PASSIVE lines of a run log."""
    found = []
    for line in text.splitlines():
        if not line.startswith("PASSIVE"):
            continue
        match = RECORD.match(line)
        if not match:
            raise PassiveError(f"unreadable record: {line.strip()!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise PassiveError(f"no number in record: {line.strip()!r}") from None
        if not (math.isfinite(value) and value > 0.0):
            raise PassiveError(f"value must be a positive number: {line.strip()!r}")
        found.append((match.group(1), match.group(2), value))
    if not found:
        raise PassiveError("the run log holds no PASSIVE record")
    return found


def devices(netlist_text, cell):
    """[(model, w, l)] of the live devices of `cell`; dummies with every
    terminal on one net are left out."""
    inside, found = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if not inside:
            continue
        match = DEVICE.match(line)
        if not match:
            continue
        pins = words[1:3]
        if len(set(pins)) == 1:
            continue
        found.append((match.group(1), float(match.group(2)), float(match.group(3))))
    if not found:
        raise PassiveError(f"no resistor or MIM device in subcircuit {cell}")
    return found


def corner_of(config, name):
    """(process, res, cap) of a corner of the configuration."""
    for corner in read_config(config).get("corner", []):
        if corner["name"] == name:
            return corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")
    raise PassiveError(f"{config} has no corner {name!r}")


# ===========================================================================
# Hand values
# ===========================================================================

def requested(cell):
    """Capacitance (F) that a MIM cell's name asks for, as in mim_cap_0p2pf."""
    match = MIM_NAME.match(cell)
    if not match:
        raise PassiveError(f"{cell} does not name its capacitance as mim_cap_<c>pf")
    return float(match.group(1).replace("p", ".")) * 1e-12


def hand_value(kind, cell, parts, process, res, cap, temp_c):
    """Series resistance (ohm) of the devices, or the capacitance (F) that the
    cell asks for, moved to the corner as the drawn plates move."""
    models = {model for model, _, _ in parts}
    if kind == "res":
        if not models <= set(STRIPS):
            raise PassiveError(f"resistance asked of {', '.join(sorted(models))}")
        return sum(STRIPS[model](w, l, temp_c, (process, res)) for model, w, l in parts)
    if models != {"sky130_fd_pr__cap_mim_m3_1"}:
        raise PassiveError(f"capacitance asked of {', '.join(sorted(models))}")
    at_corner = sum(hand_kit.mim_capacitance(w, l, cap) for _, w, l in parts)
    nominal = sum(hand_kit.mim_capacitance(w, l, "nom") for _, w, l in parts)
    return requested(cell) * at_corner / nominal


def errors(records, netlist_folder, process, res, cap, temp_c):
    """[(kind, cell, percent)] of |measured / hand - 1|."""
    found = []
    for kind, cell, value in records:
        path = Path(netlist_folder) / f"{cell}.spice"
        if not path.is_file():
            raise PassiveError(f"no netlist {path}")
        expected = hand_value(kind, cell, devices(path.read_text(), cell), process, res, cap,
                              temp_c)
        found.append((kind, cell, 100.0 * abs(value / expected - 1.0)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.verify.passives")
    parser.add_argument("--config", required=True)
    parser.add_argument("--netlists", default="build/spice")
    parser.add_argument("--log", help="run log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        log = Path(args.log) if args.log else (Path(folder) / "run.log" if folder else None)
        corner = os.environ.get("SIGNOFF_CORNER")
        temp = os.environ.get("SIGNOFF_TEMP")
        if log is None or not log.is_file():
            raise PassiveError(f"no run log {log}")
        if not corner or temp is None:
            raise PassiveError("SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
        process, res, cap = corner_of(args.config, corner)
        found = errors(read_records(log.read_text()), args.netlists, process, res, cap,
                       float(temp))
    except (PassiveError, ValueError, OSError) as error:
        print(f"passives: {error}", file=sys.stderr)
        return 2

    for kind, cell, percent in found:
        print(f"# {kind} {cell} {percent:.4f}%")
        print(f"{kind}_error = {percent:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
