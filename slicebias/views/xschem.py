# ==========================================================================
# xschem.py  xschem symbol and testbench of a block
# ==========================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from slicebias.netlist.compare import NetlistError, statements

VERSION   = "xschem version=3.4.7 file_version=1.2"
GENERATED = "* written by slicebias.views.xschem from the block's ports; edits are lost"
TIMEOUT   = 60            # s, one netlist run

# ---------------------------------------------------------------------------
# Drawing, in xschem units
# ---------------------------------------------------------------------------
PITCH      = 40           # between neighbouring pins on one side
STUB       = 20           # pin line outside the box
WIRE       = 40           # testbench wire from a pin to its label
CHARACTER  = 6            # width of one pin label character
SOURCE_ROW = 240          # testbench sources, below the symbol
SOURCE_GAP = 160

# ---------------------------------------------------------------------------
# Testbench sources, as in the dc bench of ptat_ref
# ---------------------------------------------------------------------------
# The dc bench prints 3.0 V and 3.6 V only, so the testbench sits at 3.0 V.
INSTANCE = "xdut"
SOURCES  = (("Vdd", "vdd", "3.0"), ("Von", "pwr_on", "3.0"), ("Vout", "iout", "1.0"))
GROUNDED = ("vss",)

PIN_DIRECTIONS = {"supply": "inout", "input": "in", "output": "out"}
_PORT_NAME     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class XschemError(RuntimeError):
    pass


# ===========================================================================
# Symbol
# ===========================================================================

def _sides(cell):
    """Ports of each side of the symbol, each list in the subcircuit's order."""
    if len(set(cell.ports)) != len(cell.ports):
        raise ValueError(f"{cell.name}: a port is listed twice")
    for port in cell.ports:
        if not _PORT_NAME.fullmatch(port):
            raise ValueError(f"{cell.name}: port name {port!r} can't go into a symbol")
        if port not in cell.directions:
            raise ValueError(f"{cell.name}: port {port} has no direction")
        if cell.directions[port] not in PIN_DIRECTIONS:
            raise ValueError(f"{cell.name}: port {port} has direction "
                             f"{cell.directions[port]!r}, not one of {sorted(PIN_DIRECTIONS)}")
    extra = sorted(set(cell.directions) - set(cell.ports))
    if extra:
        raise ValueError(f"{cell.name}: directions of ports it lacks: {', '.join(extra)}")

    # inputs left, outputs right, ground below, other supplies above
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in cell.ports:
        direction = cell.directions[port]
        if direction == "input":
            sides["left"].append(port)
        elif direction == "output":
            sides["right"].append(port)
        elif port.startswith(("vss", "gnd", "vgnd")):
            sides["bottom"].append(port)
        else:
            sides["top"].append(port)
    return sides


