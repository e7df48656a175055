# ==========================================================================
# test_convergence.py  run-log check for gmin and source stepping
# ==========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from slicebias.verify import convergence

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "convergence"


def place(folder, case, *parts):
    """Copy a case log into folder/parts/run.log."""
    target = Path(folder, *parts, "run.log")
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{case}.txt", target)
    return target


def run(*folders):
    return subprocess.run([sys.executable, "-m", "slicebias.verify.convergence",
                           *map(str, folders)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


# ---------------------------------------------------------------------------
# Single logs
# ---------------------------------------------------------------------------

def test_clean_log_passes(tmp_path):
    place(tmp_path, "clean", "spec", "dc", "tt")
    report = convergence.check(tmp_path)
    assert report.passed and report.logs == 1 and report.notes == []


def test_one_gmin_stepping_fails(tmp_path):
    log = place(tmp_path, "gmin", "spec", "temp", "ss_vdd_3.6")
    report = convergence.check(tmp_path)
    assert not report.passed
    assert [(path, number) for path, number, _ in report.notes] == [(log, 14), (log, 15)]


def test_source_stepping_fails(tmp_path):
    place(tmp_path, "source", "spec", "dc", "ss")
    notes = convergence.check(tmp_path).notes
    assert any("source stepping" in text for _, _, text in notes)
    assert any("true gmin stepping" in text for _, _, text in notes)


def test_names_that_only_contain_the_words_pass(tmp_path):
    place(tmp_path, "near", "spec", "dc", "tt")
    assert convergence.check(tmp_path).passed


# ---------------------------------------------------------------------------
# Folders
# ---------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError, match="no log folder"):
        convergence.check(tmp_path / "ptat")


def test_folder_without_run_logs_fails(tmp_path):
    (tmp_path / "spec" / "dc").mkdir(parents=True)
    (tmp_path / "spec" / "dc" / "netgen.log").write_text("Circuits match uniquely.\n")
    with pytest.raises(convergence.ConvergenceError, match="no run.log"):
        convergence.check(tmp_path)


def test_unreadable_log_fails(tmp_path):
    place(tmp_path, "clean", "spec", "dc", "tt")
    broken = tmp_path / "spec" / "dc" / "ss" / "run.log"
    broken.parent.mkdir(parents=True)
    os.symlink(tmp_path / "nowhere.log", broken)
    with pytest.raises(convergence.ConvergenceError, match="unreadable log"):
        convergence.check(tmp_path)


def test_fault_copies_are_left_out(tmp_path):
    place(tmp_path, "clean", "spec", "dc", "tt")
    place(tmp_path, "gmin", "faults", "r1_halved", "spec", "dc", "tt")
    report = convergence.check(tmp_path)
    assert report.passed and report.logs == 1


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_passes_clean_folders(tmp_path):
    place(tmp_path / "ptat", "clean", "spec", "dc", "tt")
    place(tmp_path / "cp", "clean", "spec", "dc", "tt")
    result = run(tmp_path / "ptat", tmp_path / "cp")
    assert result.returncode == 0, result.stdout
    assert "2 of 2 folders free of stepping" in result.stdout


@pytest.mark.parametrize("dirty", ["ptat", "cp"])
def test_command_fails_on_either_folder(tmp_path, dirty):
    for name in ("ptat", "cp"):
        place(tmp_path / name, "gmin" if name == dirty else "clean", "spec", "dc", "tt")
    result = run(tmp_path / "ptat", tmp_path / "cp")
    assert result.returncode == 1
    assert f"FAIL  {tmp_path / dirty}: 1 of 1 run logs step" in result.stdout
    assert "1 of 2 folders free of stepping" in result.stdout


def test_command_fails_on_a_missing_folder(tmp_path):
    place(tmp_path / "ptat", "clean", "spec", "dc", "tt")
    result = run(tmp_path / "ptat", tmp_path / "cp")
    assert result.returncode == 1
    assert "no log folder" in result.stdout


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

def run_pending(*folders):
    return subprocess.run([sys.executable, "-m", "slicebias.verify.convergence",
                           "--pending", str(CASES / "pending"), *map(str, folders)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_listed_folder_with_stepping_is_open(tmp_path):
    place(tmp_path / "ptat", "clean", "spec", "dc", "tt")
    place(tmp_path / "cp", "gmin", "spec", "dc", "tt")
    result = run_pending(tmp_path / "ptat", tmp_path / "cp")
    assert result.returncode == 0, result.stdout
    assert f"OPEN  {tmp_path / 'cp'}: 1 of 1 run logs step" in result.stdout
    assert "1 of 2 folders free of stepping, 1 open, 0 failed" in result.stdout


def test_listed_folder_without_stepping_fails(tmp_path):
    place(tmp_path / "cp", "clean", "spec", "dc", "tt")
    result = run_pending(tmp_path / "cp")
    assert result.returncode == 1
    assert "slicebias:cp:core:convergence is still on the pending list" in result.stdout


def test_row_of_another_folder_holds_nothing_open(tmp_path):
    place(tmp_path / "ptat", "gmin", "spec", "dc", "tt")
    result = run_pending(tmp_path / "ptat")
    assert result.returncode == 1
    assert f"FAIL  {tmp_path / 'ptat'}: 1 of 1 run logs step" in result.stdout


def test_listed_folder_still_needs_its_logs(tmp_path):
    result = run_pending(tmp_path / "cp")
    assert result.returncode == 1
    assert "no log folder" in result.stdout


def test_missing_pending_list_fails(tmp_path):
    place(tmp_path / "cp", "gmin", "spec", "dc", "tt")
    result = subprocess.run([sys.executable, "-m", "slicebias.verify.convergence", "--pending",
                             str(tmp_path / "pending"), str(tmp_path / "cp")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "unreadable pending list" in result.stdout
