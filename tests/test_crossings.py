import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402


def test_printed_figures_from_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\nhot_offset_mv = -3.5\nnode = v(x)\n")
    (tmp_path / "post.log").write_text("snm_mv = 228.06\nerrors = 0\n")
    assert crossings.printed_figures(tmp_path) == {"hot_offset_mv": -3.5, "snm_mv": 228.06, "errors": 0.0}


def test_operating_point_names_the_stepping(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Using SPARSE 1.3\n\nInitial Transient Solution\n")
    assert crossings.operating_point(log) == "direct"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\n")
    assert crossings.operating_point(log) == "dynamic gmin stepping, true gmin stepping"
    assert crossings.operating_point(tmp_path / "missing.log") == "no log"


def test_tightest_binding_limit_in_either_order():
    rows = [{"name": "loose", "figure": "b.x", "min": 80}, {"name": "tight", "figure": "b.x", "min": 120},
            {"name": "wide", "figure": "b.y", "max": 5}, {"name": "narrow", "figure": "b.y", "max": 2},
            {"name": "spread", "figure": "b.x", "samples": 200, "statistic": "sigma", "stretch": True}]
    for order in (rows, rows[::-1]):
        bounds = crossings.limits(order)
        assert bounds["b.x"]["min"] == 120 and bounds["b.y"]["max"] == 2
        assert "spread" not in bounds["b.x"]["rows"]
    assert crossings.judge(119.9, bounds["b.x"]) is False
    assert crossings.judge(120.0, bounds["b.x"]) is True
    assert crossings.judge(2.5, bounds["b.y"]) is False


def test_crossing_folder_names():
    names = {crossing.name: crossing.folder() for crossing in crossings.CROSSINGS}
    assert names["ff_0_low"] == "ff_hot_temp_0.0_vdd_1.62"
    assert names["ss_raised"] == "ss_cold_vhot_1.47"


def test_missing_run_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "powerup.sp").write_text("VVDD VDD 0 {vdd}\n")
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: type(
        "Done", (), {"returncode": 1, "stdout": "", "stderr": ""})())
    result = crossings.run(crossings.CROSSINGS[0], "powerup", [])
    assert result.failure.startswith("no run folder")


def test_run_that_ngspice_voided_is_a_failure(tmp_path, monkeypatch):
    crossing = crossings.CROSSINGS[3]
    folder = tmp_path / crossings.OUT / crossing.name / "powerup" / "spec" / "powerup" / crossing.folder("powerup")
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vddw_reverse_ua = 4.8\nhot_wl_max_mv = 12\n")
    (folder / "run.log").write_text("Initial Transient Solution\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "powerup.sp").write_text("VVDD VDD 0 {vdd}\nVVDDH VDDH 0 {vhot}\n")
    specs = [{"name": "powerup_current", "figure": "powerup.vddw_reverse_ua", "max": 100},
             {"name": "powerup_wordline", "figure": "powerup.hot_wl_max_mv", "max": 300}]

    def finish(stdout):
        return lambda *args, **kwargs: type("Done", (), {"returncode": 1, "stdout": stdout, "stderr": ""})()

    monkeypatch.setattr(crossings.subprocess, "run", finish("row powerup_current, met\n"))
    clean = crossings.run(crossing, "powerup", specs)
    assert clean.failure == "" and clean.figures["vddw_reverse_ua"] == 4.8 and clean.operating_point == "direct"
    monkeypatch.setattr(crossings.subprocess, "run", finish("row powerup_current, not measured: 1 of 1 runs\n"))
    assert "not measured" in crossings.run(crossing, "powerup", specs).failure


def test_reread_takes_the_last_run_or_fails(tmp_path, monkeypatch):
    crossing = crossings.CROSSINGS[0]
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    specs = [{"name": "cold_snm", "figure": "snm_cold.snm_mv", "min": 80}]
    assert crossings.reread(crossing, "snm_cold", specs).failure == "no earlier run to read"
    out = tmp_path / crossings.OUT / crossing.name / "snm_cold"
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "snm_cold.sp").write_text("Vrail rail 0 {vdd}\n")
    folder = out / "spec" / "snm_cold" / crossing.folder("snm_cold")
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("snm_mv = 339.5\n")
    (out / "sim.log").write_text("row cold_snm, met on the schematic\n")
    result = crossings.reread(crossing, "snm_cold", specs)
    assert result.failure == "" and result.figures == {"snm_mv": 339.5}


def test_settings_follow_what_the_deck_reads():
    raised = next(c for c in crossings.CROSSINGS if c.name == "ss_raised")
    low = next(c for c in crossings.CROSSINGS if c.name == "ff_0_low")
    assert raised.applied("read_access") == ("vhot=1.47",)
    assert raised.applied("snm_cold") == ()
    assert low.applied("snm_hot") == ("temp=0",)
    assert low.applied("snm_cold") == ("temp=0", "vdd=1.62")
    assert low.folder("snm_hot") == "ff_hot_temp_0.0"


def test_operating_point_of_a_run_from_zero(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.control\ntran 0.5n 300n uic\n.endc\n")
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\n")
    assert crossings.operating_point(log) == "none, starts from 0 V (uic)"


def test_operating_point_of_a_run_from_its_stored_state(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.ic v(x1.q)=0 v(x1.qb)={vdd}\n.control\ntran 0.5n 247n uic\n.endc\n")
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\n")
    assert crossings.operating_point(log) == "none, starts from its stored state (uic)"


def test_rows_at_matches_corner_and_settings():
    crossing = crossings.Crossing("ss_raised_vdd", "ss_cold", ("vdd=1.98",), "ss, 0 C, 1.98 V, VDDH 1.33 V")
    specs = [{"name": "held", "corners": ["ss_cold"], "at": {"vdd": 1.98}},
             {"name": "other_rail", "corners": ["ss_cold"], "at": {"vhot": 1.47}},
             {"name": "every_corner"},
             {"name": "two_corners", "corners": ["ss_cold", "tt"], "at": {"vdd": 1.98}}]
    assert crossings.rows_at(crossing, specs) == ["held"]
