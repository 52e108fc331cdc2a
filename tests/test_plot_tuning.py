import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import delay_line  # noqa: E402
import plot_tuning  # noqa: E402
from vilstrobedll.measure import MeasureError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "delay_line_sweep_tt.json"
VALUES = "row,where,value,unit,netlist\ncore_lock_low,tt,313.3,MHz,schematic\n"


def run_folder(tmp_path, corners=("tt", "ss", "ff"), values=VALUES):
    record = json.loads(CASE.read_text())
    for corner in corners:
        folder = tmp_path / "spec" / "delay_line" / corner
        folder.mkdir(parents=True)
        record["corner"] = corner
        (folder / "delay_line_sweep.json").write_text(json.dumps(record))
    if values is not None:
        (tmp_path / "spec" / "values.csv").write_text(values)
    return tmp_path


# known table

def test_known_table():
    table = plot_tuning.read_sweep(CASE, "tt")
    assert table["window"] == (0.5625, 0.9)
    assert table["sweep_mhz"] == 300.0
    assert sorted(table["bands"]) == [0, 1, 2, 3]
    assert table["bands"][0] == ([0.5625, 0.73125, 0.9], [380.0, 455.0, 616.0])
    assert table["bands"][3] == ([0.5625, 0.73125, 0.9], [894.0, 1070.4, 1449.2])


def test_bench_table_reads_back_in_ps(tmp_path, monkeypatch):
    vdd = 1.8
    points = delay_line.sweep_points(vdd)
    table = {(band, v): (400 + 100 * band + 200 * index) * 1e-12
             for band in range(delay_line.BANDS) for index, v in enumerate(points)}
    swings = {key: 1.0 for key in table}
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    delay_line.write_sweep(table, swings, vdd, str(tmp_path))

    read = plot_tuning.read_sweep(tmp_path / "delay_line_sweep.json", "ss")
    assert read["window"] == delay_line.window(vdd)
    vctrls, delays = read["bands"][2]
    assert vctrls == points
    assert delays[0] == pytest.approx(600.0)
    assert delays[-1] == pytest.approx(600.0 + 200 * (len(points) - 1))


def test_run_folder_reads_every_corner(tmp_path):
    tables, netlist = plot_tuning.read_run(run_folder(tmp_path))
    assert list(tables) == ["tt", "ss", "ff"]
    assert netlist == "schematic"
    assert tables["ff"]["bands"][1][1] == [505.4, 605.1, 819.3]


def test_plot_writes_png(tmp_path):
    tables, netlist = plot_tuning.read_run(run_folder(tmp_path / "run"))
    output = tmp_path / "tuning.png"
    plot_tuning.plot(tables, netlist, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# missing input

def test_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="ff"):
        plot_tuning.read_run(run_folder(tmp_path, corners=("tt", "ss")))


def test_missing_values_fails(tmp_path):
    with pytest.raises(MeasureError, match="values.csv"):
        plot_tuning.read_run(run_folder(tmp_path, values=None))


def test_values_without_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="netlist"):
        plot_tuning.read_run(run_folder(tmp_path, values="row,where,value,unit\ncore_lock_low,tt,313.3,MHz\n"))


def test_main_exits_on_missing_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plot_tuning.main(["plot_tuning.py", str(tmp_path / "none"), str(tmp_path / "out.png")])
    assert stop.value.code != 0
    assert not (tmp_path / "out.png").exists()


# garbled input

def edit(record, change):
    bands = record["bands"]
    if change == "truncated":
        return json.dumps(record)[:200]
    if change == "text delay":
        bands[1]["delay_ps"][1] = "605.1 ps"
    elif change == "nan delay":
        return json.dumps(record).replace("605.1", "NaN")
    elif change == "negative delay":
        bands[1]["delay_ps"][0] = -505.4
    elif change == "short delays":
        bands[2]["delay_ps"].pop()
    elif change == "band missing":
        bands.pop(3)
    elif change == "band twice":
        bands[3]["band"] = 2
    elif change == "band named":
        bands[0]["band"] = "0"
    elif change == "vctrl falls":
        bands[0]["vctrl_v"] = [0.9, 0.73125, 0.5625]
    elif change == "window reversed":
        record["window_v"] = [0.9, 0.5625]
    elif change == "window outside sweep":
        record["window_v"] = [0.5, 0.9]
    elif change == "other corner":
        record["corner"] = "ff"
    elif change == "no bands":
        del record["bands"]
    return json.dumps(record)


GARBLES = ["truncated", "text delay", "nan delay", "negative delay", "short delays", "band missing", "band twice",
           "band named", "vctrl falls", "window reversed", "window outside sweep", "other corner", "no bands"]


@pytest.mark.parametrize("change", GARBLES)
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "delay_line_sweep.json"
    path.write_text(edit(json.loads(CASE.read_text()), change))
    with pytest.raises(MeasureError):
        plot_tuning.read_sweep(path, "tt")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "delay_line_sweep.json"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(MeasureError):
        plot_tuning.read_sweep(path, "tt")
