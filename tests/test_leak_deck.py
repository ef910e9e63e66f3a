# ==============================================================================
# test_leak_deck.py  tests of the core-node leakage deck writer
# ==============================================================================

import pathlib

import pytest

import benches.leak_deck as leak_deck

CASES = pathlib.Path(__file__).with_name("cases") / "leak"
INCLUDES = ["header.spice", "cells.spice"]


def listing(case):
    listed = leak_deck.core_terminals(leak_deck.subcircuits(CASES / case))
    return {path: (on_node, far, role, near, gate) for path, _, on_node, far, role, near, gate in listed}


def text_of(case):
    return leak_deck.deck(leak_deck.subcircuits(CASES / case), INCLUDES)


@pytest.fixture
def text():
    return text_of("good")


# ------------------------------------------------------------------------------
# Terminals on the core node
# ------------------------------------------------------------------------------

def test_every_terminal_on_the_core_node_is_listed():
    vcore = ("port", "vcore")
    assert listing("good") == {
        "xcore.xt01": (["s"], ("port", "vdd"), "unit", vcore, None),
        "xcore.xb01": (["s", "b"], ("port", "vss"), "unit", vcore, None),
        "xtrim.xt301": (["s"], ("inner", "xtrim.tdrn3"), "unit", vcore, None),
        "xbuf.xm1": (["g"], None, "unit", vcore, None)}


def test_the_higher_channel_terminal_is_read_as_ide(text):
    # PSP reports ide at the higher of drain and source, so the deck must pick
    # by potential: vcore above the other end reads ide, below it reads ise.
    assert "let low_xtrim_xt301_high = v(xlow.vcore) ge v(xlow.xtrim.tdrn3)\n" in text
    assert ("let low_xtrim_xt301_term = abs(low_xtrim_xt301_high * @n.xlow.xtrim.xt301.nsg13_lv_nmos[ide]"
            " + (1 - low_xtrim_xt301_high) * @n.xlow.xtrim.xt301.nsg13_lv_nmos[ise])\n") in text
    assert "let low_xcore_xt01_high = v(xlow.vcore) ge v(vdd)\n" in text
    assert "let low_xcore_xb01_high = v(xlow.vcore) ge 0\n" in text


def test_a_gate_counts_whole_and_a_diode_beyond_its_channel(text):
    assert "let low_leak = low_leak + (abs(@n.xlow.xbuf.xm1.nsg13_hv_pmos[ige]))\n" in text
    assert ("let low_leak = low_leak + (abs(low_xcore_xb01_term - abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ids]))"
            " + abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ibe]))\n") in text


def test_a_top_unit_leaks_its_bulk(text):
    assert "let low_leak = low_leak + (abs(@n.xlow.xcore.xt01.nsg13_lv_nmos[ibe]))\n" in text


def test_top_gate_current_is_kept_apart(text):
    gate = [line for line in text.splitlines() if line.startswith("let low_gate = low_gate")]
    assert gate == ["let low_gate = low_gate + abs(low_xcore_xt01_term - abs(@n.xlow.xcore.xt01.nsg13_lv_nmos[ids]))",
                    "let low_gate = low_gate + abs(low_xtrim_xt301_term - abs(@n.xlow.xtrim.xt301.nsg13_lv_nmos[ids]))"]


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


def test_the_deck_reads_the_files_named(text):
    assert text.splitlines()[5:7] == ['.include "header.spice"', '.include "cells.spice"']


# ------------------------------------------------------------------------------
# Units behind core-node switches
# ------------------------------------------------------------------------------

def test_units_behind_a_switch_are_listed_on_its_net():
    vcore, tsrc, bsrc = ("port", "vcore"), ("inner", "xtrim.tsrc3"), ("inner", "xtrim.bsrc2")
    assert listing("switched") == {
        "xcore.xt01": (["s"], ("port", "vdd"), "unit", vcore, None),
        "xcore.xb01": (["s", "b"], ("port", "vss"), "unit", vcore, None),
        "xtrim.xst3": (["d"], tsrc, "switch", vcore, ("port", "tmod3")),
        "xtrim.xt301": (["s"], ("inner", "xtrim.tcas3"), "switched", tsrc, ("port", "tmod3")),
        "xtrim.xsb2": (["s"], bsrc, "switch", vcore, ("port", "bmod2")),
        "xtrim.xb201": (["s", "b"], ("port", "vss"), "switched", bsrc, ("port", "bmod2"))}


def test_a_switch_reads_its_core_side_in_either_order():
    # xst3 has its drain on vcore and xsb2 its source, and PSP reports ide at
    # the higher terminal, so both compare vcore with the switched net.
    text = text_of("switched")
    for name, net in (("xst3", "tsrc3"), ("xsb2", "bsrc2")):
        assert f"let low_xtrim_{name}_high = v(xlow.vcore) ge v(xlow.xtrim.{net})\n" in text
        assert (f"let low_xtrim_{name}_term = abs(low_xtrim_{name}_high * @n.xlow.xtrim.{name}.nsg13_hv_nmos[ide]"
                f" + (1 - low_xtrim_{name}_high) * @n.xlow.xtrim.{name}.nsg13_hv_nmos[ise])\n") in text
    assert "let low_xtrim_xst3_on = (v(low_t3) gt v(vdd)/2)\n" in text
    assert "let low_xtrim_xsb2_on = (v(low_b2) gt v(vdd)/2)\n" in text


