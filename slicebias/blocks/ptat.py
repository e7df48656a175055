# ==========================================================================
# ptat.py  5 uA PTAT current reference
# ==========================================================================

from slicebias import prim
from slicebias.analysis import hand
from slicebias.cell import Cell
from slicebias.netlist.spice import Device, subckt

PORTS = ["vdd", "vss", "pwr_on", "iout", "vbias"]

# ---------------------------------------------------------------------------
# Device sizes (um, F, ohm)
# ---------------------------------------------------------------------------
MIRROR_W, MIRROR_L = 4.0, 8.0        # T18 T9 T10 T5 T0
PAIR_W, PAIR_L     = 100.0, 8.0      # T1 T4, four units each
LOAD_W, LOAD_L     = 6.0, 16.0       # T12 T13
STAGE_W, STAGE_L   = 3.0, 4.0        # T17
START_W, START_L   = 0.42, 20.0      # T16, per device of the stack
START_SERIES       = 4
R1_WIDTH           = 1.41
R1_SEGMENTS        = 8
CC                 = 2e-12
RF                 = 500e3
RF_WIDTH           = 0.69
RF_SEGMENTS        = 8
CF                 = 2e-12

I_OUT_RANGE  = (2.5e-6, 10e-6)
SUPPLY_RANGE = (3.0, 3.6)


def ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True):
    """PTAT current reference sourcing `i_out` at 27 C into iout.

    R1 is sized from the hand analysis so that its two resistor corners sit
    evenly about i_out. With viref_filter False, vbias is viref itself and
    RF and CF are left out.
    """
    for argument, value, (low, high) in (("i_out", i_out, I_OUT_RANGE),
                                         ("supply", supply, SUPPLY_RANGE)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"{argument} must be a number, got {value!r}")
        if not low <= value <= high:
            raise ValueError(f"{argument} must lie from {low:g} to {high:g}, got {value:g}")
    if not isinstance(viref_filter, bool):
        raise TypeError(f"viref_filter must be True or False, got {viref_filter!r}")

    # primitives
    length = hand.centred_strip_length(i_out, R1_WIDTH, strips=R1_SEGMENTS)
    r1 = prim.res_array("res_high_po", R1_SEGMENTS, interdigitate=True,
                        width=R1_WIDTH, length=round(length, 2))
    pnp = prim.guard_ring(around=prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True),
                          kind="psub")
    gate = "vbias" if viref_filter else "viref"
    sources = prim.mirror("pfet_g5v0d10v5", ratios=(1, 1, 1, 1, 1), dummies=True,
                          gates=("viref", "viref", "viref", "viref", gate),
                          w=MIRROR_W, l=MIRROR_L, names=("T18", "T9", "T10", "T5", "T0"))
    inputs = prim.pair("pfet_g5v0d10v5", w=PAIR_W, l=PAIR_L, units=4, names=("T1", "T4"))
    loads = prim.mirror("nfet_g5v0d10v5", ratios=(1, 1), dummies=True,
                        w=LOAD_W, l=LOAD_L, names=("T12", "T13"))
    stage = prim.mos("nfet_g5v0d10v5", w=STAGE_W, l=STAGE_L)
    start = prim.mos("nfet_g5v0d10v5", w=START_W, l=START_L, series=START_SERIES)
    cc = prim.mim_cap(CC)
    parts = [pnp, r1, sources, inputs, loads, stage, start, cc]

    # nets: va top of R1, vb Q1 emitter, ve0 Q0 emitter, o1 first stage
    viref = "viref" if viref_filter else "vbias"
    mirror_gates = [viref, "vbias"] if viref_filter else [viref]
    devices = [
        Device("XQ",   ["ve0", "vb", "vss", "vss"], pnp.name),
        Device("XR1",  ["va", "r1m", "ve0", "vss"], r1.name),
        Device("XTP",  [viref, "va", "vb", "tail", "iout"] + mirror_gates + ["vdd", "vdd"],
               sources.name),
        Device("XTA",  ["n1", "o1", "vb", "va", "tail", "vdd"], inputs.name),
        Device("XTN",  ["n1", "o1", "n1", "vss", "vss"], loads.name),
        Device("XT17", [viref, "o1", "vss", "vss"], stage.name),
        Device("XT16", [viref, "pwr_on", "vss", "vss"], start.name),
        Device("XCC",  ["o1", "vss"], cc.name),
    ]
    if viref_filter:
        rf = prim.passive.res_array_for("res_xhigh_po", RF, RF_SEGMENTS, RF_WIDTH)
        cf = prim.mim_cap(CF)
        parts += [rf, cf]
        devices += [
            Device("XRF", ["viref", "vbias", "vss"], rf.name),
            Device("XCF", ["vbias", "vdd"], cf.name),
        ]

    name = "ptat_ref" if viref_filter else "ptat_ref_nofilter"
    unique = list({part.name: part for part in parts}.values())
    return Cell(name, list(PORTS), subckt(name, PORTS, devices), None, None, subcells=unique)
