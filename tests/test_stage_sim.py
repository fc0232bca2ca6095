import re
import shutil
import tomllib
from pathlib import Path

import pytest

from fake_ngspice import install as install_fake_ngspice
from medwell import spice
from medwell.benches import stage_sim
from medwell.benches.cell_sim import Bound
from medwell.benches.stage_sim import Case, StageSimError
from medwell.sizing.devices import Corner

CASES = Path(__file__).parent / "cases" / "stage_sim"
LIBRARY = CASES / "sky130.lib.spice"
ECHO = re.compile(r'^\s*echo "(\w+) = ', re.MULTILINE)
CELLS = "* our cells\n"
TT = Corner("tt_27", "tt", 27)
NEGATIVE = Case("tt_27_3n_neg", "power", TT, 4.0, 3.0, -1)


def write_runs(tmp_path, text):
    path = tmp_path / "runs.toml"
    path.write_text(text)
    return path


# runs table
def test_the_committed_runs_print_the_bench_figures_in_order():
    table = tomllib.loads(stage_sim.RUNS.read_text())
    cases = stage_sim.read_runs()
    assert [run.name for run in cases] == [entry["name"] for entry in table["run"]]

    deck = (stage_sim.BENCH_DIR / "power.sp").read_text()
    printed = ECHO.findall(deck)
    assert list(table["bench"]) == ["power"]
    assert printed == list(table["bench"]["power"])

    # the deck echoes MB's turn-on only below this VBAT
    full = float(re.search(r"^if vbat_set lt ([0-9.]+)$", deck, re.MULTILINE).group(1))
    for run, entry in zip(cases, table["run"]):
        assert list(run.bounds) == [name for name in printed if name not in entry.get("without", [])], run.name
        assert ("vx_on_mb_v" in run.bounds) == (run.vbat < full), run.name


def test_a_small_table_reads_with_its_own_bounds():
    first, full, cold = stage_sim.read_runs(CASES / "runs.toml")
    assert (first.vin_above_mv, full.vin_above_mv, cold.vin_above_mv) == (0, 15, 0)
    assert first == Case("tt_27_3n_free", "power", TT, 4.0, 3.0, 0, True,
                         {"efficiency_pct": Bound(80, None), "ripple_mv": Bound(None, 20),
                          "vx_on_mb_v": Bound(None, None)})
    assert list(full.bounds) == ["efficiency_pct", "ripple_mv"]
    assert (full.corner.name, full.vbat, full.td_cmp_ns, full.offset, full.ci) == ("ss_85", 4.22, 1.0, -1, False)
    assert (cold.corner, cold.offset, cold.ci) == (Corner("ss_m20", "ss", -20), 1, True)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(StageSimError, match="cannot be read"):
        stage_sim.read_runs(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[bench.power\nripple_mv = {}\n", "cannot be read"),
    ("", r"names no \[bench.NAME\]"),
    ("[bench]\n[[run]]\nname = 'a'\n", r"names no \[bench.NAME\]"),
    ("[bench.power]\nripple_mv = {}\n", r"holds no \[\[run\]\]"),
])
def test_a_table_without_benches_or_runs_fails(tmp_path, text, message):
    with pytest.raises(StageSimError, match=message):
        stage_sim.read_runs(write_runs(tmp_path, text))


def test_a_table_that_is_not_text_fails(tmp_path):
    path = tmp_path / "runs.toml"
    path.write_bytes(b"[bench.power]\nripple_mv = {}\n\xff\xfe\n")
    with pytest.raises(StageSimError, match="cannot be read"):
        stage_sim.read_runs(path)


