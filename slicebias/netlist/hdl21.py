# ==========================================================================
# hdl21.py  schematic netlists through the Hdl21 generators
# ==========================================================================

import json
import os
import re
import shlex
import subprocess
from pathlib import Path

from slicebias.netlist.spice import Device, subckt

ROOT         = Path(__file__).resolve().parents[2]
ENV          = ROOT / ".venv-hdl21"
REQUIREMENTS = ROOT / "slicebias" / "hdl21" / "requirements.txt"
SETUP        = "make venv-hdl21"
TIMEOUT      = 600

KINDS = [
    # kind: cell name pattern; a guard ring is named after the cell it holds
    ("guard_ring", re.compile(r"_(psub|nwell)$")),
    ("pnp_array",  re.compile(r"^pnp_array_")),
    ("res_array",  re.compile(r"^res_x?high_po_")),
    ("mim_cap",    re.compile(r"^mim_cap_")),
    ("mirror",     re.compile(r"^mirror_")),
    ("pair",       re.compile(r"^pair_")),
    ("mos",        re.compile(r"^mos_")),
    ("ptat_ref",   re.compile(r"^ptat_ref")),
    ("cp_core",    re.compile(r"^cp_core")),
]

# Parameters that sky130-hdl21's parameter classes add to every device, at
# their defaults. The plain netlist leaves them to the kit, whose own
# defaults differ (ad=0 against ad='int((nf+1)/2) * w/nf * 0.29'), and the
# pnp and poly resistor subcircuits take no m at all, so they are dropped.
CLASS_DEFAULTS = {
    "ad":   "int((nf+1)/2) * w/nf * 0.29",
    "as":   "int((nf+2)/2) * w/nf * 0.29",
    "pd":   "2*int((nf+1)/2) * (w/nf + 0.29)",
    "ps":   "2*int((nf+2)/2) * (w/nf + 0.29)",
    "nrd":  "0.29 / w",
    "nrs":  "0.29 / w",
    "sa":   "0",
    "sb":   "0",
    "sd":   "0",
    "mult": "1",
    "m":    "1",
    "mf":   "1",
}

# Hdl21 writes a size given with a prefix as number and suffix, such as
# w='4u' for 4 * µ. Under the kit's scale option of 1u the models read that
# as 4e-12 m, so sizes go out as bare micrometre numbers.
SIZES    = ("w", "l")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-zµ]*)$", re.IGNORECASE)
SUFFIXED = re.compile(r"=\s*'?[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-zµ]", re.IGNORECASE)


class Hdl21Error(RuntimeError):
    pass


# ===========================================================================
# Description of a cell
# ===========================================================================

def describe(cell):
    """The cell as the generators take it, read from its plain netlist."""
    children = {sub.name: describe(sub) for sub in cell.subcells}
    name, ports, devices = parse_plain(cell.netlist)
    if name != cell.name or ports != list(cell.ports):
        raise Hdl21Error(f"{cell.name}: plain netlist names {name} with ports {' '.join(ports)}")
    kit, instances = [], []
    for device in devices:
        if device.model in children:
            if device.params:
                raise Hdl21Error(f"{cell.name}: subcell instance {device.name} carries parameters")
            instances.append({"name": device.name, "pins": device.pins, "cell": device.model})
        else:
            kit.append({"name": device.name, "pins": device.pins, "model": device.model,
                        "params": {key: _plain(value) for key, value in device.params.items()}})
    return {"name": cell.name, "kind": kind_of(cell.name), "ports": list(cell.ports),
            "devices": kit, "subcells": instances, "cells": list(children.values())}


def kind_of(name):
    for kind, pattern in KINDS:
        if pattern.search(name):
            return kind
    raise Hdl21Error(f"{name}: no Hdl21 generator for this cell")


def parse_plain(text):
    """(name, ports, devices) of the one subcircuit in `text`."""
    blocks = parse_subckts(text)
    if len(blocks) != 1:
        raise Hdl21Error(f"expected one subcircuit, found {len(blocks)}")
    return blocks[0]


