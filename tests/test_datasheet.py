# ==========================================================================
# test_datasheet.py  datasheet generator on cases and a copied run
# ==========================================================================

import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from slicebias.blocks import cp
from slicebias.hand import cp as hand_cp
from slicebias.views import datasheet as ds

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "datasheet" / "run"
HEADER  = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def point(value, where="tt temp=27 vdd=3.0"):
    return ds.Point("row", where, value, "uA")


# ---------------------------------------------------------------------------
# Values of the run
# ---------------------------------------------------------------------------

def test_values_read(tmp_path):
    points = ds.read_values(values(tmp_path, HEADER + "iout_27c,tt temp=27 vdd=3.0,4.86843,uA,layout\n"))
    assert points == [ds.Point("iout_27c", "tt temp=27 vdd=3.0", 4.86843, "uA")]


@pytest.mark.parametrize("text", [
    HEADER + "iout_27c,tt temp=27 vdd=3.0,4.8x,uA,layout\n",
    HEADER + "iout_27c,tt temp=27 vdd=3.0,nan,uA,layout\n",
    HEADER + "iout_27c,tt temp=27 vdd=3.0,4.86,uA\n",
    HEADER + "iout_27c,tt temp=27 vdd=3.0,4.86,uA,schematic\n",
    HEADER + ",tt temp=27 vdd=3.0,4.86,uA,layout\n",
    "row,where,value\n" + "iout_27c,tt,4.86\n",
    HEADER,
    "",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(values(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(ds.DatasheetError, match="not found"):
        ds.read_values(tmp_path / "values.csv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_table(path)
    path.write_text((FIXTURE / "spec" / "table.md").read_text() + "| short | row |\n")
    with pytest.raises(ds.DatasheetError, match="cells"):
        ds.read_table(path)


# ---------------------------------------------------------------------------
# Worst points
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("minimum, maximum, values, expected", [
    (None, 5.0, (4.0, 4.5), 4.5),
    (3.0, None, (4.0, 4.5), 4.0),
    (3.75, 6.25, (4.2118, 5.818), 5.818),
    (3.75, 6.25, (4.1, 5.818), 4.1),
])
def test_worst_in_both_orders(minimum, maximum, values, expected):
    first, second = point(values[0], "a"), point(values[1], "b")
    assert ds.worst([first, second], minimum, maximum).value == expected
    assert ds.worst([second, first], minimum, maximum).value == expected


def test_worst_needs_points_and_a_bound():
    with pytest.raises(ds.DatasheetError):
        ds.worst([], None, 5.0)
    with pytest.raises(ds.DatasheetError):
        ds.worst([point(1.0)], None, None)


def summary_case(values_list, maximum=5.0, status="met"):
    row = ds.Row("row", "a row", "uA", None, maximum, False)
    points = [point(value, f"c{index} temp=27") for index, value in enumerate(values_list)]
    worst = max(points, key=lambda p: p.value)
    table = {"a row": {"Row": "a row", "Limit": f"at most {maximum}", "Worst": f"{worst.value}",
                       "Unit": "uA", "Where": worst.where, "Least": f"{min(values_list)}",
                       "Greatest": f"{max(values_list)}", "Status": status}}
    return [row], points, table


def test_just_past_the_limit_is_missed():
    rows, points, table = summary_case([4.0, 5.0005], status="missed")
    summary, = ds.summarise(rows, points, table)
    assert summary.status == "missed" and summary.outside == 1
    rows, points, table = summary_case([4.0, 4.9995])
    summary, = ds.summarise(rows, points, table)
    assert summary.status == "met" and summary.outside == 0


def test_status_against_the_table():
    rows, points, table = summary_case([4.0, 5.0005], status="met")
    with pytest.raises(ds.DatasheetError, match="missed against"):
        ds.summarise(rows, points, table)


def test_worst_against_the_table():
    rows, points, table = summary_case([4.0, 4.5])
    table["a row"]["Worst"] = "4.0"
    with pytest.raises(ds.DatasheetError, match="Worst"):
        ds.summarise(rows, points, table)
    rows, points, table = summary_case([4.0, 4.5])
    table["a row"]["Where"] = "c0 temp=27"
    with pytest.raises(ds.DatasheetError, match="worst at"):
        ds.summarise(rows, points, table)


def test_missing_row_fails():
    rows, points, table = summary_case([4.0, 4.5])
    with pytest.raises(ds.DatasheetError, match="missing from the run's values"):
        ds.summarise(rows, [], table)
    with pytest.raises(ds.DatasheetError, match="missing from the run's table"):
        ds.summarise(rows, points, {})


def test_a_row_the_run_did_not_measure():
    rows, _points, table = summary_case([4.0, 4.5])
    table["a row"].update(Worst="", Where="", Least="", Greatest="", Status="not measured (stretch)")
    summary, = ds.summarise(rows, [], table)
    assert summary.status == "not measured" and summary.count == 0
    assert "| row | at most 5 uA | none |  | no points | 0 | not measured |" in \
        ds.measured_table([summary])
    table["a row"]["Worst"] = "4.5"
    with pytest.raises(ds.DatasheetError, match="missing from the run's values"):
        ds.summarise(rows, [], table)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def test_place_and_folder():
    assert ds.place("ss_rlow temp=125 vdd=3.6") == "ss_rlow, 125 C, 3.6 V"
    assert ds.place("sf vdd=3.6") == "sf, 3.6 V"
    assert ds.place("tt, sigma/mean of 40 samples") == "tt, sigma/mean of 40 samples"
    assert ds.folder("ss temp=125 vdd=3.0") == "ss_temp_125_vdd_3.0"


def test_fill_places():
    assert ds.fill("a {{run}} b", {"run": "x"}) == "a x b"
    with pytest.raises(ds.DatasheetError, match="unknown"):
        ds.fill("{{run}} {{other}}", {"run": "x"})
    with pytest.raises(ds.DatasheetError, match="not used"):
        ds.fill("{{run}}", {"run": "x", "ports": "y"})


LEF = """MACRO cell
  PIN a
    PORT
      LAYER met2 ;
        RECT 0 0 1 1 ;
    END
  END a
  PIN b
    PORT
      LAYER met4 ;
        RECT 0 0 1 1 ;
    END
  END b
END cell
"""


def test_port_table():
    text = ds.port_table(["a", "b"], {"a": "input", "b": "supply"}, {"a": "x", "b": "y"}, LEF)
    assert "| a | input | met2 | x |" in text and "| b | supply | met4 | y |" in text
    with pytest.raises(ds.DatasheetError, match="description"):
        ds.port_table(["a", "b"], {"a": "input", "b": "supply"}, {"a": "x"}, LEF)
    with pytest.raises(ds.DatasheetError, match="LEF pin"):
        ds.port_table(["a", "c"], {"a": "input", "c": "supply"}, {"a": "x", "c": "y"}, LEF)
    with pytest.raises(ds.DatasheetError, match="two metals"):
        ds.lef_layers(LEF.replace("LAYER met4", "LAYER met4 ;\n      RECT 0 0 1 1 ;\n"
                                  "      LAYER met3", 1).replace("END a\n  PIN b", "  PIN b"
                                  ).replace("END b", "END b\n  END a"))
    with pytest.raises(ds.DatasheetError, match="no pins"):
        ds.lef_layers("MACRO cell\nEND cell\n")


SCHEMATIC = """* case
.subckt pairs da db g s b
XT1_1 da g s b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8 nf=1
XT1_2 da g s b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8 nf=1
XT4_1 db g s b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8 nf=1
XD_1 b b b b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8 nf=1
XD_2 b b b b sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8 nf=1
.ends pairs
.subckt one d g s b
XM d g s b sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
.ends one
.subckt top vdd vss
XTA n1 n2 n3 vdd vdd pairs
XT17 n1 n2 vss vss one
.ends top
"""


def test_size_table_counts_units_and_dummies():
    text = ds.size_table(SCHEMATIC, "top")
    assert "| T1 | XTA | pfet_g5v0d10v5 | 25 | 8 | 2 | 2 |" in text
    assert "| T4 | XTA | pfet_g5v0d10v5 | 25 | 8 | 1 |  |" in text
    assert "| T17 | XT17 | nfet_g5v0d10v5 | 3 | 4 | 1 |  |" in text
    assert ds.subckt_ports(SCHEMATIC, "top") == ["vdd", "vss"]
    continued = SCHEMATIC.replace("XM d g s b sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1",
                                  "XM d g s b sky130_fd_pr__nfet_g5v0d10v5\n+ w=3 l=4 nf=1")
    assert "| T17 | XT17 | nfet_g5v0d10v5 | 3 | 4 | 1 |  |" in ds.size_table(continued, "top")
    with pytest.raises(ds.DatasheetError):
        ds.size_table(SCHEMATIC.replace(".subckt one", ".subckt other"), "top")
    with pytest.raises(ds.DatasheetError):
        ds.subckt_ports(SCHEMATIC, "missing")


# ---------------------------------------------------------------------------
# Report and data
# ---------------------------------------------------------------------------

def report(tmp_path, verdict="PASS", body=b"x"):
    (tmp_path / "input.sp").write_bytes(body)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": verdict, "inputs": {
        "input.sp": hashlib.sha256(b"x").hexdigest()}}))
    return path


def test_report_verdict_and_inputs(tmp_path):
    assert ds.read_report(report(tmp_path), tmp_path) == "PASS"
    with pytest.raises(ds.DatasheetError, match="FAIL"):
        ds.read_report(report(tmp_path, "FAIL"), tmp_path)
    with pytest.raises(ds.DatasheetError, match="changed"):
        ds.read_report(report(tmp_path, body=b"y"), tmp_path)
    path = report(tmp_path)
    (tmp_path / "input.sp").unlink()
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.read_report(path, tmp_path)
    path.write_text("{")
    with pytest.raises(ds.DatasheetError, match="unreadable"):
        ds.read_report(path, tmp_path)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "temp.dat"
    path.write_text(" 1.0 2.0 \n 2.0 x \n")
    with pytest.raises(ds.DatasheetError, match="line 2"):
        ds.read_data(path)
    with pytest.raises(ds.DatasheetError, match="not found"):
        ds.read_data(tmp_path / "none.dat")


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(FIXTURE, run)
    return run, ds.read_values(run / "spec" / "values.csv")


def test_temperature_data_held_to_the_rows(tmp_path):
    run, points = copied_run(tmp_path)
    curves = ds.temperature_curves(run / "spec", ["tt", "ss"], points, "3.0")
    assert set(curves) == {"tt", "ss"}
    path = run / "spec" / "temp" / "tt_vdd_3.0" / "temp.dat"
    lines = path.read_text().splitlines()
    scaled = [f"{float(line.split()[0]):.10e} {float(line.split()[1]) * 1.01:.10e}"
              for line in lines]
    path.write_text("\n".join(scaled) + "\n")
    with pytest.raises(ds.DatasheetError, match="I_out at 27 C, tt"):
        ds.temperature_curves(run / "spec", ["tt"], points, "3.0")


def test_noise_data_held_to_the_row(tmp_path):
    run, points = copied_run(tmp_path)
    where = "tt temp=27 vdd=3.0"
    frequencies, noise = ds.noise_spectrum(run / "spec", points, where)
    assert len(frequencies) == len(noise) > 10
    other = run / "spec" / "noise" / "ss_rlow_temp_125_vdd_3.0" / "noise.dat"
    shutil.copy(other, run / "spec" / "noise" / ds.folder(where) / "noise.dat")
    with pytest.raises(ds.DatasheetError, match="noise at 100 kHz"):
        ds.noise_spectrum(run / "spec", points, where)


def test_settled_current_held_to_the_dc_row(tmp_path):
    run, points = copied_run(tmp_path)
    where = "tt temp=27 vdd=3.0"
    settled = ds.figure_at(points, "iout_27c", where)
    ds.startup_wave(run / "spec", points, where, settled)
    with pytest.raises(ds.DatasheetError, match="settled"):
        ds.startup_wave(run / "spec", points, where, settled * 1.01)


# ---------------------------------------------------------------------------
# Whole datasheet from the copied run
# ---------------------------------------------------------------------------

def test_datasheet_from_the_copied_run(tmp_path):
    run, _points = copied_run(tmp_path)
    root = tmp_path / "root"
    for name in ("signoff/ptat.toml", "signoff/ptat.limits.toml", "lef/ptat_ref.lef"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    spice = root / "build" / "spice" / "ptat_ref.spice"
    spice.parent.mkdir(parents=True)
    shutil.copy(FIXTURE / "ptat_ref.spice", spice)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {
        "build/spice/ptat_ref.spice": hashlib.sha256(spice.read_bytes()).hexdigest()}}))
    out = tmp_path / "doc" / "ptat_ref.md"
    out.parent.mkdir()

    written = ds.generate("ptat_ref", "signoff/ptat.toml", run, ROOT / "doc/src/ptat_ref.md",
                          out, "abc1234", root=root)
    text = out.read_text()
    assert "{{" not in text and "commit abc1234" in text and "SIGNOFF PASS" in text
    for row in ds.read_rows(root / "signoff/ptat.toml"):
        assert f"| {row.name} |" in text
    assert "| iout_27c | 3.75 uA to 6.25 uA | 4.197 uA | ff_rhigh, 27 C, 3.0 V |" in text
    assert all(path.is_file() and path.stat().st_size > 1000 for path in written[1:])

    lines = (run / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text(
        "\n".join(line for line in lines if not line.startswith("startup,")) + "\n")
    with pytest.raises(ds.DatasheetError, match="startup is missing"):
        ds.generate("ptat_ref", "signoff/ptat.toml", run, ROOT / "doc/src/ptat_ref.md",
                    out, "abc1234", root=root)


def test_commit_of_a_clean_tree(tmp_path):
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / "doc.md").write_text("d\n")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "case")
    head = ds.clean_commit(tmp_path, {"doc.md"})
    assert len(head) == 7
    (tmp_path / "doc.md").write_text("changed\n")
    assert ds.clean_commit(tmp_path, {"doc.md"}) == head
    (tmp_path / "a.txt").write_text("changed\n")
    with pytest.raises(ds.DatasheetError, match="commit first.*a.txt"):
        ds.clean_commit(tmp_path, {"doc.md"})
    with pytest.raises(ds.DatasheetError, match="git"):
        ds.clean_commit(tmp_path / "none", set())


