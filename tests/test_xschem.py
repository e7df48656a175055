# ==========================================================================
# test_xschem.py  xschem symbol and testbench of ptat_ref
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from slicebias import blocks
from slicebias.config import read_config
from slicebias.verify import figures
from slicebias.views import xschem

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/ptat.toml"
COMMITTED = ROOT / "xschem"
FAULT     = ROOT / "tests" / "faults" / "xschem_pins_swapped.patch"
CELL      = "ptat_ref"
BAND      = 0.005         # relative, testbench current against the dc bench
TEMP      = 27            # C
TIMEOUT   = 300           # s, one signoff or ngspice run


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def _supply():
    """Vdd of the testbench, V."""
    values = [value for name, _, value in xschem.SOURCES if name == "Vdd"]
    assert len(values) == 1, "the testbench has no single Vdd source"
    return float(values[0])


def _schematic_netlist():
    """The block's netlist that signoff sim reads for --schematic."""
    pattern = read_config(ROOT / CONFIG)["library"]["schematic"]
    path = ROOT / pattern.format(cell=CELL)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; the dc bench and the testbench both need it")
    return path


def _views(folder, cell):
    """Symbol and testbench under `folder`, and the testbench's netlist text."""
    _, testbench = xschem.write(cell, folder)
    return xschem.netlist(testbench, folder / "netlist").read_text()


def simulate(netlist_text, block, folder):
    """Output current in uA of the testbench netlist at tt and 27 C."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")

    # kit and block around the netlist, the op after it
    body = netlist_text.rstrip().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise ValueError("the testbench netlist does not close with .end")
    deck = [f"* {CELL} testbench netlisted by xschem",
            f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            f".include {block}",
            *body[:-1],
            f".temp {TEMP}",
            ".control",
            "op",
            "let i_out_ua = i(Vout) * 1e6",
            'echo "XSCHEM_TB i_out $&i_out_ua"',
            ".endc",
            ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run([ngspice, "-b", "tb.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}")
    found = re.findall(r"^XSCHEM_TB i_out (\S+)$", result.stdout, re.M)
    if len(found) != 1:
        raise RuntimeError(f"ngspice printed {len(found)} output currents:\n"
                           f"{result.stdout[-2000:]}")
    return float(found[0])


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    return blocks.ptat_ref()


@pytest.fixture(scope="module")
def tb_netlist(cell, tmp_path_factory):
    return _views(tmp_path_factory.mktemp("xschem"), cell)


@pytest.fixture(scope="module")
def bench_current():
    """i_out of the dc bench at tt, 27 C and the testbench's Vdd, uA."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise RuntimeError("signoff not found on PATH")
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "ptat"], cwd=ROOT,
                           capture_output=True, text=True, timeout=TIMEOUT)
    assert build.returncode == 0, build.stderr[-2000:]
    # the mismatch line of a sampled run is no list of figures, so no samples
    command = [signoff, "sim", CONFIG, "dc", "--corner", "tt", "--schematic", "--samples", "0",
               "-j", "4"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]

    points = figures.parse_run(result.stdout, "dc", "i_out")
    chosen = []
    for (corner, conditions), values in points.items():
        setting = dict(item.split("=", 1) for item in conditions.split())
        if (corner == "tt" and float(setting.get("temp", "nan")) == TEMP
                and float(setting.get("vdd", "nan")) == _supply()):
            chosen.append(values)
    assert len(chosen) == 1, f"dc bench points at tt: {sorted(points)}"
    assert len(chosen[0]) == 1, chosen
    return chosen[0][0]


# ---------------------------------------------------------------------------
# Symbol and testbench of the block
# ---------------------------------------------------------------------------

def test_instance_line_matches_subckt_ports(tb_netlist, ptat_build):
    block = (ROOT / ptat_build / "spice" / f"{CELL}.spice").read_text()
    pairs = xschem.check(tb_netlist, block, CELL)
    assert pairs == [("vdd", "vdd"), ("vss", "0"), ("pwr_on", "pwr_on"), ("iout", "iout"),
                     ("vbias", "vbias")]


