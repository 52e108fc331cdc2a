import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import delay_line  # noqa: E402
from vilstrobedll.spice import SimulationError, passives_header, switch_passives  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"

FF = f"""* run at ff, 1.89 V, -40 C, res low, cap low
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_ff.spice
.include {KIT}/continuous/parameters_res_low.spice
.include {KIT}/continuous/parameters_cap_low.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/ff.spice
.include {KIT}/rescap/res_low__cap_low.spice
.include {KIT}/rescap/res_low__cap_low__lin.spice
.option seed=1
.temp 105
.param vdd=1.71
.param duty_pct=50.0
.param passives=high
"""

# the expected header written out in full, not derived by the same substitution, as the known answer
FF_HIGH = f"""* resistors and capacitors high
* run at ff, 1.89 V, -40 C, res low, cap low
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_ff.spice
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/parameters_cap_high.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/ff.spice
.include {KIT}/rescap/res_high__cap_high.spice
.include {KIT}/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 105
.param vdd=1.71
.param duty_pct=50.0
"""

TT = f""".include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
"""

TT_LOW = f"""* resistors and capacitors low
.include {KIT}/continuous/parameters_res_low.spice
.include {KIT}/continuous/parameters_cap_low.spice
.include {KIT}/rescap/res_low__cap_low.spice
.include {KIT}/rescap/res_low__cap_low__lin.spice
"""


def test_low_corner_header_switched_high():
    assert switch_passives(FF, "high") == FF_HIGH


def test_typical_header_switched_low():
    assert switch_passives(TT, "low") == TT_LOW


def test_the_transistor_corner_stays():
    switched = switch_passives(FF, "high")
    assert "parameters_fet_ff.spice" in switched and "corners/ff.spice" in switched


@pytest.mark.parametrize("missing", ["parameters_res_low", "parameters_cap_low", "res_low__cap_low.spice",
                                     "res_low__cap_low__lin.spice"])
def test_a_header_without_one_kind_fails(missing):
    header = "\n".join(line for line in FF.splitlines() if missing not in line) + "\n"
    with pytest.raises(SimulationError, match="holds 0 include lines"):
        switch_passives(header, "high")


def test_a_header_with_two_lines_of_one_kind_fails():
    with pytest.raises(SimulationError, match="holds 2 include lines"):
        switch_passives(FF + f".include {KIT}/continuous/parameters_res_high.spice\n", "high")


def test_a_garbled_include_line_fails():
    with pytest.raises(SimulationError):
        switch_passives(FF.replace("parameters_cap_low.spice", "parameters_cap_lo.spice"), "high")


@pytest.mark.parametrize("passives", ["typical", "nom", "High", "hi", "", "low "])
def test_an_unknown_passive_corner_fails(passives):
    with pytest.raises(SimulationError, match="is not one of low, high"):
        switch_passives(FF, passives)


def corner(folder):
    (folder / "header.spice").write_text(FF)
    return types.SimpleNamespace(folder=folder, header=folder / "header.spice")


def test_no_variable_keeps_the_header(tmp_path):
    found = corner(tmp_path)
    assert passives_header(found, {}) is None
    assert passives_header(found, {"SIGNOFF_PASSIVES": " "}) is None
    assert found.header == tmp_path / "header.spice"


def test_the_variable_points_the_corner_at_a_switched_copy(tmp_path):
    found = corner(tmp_path)
    assert passives_header(found, {"SIGNOFF_PASSIVES": "high"}) == "high"
    assert found.header != tmp_path / "header.spice"
    assert found.header.read_text() == FF_HIGH
    assert (tmp_path / "header.spice").read_text() == FF


def test_an_unknown_variable_writes_nothing(tmp_path):
    found = corner(tmp_path)
    with pytest.raises(SimulationError):
        passives_header(found, {"SIGNOFF_PASSIVES": "typ"})
    assert found.header == tmp_path / "header.spice"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["header.spice"]


def test_the_delay_line_bench_stops_on_an_unknown_passive_corner(tmp_path, monkeypatch, capsys):
    found = corner(tmp_path)
    found.seed, found.vdd = "", 1.71
    monkeypatch.setattr(delay_line, "bench_corner", lambda *arguments: found)
    monkeypatch.setenv("SIGNOFF_PASSIVES", "medium")
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    with pytest.raises(SystemExit) as stopped:
        delay_line.main()
    assert stopped.value.code == 1
    assert "'medium' is not one of low, high" in capsys.readouterr().err


def test_the_delay_line_bench_runs_on_the_switched_header(tmp_path, monkeypatch):
    found = corner(tmp_path)
    found.seed, found.vdd = "", 1.71
    monkeypatch.setattr(delay_line, "bench_corner", lambda *arguments: found)
    monkeypatch.setenv("SIGNOFF_PASSIVES", "high")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    headers = []
    monkeypatch.setattr(delay_line, "nominal_figures", lambda corner, folder, fin: headers.append(
        (Path(delay_line.common_fields(1e-9)["HEADER"]), corner.header)) or [])
    delay_line.main()
    assert headers[0][0] == headers[0][1] != tmp_path / "header.spice"
    assert headers[0][0].read_text() == FF_HIGH
