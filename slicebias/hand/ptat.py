# ==========================================================================
# ptat.py  design equations of ptat_ref
# ==========================================================================
#
# Temperatures are in degrees Celsius (argument temp_c) unless a name ends
# in _kelvin. Currents are in amperes, voltages in volts, resistances in
# ohms, strip widths and lengths in micrometres.

import math
from dataclasses import dataclass

from slicebias.hand.kit import (BODY_LENGTH_ADD, NTAP_SHEET, WELL_SHEET, check_positive, kelvin,
                                pnp_at_temperature, pnp_operating_point, res_high_po,
                                res_high_po_effective_width, res_high_po_head,
                                res_high_po_sheet, thermal_voltage_kelvin)

# ---------------------------------------------------------------------------
# Design defaults
# ---------------------------------------------------------------------------
DESIGN_CURRENT = 4.87e-6
DESIGN_RATIO   = 8
DESIGN_STRIPS  = 8


# ===========================================================================
# Ideal delta-VBE
# ===========================================================================

def check_ratio(ratio):
    if not ratio > 1.0:
        raise ValueError(f"emitter ratio N must be greater than 1, got {ratio}")


def delta_vbe_ideal_kelvin(temp_k, ratio=DESIGN_RATIO):
    check_ratio(ratio)
    return thermal_voltage_kelvin(temp_k) * math.log(ratio)


def delta_vbe_ideal_celsius(temp_c, ratio=DESIGN_RATIO):
    return delta_vbe_ideal_kelvin(kelvin(temp_c), ratio)


# ===========================================================================
# Corrected delta-VBE
# ===========================================================================

@dataclass(frozen=True)
class DeltaVbeTerms:
    ideal:          float
    emission:       float
    collector:      float
    high_injection: float
    early:          float
    series:         float

    @property
    def total(self):
        return (self.ideal + self.emission + self.collector
                + self.high_injection + self.early + self.series)


def delta_vbe_terms(temp_c, current=5e-6, ratio=DESIGN_RATIO):
    """Split of VE(1 unit at I) - VE(N units sharing I) into its causes.

    ideal           VT ln N
    emission        (nf - 1) VT ln N
    collector       nf VT ln(alpha_1 / alpha_N), base current share
    high_injection  nf VT ln(qb_1 / qb_N) from IKF, nkf = 0.5
    early           nf VT ln(q1_1 / q1_N) from VAR
    series          RE and RB drops
    """
    check_ratio(ratio)
    single = pnp_operating_point(current, temp_c)
    shared = pnp_operating_point(current / ratio, temp_c)
    pnp = pnp_at_temperature(temp_c)
    vt = pnp.thermal_voltage
    vtn = pnp.emission * vt

    alpha_single = single.collector_current / single.emitter_current
    alpha_shared = shared.collector_current / shared.emitter_current
    series_single = single.emitter_voltage - single.junction_voltage
    series_shared = shared.emitter_voltage - shared.junction_voltage

    return DeltaVbeTerms(
        ideal          = vt * math.log(ratio),
        emission       = (pnp.emission - 1.0) * vt * math.log(ratio),
        collector      = vtn * math.log(alpha_single / alpha_shared),
        high_injection = vtn * math.log(single.high_injection / shared.high_injection),
        early          = vtn * math.log(single.early / shared.early),
        series         = series_single - series_shared,
    )


def delta_vbe(temp_c, current=5e-6, ratio=DESIGN_RATIO):
    """VE(1 unit at current) - VE(ratio units in parallel at current), volts."""
    check_ratio(ratio)
    single = pnp_operating_point(current, temp_c)
    shared = pnp_operating_point(current / ratio, temp_c)
    return single.emitter_voltage - shared.emitter_voltage


def delta_vbe_slope(temp_c, current=5e-6, ratio=DESIGN_RATIO):
    """d(delta-VBE)/dI at equal side currents, V/A."""
    check_positive("current", current)
    step = 1e-3 * current
    upper = delta_vbe(temp_c, current + step, ratio)
    lower = delta_vbe(temp_c, current - step, ratio)
    return (upper - lower) / (2.0 * step)


# ===========================================================================
# R1 in res_high_po strips
# ===========================================================================

def r1_resistance(width, length, temp_c=27.0, strips=DESIGN_STRIPS, corner="tt"):
    """R1 built from `strips` equal strips in series, ohms."""
    check_positive("strip count", strips)
    return strips * res_high_po(width, length, temp_c, corner)