def parse_subckts(text):
    """[(name, ports, devices)] of every subcircuit, continuations joined."""
    statements = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise Hdl21Error(f"continuation before any statement: {line}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)

    blocks, current = [], None
    for statement in statements:
        words = shlex.split(statement)
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise Hdl21Error(f"{statement} without .subckt")
            blocks.append(current)
            current = None
        elif current is not None:
            current[2].append(_device(words))
        else:
            raise Hdl21Error(f"statement outside a subcircuit: {statement}")
    if current is not None:
        raise Hdl21Error(f"subcircuit {current[0]} has no .ends")
    return blocks


def _device(words):
    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
    return Device(plain[0], plain[1:-1], plain[-1], params)


# ===========================================================================
# Hdl21 environment
# ===========================================================================

def pinned():
    """{package: version} pinned in the requirements file."""
    pins = {}
    for line in REQUIREMENTS.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if "==" in line:
            package, version = line.split("==", 1)
            pins[package.strip().lower()] = version.strip()
    return pins


def run(descriptions, env=None):
    """Raw Hdl21 SPICE text of the described cells and their subcells."""
    env = Path(ENV if env is None else env)
    python = env / "bin" / "python"
    if not python.exists():
        raise Hdl21Error(f"no Hdl21 environment at {env}; set it up with `{SETUP}`")

    variables = dict(os.environ, PYTHONPATH=str(ROOT))
    variables.pop("PYTHONHOME", None)
    try:
        done = subprocess.run([str(python), "-m", "slicebias.hdl21.run"], cwd=ROOT,
                              input=json.dumps({"cells": descriptions}), env=variables,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except OSError as error:
        raise Hdl21Error(f"Hdl21 environment at {env} does not run ({error}); "
                         f"set it up again with `{SETUP}`") from error
    if done.returncode != 0:
        tail = "\n".join(done.stderr.strip().splitlines()[-12:])
        if "ModuleNotFoundError" in done.stderr or "ImportError" in done.stderr:
            raise Hdl21Error(f"Hdl21 environment at {env} is broken; set it up again with "
                             f"`{SETUP}`\n{tail}")
        raise Hdl21Error(f"Hdl21 generators failed\n{tail}")

    answer = json.loads(done.stdout)
    versions = {name.lower(): version for name, version in answer["versions"].items()}
    for package, version in pinned().items():
        if versions.get(package) != version:
            raise Hdl21Error(f"Hdl21 environment at {env} has {package} "
                             f"{versions.get(package)}, pinned {version}; set it up again "
                             f"with `{SETUP}`")
    return answer["spice"]


# ===========================================================================
# Kit form of the Hdl21 output
# ===========================================================================

def netlists(cells, env=None):
    """{cell name: subcircuit text} of the cells and all their subcells."""
    descriptions = [describe(cell) for cell in cells]
    wanted = {}

    def collect(description):
        for child in description["cells"]:
            collect(child)
        wanted.setdefault(description["name"], description)

    for description in descriptions:
        collect(description)

    blocks = {name: (ports, devices) for name, ports, devices in parse_subckts(run(descriptions, env))}
    texts = {}
    for name, description in wanted.items():
        if name not in blocks:
            raise Hdl21Error(f"Hdl21 wrote no subcircuit {name}")
        texts[name] = kit_form(description, *blocks[name])
    return texts


def full_netlist(cell, texts):
    """The cell's subcircuit after those of its subcells, as Cell.full_netlist."""
    seen, parts = set(), []

    def walk(node):
        for sub in node.subcells:
            walk(sub)
        if node.name not in seen:
            seen.add(node.name)
            parts.append(texts[node.name].rstrip() + "\n")

    walk(cell)
    return "\n".join(parts)


def kit_form(description, ports, devices):
    """Hdl21's subcircuit held to the description and written for the kit."""
    name = description["name"]
    if ports != description["ports"]:
        raise Hdl21Error(f"{name}: Hdl21 ports {' '.join(ports)}, "
                         f"plain ports {' '.join(description['ports'])}")

    expected = {device["name"]: device for device in description["devices"]}
    expected.update({instance["name"]: dict(instance, model=instance["cell"], params={})
                     for instance in description["subcells"]})
    written = []
    for device in devices:
        # the netlister puts x before every subcircuit instance
        if not device.name.lower().startswith("x") or device.name[1:] not in expected:
            raise Hdl21Error(f"{name}: Hdl21 instance {device.name} is not in the description")
        label = device.name[1:]
        want = expected.pop(label)
        if device.pins != want["pins"] or device.model != want["model"]:
            raise Hdl21Error(f"{name}: {label} is {' '.join(device.pins)} {device.model}, "
                             f"described {' '.join(want['pins'])} {want['model']}")
        written.append(Device(label, device.pins, device.model,
                              _params(name, label, device.params, want["params"])))
    if expected:
        raise Hdl21Error(f"{name}: Hdl21 left out {', '.join(expected)}")

    text = subckt(name, ports, written)
    check_kit_form(text)
    return text


def _params(cell, label, found, wanted):
    """Described parameters as bare numbers, class defaults dropped."""
    values = {}
    for key, text in found.items():
        if key in wanted:
            continue
        if CLASS_DEFAULTS.get(key.lower()) != text:
            raise Hdl21Error(f"{cell}: {label} carries {key}={text}, which is not described")
    for key, value in wanted.items():
        if key not in found:
            raise Hdl21Error(f"{cell}: {label} lost {key}")
        number = _number(found[key], size=key in SIZES)
        if abs(number - float(value)) > 1e-9 * max(1.0, abs(float(value))):
            raise Hdl21Error(f"{cell}: {label} {key}={found[key]} reads as {number:g}, "
                             f"described {value}")
        values[key] = number
    return values


def _number(text, size):
    match = NUMBER.match(text.strip())
    if not match:
        raise Hdl21Error(f"value {text!r} is not a number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    if not size or suffix not in PREFIXES:
        raise Hdl21Error(f"value {text!r} carries a unit suffix")
    return value * PREFIXES[suffix] / 1e-6


def _plain(text):
    """A plain netlist value as a number, whole counts as integers."""
    match = NUMBER.match(text)
    if not match or match.group(2):
        raise Hdl21Error(f"plain netlist value {text!r} is not a bare number")
    return int(text) if re.fullmatch(r"[-+]?\d+", text) else float(text)


def check_kit_form(text):
    """Refuse unit suffixes on parameters and m= on any instance."""
    for line in text.splitlines():
        if line.startswith("."):
            continue
        if SUFFIXED.search(line):
            raise Hdl21Error(f"unit suffix in {line!r}")
        if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE):
            raise Hdl21Error(f"m= in {line!r}")