# each replaces the first occurrence in runs.toml, which is in the first run or the bench
@pytest.mark.parametrize("old, new, message", [
    ("td_cmp_ns = 3\n", "", "run 1 lacks td_cmp_ns"),
    ("ci = true\n", "ci = true\nnote = 'x'\n", "run 1 has unknown keys note"),
    ('name = "ss_85_full_1n_neg"', 'name = "tt_27_3n_free"', "run 2: run tt_27_3n_free is named twice"),
    ('bench = "power"', 'bench = "window"', r"bench 'window' has no \[bench.window\]"),
    ('corner = "tt_27"', 'corner = "tt_28"', "unknown corner 'tt_28'"),
    ("offset = 0", "offset = 2", "offset 2 must be 1, 0 or -1"),
    ("offset = 0", "offset = true", "offset True must be 1, 0 or -1"),
    ("offset = 0", "offset = 1.0", "offset 1.0 must be 1, 0 or -1"),
    ("ci = true", 'ci = "false"', "ci = 'false' is not true or false"),
    ('name = "tt_27_3n_free"', "name = 3", "name = 3 is not a string"),
    ('corner = "tt_27"', 'corner = ["tt_27"]', "corner = .* is not a string"),
    ("vbat = 4.0", "vbat = 4.5001", "vbat = 4.5001 is not between 2.5 and 4.5"),
    ("vbat = 4.0", "vbat = 2.4999", "vbat = 2.4999 is not between 2.5 and 4.5"),
    ("vbat = 4.0", "vbat = '4.0'", "vbat = '4.0' is not between"),
    ("td_cmp_ns = 3", "td_cmp_ns = 10.001", "td_cmp_ns = 10.001 is not between 0.1 and 10"),
    ("td_cmp_ns = 3", "td_cmp_ns = 0.0999", "td_cmp_ns = 0.0999 is not between 0.1 and 10"),
    ("vin_above_mv = 15", "vin_above_mv = 100.001", "vin_above_mv = 100.001 is not between 0 and 100"),
    ("vin_above_mv = 15", "vin_above_mv = -0.001", "vin_above_mv = -0.001 is not between 0 and 100"),
    ("vin_above_mv = 15", "vin_above_mv = '15'", "vin_above_mv = '15' is not between"),
    ("vin_above_mv = 15", "vin_above_mv = true", "vin_above_mv = True is not between"),
    ("{min = 80}", "{min = 80, max = 79}", "efficiency_pct has min 80 above max 79"),
    ("{min = 80}", "{min = nan}", "nan is not a finite number"),
    ("{max = 20}", "{max = inf}", "power.ripple_mv max = inf is not a finite number"),
    ("{max = 20}", "{most = 20}", "table of min and max only"),
    ('["vx_on_mb_v"]', '["vx_on_m1_v"]', "without names 'vx_on_m1_v', which power does not print"),
    ("offset = -1\n", "offset = -1\nbounds = {vx_on_mb_v = {max = 4.3}}\n",
     "bounds name 'vx_on_mb_v', which this run does not print"),
    ("{efficiency_pct = {min = 80}}", "{e_in_pj = {min = 1}}", "bounds name 'e_in_pj'"),
])
def test_a_bad_run_fails(tmp_path, old, new, message):
    text = (CASES / "runs.toml").read_text()
    assert old in text
    with pytest.raises(StageSimError, match=message):
        stage_sim.read_runs(write_runs(tmp_path, text.replace(old, new, 1)))


@pytest.mark.parametrize("key, value", [("vbat", 4.5), ("vbat", 2.5), ("td_cmp_ns", 10), ("td_cmp_ns", 0.1),
                                        ("vin_above_mv", 100), ("vin_above_mv", 0)])
def test_values_at_their_limits_pass(tmp_path, key, value):
    text = (CASES / "runs.toml").read_text()
    text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.MULTILINE)
    # the first run that sets the key
    changed = stage_sim.read_runs(write_runs(tmp_path, text))[1 if key == "vin_above_mv" else 0]
    assert getattr(changed, key) == value


# selection
@pytest.mark.parametrize("spec, message", [("tt_27_3n_free,tt_27_3n_free", "named twice"),
                                           ("nothing", "no run 'nothing'")])
def test_a_repeated_or_unknown_run_fails(spec, message):
    with pytest.raises(StageSimError, match=message):
        stage_sim.select(stage_sim.read_runs(), spec)


def test_a_selection_of_no_run_fails():
    cases = [case for case in stage_sim.read_runs() if not case.ci]
    with pytest.raises(StageSimError, match="selects no run"):
        stage_sim.select(cases, "ci")

def test_ci_all_and_names_select_their_runs():
    table = tomllib.loads(stage_sim.RUNS.read_text())
    cases = stage_sim.read_runs()
    assert [run.name for run in stage_sim.select(cases, "ci")] == [entry["name"] for entry in table["run"]
                                                                   if entry.get("ci")]
    assert stage_sim.select(cases, "all") == cases
    chosen = stage_sim.select(cases, "ss_85_full_1n_pos,tt_27_3n_free")
    assert [run.name for run in chosen] == ["ss_85_full_1n_pos", "tt_27_3n_free"]


