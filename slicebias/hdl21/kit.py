# ==========================================================================
# kit.py  sky130-hdl21 devices by kit model name
# ==========================================================================

import sky130_hdl21  # noqa: F401  registers the kit with Hdl21
from sky130_hdl21.pdk_data import Sky130GenResParams, res_module
from sky130_hdl21.primitives import prim_dicts

# ---------------------------------------------------------------------------
# Stock devices
# ---------------------------------------------------------------------------
_STOCK = {module.name: module
          for table in (prim_dicts.xtors, prim_dicts.ress, prim_dicts.caps, prim_dicts.bjts)
          for module in table.values()}

# sky130-hdl21 ships the poly resistors only in their fixed-width forms, whose
# model takes l alone; the cells draw the kit's w and l device.
_POLY = {name: res_module(name, 3, Sky130GenResParams)
         for name in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po")}

PNP      = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
MIM      = "sky130_fd_pr__cap_mim_m3_1"
POLY     = tuple(_POLY)
MOS      = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")

DEVICES = {**{name: _STOCK[name] for name in (PNP, MIM) + MOS}, **_POLY}


def device(model):
    """The ExternalModule of a kit model."""
    if model not in DEVICES:
        raise ValueError(f"no sky130-hdl21 device for model {model}; known: {', '.join(DEVICES)}")
    return DEVICES[model]


def pin_names(model):
    return [port.name for port in device(model).port_list]
