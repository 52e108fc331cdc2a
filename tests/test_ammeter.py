import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ammeter  # noqa: E402
from ammeter import AmmeterError, mean_currents, metered, metered_deck, table, text_table  # noqa: E402

NS = 1e-9
TIME = np.linspace(0.0, 40 * NS, 4001)

CORE = """.subckt dll_core a b nbias vdd vss
xbias nbias vdd vss bias_gen $ feeds vdd to the mirrors
xline a b vdd vss delay_line
xpump
+ a b nbias vdd vss charge_pump
cw_nbias nbias vss 20f $ wire load
.ends
"""


def waves(supply, **blocks):
    data = {"time": TIME, "i(vdut)": -np.asarray(supply, float)}
    data.update({f"i(vam_{name})": np.asarray(value, float) for name, value in blocks.items()})
    return data


# metering a level

def test_metered_takes_each_block_to_its_node():
    text, blocks = metered(CORE, "dll_core")
    lines = text.splitlines()
    assert blocks == {"bias_gen", "charge pump"}
    assert lines[1] == "xbias nbias am_bias_gen vss bias_gen $ feeds vdd to the mirrors"
    assert lines[2] == "xline a b vdd vss delay_line"
    assert lines[3] == "xpump a b nbias am_charge_pump vss charge_pump"
    assert lines[4] == "cw_nbias nbias vss 20f $ wire load"


def test_metered_level_instance_keeps_vdd_for_its_contents():
    text, _ = metered(CORE, "dll_core")
    assert "xline a b vdd vss delay_line" in text


def test_metered_unknown_instance_fails():
    with pytest.raises(AmmeterError, match="xnokit"):
        metered(".subckt dll_core vdd vss\nxnokit a vdd vss nokit\n.ends\n", "dll_core")


def test_metered_vdd_on_a_bare_device_fails():
    with pytest.raises(AmmeterError, match="not an instance"):
        metered(".subckt dll_core vdd vss\nrleak vdd vss 1meg\n.ends\n", "dll_core")


def test_block_of_patterns():
    assert ammeter.block_of("dll_top", "xbufeven3") == "logic buffers"
    assert ammeter.block_of("dll_top", "xbuffer") == "output buffer"
    assert ammeter.block_of("delay_line", "xref") == "converters"
    assert ammeter.block_of("delay_line", "xrefload") == "line and replica bias"


def test_metered_deck_adds_sources_and_probes(tmp_path):
    root = ammeter.ROOT / "circuits"
    deck = "\n".join(["loop bench"] + [f".include {root / (level + '.sp')}" for level in
                                        ("delay_line", "dll_core", "dll_top")]
                     + ["vdut vdd_dut 0 1.8", ".control", "save vdut#branch", "wrdata waves.txt i(vdut)", ".endc",
                        ".end"])
    text, names = metered_deck(deck, tmp_path)
    assert "pfd" in names and "converters" in names
    assert f".include {tmp_path / 'dll_top_metered.sp'}" in text
    assert "vam_pfd vdd_dut am_pfd 0" in text
    assert text.index(".global") < text.index("vdut vdd_dut 0")
    assert "wrdata ammeter.txt i(vdut)" in text and "i(vam_converters)" in text
    assert "save vdut#branch " in text and "vam_converters#branch" in text


def test_metered_deck_without_save_line_fails(tmp_path):
    root = ammeter.ROOT / "circuits"
    deck = "\n".join([f".include {root / (level + '.sp')}" for level in ("delay_line", "dll_core", "dll_top")]
                     + ["vdut vdd_dut 0 1.8", "wrdata waves.txt i(vdut)"])
    with pytest.raises(AmmeterError, match="save line"):
        metered_deck(deck, tmp_path)


def test_metered_deck_without_supply_line_fails(tmp_path):
    root = ammeter.ROOT / "circuits"
    deck = "\n".join(f".include {root / (level + '.sp')}" for level in ("delay_line", "dll_core", "dll_top"))
    with pytest.raises(AmmeterError, match="supply source"):
        metered_deck(deck + "\nwrdata waves.txt i(vdut)\n", tmp_path)


# means

def test_mean_currents_known_values():
    ramp = 1e-3 * TIME / TIME[-1]
    data = waves(2e-3 + ramp, line=np.full(TIME.size, 1.5e-3), pfd=0.5e-3 + ramp)
    currents, total = mean_currents(data, ["line", "pfd"], 10 * NS, 30 * NS)
    assert currents["line"] == pytest.approx(1.5e-3)
    assert currents["pfd"] == pytest.approx(0.5e-3 + 0.5e-3)
    assert total == pytest.approx(2.5e-3)


def test_mean_currents_unmetered_path_fails():
    data = waves(np.full(TIME.size, 2e-3), line=np.full(TIME.size, 1e-3), pfd=np.full(TIME.size, 0.5e-3))
    with pytest.raises(AmmeterError, match="passes no meter"):
        mean_currents(data, ["line", "pfd"], 10 * NS, 30 * NS)


def test_mean_currents_missing_meter_fails():
    data = waves(np.full(TIME.size, 1e-3), line=np.full(TIME.size, 1e-3))
    with pytest.raises(AmmeterError, match="vam_pfd"):
        mean_currents(data, ["line", "pfd"], 10 * NS, 30 * NS)


def test_mean_currents_supply_sign_checked():
    data = waves(np.full(TIME.size, -1e-3), line=np.full(TIME.size, -1e-3))
    with pytest.raises(AmmeterError, match="delivers"):
        mean_currents(data, ["line"], 10 * NS, 30 * NS)


def test_mean_currents_window_outside_run_fails():
    data = waves(np.full(TIME.size, 1e-3), line=np.full(TIME.size, 1e-3))
    with pytest.raises(AmmeterError, match="outside"):
        mean_currents(data, ["line"], 10 * NS, 50 * NS)


# table

@pytest.mark.parametrize("order", [("line", "pfd"), ("pfd", "line")])
def test_table_largest_first_with_power_and_share(order):
    values = {"line": 3e-3, "pfd": 1e-3}
    rows = table({name: values[name] for name in order}, 4e-3, 1.8)
    assert [row[0] for row in rows] == ["line", "pfd", "total"]
    assert rows[0][1:] == pytest.approx((3.0, 5.4, 75.0))
    assert rows[1][1:] == pytest.approx((1.0, 1.8, 25.0))
    assert rows[2][1:] == pytest.approx((4.0, 7.2, 100.0))


def test_table_needs_blocks_and_supply():
    with pytest.raises(AmmeterError):
        table({}, 1e-3, 1.8)
    with pytest.raises(AmmeterError):
        table({"line": 1e-3}, 1e-3, 0.0)


def test_text_table_lists_every_row():
    text = text_table(table({"line": 3e-3, "pfd": 1e-3}, 4e-3, 1.8), 800)
    assert "at 800 MHz" in text
    assert "line" in text and "5.4000" in text and "7.2000" in text and "25.0%" in text


def test_text_table_shows_leakage_as_zero():
    text = text_table(table({"line": 3e-3, "logic buffers": -2e-11}, 3e-3, 1.8), 800)
    assert "-0.0000" not in text and "-0.0%" not in text
    assert ammeter.shown(-2e-8) == "0.0000" and ammeter.shown(-0.25) == "-0.2500"
