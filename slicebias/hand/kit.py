# ==========================================================================
# kit.py  hand values and device equations of the kit
# ==========================================================================
#
# Temperatures are in degrees Celsius (argument temp_c) unless a name ends
# in _kelvin. Currents are in amperes, voltages in volts, resistances in
# ohms, capacitances in farads, widths and lengths in micrometres.

import math
from dataclasses import dataclass

# ---------------------------------------------------------------------------
# Physical constants (SI 2019, exact)
# ---------------------------------------------------------------------------
BOLTZMANN         = 1.380649e-23      # J/K
ELEMENTARY_CHARGE = 1.602176634e-19   # C
ZERO_CELSIUS      = 273.15            # K

# ---------------------------------------------------------------------------
# Kit PNP sky130_fd_pr__pnp_05v5_W0p68L0p68, tt
# ---------------------------------------------------------------------------
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice, model
# sky130_fd_pr__pnp_05v5_W0p68L0p68_model; mismatch terms at zero,
# sw_func_rdp = sw_nw_rs_mult = 1 as in parameters_res_nom.spice.
PNP_IS     = 1.5075e-18 * 0.9284      # is * dkispp
PNP_BF     = 19.35 * 0.95154          # bf * dkbfpp
PNP_NF     = 1.028
PNP_IKF    = 3.3057e-5
PNP_ISE    = 9.4936e-17
PNP_NE     = 1.6444
PNP_VAR    = 4.3
PNP_RE     = 219.0
PNP_RB     = 316.21
PNP_XTI    = 1.1
PNP_XTB    = 2.2132
PNP_EG     = 1.2
PNP_TIKF1  = -3.7823e-3
PNP_TNF1   = 1.972e-6
PNP_TNF2   = -8.8e-7
PNP_TNOM_C = 30.0                     # tref

# ---------------------------------------------------------------------------
# Kit resistor sky130_fd_pr__res_high_po
# ---------------------------------------------------------------------------
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
HEAD_SHEET      = 345.8312            # rhead_ps, ohm um, no tc
HEAD_WIDTH_ADD  = 0.1558              # rhead w = weff + 0.1558
BODY_LENGTH_ADD = 0.247               # leff = l + 0.247
BODY_WIDTH_BIAS = -0.001              # rbody_dw without sw_polycd
NARROW_SLOPE    = 0.0672              # weff loss below w = 0.69
NARROW_WIDTH    = 0.69
BODY_TC1        = 0.514e-3            # tc1sky130_fd_pr__res_generic_pobody
BODY_TC2        = 0.122e-5            # tc2sky130_fd_pr__res_generic_pobody
BODY_TNOM_C     = 30.0                # rbody_model tnom

# continuous/parameters_res_{nom,high,low}.spice:
# sw_sky130_fd_pr__res_high_po_rs and sw_poly_head_res
RES_CORNERS = {
    "nom":  (325.0, 1.0),
    "high": (370.0, 1.125),
    "low":  (277.0, 0.875),
}

# continuous/parameters_fet_{tt,ff,ss,sf,fs}.spice: sw_polycd in metres
POLY_CD = {
    "tt":  0.0,
    "ff": -5.5e-9,
    "ss":  5.5e-9,
    "sf":  0.0,
    "fs":  0.0,
}

# sky130.lib.spice: which fet and res parameter files each section loads
KIT_CORNERS = {
    "tt": ("tt", "nom"),
    "ff": ("ff", "nom"),
    "ss": ("ss", "nom"),
    "sf": ("sf", "nom"),
    "fs": ("fs", "nom"),
    "ll": ("tt", "low"),
    "hh": ("tt", "high"),
    "hl": ("tt", "high"),
    "lh": ("tt", "low"),
}

# ---------------------------------------------------------------------------
# Kit n-well and n+ tap sheets
# ---------------------------------------------------------------------------
# continuous/parameters_res_nom.spice: sw_rnw (n-well) and sw_rdn (n+ diffusion)
WELL_SHEET = 1700.0                   # ohm/sq
NTAP_SHEET = 120.0                    # ohm/sq