def r1_for_current(current=DESIGN_CURRENT, temp_c=27.0, ratio=DESIGN_RATIO):
    """R1 that sets the loop current: R1 = delta-VBE(I) / I, ohms."""
    return delta_vbe(temp_c, current, ratio) / current


def r1_strip_length(width, current=DESIGN_CURRENT, temp_c=27.0,
                    strips=DESIGN_STRIPS, ratio=DESIGN_RATIO, corner="tt"):
    """Drawn length (um) of each of `strips` series strips for the target current."""
    check_positive("strip count", strips)
    per_strip = r1_for_current(current, temp_c, ratio) / strips
    body = per_strip - res_high_po_head(width, corner)
    weff = res_high_po_effective_width(width, corner)
    length = body * weff / res_high_po_sheet(temp_c, corner) - BODY_LENGTH_ADD
    if length <= 0.0:
        raise ValueError(f"{per_strip:.1f} ohm per strip is below what a {width} um strip can give")
    return length


def output_current(width, length, temp_c=27.0, strips=DESIGN_STRIPS,
                   ratio=DESIGN_RATIO, corner="tt"):
    """Loop current (A) solving I R1(T) = delta-VBE(T, I).

    The corner moves R1 only; the PNP keeps its tt parameters.
    """
    resistance = r1_resistance(width, length, temp_c, strips, corner)

    def excess(current):
        return current * resistance - delta_vbe(temp_c, current, ratio)

    # bracket then bisect
    low = 1e-12
    high = 2.0 * delta_vbe_ideal_celsius(temp_c, ratio) / resistance
    for _ in range(60):
        if excess(high) >= 0.0:
            break
        low, high = high, 2.0 * high
    else:
        raise ValueError(f"no loop current found for R1 of {resistance:.4g} ohm")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if excess(middle) > 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def output_current_ratio(width, length, cold_c=-40.0, hot_c=125.0,
                         strips=DESIGN_STRIPS, ratio=DESIGN_RATIO, corner="tt"):
    """I(hot) / I(cold) for a given R1 geometry."""
    hot = output_current(width, length, hot_c, strips, ratio, corner)
    cold = output_current(width, length, cold_c, strips, ratio, corner)
    return hot / cold


# ===========================================================================
# R1 centred on the resistor corners
# ===========================================================================

def centred_strip_length(current, width, temp_c=27.0, strips=DESIGN_STRIPS,
                         ratio=DESIGN_RATIO, low="ll", high="hh"):
    """Strip length (um) whose currents at the low and high resistor corners
    average to `current`, so that R1's spread sits evenly about it."""
    check_positive("current", current)

    def mean_current(length):
        upper = output_current(width, length, temp_c, strips, ratio, low)
        lower = output_current(width, length, temp_c, strips, ratio, high)
        return 0.5 * (upper + lower)

    short = r1_strip_length(width, 2.0 * current, temp_c, strips, ratio)
    long = r1_strip_length(width, 0.5 * current, temp_c, strips, ratio)
    if not mean_current(long) < current < mean_current(short):
        raise ValueError(f"no strip length centres {current} A")
    for _ in range(60):
        middle = 0.5 * (short + long)
        if mean_current(middle) > current:
            short = middle
        else:
            long = middle
    return 0.5 * (short + long)


# ===========================================================================
# Base drop of a PNP unit without its own base contacts
# ===========================================================================

UNIT_PITCH = 1.89                     # um, unit to unit in pnp_array
TAP_WIDTH  = 0.41                     # um, base tap line


def base_drop(temp_c, steps, current=5e-6):
    """(bound, estimate) in volts of the base drop of a unit carrying
    `current` whose base current must travel `steps` pitches to a contacted
    tap line.

    The bound sends the current through the n-well alone, as a strip one
    pitch wide. The estimate sends it along the uncontacted n+ tap lines,
    four of which leave each unit in parallel.
    """
    if steps < 0:
        raise ValueError(f"steps must not be negative, got {steps}")
    base = pnp_operating_point(current, temp_c).base_current
    bound = base * WELL_SHEET * steps
    estimate = base * NTAP_SHEET * steps * UNIT_PITCH / TAP_WIDTH / 4.0
    return bound, estimate
