# ==========================================================================
# cp.py  hand figures of the charge-pump core cp_core
# ==========================================================================

import math

from slicebias.hand import kit
from slicebias.hand import ptat as hand_ptat

# ---------------------------------------------------------------------------
# Sizes of cp_core and ptat_ref (um, F, A)
# ---------------------------------------------------------------------------
PMOS, NMOS         = "pfet_g5v0d10v5", "nfet_g5v0d10v5"
SOURCE_W, SOURCE_L = 6.0, 12.0        # MU MC MB, T0's unit
SINK_W, SINK_L     = 6.0, 8.0         # MD MS
UP_SWITCH_W        = 8.0              # SU1 SU2
DN_SWITCH_W        = 4.0              # SD1 SD2
SWITCH_L           = 0.5
UNITS              = 4                # MU MC MD MS, each
VBIAS_GATES        = 2 * UNITS + 1    # MU MC MB
TAIL_SHARE         = 1.5              # NT and PT against UNITS
TAIL_UNITS         = math.ceil(TAIL_SHARE * UNITS)
R1_WIDTH           = 1.41
R1_STRIPS          = 8
REFERENCE_CURRENT  = 5e-6             # T0's current at 27 C, one unit

# ---------------------------------------------------------------------------
# Limits and points of the specification
# ---------------------------------------------------------------------------
VBIAS_LOAD_LIMIT = 2e-12              # ptat_ref's vbias
REFERENCE_SPREAD = 0.08               # 3 sigma of I_out
BUFFER_LEAST     = 33e-6
PULSE_WIDTH      = 5e-9
RANGE_BOTTOM     = 0.7
RANGE_TOP_MARGIN = 1.0                # out up to VDD - 1.0 V
TEMPERATURES     = (-40.0, 27.0, 125.0)
SLOW             = ("ss", "high")     # the specification's ss corner
MOST             = ("ss", "low")      # ss_rlow, the most current when hot
TYPICAL          = ("tt", "nom")


def strip_length():
    """R1 strip length (um) as ptat_ref draws it."""
    return round(hand_ptat.centred_strip_length(REFERENCE_CURRENT, R1_WIDTH, strips=R1_STRIPS), 2)


def unit_current(temp_c=27.0, corner=TYPICAL, length=None):
    """I_out of ptat_ref (A), the current of one mirror unit."""
    if length is None:
        length = strip_length()
    return hand_ptat.output_current(R1_WIDTH, length, temp_c, R1_STRIPS, corner=corner)


def middle_of_range(vdd):
    return 0.5 * (RANGE_BOTTOM + vdd - RANGE_TOP_MARGIN)


# ===========================================================================
# Currents and charge
# ===========================================================================

def pump_current(temp_c=27.0, corner=TYPICAL, length=None):
    """I_cp = 4 I_out (A)."""
    return UNITS * unit_current(temp_c, corner, length)


def pulse_charge(temp_c=27.0, corner=TYPICAL, length=None, width=PULSE_WIDTH):
    """Charge (C) of a lone UP pulse of `width` seconds."""
    kit.check_positive("pulse width", width)
    return pump_current(temp_c, corner, length) * width


def buffer_least_current(temp_c=125.0, corner=TYPICAL, length=None):
    """Current (A) the buffer must source and sink: hot I_cp at the
    reference's 3-sigma high edge."""
    return pump_current(temp_c, corner, length) * (1.0 + REFERENCE_SPREAD)


def buffer_tail_current(temp_c=125.0, corner=TYPICAL, length=None):
    """Tail current (A) of each input pair, TAIL_UNITS of ptat_ref's unit."""
    return TAIL_UNITS * unit_current(temp_c, corner, length)


# ===========================================================================
# UP source and switches
# ===========================================================================

def source_gate_voltage(temp_c=125.0, corner=SLOW, length=None):
    """|Vgs| (V) of the 6/12 PMOS unit at its own current."""
    return kit.gate_voltage(PMOS, SOURCE_W, SOURCE_L, unit_current(temp_c, corner, length),
                            temp_c, corner=corner)


def source_saturation_voltage(temp_c=125.0, corner=SLOW, length=None):
    """|Vds,sat| (V) of MU, each of its units at ptat_ref's current."""
    return kit.saturation_voltage(PMOS, SOURCE_W, SOURCE_L, unit_current(temp_c, corner, length),
                                  temp_c, corner=corner)


def up_switch_drop(out, vdd, temp_c=27.0, corner=TYPICAL, length=None):
    """Drop (V) across SU1, gate at vss, carrying I_cp into out."""
    current = pump_current(temp_c, corner, length)
    return kit.triode_drop(PMOS, UP_SWITCH_W, SWITCH_L, current, drive=out, back=vdd - out,
                           temp_c=temp_c, corner=corner)


def dn_switch_drop(out, vdd, temp_c=27.0, corner=TYPICAL, length=None):
    """Drop (V) across SD1, gate at vdd, carrying I_cp out of out."""
    current = pump_current(temp_c, corner, length)
    return kit.triode_drop(NMOS, DN_SWITCH_W, SWITCH_L, current, drive=vdd - out, back=out,
                           temp_c=temp_c, corner=corner)