# ===========================================================================
# Temperature and argument checks
# ===========================================================================

def kelvin(temp_c):
    temp_k = temp_c + ZERO_CELSIUS
    check_kelvin(temp_k)
    return temp_k


def check_kelvin(temp_k):
    if not temp_k > 0.0:
        raise ValueError(f"absolute temperature must be above 0 K, got {temp_k} K")


def check_positive(name, value):
    if not value > 0.0:
        raise ValueError(f"{name} must be positive, got {value}")


def thermal_voltage_kelvin(temp_k):
    check_kelvin(temp_k)
    return BOLTZMANN * temp_k / ELEMENTARY_CHARGE


def thermal_voltage_celsius(temp_c):
    return thermal_voltage_kelvin(kelvin(temp_c))


# ===========================================================================
# Kit PNP, diode connected
# ===========================================================================

@dataclass(frozen=True)
class PnpAtTemperature:
    thermal_voltage: float
    emission:        float
    saturation:      float
    leakage:         float
    beta:            float
    knee:            float


@dataclass(frozen=True)
class PnpOperatingPoint:
    emitter_voltage:   float
    junction_voltage:  float
    emitter_current:   float
    collector_current: float
    base_current:      float
    high_injection:    float
    early:             float


def pnp_at_temperature(temp_c):
    """Gummel-Poon parameters of the kit PNP scaled the way ngspice does (tlev 0)."""
    temp_k = kelvin(temp_c)
    tnom_k = PNP_TNOM_C + ZERO_CELSIUS
    delta = temp_k - tnom_k
    vt = thermal_voltage_kelvin(temp_k)

    # temperature factors
    log_ratio = math.log(temp_k / tnom_k)
    factor_log = (temp_k / tnom_k - 1.0) * PNP_EG / vt + PNP_XTI * log_ratio
    beta_factor = math.exp(PNP_XTB * log_ratio)

    return PnpAtTemperature(
        thermal_voltage = vt,
        emission        = PNP_NF * (1.0 + PNP_TNF1 * delta + PNP_TNF2 * delta * delta),
        saturation      = PNP_IS * math.exp(factor_log),
        leakage         = PNP_ISE * math.exp(factor_log / PNP_NE) / beta_factor,
        beta            = PNP_BF * beta_factor,
        knee            = PNP_IKF * (1.0 + PNP_TIKF1 * delta),
    )


def pnp_operating_point(current, temp_c):
    """Emitter node of one kit PNP fed `current` (A), base and collector grounded.

    The collector drop (Ic RC, about 2.5 mV) forward biases the internal
    base-collector junction so little that its currents and the forward Early
    term are left out; they move delta-VBE by well under 0.1 mV.
    """
    check_positive("emitter current", current)
    pnp = pnp_at_temperature(temp_c)
    vtn = pnp.emission * pnp.thermal_voltage

    def branches(exponent):
        vbe = exponent * vtn
        forward = pnp.saturation * math.expm1(exponent)
        recombination = pnp.leakage * math.expm1(vbe / (PNP_NE * pnp.thermal_voltage))
        early = 1.0 / (1.0 - vbe / PNP_VAR)
        high_injection = 0.5 * (1.0 + math.sqrt(1.0 + 4.0 * forward / pnp.knee))
        collector = forward / (early * high_injection)
        base = forward / pnp.beta + recombination
        return vbe, collector, base, early, high_injection

    # bisect on vbe / (nf VT)
    low, high = 0.0, 600.0
    vbe, collector, base, _, _ = branches(high)
    if collector + base < current:
        raise ValueError(f"no PNP operating point for {current} A at {temp_c} C")
    for _ in range(200):
        middle = 0.5 * (low + high)
        _, collector, base, _, _ = branches(middle)
        if collector + base > current:
            high = middle
        else:
            low = middle
    vbe, collector, base, early, high_injection = branches(0.5 * (low + high))

    return PnpOperatingPoint(
        emitter_voltage   = vbe + current * PNP_RE + base * PNP_RB,
        junction_voltage  = vbe,
        emitter_current   = current,
        collector_current = collector,
        base_current      = base,
        high_injection    = high_injection,
        early             = early,
    )


