import os
import shutil
from pathlib import Path

import pytest

from medwell import spice
from medwell.spice import SpiceError

from fake_ngspice import install as install_fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = tmp_path / "run"
    folder.mkdir()
    for deck in CASES.glob("*.sp"):
        shutil.copyfile(deck, folder / deck.name)
    return folder


def log_lines(folder, deck):
    return (folder / deck).with_suffix(".log").read_text().splitlines()


# a good run
def test_good_run_returns_its_output_and_leaves_its_log(run_dir):
    output = spice.run(run_dir, "divider.sp", 60)

    # 1 V over 3 kohm and 1 kohm
    assert "tap_v = 0.25" in output.splitlines()
    assert (run_dir / "divider.log").read_text() == output
    assert "Using KLU as Direct Linear Solver" in output


def test_spiceinit_holds_one_thread_klu_and_the_extra_lines(run_dir):
    spice.run(run_dir, "divider.sp", 60)
    assert (run_dir / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "option klu", "set ngbehavior=hsa", "set ng_nomodcheck"]

    spice.run(run_dir, "divider.sp", 60, init=("set numdgt=10",))
    assert (run_dir / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "option klu", "set numdgt=10"]


def test_a_second_run_replaces_the_log(run_dir):
    (run_dir / "divider.log").write_text("left from an earlier run\n")
    spice.run(run_dir, "divider.sp", 60)
    assert "left from an earlier run" not in (run_dir / "divider.log").read_text()


# failures, each naming the deck
def test_error_line_in_a_run_that_exits_zero(run_dir):
    with pytest.raises(SpiceError) as error:
        spice.run(run_dir, "no_such_node.sp", 60)
    message = str(error.value)
    assert message.startswith(f"{run_dir / 'no_such_node.sp'}: ngspice output line")
    assert "reports an error" in message
    assert log_lines(run_dir, "no_such_node.sp")[-1] in message


def test_non_zero_exit(run_dir):
    with pytest.raises(SpiceError) as error:
        spice.run(run_dir, "no_such_model.sp", 60)
    message = str(error.value)
    assert message.startswith(f"{run_dir / 'no_such_model.sp'}: ngspice exited with status 1")
    assert f"log {run_dir / 'no_such_model.log'}" in message
    assert "\n".join(log_lines(run_dir, "no_such_model.sp")[-spice.TAIL_LINES:]) in message


def test_hang_guard(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch, CASES / "README.txt")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("FAKE_NGSPICE_SLEEP", "5")
    shutil.copyfile(CASES / "divider.sp", tmp_path / "divider.sp")
    with pytest.raises(SpiceError) as error:
        spice.run(tmp_path, "divider.sp", 0.5)
    assert str(error.value).startswith(f"{tmp_path / 'divider.sp'}: ngspice ran longer than the hang guard of 0.5 s")
    assert (tmp_path / "divider.log").is_file()


def test_ngspice_not_on_path(run_dir, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match=f"^{run_dir / 'divider.sp'}: ngspice is not on PATH"):
        spice.run(run_dir, "divider.sp", 60)
    assert not (run_dir / "divider.log").exists()


def test_pdk_root_not_set(run_dir, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match=f"^{run_dir / 'divider.sp'}: PDK_ROOT is not set"):
        spice.run(run_dir, "divider.sp", 60)


def test_missing_deck(run_dir):
    with pytest.raises(SpiceError, match=f"^{run_dir / 'absent.sp'}: the deck does not exist"):
        spice.run(run_dir, "absent.sp", 60)


# error lines
@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "  error on line 4",
    "could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small",
    "ngspice: simulation(s) aborted",
    "vector x is not available",
    "Fatal error in model",
])
def test_error_lines_are_found(line):
    assert spice.error_lines(f"good line\n{line}\n") == [(2, line.strip())]


def test_plain_output_holds_no_error_line():
    assert spice.error_lines("Using KLU as Direct Linear Solver\ntap_v = 0.25\nterrors = 0\n") == []