def test_testbench_current_matches_dc_bench(tb_netlist, bench_current, tmp_path):
    current = simulate(tb_netlist, _schematic_netlist(), tmp_path)
    print(f"testbench i_out {current:.5g} uA, dc bench {bench_current:.5g} uA")
    assert current == pytest.approx(bench_current, rel=BAND)


def test_committed_views_are_current(cell, tmp_path):
    for written in xschem.write(cell, tmp_path):
        committed = COMMITTED / written.name
        assert committed.is_file(), f"{committed} is missing"
        assert committed.read_bytes() == written.read_bytes(), \
            f"{committed} differs from the writer's; rewrite it with python -m slicebias.views.xschem"


def test_views_are_written_as_xschem_saves_them(cell, tmp_path):
    # a symbol or schematic saved again by xschem itself is left as it was
    symbol, testbench = xschem.write(cell, tmp_path)
    xschem_program = shutil.which("xschem")
    assert xschem_program is not None, "xschem not found on PATH"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    library = (f"set XSCHEM_LIBRARY_PATH {{{tmp_path}}}; "
               "append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices")
    for path, kind in ((symbol, "symbol"), (testbench, "schematic")):
        saved = tmp_path / "saved" / path.name
        saved.parent.mkdir(exist_ok=True)
        result = subprocess.run([xschem_program, "-x", "-q", "-r", "--tcl", library, "--command",
                                 f"xschem saveas {{{saved}}} {kind}", str(path)],
                                cwd=home, env=dict(os.environ, HOME=str(home)),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        assert saved.read_text() == path.read_text(), path.name


# ---------------------------------------------------------------------------
# Planted fault: iout and vbias swapped in the symbol
# ---------------------------------------------------------------------------

def test_fault_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]