# ===========================================================================
# Corners and res_high_po strips
# ===========================================================================

def fet_and_res(corner):
    """(fet corner, resistor corner) of a kit lib section such as 'hh', or of
    a (process, res) pair as the specification's corners give them, with res
    'nom', 'high' or 'low'."""
    if isinstance(corner, tuple):
        if (len(corner) != 2 or corner[0] not in POLY_CD or corner[1] not in RES_CORNERS):
            raise ValueError(f"corner {corner!r} is not (process, res) with process in "
                             f"{sorted(POLY_CD)} and res in {sorted(RES_CORNERS)}")
        return corner
    if corner not in KIT_CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(KIT_CORNERS)}")
    return KIT_CORNERS[corner]


def corner_parameters(corner):
    """(body sheet ohm/sq, head factor, width shift um) for a kit lib section
    or a (process, res) pair."""
    fet, res = fet_and_res(corner)
    sheet, head_factor = RES_CORNERS[res]
    return sheet, head_factor, 2e6 * POLY_CD[fet]


def res_high_po_effective_width(width, corner="tt"):
    # The kit also adds 2*sw_polycd in metres to this width in micrometres;
    # that is 1e-8 of the width and is left out.
    check_positive("strip width", width)
    _, _, shift = corner_parameters(corner)
    return width + BODY_WIDTH_BIAS + shift - NARROW_SLOPE * max(NARROW_WIDTH - width, 0.0)


def res_high_po_head(width, corner="tt"):
    _, head_factor, _ = corner_parameters(corner)
    weff = res_high_po_effective_width(width, corner)
    return HEAD_SHEET * head_factor / (weff + HEAD_WIDTH_ADD)


def res_high_po_sheet(temp_c, corner="tt"):
    sheet, _, _ = corner_parameters(corner)
    delta = kelvin(temp_c) - (BODY_TNOM_C + ZERO_CELSIUS)
    return sheet * (1.0 + BODY_TC1 * delta + BODY_TC2 * delta * delta)


def res_high_po_body(width, length, temp_c, corner="tt"):
    check_positive("strip length", length)
    weff = res_high_po_effective_width(width, corner)
    return res_high_po_sheet(temp_c, corner) * (length + BODY_LENGTH_ADD) / weff


def res_high_po(width, length, temp_c=27.0, corner="tt"):
    """One sky130_fd_pr__res_high_po strip with its head, ohms."""
    return res_high_po_head(width, corner) + res_high_po_body(width, length, temp_c, corner)


# ===========================================================================
# res_xhigh_po strips
# ===========================================================================

# continuous/models_resistors.spice, sky130_fd_pr__res_xhigh_po. The voltage
# and substrate terms are left out: across a filter strip that carries no
# DC current they move R by about 0.1%. The model cards carry tc1 and tc2,
# but the strips set r= on the instance and ngspice then applies neither,
# so the kit's strip stays within 0.05% from -40 C to 125 C and the hand
# value has no temperature term either.
XHIGH_LENGTH_ADD  = -0.0592
XHIGH_WIDTH_ADD   = -0.056
XHIGH_HEAD        = 188.2             # ohm um, over (weff + 1.41)
XHIGH_HEAD_WIDTH  = 1.41
XHIGH_SHEET       = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}


