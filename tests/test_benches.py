import re
from pathlib import Path

import pytest

from measure import patterns
from scripts import gen_benches

ROOT = Path(__file__).resolve().parent.parent
CLOCKED_DECKS = ["read_access", "hot_split", "march", "read_energy", "active_power", "reset_mid_write", "energy_breakdown", "standby"]
SPLIT_DECKS = {"energy_breakdown"}
PRESET = re.compile(r"v\(([^)]+)\)=")


def subcircuits():
    """Name of every subcircuit under netlist/ and of the synthesised sequencer, with its instances and nets."""
    result = {}
    paths = sorted((ROOT / "netlist").glob("*.spice")) + [ROOT / "build/gen/quesp_sequencer.spice"]
    for path in paths:
        name = None
        for line in gen_benches.joined_lines(path.read_text()):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                result[name] = {"nets": {w.lower() for w in words[2:]}, "instances": {}}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                result[name]["instances"][words[0].lower()] = nodes[-1]
                result[name]["nets"].update(nodes[:-1])
            elif name and words[0][0] in "CcRr":
                result[name]["nets"].update(w.lower() for w in words[1:3])
    return result


def resolves(node, cells, top="quesp"):
    """True if a flattened name such as x1.xhot.xc0_0.q is a net of the macro."""
    parts = node.lower().split(".")
    if len(parts) < 2 or parts[0] != "x1":
        return False
    cell = top
    for instance in parts[1:-1]:
        cell = cells.get(cell, {}).get("instances", {}).get(instance)
        if cell is None:
            return False
    return parts[-1] in cells.get(cell, {}).get("nets", set())


def presets(deck):
    text = (ROOT / "bench" / f"{deck}.sp").read_text()
    names = []
    for line in text.splitlines():
        if line.startswith((".ic", ".nodeset")):
            names += PRESET.findall(line)
    return names


def test_resolver_refuses_wrong_names():
    cells = subcircuits()
    assert resolves("x1.xhot.xc3_15_qb", cells)
    assert resolves("x1.xcold.xc11_15.qb", cells)
    assert resolves("x1.xmux0.comp_n", cells)
    assert not resolves("x1.xhot.xc4_0_q", cells)
    assert not resolves("x1.xcold.xc0_0.qq", cells)
    assert not resolves("xhot.xc0_0_q", cells)


@pytest.mark.parametrize("deck", CLOCKED_DECKS)
def test_every_preset_node_exists(deck):
    """The drawn subarray's extraction is flat and keeps the schematic's net names, so a deck that names only the
    subarray's own nets serves both views."""
    cells = subcircuits()
    names = presets(deck)
    assert len(names) > 2 * 16 * 16
    top = "quesp_split" if deck in SPLIT_DECKS else "quesp"
    supplies = gen_benches.SPLIT_SUPPLIES if deck in SPLIT_DECKS else gen_benches.SUPPLIES
    deck_nets = {f"q{bit}" for bit in range(16)} | {net.lower() for _, net, _ in supplies}
    missing = [name for name in names if not resolves(name, cells, top) and name not in deck_nets]
    assert not missing, missing[:10]
    inside_drawn = [name for name in names if name.startswith("x1.xhot.") and name.count(".") > 2]
    assert not inside_drawn, inside_drawn[:10]


@pytest.mark.parametrize("deck", CLOCKED_DECKS)
def test_every_cell_starts_from_a_stored_word(deck):
    names = set(presets(deck))
    for row in range(4):
        for bit in range(16):
            assert f"x1.xhot.xc{row}_{bit}_q" in names and f"x1.xhot.xc{row}_{bit}_qb" in names
    for row in range(12):
        for bit in range(16):
            assert f"x1.xcold.xc{row}_{bit}.q" in names and f"x1.xcold.xc{row}_{bit}.qb" in names


@pytest.mark.parametrize("deck", CLOCKED_DECKS)
def test_runs_start_from_their_initial_state(deck):
    """Under uic ngspice ignores .nodeset, so a deck sets its state with .ic alone."""
    lines = (ROOT / "bench" / f"{deck}.sp").read_text().splitlines()
    assert not [line for line in lines if line.startswith(".nodeset")]
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 1 and runs[0].endswith(" uic")


def test_stored_words_at_the_rails():
    """Hot cells start at VDDH, cold cells and the output latches at VDD, with both nodes of each set."""
    text = (ROOT / "bench" / "read_access.sp").read_text()
    assert "v(x1.xhot.xc0_0_q)={vhot}" in text and "v(x1.xhot.xc0_0_qb)=0" in text
    assert "v(x1.xcold.xc0_0.q)=0" in text and "v(x1.xcold.xc0_0.qb)={vdd}" in text
    assert "v(q0)=0" in text and "v(q1)={vdd}" in text


def test_reset_pulse_inside_the_cut_write():
    start, stop = patterns.reset_pulse_ns()
    assert patterns.RESET_MID_WRITE[patterns.RESET_CYCLE].op == "write"
    assert patterns.fall_ns(patterns.RESET_CYCLE) < start < stop < patterns.rise_ns(patterns.RESET_CYCLE + 1)
    text = (ROOT / "bench" / "reset_mid_write.sp").read_text()
    assert f"{start:g}n {{vdd}} {start + patterns.EDGE_NS:g}n 0" in text


def test_hot_split_is_the_start_of_read_access():
    """The short deck must run exactly read_access's first cycles, from the same stored words."""
    assert patterns.SEQUENCES["hot_split"] == patterns.READ_ACCESS[:len(patterns.HOT_SPLIT)]
    ics = {}
    for deck in ("read_access", "hot_split"):
        text = (ROOT / "bench" / f"{deck}.sp").read_text()
        ics[deck] = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ics["hot_split"] == ics["read_access"]


@pytest.mark.parametrize("config", ["signoff/quesp.toml", "signoff/quesp_8t.toml"])
def test_model_bench_has_the_extracted_kit_cells(config):
    import tomllib

    extracted = tomllib.loads((ROOT / "signoff/sequencer_cells.toml").read_text())["cell"]
    names = {cell["name"] for cell in extracted}
    assert names and all(cell["parasitics"] == "c" for cell in extracted)
    settings = tomllib.loads((ROOT / config).read_text())
    assert "signoff/sequencer_cells.toml" in settings["include"]
    model = next(bench for bench in settings["bench"] if bench["name"] == "model")
    assert names <= set(model["cell"])
