# ==========================================================================
# rejection.py  hand figures of ptat_ref's supply rejection
# ==========================================================================

import math

from slicebias.blocks import ptat
from slicebias.hand import kit as hand_kit
from slicebias.tech.rules import snap

# T0 at tt, from the kit device at the block's current (the mirror bench of
# the MOS cells)
T0_GM_ID    = 2.29        # /V
T0_CURRENT  = 4.87e-6     # A

# Inputs of the limits, read off the layout of the landing that set them.
# gm0 spans the operating points of the schematic at every point of the
# rows; viref's share is the psrr bench's reading after extraction at every
# point; the capacitances are the extracted netlist's.
GM_RANGE       = (9.75e-6, 12.82e-6)    # S
SHARE_300K     = (0.0123, 0.0624)
SHARE_3MEG     = (0.1426, 0.1877)
VBIAS_TO_VSS   = 12.7e-15               # F
VBIAS_TO_VIREF = 14.9e-15               # F
DRAIN_CAP      = 10.3e-15               # F, iout to vdd and tail
T17_GM_RATIO   = 1.97                   # gm17 / gm18 at tt
LOOP_CROSSOVER = 563e3                  # Hz, loop bench at tt


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TypeError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    hand_kit.check_positive(name, value)
    return value


def _share(name, value):
    value = _number(name, value)
    if value < 0.0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


# ---------------------------------------------------------------------------
# T0 and the filter
# ---------------------------------------------------------------------------

def transconductance(gm_id=T0_GM_ID, current=T0_CURRENT):
    """gm of T0 (S)."""
    return _positive("gm/ID", gm_id) * _positive("current", current)


def filter_parts(corner="tt"):
    """(RF in ohm, CF in F) of the block as drawn, at a corner of the kit."""
    length = snap(hand_kit.xhigh_strip_length(ptat.RF, ptat.RF_WIDTH, ptat.RF_SEGMENTS))
    rf = ptat.RF_SEGMENTS * hand_kit.res_xhigh_po(ptat.RF_WIDTH, length, corner=corner)
    side = snap(hand_kit.mim_side(ptat.CF))
    return rf, hand_kit.mim_capacitance(side, side, corner)


def filter_corner(rf, cf):
    """Corner (Hz) of RF into CF."""
    return 1.0 / (2.0 * math.pi * _positive("RF", rf) * _positive("CF", cf))


def filter_gain(frequency, corner):
    """|vbias / viref| for a ripple that CF returns to vdd: 1 / |1 + j f/fc|."""
    ratio = _positive("frequency", frequency) / _positive("corner", corner)
    return 1.0 / math.hypot(1.0, ratio)


# ---------------------------------------------------------------------------
# Rejection of I_out (A per V of supply)
# ---------------------------------------------------------------------------

def cf_to_vss(frequency, gm, corner):
    """CF returned to vss: vbias is held to ground above the corner, so T0
    carries |1 - H(f)| of the ripple."""
    ratio = _positive("frequency", frequency) / _positive("corner", corner)
    return _positive("gm", gm) * ratio / math.hypot(1.0, ratio)


def cc_to_vdd(frequency, gm, corner, gm_ratio=T17_GM_RATIO, crossover=LOOP_CROSSOVER):
    """CC returned to vdd: o1 follows the ripple, T17 draws gm17 per volt
    from viref, and the diode T18 and the loop return part of it. A loop of
    one pole leaves gm17 / (gm18 |1 + fc / jf|) on viref, filtered to T0."""
    ratio = _positive("crossover", crossover) / _positive("frequency", frequency)
    share = _positive("gm ratio", gm_ratio) / math.hypot(1.0, ratio)
    return _positive("gm", gm) * share * filter_gain(frequency, corner)


def filtered(frequency, gm, corner, share, floor=0.0, drain_cap=0.0):
    """T0 behind the filter: viref's share of the ripple divided by the
    filter, a floor that vbias's own capacitance leaves, and the current
    through T0's drain capacitance."""
    _share("floor", floor)
    _share("drain capacitance", drain_cap)
    gain = filter_gain(frequency, corner)
    return (_positive("gm", gm) * (_share("share", share) * gain + floor)
            + 2.0 * math.pi * frequency * drain_cap)


def unfiltered(frequency, gm, share, drain_cap=0.0):
    """T0 on viref: all of viref's share of the ripple."""
    _positive("frequency", frequency)
    _share("drain capacitance", drain_cap)
    return (_positive("gm", gm) * _share("share", share)
            + 2.0 * math.pi * frequency * drain_cap)


def vbias_floor(to_vss, to_viref, share, cf):
    """Share of the ripple that vbias keeps above the corner: its capacitance
    to vss, and to viref times viref's share, over CF."""
    return (_share("capacitance to vss", to_vss)
            + _share("capacitance to viref", to_viref) * _share("share", share)) / _positive("CF", cf)


def limit_between(low, high):
    """Geometric mean of the block's figure and the fault's; the fault must be the larger."""
    low, high = _positive("block figure", low), _positive("fault figure", high)
    if not low < high:
        raise ValueError(f"the fault's figure {high:.4g} does not exceed the block's {low:.4g}")
    return math.sqrt(low * high)


# ---------------------------------------------------------------------------
# Limits of the rejection rows
# ---------------------------------------------------------------------------

def one_figure(value):
    """value rounded to one significant figure."""
    _positive("value", value)
    return float(f"{value:.0e}")


def corners():
    """Filter corners (Hz) at nominal, and the lowest and highest over the
    passive corners."""
    values = {name: filter_corner(*filter_parts(name)) for name in ("tt", "hh", "ll")}
    return values["tt"], min(values.values()), max(values.values())


def derivation():
    """{row: (block's worst hand figure, fault's least hand figure, limit)} in A/V."""
    _, low_corner, high_corner = corners()
    gm_low, gm_high = GM_RANGE
    cf_low = filter_parts("ll")[1]

    block = filtered(300e3, gm_high, high_corner, SHARE_300K[1])
    fault = min(cf_to_vss(300e3, gm_low, low_corner), cf_to_vss(300e3, gm_low, high_corner),
                cc_to_vdd(300e3, gm_low, low_corner), cc_to_vdd(300e3, gm_low, high_corner))
    rows = {"psrr_300k": (block, fault)}

    floor = vbias_floor(VBIAS_TO_VSS, VBIAS_TO_VIREF, SHARE_3MEG[1], cf_low)
    block = filtered(3e6, gm_high, high_corner, SHARE_3MEG[1], floor, DRAIN_CAP)
    fault = unfiltered(3e6, gm_low, SHARE_3MEG[0], DRAIN_CAP)
    rows["psrr_3meg"] = (block, fault)
    return {row: (block, fault, one_figure(limit_between(block, fault)))
            for row, (block, fault) in rows.items()}


def main():
    nominal, low, high = corners()
    print(f"gm0 at tt          {transconductance() * 1e6:8.2f} uS")
    print(f"filter corner      {nominal / 1e3:8.1f} kHz ({low / 1e3:.1f} to {high / 1e3:.1f})")
    print(f"CF to vss, 300 kHz {cf_to_vss(300e3, transconductance(), nominal) * 1e9:8.0f} nA/V at tt")
    print(f"CC to vdd, 300 kHz {cc_to_vdd(300e3, transconductance(), nominal) * 1e9:8.0f} nA/V at tt")
    for row, (block, fault, limit) in derivation().items():
        print(f"{row:18s} block {block * 1e9:6.0f}  fault {fault * 1e9:6.0f}  "
              f"limit {limit * 1e9:6.0f} nA/V")


if __name__ == "__main__":
    main()