def res_xhigh_po(width, length, temp_c=27.0, corner="tt"):
    """One sky130_fd_pr__res_xhigh_po strip with both heads, ohms, as the
    kit simulates it (temp_c is checked and otherwise unused)."""
    check_positive("strip width", width)
    check_positive("strip length", length)
    kelvin(temp_c)
    res = fet_and_res(corner)[1]
    sheet = XHIGH_SHEET[res]
    head_factor = RES_CORNERS[res][1]

    weff = width + XHIGH_WIDTH_ADD - NARROW_SLOPE * max(NARROW_WIDTH - width, 0.0)
    body = sheet * (length + XHIGH_LENGTH_ADD) / weff
    head = XHIGH_HEAD * head_factor / (weff + XHIGH_HEAD_WIDTH)
    return body + 2.0 * head


def xhigh_strip_length(resistance, width, strips, temp_c=27.0):
    """Drawn length (um) of each of `strips` series res_xhigh_po strips."""
    check_positive("resistance", resistance)
    check_positive("strip count", strips)
    target = resistance / strips
    short, long = 0.1, 1e4
    if not res_xhigh_po(width, short, temp_c) < target < res_xhigh_po(width, long, temp_c):
        raise ValueError(f"{target:.4g} ohm per strip is out of reach for a {width} um strip")
    for _ in range(80):
        middle = 0.5 * (short + long)
        if res_xhigh_po(width, middle, temp_c) > target:
            long = middle
        else:
            short = middle
    return 0.5 * (short + long)


# ===========================================================================
# MIM capacitor
# ===========================================================================

# continuous/parameters_cap_{nom,high,low}.spice: sw_cap_mim_ca, sw_cap_mim_dw
MIM_AREA_CAP = {"nom": 2.00e-15, "high": 2.23e-15, "low": 1.78e-15}   # F/um2
MIM_WIDTH_ADD = {"nom": 0.150, "high": 0.245, "low": 0.055}           # um
CAP_CORNERS = {"tt": "nom", "ff": "nom", "ss": "nom", "sf": "nom", "fs": "nom",
               "ll": "low", "hh": "high", "hl": "low", "lh": "high"}


def mim_capacitance(width, length, corner="tt"):
    """sky130_fd_pr__cap_mim_m3_1 of width x length um, farads."""
    check_positive("plate width", width)
    check_positive("plate length", length)
    if corner in MIM_AREA_CAP:
        cap = corner
    elif corner in CAP_CORNERS:
        cap = CAP_CORNERS[corner]
    else:
        raise ValueError(f"unknown corner {corner!r}, expected one of "
                         f"{sorted(CAP_CORNERS) + sorted(MIM_AREA_CAP)}")
    grow = MIM_WIDTH_ADD[cap]
    return MIM_AREA_CAP[cap] * (width + grow) * (length + grow)


def mim_side(capacitance):
    """Side (um) of the square plate that gives `capacitance` at nominal."""
    check_positive("capacitance", capacitance)
    side = math.sqrt(capacitance / MIM_AREA_CAP["nom"]) - MIM_WIDTH_ADD["nom"]
    if side <= 0.0:
        raise ValueError(f"{capacitance} F is below what a MIM plate can give")
    return side


# ===========================================================================
# Mismatch of the two halves of an interdigitated res_high_po array
# ===========================================================================

# continuous/models_global.spice: sw_mm_sky130_fd_pr__res_high_po and
# sw_mm_sky130_fd_pr__res_generic_po_head, per sqrt(w l) and per sqrt(w)
MM_HIGH_PO_BODY = 2.060e-2
MM_PO_HEAD      = 6.300e-2


def half_mismatch_sigma(width, length, strips):
    """Sigma of (R(first half) - R(second half)) / R(half) for an array of
    `strips` equal res_high_po strips split into two halves, at tt, 27 C.

    The model gives each strip one head element of width weff + 0.1558 and
    one body element, each with its own draw, over sqrt(w) for the head and
    sqrt(w l) for the body.
    """
    check_positive("strip count", strips)
    if strips % 2:
        raise ValueError(f"strips must be even to form two halves, got {strips}")
    head = res_high_po_head(width)
    body = res_high_po_body(width, length, 27.0)
    strip = head + body
    body_sigma = MM_HIGH_PO_BODY / math.sqrt(width * length) * body / strip
    head_sigma = MM_PO_HEAD / math.sqrt(width) * head / strip
    per_strip = math.hypot(body_sigma, head_sigma)
    half = per_strip / math.sqrt(strips / 2)
    return math.sqrt(2.0) * half


