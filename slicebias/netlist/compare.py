# ==========================================================================
# compare.py  two netlists held to the same devices
# ==========================================================================

import argparse
import hashlib
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")
SIZES    = ("w", "l", "nf", "mult")
DIGITS   = 4
ROUNDS   = 12


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name:   str
    pins:   list
    model:  str
    params: dict


@dataclass
class Subckt:
    name:      str
    ports:     list
    instances: list


# ===========================================================================
# Reading
# ===========================================================================

def number(text):
    """A SPICE number with its scale suffix, as a float."""
    match = NUMBER.match(text.strip().strip("'\"{}").lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """{name: Subckt} of every subcircuit in the text."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1:2]} opens inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f".ends without a subcircuit: {line!r}")
            if current.name in found:
                raise NetlistError(f"subcircuit {current.name} defined twice")
            found[current.name] = current
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line!r}")
        elif head.startswith("x"):
            current.instances.append(_instance(words, line))
        else:
            raise NetlistError(f"only subcircuit instances are compared, not {line!r}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if not found:
        raise NetlistError("no subcircuit in the netlist")
    return found


def _instance(words, line):
    positional = [word for word in words[1:] if "=" not in word]
    named = [word for word in words[1:] if "=" in word]
    if len(positional) < 2:
        raise NetlistError(f"instance without pins and model: {line!r}")
    params = {}
    for word in named:
        key, _, value = word.partition("=")
        key = key.lower()
        if key in params:
            raise NetlistError(f"parameter {key} given twice: {line!r}")
        params[key] = value
    return Instance(words[0].lower(), [pin.lower() for pin in positional[:-1]],
                    positional[-1].lower(), params)


# ===========================================================================
# Flattening
# ===========================================================================

def flatten(cells, top):
    """Kit devices of `top` as (model, sizes, nets), nets named from the top."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(cell, nets, path, depth):
        if depth > 50:
            raise NetlistError(f"subcircuits nest too deep under {top}")
        for instance in cell.instances:
            mapped = [nets.get(pin, f"{path}/{pin}") for pin in instance.pins]
            if "m" in instance.params:
                raise NetlistError(f"instance {path}/{instance.name} carries m=")
            if instance.model in cells:
                child = cells[instance.model]
                if len(child.ports) != len(mapped):
                    raise NetlistError(f"{path}/{instance.name} gives {len(mapped)} pins to "
                                       f"{child.name}, which has {len(child.ports)}")
                walk(child, dict(zip(child.ports, mapped)), f"{path}/{instance.name}",
                     depth + 1)
            else:
                sizes = {key: _rounded(number(value))
                         for key, value in instance.params.items() if key in SIZES}
                for key in ("nf", "mult"):
                    if sizes.get(key) == 1.0:
                        del sizes[key]
                sizes = tuple(sorted(sizes.items()))
                devices.append((instance.model, sizes, mapped))

    top_cell = cells[top]
    walk(top_cell, {port: f"port:{port}" for port in top_cell.ports}, top, 0)
    if not devices:
        raise NetlistError(f"{top} holds no device")
    return top_cell.ports, devices


def _rounded(value):
    return float(f"{value:.{DIGITS}g}")


# ===========================================================================
# Comparison
# ===========================================================================

def _digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def signatures(devices):
    """Device labels refined by their neighbourhood, net names left out
    except those of the ports."""
    nets = {net for _, _, pins in devices for net in pins}
    net_label = {net: (net if net.startswith("port:") else "inner") for net in nets}
    device_label = [_digest(model, sizes) for model, sizes, _ in devices]

    for _ in range(ROUNDS):
        device_label = [_digest(label, tuple(net_label[net] for net in pins))
                        for label, (_, _, pins) in zip(device_label, devices)]
        touching = {net: [] for net in nets}
        for label, (_, _, pins) in zip(device_label, devices):
            for index, net in enumerate(pins):
                touching[net].append((label, index))
        net_label = {net: _digest(net_label[net], tuple(sorted(touching[net])))
                     for net in nets}
    return Counter(device_label), Counter(net_label.values())


def compare(text_a, text_b, top):
    """Differences between the two netlists of `top`; empty when they agree."""
    ports_a, devices_a = flatten(parse(text_a), top.lower())
    ports_b, devices_b = flatten(parse(text_b), top.lower())
    differences = []
    if ports_a != ports_b:
        differences.append(f"ports differ: {' '.join(ports_a)} against {' '.join(ports_b)}")

    kinds_a = Counter((model, sizes) for model, sizes, _ in devices_a)
    kinds_b = Counter((model, sizes) for model, sizes, _ in devices_b)
    for kind in sorted(set(kinds_a) | set(kinds_b)):
        if kinds_a[kind] != kinds_b[kind]:
            model, sizes = kind
            text = " ".join(f"{key}={value:g}" for key, value in sizes)
            differences.append(f"{model} {text}: {kinds_a[kind]} against {kinds_b[kind]}")
    if differences:
        return differences

    if signatures(devices_a) != signatures(devices_b):
        differences.append("the devices are connected differently")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.netlist.compare")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        differences = compare(Path(args.first).read_text(), Path(args.second).read_text(),
                              args.top)
    except (OSError, NetlistError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    for line in differences:
        print(f"compare: {args.top}: {line}")
    print(f"compare: {args.top}: {'differ' if differences else 'same devices and connections'}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