# ---------------------------------------------------------------------------
# Charge-pump core, written from the schematic's run
# ---------------------------------------------------------------------------

CP_FIXTURE = ROOT / "tests" / "fixtures" / "datasheet_cp" / "run"
CP_SOURCE  = ROOT / "doc" / "src" / "cp_core_schematic.md"


def cp_run(tmp_path):
    """A copy of the cp run, with a root that holds its configuration and
    schematic and no LEF."""
    run = tmp_path / "run"
    shutil.copytree(CP_FIXTURE, run)
    root = tmp_path / "root"
    for name in ("signoff/cp.toml", "signoff/cp.limits.toml"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    spice = root / "build" / "spice" / "cp_core.spice"
    spice.parent.mkdir(parents=True)
    shutil.copy(CP_FIXTURE / "cp_core.spice", spice)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {
        "build/spice/cp_core.spice": hashlib.sha256(spice.read_bytes()).hexdigest()}}))
    out = tmp_path / "doc" / "cp_core_schematic.md"
    out.parent.mkdir()
    return run, root, out


def cp_generate(run, root, out, template=CP_SOURCE):
    return ds.generate("cp_core", "signoff/cp.toml", run, template, out, "abc1234", root=root)


def test_cp_datasheet_from_the_copied_run(tmp_path, monkeypatch):
    hand = hand_cp.table()
    monkeypatch.setattr(hand_cp, "table", lambda: hand)
    run, root, out = cp_run(tmp_path)
    written = cp_generate(run, root, out)
    text = out.read_text()
    assert written == [out, out.parent / "cp_core_schematic_noise.png"]
    assert written[1].stat().st_size > 1000
    assert "{{" not in text and "commit abc1234" in text and "SIGNOFF OPEN" in text
    assert "slicebias.hand.cp" in text and not (root / "lef").exists()

    assert "| Port | Direction | Description |" in text
    for port in cp.PORTS:
        assert f"| {port} | {cp.DIRECTIONS[port]} | {cp.PORT_NOTES[port]} |" in text
    assert "| Figure | Value | Unit | Condition |" in text
    for name, value, unit, condition in hand:
        assert f"| {name} | {ds.number(value)} | {unit} | {condition} |" in text
    assert "| MD | XMN | nfet_g5v0d10v5 | 6 | 8 | 4 | 2 |" in text
    assert "| MS | XMN | nfet_g5v0d10v5 | 6 | 8 | 4 |  |" in text
    for row in ds.read_rows(root / "signoff/cp.toml"):
        assert f"| {row.name} |" in text
    assert "![Output current noise](cp_core_schematic_noise.png)" in text