# ===========================================================================
# Threshold mismatch of the 5 V devices
# ===========================================================================

# continuous/models_global.spice: sw_mm_vth0 of each device, V um, one
# device's sigma over sqrt(w l); the PMOS figure is marked estimated there
VTH_MISMATCH = {
    "pfet_g5v0d10v5": 12.0e-3,
    "nfet_g5v0d10v5": 8.2e-3,
}


def threshold_sigma(dev, w, l):
    """Sigma (V) of the threshold difference of two devices of w x l um."""
    if dev not in VTH_MISMATCH:
        raise ValueError(f"dev must be one of {', '.join(VTH_MISMATCH)}, got {dev!r}")
    check_positive("w", w)
    check_positive("l", l)
    return math.sqrt(2.0) * VTH_MISMATCH[dev] / math.sqrt(w * l)


def mirror_sigma(dev, w, l, gm_id):
    """Sigma of the current ratio of two mirror devices, as a fraction."""
    check_positive("gm/ID", gm_id)
    return gm_id * threshold_sigma(dev, w, l)


# ===========================================================================
# 5 V MOS devices
# ===========================================================================

# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, models
# nhv_model.N and phv_model.N (BSIM4, tnom 30 C, binunit 2). Each entry holds
# the bin that covers its size, with the bin's l, w and p terms already
# evaluated at that size. Both devices carry ndep = 1.7e17 cm-3, phin = 0 and
# the default nsd, which give the surface and built-in potentials below.
MOS_TNOM_C        = 30.0
SURFACE_POTENTIAL = 0.819             # V, 0.4 + Vt ln(ndep / ni) at tnom
BUILT_IN          = 1.004             # V, Vt ln(nsd ndep / ni^2) at tnom
SILICON_EPSILON   = 11.7 * 8.8541878128e-12
OXIDE_EPSILON     = 3.9 * 8.8541878128e-12
DOPING            = 1.7e23            # m-3, ndep


@dataclass(frozen=True)
class MosBin:
    source:    str                    # model bin in models_fet.spice
    polarity:  int                    # +1 nfet, -1 pfet
    tox:       float                  # toxe, m
    vth0:      float                  # V, magnitude
    k1:        float                  # V^0.5
    k2:        float
    lpe0:      float                  # m
    lpeb:      float                  # m
    dvt0:      float
    dvt1:      float
    dvt2:      float                  # 1/V
    u0:        float                  # m2/Vs
    ua:        float                  # m/V
    ub:        float                  # (m/V)^2
    ute:       float
    kt1:       float                  # V
    kt2:       float
    ua1:       float                  # m/V
    ub1:       float                  # (m/V)^2
    lint:      float                  # m, at tt
    wint:      float                  # m, at tt
    dlc:       float                  # m
    overlap:   float                  # cgso = cgdo, F/m, at the nominal tox
    fringe:    float                  # cf, F/m
    rdsw:      float                  # source and drain resistance, ohm um


