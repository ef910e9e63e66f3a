# ==============================================================================
# test_leak_deck.py  tests of the core-node leakage bench writer
# ==============================================================================

import pathlib

import pytest

import benches.leak_deck as leak_deck

CASES = pathlib.Path(__file__).with_name("cases") / "leak"
ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def text():
    return leak_deck.deck(leak_deck.subcircuits(CASES / "good"))


# ------------------------------------------------------------------------------
# Terminals on the core node
# ------------------------------------------------------------------------------

def test_every_terminal_on_the_core_node_is_listed():
    listed = leak_deck.core_terminals(leak_deck.subcircuits(CASES / "good"))
    terminals = {path: (on_node, drain, role) for path, _, _, on_node, drain, role, _ in listed}
    assert terminals == {"xcore.xt01": (["s"], ("port", "vdd"), "unit"),
                         "xcore.xb01": (["s", "b"], ("port", "vss"), "unit"),
                         "xtrim.xt301": (["s"], ("inner", "xtrim.tdrn3"), "unit"),
                         "xbuf.xm1": (["g"], ("inner", "xbuf.mir"), "unit")}


def test_the_higher_channel_terminal_is_read_as_ide(text):
    # PSP reports ide at the higher of drain and source, so the deck must pick
    # by potential: vcore above the drain reads ide, below it reads ise.
    assert "let low_xtrim_xt301_high = v(xlow.vcore) ge v(xlow.xtrim.tdrn3)\n" in text
    assert ("let low_xtrim_xt301_term = abs(low_xtrim_xt301_high * @n.xlow.xtrim.xt301.nsg13_lv_nmos[ide]"
            " + (1 - low_xtrim_xt301_high) * @n.xlow.xtrim.xt301.nsg13_lv_nmos[ise])\n") in text
    assert "let low_xcore_xt01_high = v(xlow.vcore) ge v(vdd)\n" in text
    assert "let low_xcore_xb01_high = v(xlow.vcore) ge 0\n" in text


def test_a_gate_counts_whole_and_a_unit_beyond_its_channel(text):
    assert "let low_leak = low_leak + abs(@n.xlow.xbuf.xm1.nsg13_hv_pmos[ige])\n" in text
    assert ("let low_leak = low_leak + (abs(low_xcore_xb01_term - abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ids]))"
            " + abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ibe]))\n") in text
    assert "let low_xtrim_xt301_on = (v(low_t3) gt v(vdd)/2)" in text


def test_an_on_top_unit_leaks_its_bulk_and_an_off_one_all(text):
    assert "let low_leak = low_leak + (abs(@n.xlow.xcore.xt01.nsg13_lv_nmos[ibe]))\n" in text
    assert ("let low_leak = low_leak + low_xtrim_xt301_on * (abs(@n.xlow.xtrim.xt301.nsg13_lv_nmos[ibe]))"
            " + (1 - low_xtrim_xt301_on) * (low_xtrim_xt301_term)\n") in text


def test_a_drain_on_the_core_node_fails():
    with pytest.raises(ValueError, match="not a unit of the core"):
        leak_deck.device_lines("low", "xcore.xd01", "vref_core", "sg13_lv_nmos", ["d"], ("port", "vss"))


def test_top_gate_current_is_kept_apart(text):
    gate = [line for line in text.splitlines() if line.startswith("let low_gate = low_gate")]
    assert gate == ["let low_gate = low_gate + abs(low_xcore_xt01_term - abs(@n.xlow.xcore.xt01.nsg13_lv_nmos[ids]))",
                    "let low_gate = low_gate + low_xtrim_xt301_on * "
                    "abs(low_xtrim_xt301_term - abs(@n.xlow.xtrim.xt301.nsg13_lv_nmos[ids]))"]


def test_only_bottom_channels_make_the_core_current(text):
    core = [line for line in text.splitlines() if line.startswith("let low_core = low_core")]
    assert core == ["let low_core = low_core + abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ids])"]


