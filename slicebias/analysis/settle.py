# ==========================================================================
# settle.py  settling of start-up and kick waveforms
# ==========================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slicebias.analysis.wrdata import numeric_rows

from slicebias.analysis.loop_gain import number_text

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
STARTUP_BAND   = 0.10
NOMINAL_27C    = 5e-6                 # A
FLOOR_FRACTION = 0.5
ZERO_CELSIUS   = 273.15               # K
REFERENCE_C    = 27.0

# ---------------------------------------------------------------------------
# Kick
# ---------------------------------------------------------------------------
KICK_BAND      = 0.05
BASELINE_SPAN  = 1e-6                 # s before the kick
NOISE_RELATIVE = 1e-6                 # of the baseline
NOISE_ABSOLUTE = 1e-6                 # V

MIN_ROWS = 2


# ===========================================================================
# Waveforms
# ===========================================================================

def read_wrdata(path, columns=2):
    """(time, value, ...) from an ngspice wrdata file without a header.

    ngspice writes the scale before every vector, so a file of N vectors has
    2 N columns. The repeated scale columns are checked and dropped.
    """
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 2 or columns % 2:
        raise ValueError(f"columns must be an even whole number of 2 or more, got {columns!r}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no data file")
    rows = path.read_text().rstrip().splitlines()
    if not rows:
        raise ValueError(f"{path}: empty data file")

    # a header from 'set wr_vecnames' fails as text
    table = numeric_rows(path, rows, columns)
    if len(table) < MIN_ROWS:
        raise ValueError(f"{path}: {len(table)} data rows, at least {MIN_ROWS} needed")

    data = np.array(table)
    time = data[:, 0]
    for k in range(2, columns, 2):
        if not np.array_equal(data[:, k], time):
            raise ValueError(f"{path}: column {k + 1} is not the same scale as column 1")
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        k = int(np.argmax(steps <= 0.0))
        raise ValueError(f"{path} line {k + 2}: time {time[k + 1]:g} does not rise "
                         f"from {time[k]:g}")
    return (time,) + tuple(data[:, k] for k in range(1, columns, 2))


