# ==========================================================================
# cells.py  Hdl21 generators of the primitives and blocks
# ==========================================================================

import json

import hdl21 as h

from slicebias.hdl21 import kit


@h.paramclass
class Description:
    text = h.Param(dtype=str, desc="JSON description of one cell with its subcells")


# ===========================================================================
# Module from a description
# ===========================================================================

def _build(cell):
    """Module with the cell's ports, kit devices and subcell instances."""
    module = h.Module(name=cell["name"])
    nets = {name: module.add(h.Port(name=name)) for name in cell["ports"]}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    # kit devices
    for device in cell["devices"]:
        pins = kit.pin_names(device["model"])
        _check_pins(cell, device, pins)
        external = kit.device(device["model"])
        params = external.paramtype(**device["params"])
        connections = {pin: net(name) for pin, name in zip(pins, device["pins"])}
        module.add(external(params)(**connections), name=device["name"])

    # own subcells, each instance written out
    children = {child["name"]: child for child in cell["cells"]}
    for instance in cell["subcells"]:
        child = children[instance["cell"]]
        _check_pins(cell, instance, child["ports"])
        connections = {pin: net(name) for pin, name in zip(child["ports"], instance["pins"])}
        module.add(generate(child)()(**connections), name=instance["name"])
    return module


def _check_pins(cell, instance, pins):
    if len(instance["pins"]) != len(pins):
        raise ValueError(f"{cell['name']}: {instance['name']} has {len(instance['pins'])} pins, "
                         f"its device has {len(pins)} ({' '.join(pins)})")


def _expect(cell, models=(), devices=None, subcells=0):
    """Refuse a description that is not of the generator's kind; None allows any count."""
    name = cell["name"]
    for device in cell["devices"]:
        if device["model"] not in models:
            raise ValueError(f"{name}: device {device['name']} is a {device['model']}, "
                             f"expected {' or '.join(models)}")
    if devices is not None and len(cell["devices"]) != devices:
        raise ValueError(f"{name}: {len(cell['devices'])} devices, expected {devices}")
    if subcells is not None and len(cell["subcells"]) != subcells:
        raise ValueError(f"{name}: {len(cell['subcells'])} subcells, expected {subcells}")


def _sizes(cell, keys):
    for device in cell["devices"]:
        if set(device["params"]) != set(keys):
            raise ValueError(f"{cell['name']}: {device['name']} sets {sorted(device['params'])}, "
                             f"expected {sorted(keys)}")


# ===========================================================================
# Generators
# ===========================================================================

@h.generator
def pnp_array(params: Description) -> h.Module:
    cell = json.loads(params.text)
    _expect(cell, models=(kit.PNP,))
    _sizes(cell, ())
    return _build(cell)


@h.generator
def guard_ring(params: Description) -> h.Module:
    cell = json.loads(params.text)
    _expect(cell, devices=0, subcells=1)
    inner = cell["subcells"][0]
    if inner["pins"] != cell["ports"][:len(inner["pins"])]:
        raise ValueError(f"{cell['name']}: the inner cell's ports must lead the ring's")
    if len(cell["ports"]) - len(inner["pins"]) > 1:
        raise ValueError(f"{cell['name']}: a ring adds one net at most")
    return _build(cell)


def _kit_cell(params, models, sizes, devices=None):
    cell = json.loads(params.text)
    _expect(cell, models=models, devices=devices)
    _sizes(cell, sizes)
    return _build(cell)


@h.generator
def res_array(params: Description) -> h.Module:
    return _kit_cell(params, kit.POLY, ("w", "l"))


@h.generator
def mim_cap(params: Description) -> h.Module:
    return _kit_cell(params, (kit.MIM,), ("w", "l"), devices=1)


@h.generator
def mirror(params: Description) -> h.Module:
    return _kit_cell(params, kit.MOS, ("w", "l", "nf"))


@h.generator
def pair(params: Description) -> h.Module:
    return _kit_cell(params, kit.MOS, ("w", "l", "nf"))


@h.generator
def mos(params: Description) -> h.Module:
    return _kit_cell(params, kit.MOS, ("w", "l", "nf"))


def _block(params):
    cell = json.loads(params.text)
    _expect(cell, devices=0, subcells=None)
    if not cell["subcells"]:
        raise ValueError(f"{cell['name']}: a block without subcells")
    return _build(cell)


@h.generator
def ptat_ref(params: Description) -> h.Module:
    return _block(params)


@h.generator
def cp_core(params: Description) -> h.Module:
    return _block(params)


GENERATORS = {generator.name: generator for generator in
              (pnp_array, guard_ring, res_array, mim_cap, mirror, pair, mos, ptat_ref, cp_core)}


def generate(cell):
    """The Module of a described cell, named as the cell."""
    if cell["kind"] not in GENERATORS:
        raise ValueError(f"{cell['name']}: no generator for kind {cell['kind']!r}")
    module = GENERATORS[cell["kind"]](Description(text=json.dumps(cell, sort_keys=True)))
    # Hdl21 suffixes a generated Module's name with a digest of its
    # parameters; the subcircuit keeps the cell's name. The cache hands back
    # this same Module for the same description.
    module.name = cell["name"]
    return module
