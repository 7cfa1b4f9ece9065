# ---------------------------------------------------------------------------
# test_datasheet.py  reading of run records for the datasheet
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from r2r import datasheet

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_run"


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)

    # the run's netlists tell its source: one block drawn, one schematic
    (folder / "netlists").mkdir()
    (folder / "netlists" / "r2r_input.spice").write_text("")
    (folder / "netlists" / "r2r_bias.schematic.spice").write_text("")
    return folder


# ---------------------------------------------------------------- known answers

def test_supply_rejection_known_answer(run_folder):
    curve = datasheet.read_psrr(datasheet.Run([run_folder]))
    for vcm, expected in (("0.15", 60.0), ("0.9", 40.0), ("1.65", 20.0)):
        frequency, rejection = curve.data[vcm]
        assert frequency[0] == pytest.approx(1e3)
        assert rejection == pytest.approx(np.full(len(frequency), expected), abs=1e-9)
    assert curve.label == "schematic, core extracted"


def test_noise_known_answer(run_folder):
    curve = datasheet.read_noise(datasheet.Run([run_folder]))
    frequency, density = curve.data["0.9"]
    assert density[0] == pytest.approx(110e-9)
    assert density[np.flatnonzero(frequency == 1e6)[0]] == pytest.approx(10.1e-9)


def test_table_gives_min_typical_max(run_folder):
    config = {"supply_rejection": {"name": "supply_rejection", "figure": "psrr.psrr_10k_db", "min": 46,
                                   "unit": "dB", "about": "supply rejection at 10 kHz",
                                   "at": {"vcm": [0.15, 0.9, 1.65]}}}
    (line,) = datasheet.table_lines(config, datasheet.Run([run_folder]), ["supply_rejection"])
    assert line[0] == "Supply rejection at 10 kHz"
    assert line[2:7] == ["20.0", "40.0", "60.0", "dB", "at least 46"]
    assert line[7] == "schematic"


def test_a_later_folder_replaces_rows(run_folder, tmp_path):
    later = tmp_path / "later"
    (later / "spec").mkdir(parents=True)
    (later / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nsupply_rejection,tt vcm=0.9,41,dB,schematic\n")
    run = datasheet.Run([run_folder, later])
    assert run.row("supply_rejection", corner="tt", vcm="0.9").value == 41
    assert run.row("supply_rejection", corner="tt", vcm="0.15").value == 60


def test_values_read_samples_and_statistics(run_folder):
    rows = datasheet.read_values(run_folder / "spec" / "values.csv", 0)
    sigma = next(row for row in rows if row.name == "offset_sigma")
    assert (sigma.corner, sigma.params, sigma.sample) == ("tt", {"vcm": "0.9"}, None)
    sample = next(row for row in rows if row.name == "gm_variation_mismatch")
    assert (sample.corner, sample.sample, sample.value) == ("tt", 3, 4.5)


# ---------------------------------------------------------------- refusals

def test_record_from_another_run_is_refused(run_folder):
    values = run_folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("supply_rejection,tt vcm=0.9,40,", "supply_rejection,tt vcm=0.9,34,"))
    with pytest.raises(datasheet.Error, match="not from one run"):
        datasheet.read_psrr(datasheet.Run([run_folder]))


def test_missing_record_fails(run_folder):
    (run_folder / "spec" / "noise" / "tt_vcm_1.65" / "noise.dat").unlink()
    with pytest.raises(datasheet.Error, match="no record"):
        datasheet.read_noise(datasheet.Run([run_folder]))


def test_missing_run_fails(run_folder):
    shutil.rmtree(run_folder / "spec" / "psrr" / "tt_vcm_0.15")
    with pytest.raises(datasheet.Error, match="no run psrr/tt_vcm_0.15"):
        datasheet.read_psrr(datasheet.Run([run_folder]))


def test_garbled_record_fails(run_folder):
    record = run_folder / "spec" / "noise" / "tt_vcm_0.9" / "noise.dat"
    record.write_text(" frequency density\n 1e3 1.1e-7\n 1e4 two\n")
    with pytest.raises(datasheet.Error, match="not numbers"):
        datasheet.read_noise(datasheet.Run([run_folder]))


def test_garbled_values_fail(run_folder):
    values = run_folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",10.1,", ",ten,", 1))
    with pytest.raises(datasheet.Error, match="is not a number"):
        datasheet.Run([run_folder])


def test_missing_folder_fails_and_writes_nothing(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "absent"), "--doc", str(tmp_path)]) == 1
    assert "holds no run" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
