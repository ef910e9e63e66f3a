# ==============================================================================
# test_plots.py  tests of the datasheet plot readers and figures
# ==============================================================================

import math

import pytest

from benches.startup_deck import CODES, RAMPS
from model.plots import (CORNERS, main, plot_noise, plot_vout_supply, plot_vout_temp, read_line_points,
                         read_startup, read_table, spice_number)

PNG = b"\x89PNG\r\n\x1a\n"


def write_model(spec, corner, name, text):
    folder = spec / "model" / f"{corner}_vdd_1.2"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def curve_text(offset_v):
    rows = [f"{temp},{0.177 + offset_v + 1e-6 * temp},{0.177 + offset_v}" for temp in range(0, 71, 10)]
    return "temp_c,model_v,transistor_v\n" + "\n".join(rows) + "\n"


def noise_text():
    rows = []
    for freq in (0.01, 0.1, 1, 10, 100, 1000):
        core = 2e-6 * math.sqrt(1 + 1 / freq)
        rows.append(f"{freq:g},{core},{1e-6},{math.hypot(core, 1e-6)}")
    return "freq_hz,core_v_rthz,buffer_v_rthz,total_v_rthz\n" + "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# CSV reader
# ------------------------------------------------------------------------------

def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("temp_c, model_v, transistor_v\n0,0.1,0.2\n70,0.3,0.4\n")
    table = read_table(path, ("temp_c", "transistor_v"))
    assert list(table["temp_c"]) == [0, 70] and list(table["transistor_v"]) == [0.2, 0.4]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("temp_c,model_v\n0,0.1\n70,0.2\n", "no column transistor_v"),
    ("temp_c,model_v,transistor_v\n0,0.1,0.2\n70,0.2\n", "2 fields, not 3"),
    ("temp_c,model_v,transistor_v\n0,0.1,0.2\n70,abc,0.2\n", "not a row of numbers"),
    ("temp_c,model_v,transistor_v\n0,0.1,0.2\n70,nan,0.2\n", "not finite"),
    ("temp_c,model_v,transistor_v\n0,0.1,0.2\n", "fewer than two"),
    ("temp_c,model_v,transistor_v\n70,0.1,0.2\n0,0.1,0.2\n", "does not rise"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "t.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path, ("temp_c", "model_v", "transistor_v"))


# ------------------------------------------------------------------------------
# Bench records
# ------------------------------------------------------------------------------

def test_line_points_pair_supply_and_output(tmp_path):
    (tmp_path / "run.sp").write_text("meas dc vout_high  find v(vout) at=1.32\n"
                                     "meas dc vout_low   find v(vout) at=1.08\n")
    (tmp_path / "run.log").write_text("vout_low = 1.70e-01\nvout_high = 1.72e-01\n")
    assert read_line_points(tmp_path) == [(1.08, 0.170), (1.32, 0.172)]


def test_line_points_fail_without_a_print(tmp_path):
    (tmp_path / "run.sp").write_text("meas dc vout_low find v(vout) at=1.08\nmeas dc vout_high find v(vout) at=1.32\n")
    (tmp_path / "run.log").write_text("vout_low = 1.70e-01\n")
    with pytest.raises(ValueError, match="vout_high 0 times"):
        read_line_points(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(ValueError, match="run.log is missing"):
        read_line_points(tmp_path)


def test_startup_time_counts_from_the_ramp_end(tmp_path):
    for label, _ in CODES:
        for ramp, _ in RAMPS:
            (tmp_path / f"startup_{label}_{ramp}.dat").write_text(
                f" time v(vout_{label}_{ramp})\n 0 0\n 0.02 0.17\n 0.04 0.17\n")
    records = read_startup(tmp_path)
    times, volts = records["nominal", "slow"]
    assert times[0] == pytest.approx(-10e-3) and times[-1] == pytest.approx(30e-3)
    assert list(volts) == [0, 0.17, 0.17]

    (tmp_path / "startup_high_mid.dat").write_text(" time v(vout_high_mid)\n 0 0\n 1e-3 x\n 2e-3 0.17\n")
    with pytest.raises(ValueError, match="startup_high_mid.dat"):
        read_startup(tmp_path)
    (tmp_path / "startup_high_mid.dat").unlink()
    with pytest.raises(ValueError, match="startup_high_mid.dat is missing"):
        read_startup(tmp_path)


def test_spice_numbers():
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("2e-3") == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        spice_number("ten")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_temperature_plot_is_written(tmp_path):
    for number, corner in enumerate(CORNERS):
        write_model(tmp_path, corner, "model_curve.csv", curve_text(0.005 * number))
    path = plot_vout_temp(tmp_path, tmp_path)
    data = path.read_bytes()
    assert path.name == "datasheet_vout_temp.png" and data.startswith(PNG) and len(data) < 100_000


def test_temperature_plot_needs_every_corner(tmp_path):
    for corner in CORNERS[:-1]:
        write_model(tmp_path, corner, "model_curve.csv", curve_text(0.0))
    with pytest.raises(ValueError, match=f"{CORNERS[-1]}_vdd_1.2/model_curve.csv is missing"):
        plot_vout_temp(tmp_path, tmp_path)


def test_supply_plot_is_written_with_the_line_bench(tmp_path):
    rows = [f"{vdd},{0.1770 + 0.001 * vdd},{0.1771 + 0.001 * vdd},{0.1772 + 0.001 * vdd}" for vdd in (1.08, 1.2, 1.32)]
    write_model(tmp_path, "typ", "model_supply.csv", "vdd_v,model_0c_v,model_27c_v,model_70c_v\n" + "\n".join(rows))
    line = tmp_path / "line" / "typ"
    line.mkdir(parents=True)
    (line / "run.sp").write_text("meas dc vout_low find v(vout) at=1.08\nmeas dc vout_high find v(vout) at=1.32\n")
    with pytest.raises(ValueError, match="run.log is missing"):
        plot_vout_supply(tmp_path, tmp_path)
    (line / "run.log").write_text("vout_low = 0.1782\nvout_high = 0.1784\n")
    assert plot_vout_supply(tmp_path, tmp_path).read_bytes().startswith(PNG)


def test_noise_plot_is_written(tmp_path):
    write_model(tmp_path, "typ", "model_noise.csv", noise_text())
    path = plot_noise(tmp_path, tmp_path)
    assert path.read_bytes().startswith(PNG)


def test_noise_plot_needs_data_from_the_band_start(tmp_path):
    write_model(tmp_path, "typ", "model_noise.csv", noise_text().replace("0.01,", "0.2,", 1).replace("\n0.1,", "\n0.3,", 1))
    with pytest.raises(ValueError, match="core_v_rthz: band 0.1 to 10 Hz lies outside"):
        plot_noise(tmp_path, tmp_path)


def test_command_fails_but_draws_what_it_can(tmp_path, capsys):
    write_model(tmp_path, "typ", "model_noise.csv", noise_text())
    assert main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert (tmp_path / "out" / "datasheet_noise.png").is_file()
    assert not (tmp_path / "out" / "datasheet_vout_temp.png").exists()
    assert "plot_vout_temp" in capsys.readouterr().err
    assert main([str(tmp_path / "none"), str(tmp_path / "out")]) == 1