def test_cp_missing_noise_fails(tmp_path):
    run, root, out = cp_run(tmp_path)
    (run / "spec" / "noise" / ds.folder(ds.NOMINAL) / "noise.dat").unlink()
    with pytest.raises(ds.DatasheetError, match="not found.*noise.dat"):
        cp_generate(run, root, out)


def test_cp_failed_run_is_refused(tmp_path):
    run, root, out = cp_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    (run / "report.json").write_text(json.dumps({**report, "verdict": "FAIL"}))
    with pytest.raises(ds.DatasheetError, match="SIGNOFF FAIL"):
        cp_generate(run, root, out)
    assert not out.exists()


def test_cp_noise_data_held_to_the_row(tmp_path):
    run, _root, _out = cp_run(tmp_path)
    points = ds.read_values(run / "spec" / "values.csv", "schematic")
    path = run / "spec" / "noise" / ds.folder(ds.NOMINAL) / "noise.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(f"{line.split()[0]} {float(line.split()[1]) * 1.01:.10e}"
                              for line in lines) + "\n")
    with pytest.raises(ds.DatasheetError, match="noise at 100 kHz"):
        ds.noise_spectrum(run / "spec", points, ds.NOMINAL)


def test_cp_values_must_come_from_the_schematic(tmp_path):
    run, _root, _out = cp_run(tmp_path)
    with pytest.raises(ds.DatasheetError, match="not on the extracted layout"):
        ds.read_values(run / "spec" / "values.csv")
    with pytest.raises(ds.DatasheetError, match="not on the schematic"):
        ds.read_values(FIXTURE / "spec" / "values.csv", "schematic")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("{{hand}}", ""), "hand are not used"),
    (lambda text: text.replace("{{plots}}", ""), "plots are not used"),
    (lambda text: text + "\n{{layout}}\n", "unknown places layout"),
])
def test_cp_template_places(tmp_path, change, message):
    run, root, out = cp_run(tmp_path)
    template = tmp_path / "cp_core_schematic.md"
    template.write_text(change(CP_SOURCE.read_text()))
    with pytest.raises(ds.DatasheetError, match=message):
        cp_generate(run, root, out, template)