def test_an_unknown_run_fails():
    with pytest.raises(StageSimError, match="no run 'tt_27_9n_free'"):
        stage_sim.select(stage_sim.read_runs(), "tt_27_3n_free,tt_27_9n_free")


# locked res and cap
def test_the_locked_corners_set_their_res_and_cap():
    assert stage_sim.locked_rescap() == {"ss_m20": ("low", "low"), "ss_85": ("high", "high"),
                                         "ff_85": ("low", "low")}


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "ss_85"\nres = "high"\n', "corner ss_85 has res 'high' and cap None"),
    ('[[corner]]\nname = "ss_85"\nres = "high"\ncap = "typical"\n', "cap 'typical'"),
    ('[[corner]\nname = "ss_85"\n', "cannot be read"),
])
def test_bad_res_or_cap_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StageSimError, match=message):
        stage_sim.locked_rescap(path)


# kit sections
def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include ")]


def test_nominal_res_and_cap_keep_the_section():
    text = stage_sim.kit_header("tt", None, LIBRARY)
    assert text.splitlines()[0] == ".param mc_mm_switch=0"
    assert [Path(path).relative_to(CASES).as_posix() for path in includes(text)] == [
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_fet.spice",
        "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


@pytest.mark.parametrize("res, cap", [("low", "low"), ("high", "high"), ("low", "high")])
def test_res_and_cap_replace_all_three_files(res, cap):
    text = stage_sim.kit_header("ss", (res, cap), LIBRARY)
    paths = includes(text)
    assert all(Path(path).is_absolute() and Path(path).is_relative_to(CASES) for path in paths)
    assert [Path(path).name for path in paths] == [
        "parameters_fet_ss.spice", f"parameters_res_{res}.spice", f"parameters_cap_{cap}.spice",
        "models_fet.spice", f"res_{res}__cap_{cap}.spice", f"res_{res}__cap_{cap}__lin.spice"]
    assert ".lib" not in text and ".endl" not in text


def test_an_unknown_process_fails():
    with pytest.raises(StageSimError, match="has no section fs"):
        stage_sim.kit_header("fs", None, LIBRARY)


def test_a_section_without_res_and_cap_files_fails_only_at_a_res_and_cap():
    assert "parameters_fet_ff" in stage_sim.kit_header("ff", None, LIBRARY)
    with pytest.raises(StageSimError, match="section ff does not name parameters_res_nom"):
        stage_sim.kit_header("ff", ("low", "low"), LIBRARY)


@pytest.mark.parametrize("dropped", ["parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"])
def test_a_section_lacking_one_res_or_cap_file_fails(tmp_path, dropped):
    text = LIBRARY.read_text()
    section = text[text.index(".lib tt"):text.index(".endl tt")]
    kept = "\n".join(line for line in section.splitlines() if dropped not in line)
    library = tmp_path / "sky130.lib.spice"
    library.write_text(text.replace(section, kept + "\n"))
    with pytest.raises(StageSimError, match=f"does not name {dropped}"):
        stage_sim.kit_header("tt", ("low", "low"), library)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StageSimError, match="library cannot be read"):
        stage_sim.kit_header("tt", None, tmp_path / "sky130.lib.spice")


# run decks
def test_the_deck_takes_the_corner_after_its_title_and_the_case_last_before_control():
    deck = (stage_sim.BENCH_DIR / "power.sp").read_text()
    lines = stage_sim.deck_text(deck, NEGATIVE).splitlines()
    assert lines[0] == deck.splitlines()[0]
    assert lines[1] == ".include corner.sp"

    control = lines.index(".control")
    delays = [index for index, line in enumerate(lines) if line.startswith(".param td_cmp ")]
    offsets = [index for index, line in enumerate(lines) if line.startswith(".param offset ")]
    assert len(delays) == len(offsets) == 2
    assert [lines[index] for index in (delays[1], offsets[1])] == [".param td_cmp = 3n", ".param offset = -1"]
    assert delays[0] < delays[1] < control and offsets[0] < offsets[1] < control
    assert lines[control - 4] == "* run tt_27_3n_neg"
    assert lines[control - 1] == ".param vin_above = 0m"

    inserted = {1, control - 4, control - 3, control - 2, control - 1}
    assert [line for index, line in enumerate(lines) if index not in inserted] == deck.splitlines()


