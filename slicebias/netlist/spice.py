# ==========================================================================
# spice.py  plain SPICE subcircuit writer
# ==========================================================================

from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    pins: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        words = [self.name] + list(self.pins) + [self.model]
        words += [f"{key}={_number(value)}" for key, value in self.params.items()]
        return " ".join(words)


def _number(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def subckt(name, ports, devices):
    """Subcircuit text; every instance is written out, never with m=."""
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: repeated instance name")
    for device in devices:
        if not device.name.upper().startswith("X"):
            raise ValueError(f"{name}: instance {device.name} must start with X")
        if "m" in {key.lower() for key in device.params}:
            raise ValueError(f"{name}: instance {device.name} carries m=")
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [d.line() for d in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