def test_an_on_switch_leaks_gate_and_bulk_and_an_off_one_its_core_side():
    assert ("let low_leak = low_leak + low_xtrim_xst3_on * (abs(@n.xlow.xtrim.xst3.nsg13_hv_nmos[ige])"
            " + abs(@n.xlow.xtrim.xst3.nsg13_hv_nmos[ibe])) + (1 - low_xtrim_xst3_on) * low_xtrim_xst3_term\n"
            ) in text_of("switched")


def test_a_unit_behind_an_off_switch_adds_nothing():
    text = text_of("switched")
    assert "let low_xtrim_xt301_on = (v(low_t3) gt v(vdd)/2)\n" in text
    assert "let low_xtrim_xt301_high = v(xlow.xtrim.tsrc3) ge v(xlow.xtrim.tcas3)\n" in text
    assert ("let low_leak = low_leak + low_xtrim_xt301_on * (abs(@n.xlow.xtrim.xt301.nsg13_lv_nmos[ibe]))\n"
            ) in text
    assert ("let low_leak = low_leak + low_xtrim_xb201_on * (abs(low_xtrim_xb201_term"
            " - abs(@n.xlow.xtrim.xb201.nsg13_hv_pmos[ids])) + abs(@n.xlow.xtrim.xb201.nsg13_hv_pmos[ibe]))\n"
            ) in text


def test_only_on_bottom_channels_make_the_core_current_behind_switches():
    core = [line for line in text_of("switched").splitlines() if line.startswith("let low_core = low_core")]
    assert core == ["let low_core = low_core + abs(@n.xlow.xcore.xb01.nsg13_hv_pmos[ids])",
                    "let low_core = low_core + low_xtrim_xb201_on * abs(@n.xlow.xtrim.xb201.nsg13_hv_pmos[ids])"]


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

def test_renumbered_devices_are_found_by_their_wiring():
    # Magic names devices X0, X1 and may put a unit's source on its drain
    # terminal; capacitors are passed over.
    vcore, tsrc = ("port", "vcore"), ("inner", "xtrim.tsrc3")
    assert listing("extracted") == {
        "xcore.x0": (["d"], ("inner", "xcore.cas"), "unit", vcore, None),
        "xcore.x1": (["s", "b"], ("port", "vss"), "unit", vcore, None),
        "xtrim.x0": (["s"], tsrc, "switch", vcore, ("inner", "xtrim.ton3")),
        "xtrim.x2": (["d"], ("inner", "xtrim.tcas3"), "switched", tsrc, ("inner", "xtrim.ton3"))}


def test_a_unit_with_its_drain_on_the_core_node_reads_the_same_way():
    text = text_of("extracted")
    assert "let low_xcore_x0_high = v(xlow.vcore) ge v(xlow.xcore.cas)\n" in text
    assert "let low_xtrim_x0_on = (v(xlow.xtrim.ton3) gt v(vdd)/2)\n" in text
    assert "let low_gate = low_gate + abs(low_xcore_x0_term - abs(@n.xlow.xcore.x0.nsg13_lv_nmos[ids]))\n" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_a_continued_line_fails():
    with pytest.raises(ValueError, match="not a subcircuit instance"):
        leak_deck.subcircuits(CASES / "garbled")


def test_a_resistor_on_the_core_node_fails():
    with pytest.raises(ValueError, match="not a subcircuit instance"):
        leak_deck.subcircuits(CASES / "resistor")


def test_a_folder_without_the_top_fails(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit vref_top"):
        leak_deck.core_terminals(leak_deck.subcircuits(tmp_path))


def test_a_missing_file_fails():
    with pytest.raises(OSError):
        leak_deck.subcircuits(CASES / "nowhere.spice")


def test_a_top_with_nothing_on_the_core_node_fails():
    with pytest.raises(ValueError, match="no device"):
        leak_deck.core_terminals({"vref_top": {"ports": [], "devices": []}})


def test_a_switch_with_both_ends_on_the_core_node_fails():
    with pytest.raises(ValueError, match="exactly one channel terminal"):
        leak_deck.core_terminals(leak_deck.subcircuits(CASES / "doubled"))


# ------------------------------------------------------------------------------
# Schematic cells
# ------------------------------------------------------------------------------

def test_the_cells_give_every_unit_and_switch():
    listed = leak_deck.core_terminals(leak_deck.subcircuits())
    roles = [role for _, _, _, _, role, _, _ in listed]
    assert roles.count("switch") == 8
    assert roles.count("switched") == 30
    # 12 top and 12 bottom units of the core and the buffer's two input halves
    assert roles.count("unit") == 26