# Square law in strong inversion with the slope factor n of a simple EKV
# model, BSIM4 mobility degradation (mobmod 0) and the threshold terms below.
# DIBL, narrow-width and velocity-saturation terms are left out.
MOS_BINS = {
    ("nfet_g5v0d10v5", 6.0, 8.0): MosBin(
        source="nhv_model.22", polarity=1, tox=1.16e-8, vth0=0.79132,
        k1=0.88325, k2=-0.039778, lpe0=2.5e-8, lpeb=-2.182e-7,
        dvt0=0.0, dvt1=0.53, dvt2=-0.19251,
        u0=0.042245, ua=-5.7985e-12, ub=1.6433e-18, ute=-1.2986,
        kt1=-0.40273, kt2=-0.019151, ua1=3.0044e-9, ub1=-3.7525e-18,
        lint=7.6507e-8, wint=2.1346e-8, dlc=6.5995e-8, overlap=2.754679e-10, fringe=0.0,
        rdsw=724.62),
    ("nfet_g5v0d10v5", 4.0, 0.5): MosBin(
        source="nhv_model.35", polarity=1, tox=1.16e-8, vth0=0.80746,
        k1=0.88325, k2=-0.031213, lpe0=2.5e-8, lpeb=-2.182e-7,
        dvt0=0.0, dvt1=0.53, dvt2=-0.19251,
        u0=0.047905, ua=-1.4824e-10, ub=2.8813e-18, ute=-1.2991,
        kt1=-0.35073, kt2=-0.019151, ua1=3.0044e-9, ub1=-3.5525e-18,
        lint=7.6507e-8, wint=2.1346e-8, dlc=6.5995e-8, overlap=2.754679e-10, fringe=0.0,
        rdsw=724.62),
    ("pfet_g5v0d10v5", 6.0, 12.0): MosBin(
        source="phv_model.22", polarity=-1, tox=1.175e-8, vth0=1.0079,
        k1=0.59521, k2=0.02524, lpe0=0.0, lpeb=0.0,
        dvt0=4.657, dvt1=0.34864, dvt2=-0.030206,
        u0=0.020833, ua=2.6973e-9, ub=-1.7818e-19, ute=-1.405,
        kt1=-0.576, kt2=-0.019032, ua1=6.2135e-10, ub1=-3.2094e-18,
        lint=4.5375e-8, wint=1.2277e-8, dlc=4.4983e-8, overlap=1.94171e-10, fringe=1.2e-11,
        rdsw=788.47),
    ("pfet_g5v0d10v5", 8.0, 0.5): MosBin(
        source="phv_model.21", polarity=-1, tox=1.175e-8, vth0=1.0062,
        k1=0.59804, k2=0.038691, lpe0=0.0, lpeb=0.0,
        dvt0=4.657, dvt1=0.34864, dvt2=-0.030206,
        u0=0.019768, ua=2.16e-9, ub=4.5854e-19, ute=-1.3724,
        kt1=-0.60348, kt2=-0.019032, ua1=5.524e-10, ub1=-2.16e-18,
        lint=4.5375e-8, wint=1.2277e-8, dlc=4.4983e-8, overlap=1.94171e-10, fringe=1.2e-11,
        rdsw=788.47),
}

# continuous/parameters_fet_{tt,ss,...}.spice: sw_vth0 of each device (V,
# signed as delvto, so a negative pfet shift raises its threshold) and the
# hv oxide (sw_tox_hv_corner), which scales the overlap only. The geometry
# factor the kit puts on sw_vth0 is within 1% of one at these sizes and is
# left out.
MOS_VTH_SHIFT = {
    "tt": {"nfet_g5v0d10v5": 0.0,  "pfet_g5v0d10v5": 0.0},
    "ss": {"nfet_g5v0d10v5": 0.02, "pfet_g5v0d10v5": -0.04},
    "ff": {"nfet_g5v0d10v5": -0.02, "pfet_g5v0d10v5": 0.04},
    "sf": {"nfet_g5v0d10v5": -0.045, "pfet_g5v0d10v5": -0.08},
    "fs": {"nfet_g5v0d10v5": 0.045, "pfet_g5v0d10v5": 0.08},
}
HV_OXIDE = {"tt": 1.16e-8, "ss": 1.21e-8, "ff": 1.11e-8, "sf": 1.16e-8, "fs": 1.16e-8}
HV_OXIDE_NOMINAL = 1.16e-8


@dataclass(frozen=True)
class MosAtBias:
    threshold: float                  # V, magnitude
    slope:     float                  # n
    beta:      float                  # mu_eff Cox Weff / Leff, A/V^2
    overdrive: float                  # V, |Vgs| - threshold


