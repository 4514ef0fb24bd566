# ----------------------------------------------------------------------------
# test_datasheet.py      Datasheet inputs, worst-case pick and generator
# ----------------------------------------------------------------------------

import importlib.util
import math
import struct
from pathlib import Path

import pytest

from eladda.datasheet import (DatasheetError, corner_of, read_bench_run,
                              read_record, read_values, worst_case)
from eladda.rawfile import RawTruncatedError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_hot_low"]
THD     = ("corner", "amplitude_vpp", "thd_dbc", "hd2_dbc", "hd3_dbc")


def generator():
    spec = importlib.util.spec_from_file_location("datasheet_script",
                                                  ROOT / "scripts" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_raw(path, plotname, names, columns):
    points = len(columns[0])
    header = ["Title: datasheet test", "Date: none", f"Plotname: {plotname}",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = b"".join(struct.pack("<d", column[point])
                    for point in range(points) for column in columns)
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


# ============================================================================
# Worst-case pick
# ============================================================================

def test_worst_of_a_min_limit_in_both_orders():
    rows = [("tt", 66.2), ("slow_hot", 65.1), ("fast_hot", 65.9)]
    assert worst_case(rows, low=64) == (65.1, "slow_hot")
    assert worst_case(rows[::-1], low=64) == (65.1, "slow_hot")


def test_worst_of_a_max_limit_in_both_orders():
    rows = [("tt", 0.52), ("slow_cold", 0.92), ("fast_hot", 0.13)]
    assert worst_case(rows, high=2) == (0.92, "slow_cold")
    assert worst_case(rows[::-1], high=2) == (0.92, "slow_cold")


def test_worst_of_a_range_is_nearest_either_end():
    low_end = [("tt", 10.0), ("slow_cold", 6.25), ("fast_hot", 17.84)]
    high_end = [("tt", 10.0), ("slow_cold", 7.0), ("fast_hot", 19.5)]
    for rows, expected in ((low_end, (6.25, "slow_cold")), (high_end, (19.5, "fast_hot"))):
        assert worst_case(rows, 5.5, 20) == expected
        assert worst_case(rows[::-1], 5.5, 20) == expected


def test_worst_outside_a_range_beats_inside():
    rows = [("slow_cold", 5.0), ("fast_hot", 19.9)]
    assert worst_case(rows, 5.5, 20) == (5.0, "slow_cold")
    assert worst_case(rows[::-1], 5.5, 20) == (5.0, "slow_cold")


def test_worst_refuses_no_limit_no_rows_and_nan():
    with pytest.raises(DatasheetError, match="min or a max"):
        worst_case([("tt", 1.0)])
    with pytest.raises(DatasheetError, match="no values"):
        worst_case([], low=0)
    with pytest.raises(DatasheetError, match="slow_hot"):
        worst_case([("tt", 1.0), ("slow_hot", math.nan)], high=2)


def test_corner_of_each_kind_of_where():
    assert corner_of("slow_hot") == "slow_hot"
    assert corner_of("tt sample 3") == "tt"
    assert corner_of("fast_hot, mean of 20 samples") == "fast_hot"
    assert corner_of("fast_hot_low vos=-0.009") == "fast_hot_low"


# ============================================================================
# Values file
# ============================================================================

def test_values_file_read():
    values = read_values(CASES / "values_good.csv")
    assert [value.value for value in values["gain_error"]] == [0.52, 0.92]
    assert values["offset_mean"][1].corner == "fast_hot"
    assert values["offset_sigma"][0].where == "tt, sigma of 20 samples"


def test_missing_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(DatasheetError, match=f"{path}: no such values file"):
        read_values(path)


def test_bad_number_fails():
    path = CASES / "values_bad_number.csv"
    with pytest.raises(DatasheetError, match=rf"{path}: line 3: .*'0.9l' is not a number"):
        read_values(path)


def test_missing_column_fails():
    path = CASES / "values_no_value.csv"
    with pytest.raises(DatasheetError, match=f"{path}: header lacks the column.*value"):
        read_values(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_error,tt,0.5\n")
    with pytest.raises(DatasheetError, match=f"{path}: line 2 holds 3 fields"):
        read_values(path)


# ============================================================================
# Bench runs and records
# ============================================================================

def bench_folder(tmp_path, log="f3db_khz = 10.0005\n"):
    folder = tmp_path / "spec" / "response" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("g_dc                =  1.995e+01\n" + log)
    (folder / "cells.spice").write_text("* dda, extracted by the project\n* bias\n")
    return folder


def test_bench_run_figures_and_extracted_cells(tmp_path):
    bench_folder(tmp_path)
    run = read_bench_run(tmp_path, "response", "tt")
    assert run.figure("f3db_khz") == 10.0005
    assert "g_dc" not in run.figures
    assert run.extracted == {"dda"}


def test_void_run_names_its_reason(tmp_path):
    bench_folder(tmp_path, log="void: gain of 0.1 at 10 Hz, outside 8 to 12\n")
    run = read_bench_run(tmp_path, "response", "tt")
    with pytest.raises(DatasheetError, match="run.log: the run printed no f3db_khz.*gain of 0.1"):
        run.figure("f3db_khz")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="spec/noise/tt/run.log: no such run log"):
        read_bench_run(tmp_path, "noise", "tt")


def test_truncated_raw_file_fails(tmp_path):
    folder = bench_folder(tmp_path)
    path = folder / "response.raw"
    write_raw(path, "AC Analysis", ["frequency_hz", "gain_db"],
              [[10.0, 100.0, 1000.0], [20.0, 20.0, 19.9]])
    run = read_bench_run(tmp_path, "response", "tt")
    assert list(run.raw("response.raw").vector("gain_db")) == [20.0, 20.0, 19.9]

    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(RawTruncatedError, match=f"{path}: binary data holds"):
        run.raw("response.raw")


def test_missing_raw_file_fails(tmp_path):
    bench_folder(tmp_path)
    run = read_bench_run(tmp_path, "response", "tt")
    with pytest.raises(DatasheetError, match="response.raw: no such raw file"):
        run.raw("response.raw")


def test_record_read_with_its_comments():
    rows, comments = read_record(CASES / "thd_amplitude.csv", THD)
    assert len(rows) == 6
    assert rows[4] == {"corner": "slow_hot", "amplitude_vpp": 0.6, "thd_dbc": -68.5,
                       "hd2_dbc": -76.0, "hd3_dbc": -69.3}
    assert "run: T1" in comments


def test_record_with_wrong_header_fails():
    path = CASES / "thd_amplitude_bad_header.csv"
    with pytest.raises(DatasheetError, match=f"{path}: header"):
        read_record(path, THD)


# ============================================================================
# Generator
# ============================================================================

FIGURES = {
    "response":  "f3db_khz = 10.0\npeaking_db = 0.004\natten_2f3_db = 12.5\n",
    "noise":     "vout_noise_uv = 104.4\ndr_db = 66.16\nvn_in_1k_nv = 97.3\n",
    "overrange": "range_upper_mv = 300\nrange_lower_mv = -300\nfwd_at_300_mv = 270\n"
                 "open_fwd_mv = 347\nopen_iin_ua = 45.1\nopen_recovery_us = 115\n"
                 "open_final_mv = -4.6\n",
}
DDA_FIGURES = {
    "dda_gain": "pm_gain_10 = 63.9\npm_gain_5 = 48.2\npm_gain_3 = 38.0\npm_gain_2 = 30.1\n"
                "pm_gain_1 = 17.5\nleast_gain = 10\n",
}


def bench_tree(root, figures=FIGURES):
    frequency = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    for bench, log in figures.items():
        for corner in CORNERS:
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(log)
            (folder / "cells.spice").write_text("* dda, extracted by the project\n")
            if bench == "response":
                write_raw(folder / "response.raw", "AC Analysis", ["frequency_hz", "gain_db"],
                          [frequency, [20.0, 20.0, 20.0, 17.0, -20.0]])
            if bench == "noise":
                write_raw(folder / "noise.raw", "Noise Spectral Density Curves",
                          ["frequency", "onoise_spectrum"],
                          [frequency, [2e-5, 6e-6, 2e-6, 1e-6, 9e-7]])
    return root


def run_generator(tmp_path, records, values=CASES / "values_good.csv"):
    output = tmp_path / "doc" / "datasheet.md"
    output.parent.mkdir(exist_ok=True)
    status = generator().main(["--run", "T1", "--values", str(values),
                               "--sims", str(bench_tree(tmp_path / "sim")),
                               "--dda-sims", str(bench_tree(tmp_path / "dda_sim", DDA_FIGURES)),
                               "--records", str(records),
                               "--layout-report", str(tmp_path / "report.json"),
                               "-o", str(output)])
    return status, output


def test_generator_without_records(tmp_path, capsys):
    status, output = run_generator(tmp_path, tmp_path / "no_records")
    text = output.read_text()
    assert status == 0
    assert "generated by scripts/datasheet.py" in text.split("\n## ")[0]
    assert "thd_amplitude.csv) was not built" in text
    assert "spectrum.csv) was not built" in text
    assert "area of the gain DDA is not available" in text
    assert "must not be used below a closed-loop gain of 10" in text
    assert "thd_amplitude.csv is missing" in capsys.readouterr().err
    assert not (output.parent / "datasheet_thd.png").exists()
    assert (output.parent / "datasheet_response.png").is_file()


def test_generator_with_records(tmp_path):
    status, output = run_generator(tmp_path, CASES)
    text = output.read_text()
    assert status == 0
    assert "It names run T1." in text
    assert (output.parent / "datasheet_thd.png").is_file()
    assert (output.parent / "datasheet_spectrum.png").is_file()


def test_generator_without_values_fails(tmp_path, capsys):
    missing = tmp_path / "values.csv"
    status, output = run_generator(tmp_path, CASES, values=missing)
    assert status == 1
    assert f"{missing}: no such values file" in capsys.readouterr().err
    assert not output.exists()
