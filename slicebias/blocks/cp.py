# ==========================================================================
# cp.py  charge-pump core mirrored from ptat_ref
# ==========================================================================

import math
from dataclasses import dataclass, fields

from slicebias import prim
from slicebias.cell import Cell
from slicebias.hand import cp as hand_cp
from slicebias.netlist.spice import Device, subckt

PORTS = ["vdd", "vss", "vbias", "up", "upb", "dn", "dnb", "out"]
DIRECTIONS = {"vdd": "supply", "vss": "supply", "vbias": "input", "up": "input",
              "upb": "input", "dn": "input", "dnb": "input", "out": "output"}
PORT_NOTES = {
    "vdd":   "3.0 V to 3.6 V",
    "vss":   "ground and substrate",
    "vbias": "vbias of ptat_ref",
    "up":    "UP pulse, high steers the source to out",
    "upb":   "complement of up",
    "dn":    "DN pulse, high steers the sink to out",
    "dnb":   "complement of dn",
    "out":   "loop-filter node, 0.7 V to VDD - 1.0 V",
}

# ---------------------------------------------------------------------------
# Device sizes (um, F)
# ---------------------------------------------------------------------------
# The core's sizes are those of its hand figures.
SOURCE_W, SOURCE_L = hand_cp.SOURCE_W, hand_cp.SOURCE_L     # MU MC MB, T0's unit
SINK_W, SINK_L     = hand_cp.SINK_W, hand_cp.SINK_L         # MD MS
UP_SWITCH_W        = hand_cp.UP_SWITCH_W                    # SU1 SU2
DN_SWITCH_W        = hand_cp.DN_SWITCH_W                    # SD1 SD2
SWITCH_L           = hand_cp.SWITCH_L
REFERENCE_UNIT     = hand_cp.REFERENCE_CURRENT

# buffer
BIAS_N_W, BIAS_N_L = 10.0, 2.0       # NB0 NT NB1
BIAS_P_W, BIAS_P_L = 20.0, 2.0       # PB0 PT
TAIL_SHARE         = hand_cp.TAIL_SHARE
NPAIR_W, NPAIR_L   = 20.0, 2.0       # NA NB, four units each
PPAIR_W, PPAIR_L   = 40.0, 2.0       # PA PB, four units each
NLOAD_W, NLOAD_L   = 5.0, 4.0        # NLA NLB
PLOAD_W, PLOAD_L   = 10.0, 4.0       # PLA PLB
CD                 = 2e-12           # dummy-node reservoir, per plate
CD_PLATES          = 3

UNIT_RANGE   = (2, 8)
SUPPLY_RANGE = (3.0, 3.6)


@dataclass(frozen=True)
class Sizes:
    """Buffer sizes of cp_core; the defaults are the block's own."""
    bias_n_w:   float = BIAS_N_W
    bias_n_l:   float = BIAS_N_L
    bias_p_w:   float = BIAS_P_W
    bias_p_l:   float = BIAS_P_L
    tail_units: int   = 0             # 0 takes TAIL_SHARE of the core's units
    npair_w:    float = NPAIR_W
    npair_l:    float = NPAIR_L
    ppair_w:    float = PPAIR_W
    ppair_l:    float = PPAIR_L
    nload_w:    float = NLOAD_W
    nload_l:    float = NLOAD_L
    pload_w:    float = PLOAD_W
    pload_l:    float = PLOAD_L
    cd:         float = CD
    cd_plates:  int   = CD_PLATES

    def changed(self):
        """Fields that differ from the defaults, as name=value text."""
        base = Sizes()
        return ", ".join(f"{field.name}={getattr(self, field.name):g}" for field in fields(self)
                         if getattr(self, field.name) != getattr(base, field.name))