def _geometry(cell):
    """Half width and height of the box, ports of each side, outer end of each pin."""
    sides = _sides(cell)
    across = max(len(sides["left"]), len(sides["right"]))
    along = max(len(sides["top"]), len(sides["bottom"]))
    label_room = CHARACTER * (max(map(len, sides["left"]), default=0)
                              + max(map(len, sides["right"]), default=0)) + 40
    half_width = max(100, PITCH // 2 * (along + 1), 20 * math.ceil(label_room / 40))
    half_height = max(40, PITCH // 2 * (across + 1))

    ends = {}
    for side, ports in sides.items():
        for k, port in enumerate(ports):
            offset = PITCH * k - PITCH // 2 * (len(ports) - 1)
            ends[port] = {"top":    (offset, -half_height - STUB),
                          "bottom": (offset, half_height + STUB),
                          "left":   (-half_width - STUB, offset),
                          "right":  (half_width + STUB, offset)}[side]
    return half_width, half_height, sides, ends


def _segment(record, start, end, attributes=""):
    """A line or wire record, its ends in the order xschem saves them."""
    (x1, y1), (x2, y2) = sorted([start, end])
    return f"{record} {x1} {y1} {x2} {y2} {{{attributes}}}"


def _side_of(sides, port):
    return next(side for side, ports in sides.items() if port in ports)


def symbol_text(cell):
    half_width, half_height, sides, ends = _geometry(cell)
    w, h = half_width, half_height

    # spice_primitive keeps xschem from netlisting an empty .subckt of the
    # block for want of a schematic. The block's own netlist is included at
    # simulation time.
    lines = [f"v {{{VERSION}", GENERATED, "}", "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "spice_primitive=true",
             "}", "V {}", "S {}", "E {}"]

    # box and pin lines
    lines += [_segment("L 4", (-w, -h), (w, -h)), _segment("L 4", (w, -h), (w, h)),
              _segment("L 4", (-w, h), (w, h)), _segment("L 4", (-w, -h), (-w, h))]
    for port in cell.ports:
        x, y = ends[port]
        inner = {"top":    (x, -h), "bottom": (x, h),
                 "left":   (-w, y), "right":  (w, y)}[_side_of(sides, port)]
        lines.append(_segment("L 4", (x, y), inner))

    # pins, in the subcircuit's order
    for port in cell.ports:
        x, y = ends[port]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={PIN_DIRECTIONS[cell.directions[port]]}}}")

    # pin labels inside the box
    for port in cell.ports:
        x, y = ends[port]
        side = _side_of(sides, port)
        if side == "top":
            lines.append(f"T {{{port}}} {x} {-h + 5} 0 0 0.2 0.2 {{hcenter=true}}")
        elif side == "bottom":
            lines.append(f"T {{{port}}} {x} {h - 20} 0 0 0.2 0.2 {{hcenter=true}}")
        elif side == "left":
            lines.append(f"T {{{port}}} {-w + 5} {y - 7} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {w - 5} {y - 7} 0 1 0.2 0.2 {{}}")

    # names
    lines.append("T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}")
    lines.append(f"T {{@name}} {w} {-h - 20} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# ===========================================================================
# Testbench
# ===========================================================================

def testbench_text(cell, sources=SOURCES, grounded=GROUNDED):
    half_width, half_height, sides, ends = _geometry(cell)
    for _, net, _ in sources:
        if net not in cell.ports:
            raise ValueError(f"{cell.name}: a testbench source drives {net}, not a port")
        if net in grounded:
            raise ValueError(f"{cell.name}: a testbench source drives grounded port {net}")
    for net in grounded:
        if net not in cell.ports:
            raise ValueError(f"{cell.name}: grounded net {net} is not a port")

    lines = [f"v {{{VERSION}", GENERATED, "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    wires, parts = [], []
    labels = grounds = 0

    # block and a wire from every pin
    parts.append(f"C {{{cell.name}.sym}} 0 0 0 0 {{name={INSTANCE}}}")
    for port in cell.ports:
        x, y = ends[port]
        side = _side_of(sides, port)
        dx, dy = {"top": (0, -WIRE), "bottom": (0, WIRE),
                  "left": (-WIRE, 0), "right": (WIRE, 0)}[side]
        net = "0" if port in grounded else port
        wires.append(_segment("N", (x, y), (x + dx, y + dy), f"lab={net}"))
        if port in grounded:
            grounds += 1
            parts.append(f"C {{gnd.sym}} {x + dx} {y + dy} 0 0 {{name=g{grounds} lab=0}}")
        else:
            labels += 1
            rotation, flip = {"top": (3, 0), "bottom": (1, 0),
                              "left": (0, 0), "right": (0, 1)}[side]
            parts.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} {rotation} {flip} "
                         f"{{name=l{labels} lab={port}}}")

    # sources, each from its net to ground
    x = -half_width
    y = half_height + SOURCE_ROW
    for name, net, value in sources:
        wires.append(_segment("N", (x, y - 30), (x, y - 30 - WIRE), f"lab={net}"))
        parts.append(f"C {{vsource.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        labels += 1
        parts.append(f"C {{lab_pin.sym}} {x} {y - 30 - WIRE} 3 0 {{name=l{labels} lab={net}}}")
        grounds += 1
        parts.append(f"C {{gnd.sym}} {x} {y + 30} 0 0 {{name=g{grounds} lab=0}}")
        x += SOURCE_GAP

    note = (f"T {{Kit models and the {cell.name} netlist are added around this "
            f"netlist at simulation time.}} {-half_width} {-half_height - 120} 0 0 0.3 0.3 {{}}")
    return "\n".join(lines + [note] + wires + parts) + "\n"


def write(cell, folder):
    """Write <name>.sym and <name>_tb.sch under `folder`; returns both paths."""
    folder = Path(folder)
    symbol = symbol_text(cell)
    testbench = testbench_text(cell)
    folder.mkdir(parents=True, exist_ok=True)
    paths = (folder / f"{cell.name}.sym", folder / f"{cell.name}_tb.sch")
    paths[0].write_text(symbol)
    paths[1].write_text(testbench)
    return paths


# ===========================================================================
# Netlist
# ===========================================================================

def netlist(schematic, out_folder, timeout=TIMEOUT):
    """SPICE netlist of `schematic` by xschem, written under `out_folder`.

    Symbols are looked up beside the schematic first, then in xschem's own
    devices library.
    """
    schematic = Path(schematic).resolve()
    out_folder = Path(out_folder).resolve()
    if not schematic.is_file():
        raise XschemError(f"no schematic {schematic}")
    if any(character in str(schematic.parent) for character in "{}:\\ "):
        raise XschemError(f"xschem's library path can't hold {schematic.parent}")
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem not found on PATH")
    out_folder.mkdir(parents=True, exist_ok=True)
    target = out_folder / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)

    library = (f"set XSCHEM_LIBRARY_PATH {{{schematic.parent}}}; "
               "append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices")
    command = [program, "-n", "-s", "-q", "-x", "-r", "-o", str(out_folder),
               "--tcl", library, str(schematic)]

    # xschem exits 1 when it can't create .xschem under HOME, and sources any
    # xschemrc it finds there, so it gets a fresh HOME of its own
    with tempfile.TemporaryDirectory(prefix="xschem_home_") as home:
        (Path(home) / ".xschem").mkdir()
        try:
            result = subprocess.run(command, cwd=home, env=dict(os.environ, HOME=home),
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=timeout)
        except (OSError, subprocess.SubprocessError) as error:
            raise XschemError(f"{' '.join(command)}: {error}") from None
    log = (result.stdout + result.stderr)[-3000:]
    if result.returncode != 0:
        raise XschemError(f"xschem exited with {result.returncode}:\n{log}")
    if not target.is_file():
        raise XschemError(f"xschem wrote no netlist {target}:\n{log}")
    text = target.read_text()
    if "IS MISSING" in text or "Symbol not found" in log:
        raise XschemError(f"xschem found no symbol of an instance:\n{log}")
    return target


