# ==============================================================================
# test_leak_deck.py  tests of the core-node leakage bench writer
# ==============================================================================

import pathlib

import pytest

import benches.leak_deck as leak_deck

CASES = pathlib.Path(__file__).with_name("cases") / "leak"
ROOT = pathlib.Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Terminals on the core node
# ------------------------------------------------------------------------------

def test_every_terminal_on_the_core_node_is_listed():
    listed = leak_deck.core_terminals(leak_deck.subcircuits(CASES / "good"))
    terminals = {path: on_node for path, _, _, on_node in listed}
    assert terminals == {"xcore.xt01": ["s"], "xcore.xb01": ["s", "b"],
                         "xtrim.xt301": ["s"], "xbuf.xm1": ["g"]}


def test_a_gate_counts_whole_and_a_unit_beyond_its_channel():
    text = leak_deck.deck(leak_deck.subcircuits(CASES / "good"))
    assert "let low_leak = low_leak + low_xbuf_xm1_term\n" in text
    assert "abs(low_xcore_xt01_term - abs(@n.xlow.xcore.xt01.nsg13_lv_nmos[ids]))" in text
    assert "let low_xtrim_xt301_on = (v(low_t3) gt v(vdd)/2)" in text


def test_only_bottom_channels_make_the_core_current():
    text = leak_deck.deck(leak_deck.subcircuits(CASES / "good"))
    core = [line for line in text.splitlines() if line.startswith("let low_core = low_core")]
    assert core == ["let low_core = low_core + abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ids])"]


def test_worst_code_takes_the_larger_share():
    text = leak_deck.deck(leak_deck.subcircuits(CASES / "good"))
    worst = [line for line in text.splitlines() if line.startswith("let leak_pct")]
    assert worst[0] == "let leak_pct = leak_low_pct"
    assert all("gt leak_pct" in line for line in worst[1:]) and len(worst) == 3


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_a_continued_line_fails():
    with pytest.raises(ValueError, match="not a subcircuit instance"):
        leak_deck.subcircuits(CASES / "garbled")


def test_a_resistor_on_the_core_node_fails():
    with pytest.raises(ValueError, match="not a subcircuit instance"):
        leak_deck.subcircuits(CASES / "resistor")


def test_a_missing_folder_fails():
    with pytest.raises(ValueError, match="no subcircuit vref_top"):
        leak_deck.core_terminals(leak_deck.subcircuits(CASES / "nowhere"))


def test_a_top_with_nothing_on_the_core_node_fails():
    with pytest.raises(ValueError, match="no device"):
        leak_deck.core_terminals({"vref_top": {"ports": [], "devices": []}})


# ------------------------------------------------------------------------------
# Committed deck
# ------------------------------------------------------------------------------

def test_committed_deck_matches_the_cells():
    assert (ROOT / "benches" / "leak.sp").read_text() == leak_deck.deck(leak_deck.subcircuits())