def test_templates_use_their_own_places():
    for cell, sheet in ds.SHEETS.items():
        template = (ROOT / "doc" / "src" / f"{sheet.stem}.md").read_text()
        assert sorted(set(ds.PLACE.findall(template))) == sorted(ds.places(sheet)), cell
    assert "hand" in ds.places(ds.SHEETS["cp_core"])
    assert "hand" not in ds.places(ds.SHEETS["ptat_ref"])
    with pytest.raises(ds.DatasheetError, match="no datasheet"):
        ds.sheet_of("pfd")


def test_ptat_template_has_no_hand_place():
    template = (ROOT / "doc/src/ptat_ref.md").read_text() + "\n{{hand}}\n"
    with pytest.raises(ds.DatasheetError, match="unknown places hand"):
        ds.fill(template, dict.fromkeys(ds.places(ds.SHEETS["ptat_ref"]), ""))


def test_port_table_without_a_lef():
    text = ds.port_table(["a", "b"], {"a": "input", "b": "supply"}, {"a": "x", "b": "y"})
    assert text.splitlines()[0] == "| Port | Direction | Description |"
    assert "| a | input | x |" in text and "| b | supply | y |" in text
    with pytest.raises(ds.DatasheetError, match="direction"):
        ds.port_table(["a", "c"], {"a": "input"}, {"a": "x", "c": "y"})


def test_hand_table():
    text = ds.hand_table([("I_cp", 19.47, "uA", "tt, 27 C"), ("gm", 1234.5, "uS", "tt")])
    assert "| I_cp | 19.47 | uA | tt, 27 C |" in text and "| gm | 1,234 | uS | tt |" in text
    for rows in ([], [("I_cp", float("nan"), "uA", "tt")], [("I_cp", 19.47, "uA")]):
        with pytest.raises(ds.DatasheetError, match="hand figures"):
            ds.hand_table(rows)


def test_a_device_ending_in_d_is_no_dummy():
    netlist = """* case
.subckt sinks d0 d1 g s b
XMD_1 d0 g s b sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 nf=1
XMD_2 d0 g s b sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 nf=1
XMS_1 d1 g s b sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 nf=1
XD_1 b b b b sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 nf=1
.ends sinks
.subckt top a b vss
XMN a b a vss vss sinks
.ends top
"""
    text = ds.size_table(netlist, "top")
    assert "| MD | XMN | nfet_g5v0d10v5 | 6 | 8 | 2 | 1 |" in text
    assert "| MS | XMN | nfet_g5v0d10v5 | 6 | 8 | 1 |  |" in text
