# ==========================================================================
# test_hdl21.py  Hdl21 netlister against the plain writer
# ==========================================================================

import os
import sys
import re
from pathlib import Path

import pytest

from slicebias import blocks, prim
from slicebias.cli import main
from slicebias.netlist import hdl21
from slicebias.netlist.hdl21 import Hdl21Error, kit_form, parse_plain, parse_subckts

BARE = re.compile(r"^[-+]?\d+(\.\d+)?(e[-+]?\d+)?$", re.IGNORECASE)

# one cell of each kind
CELLS = {
    "pnp_array":        lambda: prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True),
    "guard_ring_psub":  lambda: prim.guard_ring(around=prim.pnp_array(ratio=8), kind="psub"),
    "guard_ring_nwell": lambda: prim.guard_ring(around=prim.pnp_array(ratio=4), kind="nwell"),
    "res_array_i":      lambda: prim.res_array("res_high_po", 8, interdigitate=True,
                                               width=1.41, length=5.49),
    "res_array":        lambda: prim.res_array("res_xhigh_po", 2, interdigitate=False,
                                               width=0.69, length=15.85),
    "mim_cap":          lambda: prim.mim_cap(1e-12),
    "mirror":           lambda: prim.mirror("pfet_g5v0d10v5", ratios=(1, 2, 4), w=2.0, l=4.0),
    "pair":             lambda: prim.pair("nfet_g5v0d10v5", w=8.0, l=2.0, units=4),
    "mos":              lambda: prim.mos("nfet_g5v0d10v5", w=0.42, l=20.0, series=4),
    "ptat_ref":         lambda: blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True),
}


@pytest.fixture(scope="module")
def generated():
    cells = {kind: make() for kind, make in CELLS.items()}
    texts = hdl21.netlists(list(cells.values()))
    return cells, texts


def _instances(text):
    return [line for line in text.splitlines() if line and not line.startswith((".", "*"))]


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

def test_missing_environment_names_the_setup(tmp_path):
    with pytest.raises(Hdl21Error, match="make venv-hdl21"):
        hdl21.netlists([prim.mim_cap(1e-12)], env=tmp_path / "absent")


def test_environment_without_hdl21_names_the_setup(tmp_path):
    # the project's own interpreter stands in for a venv that lost its packages
    (tmp_path / "bin").mkdir()
    os.symlink(os.path.realpath(sys.executable), tmp_path / "bin" / "python")
    with pytest.raises(Hdl21Error, match="broken.*make venv-hdl21"):
        hdl21.netlists([prim.mim_cap(1e-12)], env=tmp_path)


def test_build_refuses_without_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hdl21, "ENV", tmp_path / "absent")
    assert main(["build", "ptat", "--out", str(tmp_path / "out")]) == 1
    assert "make venv-hdl21" in capsys.readouterr().err
    assert not (tmp_path / "out" / "spice" / "ptat_ref.spice").exists()


# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", CELLS)
def test_sizes_are_bare_numbers_without_m(generated, kind):
    cells, texts = generated
    full = hdl21.full_netlist(cells[kind], texts)
    for line in _instances(full):
        for word in line.split()[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                assert key.lower() != "m", line
                assert BARE.match(value), line
    assert not re.search(r"(^|\s)m\s*=", full, re.IGNORECASE | re.MULTILINE)


@pytest.mark.parametrize("kind", CELLS)
def test_ports_follow_the_plain_writer(generated, kind):
    cells, texts = generated
    plain = {name: ports for name, ports, _ in parse_subckts(cells[kind].full_netlist())}
    made = {name: ports for name, ports, _ in parse_subckts(hdl21.full_netlist(cells[kind], texts))}
    assert made == plain
    assert made[cells[kind].name] == list(cells[kind].ports)


@pytest.mark.parametrize("kind", CELLS)
def test_devices_follow_the_plain_writer(generated, kind):
    cells, texts = generated
    plain = parse_subckts(cells[kind].full_netlist())
    made = parse_subckts(hdl21.full_netlist(cells[kind], texts))
    assert [(name, [(d.name, d.pins, d.model, d.params) for d in devices])
            for name, _, devices in made] == \
           [(name, [(d.name, d.pins, d.model, d.params) for d in devices])
            for name, _, devices in plain]


def test_kit_devices_keep_their_names(generated):
    cells, texts = generated
    models = {device.model for name in texts for device in parse_plain(texts[name])[2]}
    assert {"sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__res_high_po",
            "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__cap_mim_m3_1",
            "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"} <= models


# ---------------------------------------------------------------------------
# Kit form of Hdl21's output
# ---------------------------------------------------------------------------

DESCRIBED = {"name": "mos_p_w4_l8", "ports": ["d", "g", "s", "b"], "subcells": [],
             "devices": [{"name": "XM", "pins": ["d", "g", "s", "b"],
                          "model": "sky130_fd_pr__pfet_g5v0d10v5",
                          "params": {"w": 4.0, "l": 8.0, "nf": 1}}]}


def _hdl21_block(params):
    text = (".SUBCKT mos_p_w4_l8\n+ d g s b \n* No parameters\n\n"
            "xXM\n+ d g s b \n+ sky130_fd_pr__pfet_g5v0d10v5\n+ " + params + " \n\n.ENDS\n")
    (name, ports, devices), = parse_subckts(text)
    return ports, devices


def test_micrometre_suffix_becomes_a_bare_number():
    ports, devices = _hdl21_block("w='4u' l='8u' nf='1' sa='0' mult='1' m='1' "
                                  "ad='int((nf+1)/2) * w/nf * 0.29'")
    text = kit_form(DESCRIBED, ports, devices)
    assert "XM d g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1" in text
    assert "'" not in text and "u " not in text


@pytest.mark.parametrize("params, reason", [
    ("w='650m' l='8' nf='1'", "reads as"),
    ("w='4' l='8' nf='1u'", "unit suffix"),
    ("w='4' l='8' nf='1' m='2'", "not described"),
    ("w='4' l='8' nf='1' sa='0.5'", "not described"),
    ("w='4' nf='1'", "lost l"),
])
def test_kit_form_refuses_what_the_models_would_misread(params, reason):
    ports, devices = _hdl21_block(params)
    with pytest.raises(Hdl21Error, match=reason):
        kit_form(DESCRIBED, ports, devices)


def test_kit_form_refuses_another_port_order():
    ports, devices = _hdl21_block("w='4' l='8' nf='1'")
    with pytest.raises(Hdl21Error, match="ports"):
        kit_form(DESCRIBED, ["g", "d", "s", "b"], devices)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_build_writes_either_netlist(tmp_path):
    for netlister in ("hdl21", "spice"):
        out = tmp_path / netlister
        assert main(["build", "ptat", "--out", str(out), "--netlister", netlister]) == 0
    made = Path(tmp_path / "hdl21" / "spice" / "ptat_ref.spice").read_text()
    plain = Path(tmp_path / "spice" / "spice" / "ptat_ref.spice").read_text()
    assert parse_subckts(made) == parse_subckts(plain)