@pytest.mark.parametrize("deck, message", [
    ("", "does not begin with a title line"),
    ("\nPower bench\n.control\n.endc\n", "does not begin with a title line"),
    ("* Power bench\n.control\n.endc\n", "does not begin with a title line"),
    (".param offset = 1\n.control\n.endc\n", "does not begin with a title line"),
    ("Power bench\nvsrc src 0 2.0\n.end\n", "has 0 .control lines"),
    ("Power bench\n.control\n.endc\n.CONTROL\n.endc\n", "has 2 .control lines"),
])
def test_a_deck_without_a_title_or_one_control_fails(deck, message):
    with pytest.raises(StageSimError, match=message):
        stage_sim.deck_text(deck, NEGATIVE)


# runs with the fake ngspice
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit holding the cut-down library, our cells as one comment, and ngspice printing a stored log."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    shutil.copy(LIBRARY, combined)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    monkeypatch.setattr(stage_sim, "cell_library", lambda: CELLS)
    log = tmp_path / "fake.log"
    log.write_text((CASES / "power.log").read_text())
    install_fake_ngspice(tmp_path, monkeypatch, log)
    return log


def test_a_run_writes_its_folder_and_gives_every_figure(tmp_path, fake_kit):
    chosen = stage_sim.select(stage_sim.read_runs(), "tt_27_3n_free,ss_85_1n_neg")
    results, cpu, failures = stage_sim.run_all(chosen, 2, tmp_path / "runs")
    assert failures == []
    assert list(results["tt_27_3n_free"]) == list(chosen[0].bounds)
    assert results["ss_85_1n_neg"]["e_rest_pj"] == 988
    assert all(isinstance(seconds, float) and seconds >= 0 for seconds in cpu.values())
    assert "$ROOT" not in (tmp_path / "runs" / "tt_27_3n_free" / "run.sp").read_text()

    folder = tmp_path / "runs" / "ss_85_1n_neg"
    assert (folder / "cells.sp").read_text() == CELLS
    assert (folder / "run.sp").read_text().splitlines()[1] == ".include corner.sp"
    corner = (folder / "corner.sp").read_text()
    assert corner.startswith("* ss_85, res high, cap high: ")
    assert f"{tmp_path}/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice" in corner
    assert ".temp 85\n.param vdd = 1 vbat = 4 vout1 = 1.8 pin_uw = 1000\n.include cells.sp\n" in corner


def test_a_run_started_above_the_vin_threshold_sets_the_deck_parameter():
    high = [case for case in stage_sim.read_runs() if case.name == "tt_27_3n_neg_vin_high"][0]
    lines = stage_sim.deck_text((stage_sim.BENCH_DIR / "power.sp").read_text(), high).splitlines()
    assert lines[lines.index(".control") - 1] == ".param vin_above = 15m"


def test_a_figure_past_its_bound_is_a_failure_naming_the_run(tmp_path, fake_kit):
    fake_kit.write_text(fake_kit.read_text().replace("efficiency_pct = 82.22", "efficiency_pct = 79.99"))
    results, _, failures = stage_sim.run_all(stage_sim.select(stage_sim.read_runs(), "tt_27_3n_free"), 1,
                                             tmp_path / "runs")
    assert failures == ["tt_27_3n_free: efficiency_pct = 79.99 is outside at least 80"]
    assert results["tt_27_3n_free"]["efficiency_pct"] == 79.99


def test_a_figure_missing_from_the_output_is_a_failure_not_a_figure(tmp_path, fake_kit):
    full = fake_kit.read_text().replace("vx_on_mb_v = 4.07\n", "")
    fake_kit.write_text(full.replace("n_vbat_packets = 3", "n_vbat_packets = 0"))
    chosen = stage_sim.select(stage_sim.read_runs(), "tt_27_3n_free,tt_27_full_3n_free")
    results, cpu, failures = stage_sim.run_all(chosen, 2, tmp_path / "runs")
    assert list(results) == ["tt_27_full_3n_free"] and list(cpu) == ["tt_27_full_3n_free"]
    assert failures == [f"tt_27_3n_free (power at tt_27): ngspice printed no vx_on_mb_v "
                        f"(log {tmp_path / 'runs' / 'tt_27_3n_free' / 'run.log'})"]


