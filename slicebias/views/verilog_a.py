# ==========================================================================
# verilog_a.py  Verilog-A model of ptat_ref, coefficients and compile
# ==========================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from slicebias.hand import ptat as hand_ptat

FIT_TEMPS    = tuple(range(-40, 126, 15))                # C
FIT_CURRENTS = tuple(np.linspace(2.5e-6, 9e-6, 14))     # A, the block's reach over its corners
COMPILE_TIME = 120                                       # s


def excess():
    """Coefficients of the PNP's excess over VT ln 8, from the hand analysis.

    delta-VBE(T, I) is fitted as a(T) VT ln 8 + rho(T) I at each
    temperature, and a and rho as quadratics in T - 27 C. Returns
    {a0, a1, a2, rho0, rho1, rho2}.
    """
    currents = np.array(FIT_CURRENTS)
    shares, slopes = [], []
    for temp in FIT_TEMPS:
        values = [hand_ptat.delta_vbe(temp, current) for current in currents]
        slope, intercept = np.polyfit(currents, values, 1)
        shares.append(intercept / hand_ptat.delta_vbe_ideal_celsius(temp))
        slopes.append(slope)
    offsets = np.array(FIT_TEMPS, dtype=float) - 27.0
    a2, a1, a0 = np.polyfit(offsets, shares, 2)
    rho2, rho1, rho0 = np.polyfit(offsets, slopes, 2)
    return {"a0": a0, "a1": a1, "a2": a2, "rho0": rho0, "rho1": rho1, "rho2": rho2}


_COMMENTS    = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_DECLARATION = re.compile(r"\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*"
                          r"(?:from\s*[\[(][^;\[\]()]*[\])]\s*)?")


def parameters(text):
    """{name: default} of the parameters of a Verilog-A module.

    Only plain number defaults with an optional range are read; any other
    parameter declaration is an error, so that no default is skipped.
    """
    found = {}
    for statement in _COMMENTS.sub("", text).split(";"):
        if not re.search(r"\bparameter\b", statement):
            continue
        match = _DECLARATION.fullmatch(statement)
        if not match:
            raise ValueError(f"parameter declaration not read: {' '.join(statement.split())!r}")
        name, value = match.groups()
        if name in found:
            raise ValueError(f"parameter {name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"parameter {name} = {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"parameter {name} = {value!r} is not finite")
    if not found:
        raise ValueError("no parameter found")
    return found


def compile_model(source, osdi):
    """Compile a Verilog-A source with OpenVAF into an OSDI library."""
    source, osdi = Path(source), Path(osdi)
    if not source.is_file():
        raise FileNotFoundError(f"Verilog-A source not found: {source}")
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True,
                          text=True, timeout=COMPILE_TIME)
    if done.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed on {source}:\n{(done.stdout + done.stderr)[-2000:]}")
    return osdi


if __name__ == "__main__":
    for name, value in excess().items():
        print(f"{name:5s} = {value:.7g}")
