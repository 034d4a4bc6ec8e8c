import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.supply_groups import GROUPS

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "netlist").glob("*.spice"))
DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}sky130_fd_pr__(?:nfet|pfet)\S*\s+(.*)$", re.I)


def parameters(text):
    text = text.split("$")[0]
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", text)}


def devices():
    for path in NETLISTS:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            match = DEVICE.match(line)
            if match:
                yield path.name, number, line, parameters(match.group(1))


def test_every_netlist_has_devices_or_instances():
    assert NETLISTS
    for path in NETLISTS:
        assert ".subckt" in path.read_text().lower(), path.name


@pytest.mark.parametrize("name,number,line,values", list(devices()))
def test_junction_areas_follow_width(name, number, line, values):
    width = values["w"]
    assert values["ad"] == pytest.approx(0.29 * width, abs=1e-4), (name, number)
    assert values["as"] == pytest.approx(0.29 * width, abs=1e-4), (name, number)
    assert values["pd"] == pytest.approx(2 * (width + 0.29), abs=1e-3), (name, number)
    assert values["ps"] == pytest.approx(2 * (width + 0.29), abs=1e-3), (name, number)


def test_every_device_gives_a_reason():
    missing = [f"{name}:{number}" for name, number, line, _ in devices() if " $ " not in line]
    assert not missing, missing


def test_no_multiplier_on_own_subcircuits():
    bad = []
    for path in NETLISTS:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line[:1].upper() == "X" and "sky130_fd_pr__" not in line and re.search(r"\bm\s*=", line, re.I):
                bad.append(f"{path.name}:{number}")
    assert not bad, bad


def test_generated_views_are_current():
    for script in ("scripts/gen_netlists.py", "scripts/gen_benches.py"):
        result = subprocess.run([sys.executable, script, "--check"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr


def test_split_top_differs_from_the_top_only_in_its_supplies():
    top = (ROOT / "netlist" / "quesp.spice").read_text().splitlines()
    split = (ROOT / "netlist" / "quesp_split.spice").read_text().splitlines()
    assert top[2].split()[2:] == top[2].split()[2:-5] + ["VDD", "VDDC", "VDDH", "VDDW", "VSS"]
    assert split[2].split()[2:] == top[2].split()[2:-5] + [group.split_pin for group in GROUPS] + ["VSS"]

    body = "\n".join(split[3:])
    for group in GROUPS:
        assert re.search(rf"\b{group.split_pin}\b", body), group.key
        body = re.sub(rf"\b{group.split_pin}\b", group.pin, body)
    assert body.splitlines() == top[3:]


def test_hot_pull_down_has_its_own_gate_from_the_decoder():
    driver = (ROOT / "netlist" / "wl_driver_dual.spice").read_text().splitlines()
    gates = {line.split()[0]: line.split()[2] for line in driver if line.startswith("X")}
    assert gates == {"XP": "ROW_B", "XN": "ROW_OFF"}

    for name in ("quesp.spice", "quesp_split.spice"):
        lines = (ROOT / "netlist" / name).read_text().splitlines()
        decoder = next(line.split() for line in lines if line.startswith("XROW "))
        hot = next(line.split() for line in lines if line.startswith("XHOT "))
        for row in range(4):
            assert f"ROW_OFF{row}" in decoder and f"ROW_OFF{row}" in hot, (name, row)