# ===========================================================================
# Instance against the subcircuit
# ===========================================================================

def _statements(text, what):
    try:
        return statements(text)
    except NetlistError as error:
        raise XschemError(f"{what}: {error}") from None


def subckt_ports(text, name):
    """Ports of subcircuit `name` from its .subckt line."""
    found = []
    for line in _statements(text, "block netlist"):
        words = line.split()
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise XschemError(f"unnamed subcircuit: {line!r}")
        if words[1].lower() == name.lower():
            found.append(words)
    if not found:
        raise XschemError(f"no .subckt {name} line in the block netlist")
    if len(found) > 1:
        raise XschemError(f".subckt {name} is given {len(found)} times")
    ports = [word.lower() for word in found[0][2:] if "=" not in word]
    if not ports:
        raise XschemError(f".subckt {name} lists no ports")
    for port in ports:
        if not _PORT_NAME.fullmatch(port):
            raise XschemError(f".subckt {name}: port {port!r} is not a net name")
    return ports


def instance_line(text, instance=INSTANCE):
    """Nets and model of `instance` in a netlist."""
    found = [line.split() for line in _statements(text, "testbench netlist")
             if line.split()[0].lower() == instance.lower()]
    if not found:
        raise XschemError(f"no instance line of {instance} in the testbench netlist")
    if len(found) > 1:
        raise XschemError(f"{instance} is given {len(found)} times in the testbench netlist")
    words = [word for word in found[0][1:] if "=" not in word]
    if len(words) < 2:
        raise XschemError(f"{instance} has no nets: {' '.join(found[0])}")
    return [word.lower() for word in words[:-1]], words[-1].lower()


def check(netlist_text, block_text, name, instance=INSTANCE, grounded=GROUNDED):
    """Nets of the instance line against the ports of the block's .subckt.

    The k-th net must be named like the k-th port, or 0 for a grounded
    port. Returns [(port, net)].
    """
    ports = subckt_ports(block_text, name)
    nets, model = instance_line(netlist_text, instance)
    if model != name.lower():
        raise XschemError(f"{instance} instantiates {model}, not {name}")
    if len(nets) != len(ports):
        raise XschemError(f"{instance} has {len(nets)} nets, .subckt {name} has "
                          f"{len(ports)} ports")
    wrong = [f"{port} on {net}" for port, net in zip(ports, nets)
             if net != ("0" if port in grounded else port)]
    if wrong:
        raise XschemError(f"{instance} connects {', '.join(wrong)}: nets "
                          f"{' '.join(nets)} against ports {' '.join(ports)}")
    return list(zip(ports, nets))


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    from slicebias.catalogue import CONFIGS

    parser = argparse.ArgumentParser(prog="python -m slicebias.views.xschem")
    parser.add_argument("cells", nargs="+", help="cells of the catalogue, such as ptat_ref")
    parser.add_argument("--out", default="xschem", help="output folder (default xschem)")
    args = parser.parse_args(argv)

    makers = {name: make for config in CONFIGS.values() for name, make in config.items()}
    for name in args.cells:
        if name not in makers:
            print(f"xschem views: no cell {name} in the catalogue", file=sys.stderr)
            return 2
        try:
            paths = write(makers[name](), args.out)
        except ValueError as error:
            print(f"xschem views: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {' '.join(str(path) for path in paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