def test_swapped_pins_fail_the_check_and_the_current(bench_current, ptat_build, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "slicebias", copy / "slicebias",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    views = tmp_path / "views"
    written = subprocess.run([sys.executable, "-m", "slicebias.views.xschem", CELL, "--out",
                              str(views)], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                             capture_output=True, text=True, timeout=TIMEOUT)
    assert written.returncode == 0, written.stdout + written.stderr
    symbol = (views / f"{CELL}.sym").read_text()
    assert symbol != (COMMITTED / f"{CELL}.sym").read_text(), "the patch changed no symbol"

    netlist_text = xschem.netlist(views / f"{CELL}_tb.sch", views / "netlist").read_text()
    block = (ROOT / ptat_build / "spice" / f"{CELL}.spice").read_text()
    with pytest.raises(xschem.XschemError, match="iout on vbias"):
        xschem.check(netlist_text, block, CELL)

    current = simulate(netlist_text, _schematic_netlist(), tmp_path / "sim")
    print(f"swapped testbench i_out {current:.5g} uA, dc bench {bench_current:.5g} uA")
    assert abs(current - bench_current) > BAND * abs(bench_current)


# ---------------------------------------------------------------------------
# Errors of the writer, the netlister and the check
# ---------------------------------------------------------------------------

BLOCK = ".subckt ptat_ref vdd vss pwr_on iout vbias\nXA vdd vss sub\n.ends ptat_ref\n"
GOOD  = "** tb\nxdut vdd 0 pwr_on iout vbias ptat_ref\nVdd vdd 0 3.0\n.end\n"


def test_port_without_direction_fails(cell, tmp_path):
    directions = dict(cell.directions)
    del directions["vbias"]
    with pytest.raises(ValueError, match="vbias has no direction"):
        xschem.write(replace(cell, directions=directions), tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("directions, says", [
    ({"vdd": "supply", "vss": "supply", "pwr_on": "input", "iout": "output",
      "vbias": "bidirectional"}, "not one of"),
    ({"vdd": "supply", "vss": "supply", "pwr_on": "input", "iout": "output",
      "vbias": "output", "viref": "output"}, "ports it lacks: viref"),
])
def test_unknown_directions_fail(cell, tmp_path, directions, says):
    with pytest.raises(ValueError, match=says):
        xschem.write(replace(cell, directions=directions), tmp_path)


def test_repeated_port_fails(cell, tmp_path):
    with pytest.raises(ValueError, match="listed twice"):
        xschem.write(replace(cell, ports=cell.ports + ["vdd"]), tmp_path)


def test_good_texts_pass():
    assert [net for _, net in xschem.check(GOOD, BLOCK, CELL)] == \
        ["vdd", "0", "pwr_on", "iout", "vbias"]


@pytest.mark.parametrize("netlist_text, says", [
    ("** tb\nVdd vdd 0 3.0\n.end\n", "no instance line"),
    ("", "no instance line"),
    ("xdut vdd 0 pwr_on iout vbias ptat_ref\nxdut vdd 0 pwr_on iout vbias ptat_ref\n",
     "given 2 times"),
    ("xdut ptat_ref\n", "has no nets"),
    ("xdut vdd 0 pwr_on iout vbias ptat_other\n", "instantiates ptat_other"),
    ("xdut vdd 0 pwr_on iout ptat_ref\n", "4 nets"),
    ("xdut vdd 0 pwr_on iout vbias vbias ptat_ref\n", "6 nets"),
    ("xdut vdd 0 pwr_on vbias iout ptat_ref\n", "iout on vbias, vbias on iout"),
    ("xdut vdd vss pwr_on iout vbias ptat_ref\n", "vss on vss"),
    ("+ vdd\nxdut vdd 0 pwr_on iout vbias ptat_ref\n", "nothing to continue"),
])
def test_bad_instance_lines_fail(netlist_text, says):
    with pytest.raises(xschem.XschemError, match=says):
        xschem.check(netlist_text, BLOCK, CELL)


def test_continued_instance_line_is_read():
    text = "xdut vdd 0 pwr_on\n+ iout vbias\n+ ptat_ref\n.end\n"
    assert len(xschem.check(text, BLOCK, CELL)) == 5


@pytest.mark.parametrize("block, says", [
    ("", "no .subckt ptat_ref"),
    ("* ptat_ref\nXA vdd vss sub\n.ends ptat_ref\n", "no .subckt ptat_ref"),
    (".subckt ptat_refx vdd vss pwr_on iout vbias\n.ends\n", "no .subckt ptat_ref"),
    (".subckt\n.ends\n", "unnamed subcircuit"),
    (".subckt ptat_ref\n.ends\n", "lists no ports"),
    (".subckt ptat_ref w=1\n.ends\n", "lists no ports"),
    (".subckt ptat_ref vdd vss pwr_on io{ut vbias\n.ends\n", "not a net name"),
    (BLOCK + BLOCK, "given 2 times"),
])
def test_bad_subckt_lines_fail(block, says):
    with pytest.raises(xschem.XschemError, match=says):
        xschem.check(GOOD, block, CELL)


def test_xschem_missing_from_path_fails(cell, tmp_path, monkeypatch):
    _, testbench = xschem.write(cell, tmp_path)
    monkeypatch.setenv("PATH", "")
    with pytest.raises(xschem.XschemError, match="xschem not found on PATH"):
        xschem.netlist(testbench, tmp_path / "netlist")


def test_missing_symbol_fails(cell, tmp_path):
    symbol, testbench = xschem.write(cell, tmp_path)
    symbol.unlink()
    with pytest.raises(xschem.XschemError):
        xschem.netlist(testbench, tmp_path / "netlist")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="no schematic"):
        xschem.netlist(tmp_path / "none_tb.sch", tmp_path / "netlist")