def range_top(vdd=3.0, temp_c=125.0, corner=SLOW, length=None):
    """Highest out (V) at which MU stays saturated: VDD - Vds,sat - SU1 drop."""
    headroom = vdd - source_saturation_voltage(temp_c, corner, length)
    top = headroom
    for _ in range(30):
        top = headroom - up_switch_drop(top, vdd, temp_c, corner, length)
    return top


# ===========================================================================
# vbias load and the DN mirror
# ===========================================================================

def vbias_load(corner=TYPICAL):
    """Gate capacitance (F) the core puts on vbias, its nine saturated units."""
    return VBIAS_GATES * kit.gate_capacitance(PMOS, SOURCE_W, SOURCE_L, corner)


def diode_capacitance(corner=TYPICAL):
    """Gate capacitance (F) on the DN diode node. MD's gate-drain overlap is
    shorted by the diode, while MS's goes to its nearly fixed drain."""
    unit = kit.gate_capacitance(NMOS, SINK_W, SINK_L, corner)
    edge = kit.edge_capacitance(NMOS, SINK_W, SINK_L, corner)
    return UNITS * (unit - edge) + UNITS * unit


def diode_transconductance(temp_c=27.0, corner=TYPICAL, length=None):
    """gm (S) of MD, four units sharing I_cp."""
    unit = unit_current(temp_c, corner, length)
    return UNITS * kit.transconductance(NMOS, SINK_W, SINK_L, unit, temp_c, corner=corner)


def dn_mirror_pole(temp_c=27.0, corner=TYPICAL, length=None):
    """Pole (Hz) of the DN mirror, gm(MD) over the diode node's capacitance."""
    return (diode_transconductance(temp_c, corner, length)
            / (2.0 * math.pi * diode_capacitance(corner)))


# ===========================================================================
# Table for the datasheet
# ===========================================================================

def table(length=None):
    """Rows (name, value, unit, condition) of the hand figures."""
    if length is None:
        length = strip_length()
    rows = [("I_cp", pump_current(temp, TYPICAL, length) * 1e6, "uA", f"tt, {temp:g} C")
            for temp in TEMPERATURES]
    rows += [
        ("I_cp", pump_current(125.0, SLOW, length) * 1e6, "uA", "ss, 125 C"),
        ("I_cp", pump_current(125.0, MOST, length) * 1e6, "uA", "ss_rlow, 125 C"),
        ("Vsg of the 6/12 unit", source_gate_voltage(125.0, SLOW, length), "V",
         "ss, 125 C, at I_out"),
        ("Vds,sat of MU", source_saturation_voltage(125.0, SLOW, length), "V", "ss, 125 C"),
        ("Top of the output range", range_top(3.0, 125.0, SLOW, length), "V",
         "ss, 125 C, 3.0 V"),
        ("Top of the output range", range_top(3.0, 125.0, MOST, length), "V",
         "ss_rlow, 125 C, 3.0 V"),
        ("SU1 drop", up_switch_drop(middle_of_range(3.0), 3.0, 27.0, TYPICAL, length) * 1e3,
         "mV", f"tt, 27 C, 3.0 V, out at {middle_of_range(3.0):g} V"),
        ("SD1 drop", dn_switch_drop(middle_of_range(3.0), 3.0, 27.0, TYPICAL, length) * 1e3,
         "mV", f"tt, 27 C, 3.0 V, out at {middle_of_range(3.0):g} V"),
        ("vbias gate load", vbias_load() * 1e12, "pF",
         f"tt, nine 6/12 units, against {VBIAS_LOAD_LIMIT * 1e12:g} pF allowed"),
        ("gm of MD", diode_transconductance(27.0, TYPICAL, length) * 1e6, "uS", "tt, 27 C"),
        ("DN diode node", diode_capacitance() * 1e12, "pF", "tt, eight 6/8 units"),
        ("DN mirror pole", dn_mirror_pole(27.0, TYPICAL, length) * 1e-6, "MHz", "tt, 27 C"),
        ("Lone UP pulse charge", pulse_charge(27.0, TYPICAL, length) * 1e15, "fC",
         "tt, 27 C, 5 ns"),
        ("Least buffer current", buffer_least_current(125.0, MOST, length) * 1e6, "uA",
         f"ss_rlow, 125 C, I_cp + {100 * REFERENCE_SPREAD:g}%, at least "
         f"{BUFFER_LEAST * 1e6:g} uA"),
        ("Buffer tail current", buffer_tail_current(125.0, MOST, length) * 1e6, "uA",
         f"ss_rlow, 125 C, {TAIL_UNITS} units"),
    ]
    return rows


def markdown(rows):
    lines = ["| Figure | Value | Unit | Condition |", "|---|---|---|---|"]
    lines += [f"| {name} | {value:.4g} | {unit} | {condition} |"
              for name, value, unit, condition in rows]
    return "\n".join(lines)


if __name__ == "__main__":
    print(markdown(table()))