def cp_core(i_cp=20e-6, supply=3.3, sizes=None):
    """Charge-pump core steering `i_cp` between out and a dummy node.

    I_cp is a whole number of T0 units of ptat_ref, whose current is 5 uA at
    27 C, so i_cp must be a multiple of 5 uA from 10 to 40 uA. The UP source
    and DN sink stay on and steer either to out or to the dummy node, which a
    unity-gain buffer holds at out. Each buffer tail carries TAIL_SHARE of
    the core's units, rounded up, unless `sizes` names a count.
    """
    for argument, value in (("i_cp", i_cp), ("supply", supply)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"{argument} must be a number, got {value!r}")
    low, high = SUPPLY_RANGE
    if not low <= supply <= high:
        raise ValueError(f"supply must lie from {low:g} to {high:g}, got {supply:g}")
    units = round(i_cp / REFERENCE_UNIT)
    if abs(i_cp / REFERENCE_UNIT - units) > 0.01 or not UNIT_RANGE[0] <= units <= UNIT_RANGE[1]:
        raise ValueError(f"i_cp must be a multiple of {REFERENCE_UNIT:g} A from "
                         f"{UNIT_RANGE[0] * REFERENCE_UNIT:g} to {UNIT_RANGE[1] * REFERENCE_UNIT:g}, "
                         f"got {i_cp:g}")
    if sizes is None:
        sizes = Sizes()
    if not isinstance(sizes, Sizes):
        raise TypeError(f"sizes must be a cp.Sizes, got {sizes!r}")
    tail = sizes.tail_units
    if isinstance(tail, bool) or not isinstance(tail, int) or tail < 0:
        raise ValueError(f"sizes.tail_units must be a whole number of units, got {tail!r}")
    if tail == 0:
        tail = math.ceil(TAIL_SHARE * units)

    # core
    sources = prim.mirror("pfet_g5v0d10v5", ratios=(units, units, 1), dummies=True,
                          gates=("vbias", "vbias", "vbias"), w=SOURCE_W, l=SOURCE_L,
                          names=("MU", "MC", "MB"))
    sinks = prim.mirror("nfet_g5v0d10v5", ratios=(units, units), dummies=True,
                        w=SINK_W, l=SINK_L, names=("MD", "MS"))
    up_switch = prim.mos("pfet_g5v0d10v5", w=UP_SWITCH_W, l=SWITCH_L)
    dn_switch = prim.mos("nfet_g5v0d10v5", w=DN_SWITCH_W, l=SWITCH_L)

    # buffer
    bias_n = prim.mirror("nfet_g5v0d10v5", ratios=(1, tail, 1), dummies=True,
                         w=sizes.bias_n_w, l=sizes.bias_n_l, names=("NB0", "NT", "NB1"))
    bias_p = prim.mirror("pfet_g5v0d10v5", ratios=(1, tail), dummies=True,
                         w=sizes.bias_p_w, l=sizes.bias_p_l, names=("PB0", "PT"))
    npair = prim.pair("nfet_g5v0d10v5", w=sizes.npair_w, l=sizes.npair_l, units=4,
                      names=("NA", "NB"))
    ppair = prim.pair("pfet_g5v0d10v5", w=sizes.ppair_w, l=sizes.ppair_l, units=4,
                      names=("PA", "PB"))
    nload = prim.mirror("nfet_g5v0d10v5", ratios=(1, 1), dummies=True,
                        w=sizes.nload_w, l=sizes.nload_l, names=("NLA", "NLB"))
    pload = prim.mirror("pfet_g5v0d10v5", ratios=(1, 1), dummies=True,
                        w=sizes.pload_w, l=sizes.pload_l, names=("PLA", "PLB"))
    reservoir = prim.mim_cap(sizes.cd)
    parts = [sources, sinks, up_switch, dn_switch, bias_n, bias_p, npair, ppair, nload, pload,
             reservoir]

    # nets: nu UP drain, nd DN drain, ng DN diode, dmy dummy node,
    # bn and bp buffer bias, tn and tp tails, na and pa diode sides
    devices = [
        Device("XMP",  ["nu", "ng", "bn", "vbias", "vdd", "vdd"], sources.name),
        Device("XMN",  ["ng", "nd", "ng", "vss", "vss"], sinks.name),
        Device("XSU1", ["out", "upb", "nu", "vdd"], up_switch.name),
        Device("XSU2", ["dmy", "up", "nu", "vdd"], up_switch.name),
        Device("XSD1", ["out", "dn", "nd", "vss"], dn_switch.name),
        Device("XSD2", ["dmy", "dnb", "nd", "vss"], dn_switch.name),
        Device("XBN",  ["bn", "tn", "bp", "bn", "vss", "vss"], bias_n.name),
        Device("XBP",  ["bp", "tp", "bp", "vdd", "vdd"], bias_p.name),
        Device("XNP",  ["na", "dmy", "out", "dmy", "tn", "vss"], npair.name),
        Device("XPP",  ["pa", "dmy", "out", "dmy", "tp", "vdd"], ppair.name),
        Device("XNL",  ["pa", "dmy", "pa", "vss", "vss"], nload.name),
        Device("XPL",  ["na", "dmy", "na", "vdd", "vdd"], pload.name),
    ]
    devices += [Device(f"XCD{index + 1}", ["dmy", "vss"], reservoir.name)
                for index in range(sizes.cd_plates)]

    unique = list({part.name: part for part in parts}.values())
    netlist = subckt("cp_core", PORTS, devices)
    return Cell("cp_core", list(PORTS), netlist, None, None, subcells=unique,
                directions=dict(DIRECTIONS))