def test_worst_code_takes_the_larger_share(text):
    for figure in ("leak", "gate"):
        worst = [line for line in text.splitlines() if line.startswith(f"let {figure}_pct")]
        assert worst[0] == f"let {figure}_pct = {figure}_low_pct"
        assert worst[1] == (f"let {figure}_pct = {figure}_pct + ({figure}_nominal_pct gt {figure}_pct)"
                            f" * ({figure}_nominal_pct - {figure}_pct)")
        assert len(worst) == 3 and "high" in worst[2]


# ------------------------------------------------------------------------------
# Units behind core-node switches
# ------------------------------------------------------------------------------

@pytest.fixture
def switched():
    return leak_deck.deck(leak_deck.subcircuits(CASES / "switched"))


def test_units_behind_a_switch_are_listed_on_its_net():
    listed = leak_deck.core_terminals(leak_deck.subcircuits(CASES / "switched"))
    terminals = {path: (on_node, role, net) for path, _, _, on_node, _, role, net in listed}
    assert terminals == {"xcore.xt01": (["s"], "unit", ("port", "vcore")),
                         "xcore.xb01": (["s", "b"], "unit", ("port", "vcore")),
                         "xtrim.xst3": (["d"], "switch", ("inner", "xtrim.tsrc3")),
                         "xtrim.xt301": (["s"], "switched", ("inner", "xtrim.tsrc3")),
                         "xtrim.xsb2": (["s"], "switch", ("inner", "xtrim.bsrc2")),
                         "xtrim.xb201": (["s", "b"], "switched", ("inner", "xtrim.bsrc2"))}


def test_a_switch_reads_its_core_side_in_either_order(switched):
    # xst3 has its drain on vcore and xsb2 its source, and PSP reports ide at
    # the higher terminal, so both compare vcore with the switched net.
    for name, net in (("xst3", "tsrc3"), ("xsb2", "bsrc2")):
        assert f"let low_xtrim_{name}_high = v(xlow.vcore) ge v(xlow.xtrim.{net})\n" in switched
        assert (f"let low_xtrim_{name}_term = abs(low_xtrim_{name}_high * @n.xlow.xtrim.{name}.nsg13_hv_nmos[ide]"
                f" + (1 - low_xtrim_{name}_high) * @n.xlow.xtrim.{name}.nsg13_hv_nmos[ise])\n") in switched
    assert "let low_xtrim_xst3_on = (v(low_t3) gt v(vdd)/2)\n" in switched
    assert "let low_xtrim_xsb2_on = (v(low_b2) gt v(vdd)/2)\n" in switched


def test_an_on_switch_leaks_gate_and_bulk_and_an_off_one_its_core_side(switched):
    assert ("let low_leak = low_leak + low_xtrim_xst3_on * (abs(@n.xlow.xtrim.xst3.nsg13_hv_nmos[ige])"
            " + abs(@n.xlow.xtrim.xst3.nsg13_hv_nmos[ibe])) + (1 - low_xtrim_xst3_on) * low_xtrim_xst3_term\n"
            ) in switched


def test_a_unit_behind_an_off_switch_adds_nothing(switched):
    assert "let low_xtrim_xt301_high = v(xlow.xtrim.tsrc3) ge v(xlow.xtrim.tcas3)\n" in switched
    assert ("let low_leak = low_leak + low_xtrim_xt301_on * (abs(@n.xlow.xtrim.xt301.nsg13_lv_nmos[ibe]))\n"
            ) in switched
    assert ("let low_leak = low_leak + low_xtrim_xb201_on * (abs(low_xtrim_xb201_term"
            " - abs(@n.xlow.xtrim.xb201.nsg13_hv_pmos[ids])) + abs(@n.xlow.xtrim.xb201.nsg13_hv_pmos[ibe]))\n"
            ) in switched


def test_only_on_bottom_channels_make_the_core_current_behind_switches(switched):
    core = [line for line in switched.splitlines() if line.startswith("let low_core = low_core")]
    assert core == ["let low_core = low_core + abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ids])",
                    "let low_core = low_core + low_xtrim_xb201_on * abs(@n.xlow.xtrim.xb201.nsg13_hv_pmos[ids])"]


def test_a_switch_with_both_ends_on_the_core_node_fails():
    with pytest.raises(ValueError, match="exactly one channel terminal"):
        leak_deck.core_terminals(leak_deck.subcircuits(CASES / "doubled"))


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