def mos_bin(dev, w, l):
    key = (dev, float(w), float(l))
    if key not in MOS_BINS:
        raise ValueError(f"no hand values for {dev} {w}/{l}, expected one of "
                         f"{', '.join(f'{name} {width:g}/{length:g}' for name, width, length in MOS_BINS)}")
    return MOS_BINS[key]


def oxide_capacitance(dev, w, l):
    """Cox of the device, F/m2."""
    return OXIDE_EPSILON / mos_bin(dev, w, l).tox


def effective_length(dev, w, l, corner="tt"):
    """Leff in metres; sw_polycd lengthens the gate at ss."""
    card = mos_bin(dev, w, l)
    return l * 1e-6 - 2.0 * (card.lint - POLY_CD[fet_and_res(corner)[0]])


def threshold(dev, w, l, temp_c=27.0, source_bulk=0.0, corner="tt"):
    """Threshold magnitude (V) with the body, non-uniform doping, roll-off
    and temperature terms of BSIM4 at a small drain voltage."""
    card = mos_bin(dev, w, l)
    if source_bulk < 0.0:
        raise ValueError(f"source_bulk is a reverse bias and must not be negative, got {source_bulk}")
    fet = fet_and_res(corner)[0]
    leff = effective_length(dev, w, l, corner)
    cox = OXIDE_EPSILON / card.tox
    phi = SURFACE_POTENTIAL

    # body and lateral doping
    body = card.k1 * math.sqrt(1.0 + card.lpeb / leff) * (math.sqrt(phi + source_bulk) - math.sqrt(phi))
    lateral = card.k1 * (math.sqrt(1.0 + card.lpe0 / leff) - 1.0) * math.sqrt(phi)

    # short-channel roll-off
    depletion = math.sqrt(2.0 * SILICON_EPSILON * (phi + source_bulk) / (ELEMENTARY_CHARGE * DOPING))
    characteristic = math.sqrt(SILICON_EPSILON * depletion / cox) * (1.0 - card.dvt2 * source_bulk)
    ratio = card.dvt1 * leff / characteristic
    rolloff = 0.0 if ratio > 40.0 else 0.5 * card.dvt0 / (math.cosh(ratio) - 1.0) * (BUILT_IN - phi)

    # temperature and corner
    heat = kelvin(temp_c) / (MOS_TNOM_C + ZERO_CELSIUS) - 1.0
    shift = MOS_VTH_SHIFT[fet][dev] * card.polarity
    return (card.vth0 + body + lateral + card.k2 * source_bulk - rolloff
            + (card.kt1 - card.kt2 * source_bulk) * heat + shift)


def slope_factor(dev, w, l, source_bulk=0.0):
    card = mos_bin(dev, w, l)
    return 1.0 + card.k1 / (2.0 * math.sqrt(SURFACE_POTENTIAL + source_bulk))


def mos_beta(dev, w, l, overdrive, temp_c=27.0, source_bulk=0.0, corner="tt"):
    """mu_eff Cox Weff / Leff (A/V^2) at `overdrive`, with mobmod 0 degradation."""
    card = mos_bin(dev, w, l)
    temp_k = kelvin(temp_c)
    tnom_k = MOS_TNOM_C + ZERO_CELSIUS
    heat = temp_k / tnom_k - 1.0
    vth = threshold(dev, w, l, temp_c, source_bulk, corner)
    field = (max(overdrive, 0.0) + 2.0 * vth) / card.tox
    degradation = 1.0 + (card.ua + card.ua1 * heat) * field + (card.ub + card.ub1 * heat) * field ** 2
    mobility = card.u0 * (temp_k / tnom_k) ** card.ute / degradation
    weff = w * 1e-6 - 2.0 * card.wint
    return mobility * OXIDE_EPSILON / card.tox * weff / effective_length(dev, w, l, corner)


