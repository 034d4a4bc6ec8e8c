from pathlib import Path

from scripts.gen_benches import spice_cards

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "read_port_8t.sp"


def subcircuit(path, name):
    """Cards between .subckt NAME and its .ends, each without its trailing comment."""
    body, inside = [], False
    for card in spice_cards(path):
        words = card.split("$")[0].split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    assert body, f"{name} not found in {path.name}"
    return body


def device(words):
    """Model and sizes of a device card, its pins left out."""
    return words[5], sorted(word for word in words[6:] if "=" in word)


def capacitors(path):
    return {words[0].lower(): words[3] for words in (card.split() for card in spice_cards(path)) if words[0][0] in "Cc"}


def test_read_stack_copy_matches_the_cell():
    cell = {words[0]: device(words) for words in subcircuit(ROOT / "netlist" / "bitcell_hot_8t.spice", "bitcell_hot_8t")}
    copy = {words[0]: device(words) for words in subcircuit(DECK, "read_stack")}
    assert copy["XMaccess"] == cell["XMread_access"]
    assert copy["XMdriver"] == cell["XMread_driver"]


def test_row_wires_match_the_subarray():
    subarray = capacitors(ROOT / "netlist" / "hot_subarray_8t.spice")
    deck = capacitors(DECK)
    assert deck["crwl0"] == subarray["crwl0"]
    assert deck["cwwl0"] == subarray["cwwl0"]
    assert deck["cwwl0_rwl0"] == subarray["cwwl0_rwl0"]
    assert deck["crbl0"] == deck["crbl15"] == subarray["crbl0"]


def test_every_figure_is_printed_once():
    figures = [card.split('"')[1].split(" = ")[0] for card in spice_cards(DECK) if card.startswith("echo")]
    assert len(figures) == len(set(figures))
    assert {"threshold_to_sae_ps", "margin_low_mv", "margin_high_mv"} <= set(figures)