def waveform(time, value):
    """Checked float copies of a waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} must be vectors "
                         "of one length")
    if time.size < MIN_ROWS:
        raise ValueError(f"{time.size} samples, at least {MIN_ROWS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or infinite values")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time must rise strictly")
    return time, value


def inside_window(time, at, what):
    if not math.isfinite(at) or not time[0] <= at < time[-1]:
        raise ValueError(f"{what} {at:g} s is outside the window {time[0]:g} to "
                         f"{time[-1]:g} s")


def last_exit(time, deviation, start, tolerance):
    """Time after `start` from which |deviation| stays within `tolerance`.

    The last exit from the band is interpolated linearly between samples.
    """
    k0 = int(np.searchsorted(time, start, side="right"))
    times = np.concatenate(([start], time[k0:]))
    values = np.concatenate(([np.interp(start, time, deviation)], deviation[k0:]))

    outside = np.abs(values) > tolerance
    if outside[-1]:
        raise ValueError(f"the waveform ends {values[-1]:.4g} from its final value, outside "
                         f"the band of {tolerance:.4g}; it has not settled in the window")
    if not np.any(outside):
        return 0.0

    k = int(np.nonzero(outside)[0][-1])
    edge = math.copysign(tolerance, values[k])
    fraction = (values[k] - edge) / (values[k] - values[k + 1])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - start)


def settling_time(time, value, start, band=STARTUP_BAND, final=None):
    """Seconds after `start` until `value` stays within band * |final| of final."""
    time, value = waveform(time, value)
    inside_window(time, start, "start")
    if not (math.isfinite(band) and 0.0 < band < 1.0):
        raise ValueError(f"band must lie between 0 and 1, got {band!r}")
    final = float(value[-1]) if final is None else float(final)
    if not math.isfinite(final) or final == 0.0:
        raise ValueError(f"final value {final:g} gives no band to settle in")
    return last_exit(time, value - final, start, band * abs(final))


# ===========================================================================
# Start-up
# ===========================================================================

def nominal_current(temp_c, at_27c=NOMINAL_27C):
    """Ideal PTAT current at temp_c from its value at 27 C."""
    temp_c = float(temp_c)
    if not math.isfinite(temp_c) or temp_c <= -ZERO_CELSIUS:
        raise ValueError(f"temperature {temp_c:g} C is not a physical temperature")
    return at_27c * (temp_c + ZERO_CELSIUS) / (REFERENCE_C + ZERO_CELSIUS)


def startup_settle(time, current, ramp_end, floor):
    """Seconds after the ramp's end until I_out stays within 10% of its final value.

    A final current below `floor` gives the window after the ramp instead, so
    that a block which never starts, or starts by leakage alone, reads as
    slow rather than as settled.
    """
    time, current = waveform(time, current)
    inside_window(time, ramp_end, "ramp end")
    floor = float(floor)
    if not (math.isfinite(floor) and floor > 0.0):
        raise ValueError(f"floor must be a positive current, got {floor!r}")

    final = float(current[-1])
    if final < floor:
        return float(time[-1] - ramp_end)
    return settling_time(time, current, ramp_end, STARTUP_BAND, final)


# ===========================================================================
# Kick
# ===========================================================================

@dataclass(frozen=True)
class KickResponse:
    baseline:   float                 # V
    first:      float                 # V, signed deviation of the first swing
    first_time: float                 # s
    opposite:   float                 # V, against the first swing, 0 if none
    overshoot:  float                 # percent of the first swing
    settle:     float                 # s after the kick's end


def kick_response(time, value, kick_start, kick_end, band=KICK_BAND):
    """Swings and settling of a node after a short kick."""
    time, value = waveform(time, value)
    kick_start, kick_end = float(kick_start), float(kick_end)
    inside_window(time, kick_start, "kick start")
    inside_window(time, kick_end, "kick end")
    if kick_end <= kick_start:
        raise ValueError(f"kick ends at {kick_end:g} s, not after its start at {kick_start:g} s")
    if not (math.isfinite(band) and 0.0 < band < 1.0):
        raise ValueError(f"band must lie between 0 and 1, got {band!r}")

    # baseline
    before = time < kick_start
    if not np.any(before):
        raise ValueError(f"no sample before the kick at {kick_start:g} s")
    span = before & (time >= kick_start - BASELINE_SPAN)
    baseline = float(np.mean(value[span])) if np.any(span) else float(value[before][-1])

    # first and opposite swings
    after = time >= kick_start
    times = time[after]
    deviation = value[after] - baseline
    k = int(np.argmax(np.abs(deviation)))
    first = float(deviation[k])
    sign = math.copysign(1.0, first)
    later = -sign * deviation[k + 1:]
    opposite = max(0.0, float(later.max())) if later.size else 0.0

    # The band, not only the swing, has to clear the simulator's error, or
    # the settling time is read in the noise.
    tolerance = band * abs(first)
    noise = max(NOISE_RELATIVE * abs(baseline), NOISE_ABSOLUTE)
    if tolerance <= noise:
        raise ValueError(f"first swing of {first:.4g} V leaves a band of {tolerance:.4g} V, "
                         f"not above the simulator's noise of {noise:.4g} V")
    drift = float(np.ptp(value[span])) if np.any(span) else 0.0
    if drift > tolerance:
        raise ValueError(f"the node moves by {drift:.4g} V in the {BASELINE_SPAN * 1e6:g} us "
                         f"before the kick, more than the band of {tolerance:.4g} V")

    # settling
    settle = last_exit(time, value - baseline, kick_end, tolerance)
    held = time[-1] - kick_end - settle
    if held < settle:
        # a ring caught between two peaks at the window's end looks settled
        raise ValueError(f"the waveform is in the band for only {held * 1e6:.4g} us at the "
                         f"window's end, less than its settling time of {settle * 1e6:.4g} us, "
                         "and is taken as not settled")

    overshoot = 100.0 * opposite / abs(first)
    return KickResponse(baseline, first, float(times[k]), opposite, overshoot, settle)


# ===========================================================================
# Command line
# ===========================================================================

def temperature(given):
    """Bench temperature in C from --temp, else from SIGNOFF_TEMP."""
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise ValueError("no --temp and SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP={text!r} is not a number") from None


def run_startup(args):
    temp_c = temperature(args.temp)
    floor = FLOOR_FRACTION * nominal_current(temp_c)
    time, current = read_wrdata(args.data)
    if current[-1] < 0.0:
        print(f"settle: note: the final current is {current[-1]:.4g} A; the bench must "
              "record the current out of the block as positive", file=sys.stderr)
    settle = startup_settle(time, current, args.ramp_end, floor)
    print(f"t_settle = {number_text(settle * 1e6)}")


def run_kick(args):
    time, value = read_wrdata(args.data)
    result = kick_response(time, value, args.kick_start, args.kick_end)
    print(f"overshoot = {number_text(result.overshoot)}\n"
          f"settle_us = {number_text(result.settle * 1e6)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.analysis.settle",
                                     description="settling of start-up and kick waveforms")
    commands = parser.add_subparsers(dest="command", required=True)

    startup = commands.add_parser("startup", help="t_settle of I_out after a supply ramp")
    startup.add_argument("--data", required=True, help="wrdata file of I_out, A")
    startup.add_argument("--ramp-end", required=True, type=float, help="s")
    startup.add_argument("--temp", type=float, default=None,
                         help="bench temperature, C (default $SIGNOFF_TEMP)")
    startup.set_defaults(run=run_startup)

    kick = commands.add_parser("kick", help="overshoot and settling of a node after a kick")
    kick.add_argument("--data", required=True, help="wrdata file of the node voltage, V")
    kick.add_argument("--kick-start", required=True, type=float, help="s")
    kick.add_argument("--kick-end", required=True, type=float, help="s")
    kick.set_defaults(run=run_kick)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ValueError, OSError) as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ===========================================================================
# Kick at the dominant node from a loop gain
# ===========================================================================

def kick_from_loop(frequency, loop, time, points=50000):
    """Response of the dominant node to a charge kick, from the loop gain T(f).

    Where the node's own impedance is its capacitance, the kick leaves the
    step response of S = 1 / (1 + T), scaled by q / C, which is returned with
    q / C taken as 1. It is 1 + (2 / pi) times the sine integral of Re(S) - 1
    over ln(omega); Re(S) - 1 is taken as 0 above the last frequency and as
    -1 below the first.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    time = np.asarray(time, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or loop.shape != frequency.shape:
        raise ValueError("frequency and loop gain must be vectors of one length, 3 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency or loop gain holds NaN or infinite values")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequencies must be positive and strictly rising")
    if np.any(time <= 0.0):
        raise ValueError("times must be after the kick")

    # Re(S) - 1 fades above the crossover, so the grid does not alias there
    log_omega = np.log(2.0 * np.pi * frequency)
    grid = np.linspace(log_omega[0], log_omega[-1], points)
    excess = np.interp(grid, log_omega, (1.0 / (1.0 + loop)).real - 1.0)
    omega = np.exp(grid)

    response = np.empty_like(time)
    for index, moment in enumerate(time):
        body = np.trapezoid(excess * np.sin(omega * moment), grid)
        below = omega[0] * moment
        response[index] = 1.0 + 2.0 / np.pi * (body - below)
    return response
