# ==========================================================================
# ptat.py  5 uA PTAT current reference
# ==========================================================================

from dataclasses import dataclass, fields

from slicebias import prim
from slicebias.blocks import ptat_layout
from slicebias.cell import Cell
from slicebias.hand import ptat as hand_ptat
from slicebias.netlist.spice import Device, subckt

PORTS = ["vdd", "vss", "pwr_on", "iout", "vbias"]
DIRECTIONS = {"vdd": "supply", "vss": "supply", "pwr_on": "input", "iout": "output",
              "vbias": "output"}
PORT_NOTES = {
    "vdd":    "3.0 V to 3.6 V",
    "vss":    "ground and substrate",
    "pwr_on": "high (driven to VDD) enables the start-up pull-down T16; "
              "from a 1.8 V high level the block misses the startup row",
    "iout":   "5 uA PTAT current sourced from vdd",
    "vbias":  "filtered viref, up to 2 pF of gate load to vdd",
}

# ---------------------------------------------------------------------------
# Device sizes (um, F, ohm)
# ---------------------------------------------------------------------------
MIRROR_W, MIRROR_L = 6.0, 12.0       # T18 T9 T10 T0
MIRROR_UNITS       = (1, 1, 1, 1)    # units of T18 T9 T10 T0
TAIL_W, TAIL_L     = 3.0, 8.0        # T5, the tail at 3/4 of a mirror branch
PAIR_W, PAIR_L     = 100.0, 8.0      # T1 T4, four units each
LOAD_W, LOAD_L     = 6.0, 16.0       # T12 T13
STAGE_W, STAGE_L   = 3.0, 4.0        # T17
START_W, START_L   = 0.42, 20.0      # T16, per device of the stack
START_SERIES       = 4
R1_WIDTH           = 1.41
R1_SEGMENTS        = 8
CC                 = 1.8e-12
RF                 = 500e3
RF_WIDTH           = 0.69
RF_SEGMENTS        = 8
CF                 = 1e-12

MILLER_RESISTOR    = 0.0             # nulling resistor; 0 puts CC to vss

I_OUT_RANGE  = (2.5e-6, 10e-6)
SUPPLY_RANGE = (3.0, 3.6)


@dataclass(frozen=True)
class Sizes:
    """Device sizes of ptat_ref; the defaults are the block's own."""
    mirror_w:        float = MIRROR_W
    mirror_l:        float = MIRROR_L
    mirror_units:    tuple = MIRROR_UNITS
    tail_w:          float = TAIL_W
    tail_l:          float = TAIL_L
    pair_w:          float = PAIR_W
    pair_l:          float = PAIR_L
    load_w:          float = LOAD_W
    load_l:          float = LOAD_L
    stage_w:         float = STAGE_W
    stage_l:         float = STAGE_L
    start_w:         float = START_W
    start_l:         float = START_L
    start_series:    int   = START_SERIES
    cc:              float = CC
    miller_resistor: float = MILLER_RESISTOR
    rf:              float = RF
    cf:              float = CF

    def changed(self):
        """Fields that differ from the defaults, as name=value text."""
        base = Sizes()
        def text(value):
            if isinstance(value, tuple):
                return "(" + ",".join(f"{item:g}" for item in value) + ")"
            return f"{value:g}"

        return ", ".join(f"{field.name}={text(getattr(self, field.name))}" for field in fields(self)
                         if getattr(self, field.name) != getattr(base, field.name))


def ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True, sizes=None):
    """PTAT current reference sourcing `i_out` at 27 C into iout.

    R1 is sized from the hand analysis so that its two resistor corners sit
    evenly about i_out. With viref_filter False, vbias is viref itself and
    RF and CF are left out. `sizes` replaces the block's device sizes, for
    studies. With a Miller resistor, CC runs from the first-stage output
    through that resistor to viref instead of to vss.
    """
    for argument, value, (low, high) in (("i_out", i_out, I_OUT_RANGE),
                                         ("supply", supply, SUPPLY_RANGE)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"{argument} must be a number, got {value!r}")
        if not low <= value <= high:
            raise ValueError(f"{argument} must lie from {low:g} to {high:g}, got {value:g}")
    if not isinstance(viref_filter, bool):
        raise TypeError(f"viref_filter must be True or False, got {viref_filter!r}")
    if sizes is None:
        sizes = Sizes()
    if not isinstance(sizes, Sizes):
        raise TypeError(f"sizes must be a ptat.Sizes, got {sizes!r}")
    if sizes.miller_resistor < 0.0:
        raise ValueError(f"sizes.miller_resistor must not be negative, got {sizes.miller_resistor}")

    # primitives
    length = hand_ptat.centred_strip_length(i_out, R1_WIDTH, strips=R1_SEGMENTS)
    r1 = prim.res_array("res_high_po", R1_SEGMENTS, interdigitate=True,
                        width=R1_WIDTH, length=round(length, 2))
    pnp = prim.guard_ring(around=prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True),
                          kind="psub")
    gate = "vbias" if viref_filter else "viref"
    sources = prim.mirror("pfet_g5v0d10v5", ratios=sizes.mirror_units, dummies=True,
                          gates=("viref", "viref", "viref", gate),
                          w=sizes.mirror_w, l=sizes.mirror_l,
                          names=("T18", "T9", "T10", "T0"))
    tail = prim.mos("pfet_g5v0d10v5", w=sizes.tail_w, l=sizes.tail_l)
    inputs = prim.pair("pfet_g5v0d10v5", w=sizes.pair_w, l=sizes.pair_l, units=4,
                       names=("T1", "T4"))
    loads = prim.mirror("nfet_g5v0d10v5", ratios=(1, 1), dummies=True,
                        w=sizes.load_w, l=sizes.load_l, names=("T12", "T13"))
    stage = prim.mos("nfet_g5v0d10v5", w=sizes.stage_w, l=sizes.stage_l)
    start = prim.mos("nfet_g5v0d10v5", w=sizes.start_w, l=sizes.start_l,
                     series=sizes.start_series)
    cc = prim.mim_cap(sizes.cc)
    parts = [pnp, r1, sources, tail, inputs, loads, stage, start, cc]

    # nets: va top of R1, vb Q1 emitter, ve0 Q0 emitter, o1 first stage
    viref = "viref" if viref_filter else "vbias"
    mirror_gates = [viref, "vbias"] if viref_filter else [viref]
    devices = [
        Device("XQ",   ["ve0", "vb", "vss", "vss"], pnp.name),
        Device("XR1",  ["va", "r1m", "ve0", "vss"], r1.name),
        Device("XTP",  [viref, "va", "vb", "iout"] + mirror_gates + ["vdd", "vdd"],
               sources.name),
        Device("XT5",  ["tail", viref, "vdd", "vdd"], tail.name),
        Device("XTA",  ["n1", "o1", "vb", "va", "tail", "vdd"], inputs.name),
        Device("XTN",  ["n1", "o1", "n1", "vss", "vss"], loads.name),
        Device("XT17", [viref, "o1", "vss", "vss"], stage.name),
        Device("XT16", [viref, "pwr_on", "vss", "vss"], start.name),
        Device("XCC",  ["o1", "vss"], cc.name),
    ]
    if sizes.miller_resistor > 0.0:
        rz = prim.passive.res_array_for("res_xhigh_po", sizes.miller_resistor, 2, RF_WIDTH)
        parts.append(rz)
        devices[-1] = Device("XCC", ["o1", "ccz"], cc.name)
        devices.append(Device("XRZ", ["ccz", viref, "vss"], rz.name))
    if viref_filter:
        rf = prim.passive.res_array_for("res_xhigh_po", sizes.rf, RF_SEGMENTS, RF_WIDTH)
        cf = prim.mim_cap(sizes.cf)
        parts += [rf, cf]
        devices += [
            Device("XRF", ["viref", "vbias", "vss"], rf.name),
            Device("XCF", ["vbias", "vdd"], cf.name),
        ]

    name = "ptat_ref" if viref_filter else "ptat_ref_nofilter"
    unique = list({part.name: part for part in parts}.values())
    netlist = subckt(name, PORTS, devices)

    # layout, where the floorplan places every instance
    by_name = {part.name: part for part in unique}
    drawn = ptat_layout.draw(name, {device.name: by_name[device.model] for device in devices},
                             devices)
    if drawn is None:
        return Cell(name, list(PORTS), netlist, None, None, subcells=unique,
                    directions=dict(DIRECTIONS))
    layout, top, marks = drawn
    return Cell(name, list(PORTS), netlist, layout, top, marks, subcells=unique,
                directions=dict(DIRECTIONS))