def test_an_ngspice_error_is_a_failure_not_a_figure(tmp_path, fake_kit, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_STATUS", "1")
    results, cpu, failures = stage_sim.run_all(stage_sim.select(stage_sim.read_runs(), "tt_27_3n_free"), 1,
                                               tmp_path / "runs")
    assert results == {} and cpu == {}
    assert len(failures) == 1 and failures[0].startswith("tt_27_3n_free (power at tt_27): ")
    assert "ngspice exited with status 1" in failures[0]


def test_a_missing_bench_deck_fails_naming_the_run(tmp_path, fake_kit):
    with pytest.raises(StageSimError, match=r"^tt_27_3n_neg \(power at tt_27\): "):
        stage_sim.run_case(NEGATIVE, CELLS, {}, tmp_path / "runs", tmp_path / "no_benches")


def test_jobs_below_one_fail(tmp_path):
    with pytest.raises(StageSimError, match="--jobs 0 is below 1"):
        stage_sim.run_all([], 0, tmp_path)


def test_the_command_prints_figures_and_fails_on_a_bound(tmp_path, fake_kit, monkeypatch, capsys):
    real = stage_sim.run_all
    monkeypatch.setattr(stage_sim, "run_all", lambda cases, jobs: real(cases, jobs, tmp_path / "runs"))
    argv = ["--table", str(CASES / "runs.toml"), "--runs", "tt_27_3n_free"]
    assert stage_sim.main(argv) == 0
    out = capsys.readouterr().out
    assert "tt_27_3n_free efficiency_pct = 82.22\n" in out
    assert "stage-sim CPU: tt_27_3n_free " in out and "1 of 1 runs completed, 0 failures" in out

    fake_kit.write_text(fake_kit.read_text().replace("ripple_mv = 14.6", "ripple_mv = 20.5"))
    assert stage_sim.main(argv) == 1
    assert "stage-sim FAIL: tt_27_3n_free: ripple_mv = 20.5 is outside at most 20\n" in capsys.readouterr().out


def test_an_unknown_run_fails_the_command(capsys):
    assert stage_sim.main(["--runs", "tt_27_9n_free"]) == 1
    assert "stage-sim: no run 'tt_27_9n_free'" in capsys.readouterr().err


# report table
def cells(rule, line):
    return [line[start:end].strip() for start, end in (match.span() for match in re.finditer("=+", rule))]


def test_the_table_marks_failed_runs_and_leaves_unprinted_figures_blank():
    cases = stage_sim.read_runs(CASES / "runs.toml")
    results = {"tt_27_3n_free": {"efficiency_pct": 84.21, "ripple_mv": 14.6, "vx_on_mb_v": 3.9},
               "ss_85_full_1n_neg": {"efficiency_pct": 83.0, "ripple_mv": 12.5}}
    names = ["efficiency_pct", "vx_on_mb_v", "ripple_mv"]
    lines = stage_sim.rst_table(cases, results, names, "1a2b3c4").splitlines()
    assert lines[0] == "Made by ``python -m medwell.benches.stage_sim --runs all`` at 1a2b3c4."

    rule = lines[2]
    assert lines[4] == lines[-1] == rule
    assert cells(rule, lines[3]) == ["Run", "Corner", "VBAT (V)", "Delay (ns)", "Offset", "VIN start (mV)",
                                     "``efficiency_pct``", "``vx_on_mb_v``", "``ripple_mv``"]
    assert [cells(rule, line) for line in lines[5:-1]] == [
        ["tt_27_3n_free", "tt_27", "4", "3", "none", "0", "84.21", "3.9000", "14.6"],
        ["ss_85_full_1n_neg", "ss_85", "4.22", "1", "-", "15", "83", "", "12.5"],
        ["ss_m20_3n_pos", "ss_m20", "4", "3", "+", "0", "failed", "failed", "failed"]]


# CPU time of a run
@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch, CASES / "power.log")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("Power bench\n.end\n")
    return folder


def test_a_run_gives_its_cpu_time(fake_run):
    usage = {}
    spice.run(fake_run, "run.sp", 60, usage=usage)
    assert isinstance(usage["cpu_s"], float) and usage["cpu_s"] >= 0


@pytest.mark.parametrize("variable, value, timeout_s, message", [
    ("FAKE_NGSPICE_STATUS", "3", 60, "exited with status 3"),
    ("FAKE_NGSPICE_SLEEP", "5", 0.3, "longer than the hang guard"),
])
def test_a_failed_run_still_gives_its_cpu_time(fake_run, monkeypatch, variable, value, timeout_s, message):
    monkeypatch.setenv(variable, value)
    usage = {}
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(fake_run, "run.sp", timeout_s, usage=usage)
    assert isinstance(usage["cpu_s"], float) and usage["cpu_s"] >= 0