def saturation_point(dev, w, l, current, temp_c=27.0, source_bulk=0.0, corner="tt"):
    """Operating point of a device carrying `current` (A) in saturation,
    with I = beta / (2 n) * overdrive^2."""
    check_positive("current", current)
    vth = threshold(dev, w, l, temp_c, source_bulk, corner)
    slope = slope_factor(dev, w, l, source_bulk)

    # mobility falls with the overdrive, so iterate
    overdrive = 0.5
    for _ in range(50):
        beta = mos_beta(dev, w, l, overdrive, temp_c, source_bulk, corner)
        overdrive = math.sqrt(2.0 * slope * current / beta)
    return MosAtBias(threshold=vth, slope=slope, beta=beta, overdrive=overdrive)


def gate_voltage(dev, w, l, current, temp_c=27.0, source_bulk=0.0, corner="tt"):
    """|Vgs| (V) of a saturated device carrying `current`."""
    point = saturation_point(dev, w, l, current, temp_c, source_bulk, corner)
    return point.threshold + point.overdrive


def saturation_voltage(dev, w, l, current, temp_c=27.0, source_bulk=0.0, corner="tt"):
    """|Vds,sat| = overdrive / n (V)."""
    point = saturation_point(dev, w, l, current, temp_c, source_bulk, corner)
    return point.overdrive / point.slope


def transconductance(dev, w, l, current, temp_c=27.0, source_bulk=0.0, corner="tt"):
    """gm = sqrt(2 beta I / n) = 2 I / overdrive (S) in saturation."""
    point = saturation_point(dev, w, l, current, temp_c, source_bulk, corner)
    return 2.0 * current / point.overdrive


def gate_capacitance(dev, w, l, corner="tt"):
    """Gate capacitance (F) of a saturated device: 2/3 Cox W Lc plus the
    source and drain overlap and fringe."""
    card = mos_bin(dev, w, l)
    channel = 2.0 / 3.0 * OXIDE_EPSILON / card.tox * w * 1e-6 * (l * 1e-6 - 2.0 * card.dlc)
    return channel + 2.0 * edge_capacitance(dev, w, l, corner)


def edge_capacitance(dev, w, l, corner="tt"):
    """Overlap and fringe of one side of the gate (F)."""
    card = mos_bin(dev, w, l)
    fet = fet_and_res(corner)[0]
    return (card.overlap * HV_OXIDE_NOMINAL / HV_OXIDE[fet] + card.fringe) * w * 1e-6


def triode_drop(dev, w, l, current, drive, back, temp_c=27.0, corner="tt"):
    """Drain-source drop (V) of a switch carrying `current` in triode, with
    I = beta (Vov Vds - n Vds^2 / 2) across the channel and rdsw in series.

    The switch's drain is the fixed node. `drive` is |Vg - Vdrain| and `back`
    is |Vbulk - Vdrain|; the source sits one drop away, so the gate drive
    gains the drop and the body bias loses it.
    """
    check_positive("current", current)
    card = mos_bin(dev, w, l)
    series = current * card.rdsw / (w - 2e6 * card.wint)

    def carried(drop):
        source_bulk = max(back - drop, 0.0)
        vth = threshold(dev, w, l, temp_c, source_bulk, corner)
        overdrive = drive + drop - vth
        if overdrive <= 0.0:
            return 0.0, 0.0
        slope = slope_factor(dev, w, l, source_bulk)
        beta = mos_beta(dev, w, l, overdrive, temp_c, source_bulk, corner)
        edge = overdrive / slope
        vds = min(drop, edge)
        return beta * (overdrive * vds - 0.5 * slope * vds * vds), edge

    # the current rises with the drop up to the saturation edge
    low, high = 0.0, drive
    if carried(high)[0] < current:
        raise ValueError(f"the switch cannot carry {current:g} A with {drive:g} V of drive")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if carried(middle)[0] > current:
            high = middle
        else:
            low = middle
    drop = 0.5 * (low + high)
    if drop >= carried(drop)[1]:
        raise ValueError(f"the switch saturates at {current:g} A with {drive:g} V of drive")
    return drop + series
