"""Known-answer tests of the model's records: THD crossings, the current scale for an aim, and
short runs of the records themselves."""

import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import records
from model.parameters import load

ROOT = Path(__file__).resolve().parents[1]
HAND_MADE = ROOT / "tests" / "cases" / "model_params_tt.json"


def test_crossing_of_a_known_thd_line():
    # THD rising 40 dB a decade from -80 dBc at 25 mVpp crosses -40 dBc at 250 mVpp
    amplitudes = [25, 50, 100, 200, 400, 600]
    thd = [-80 + 40 * np.log10(a / 25) for a in amplitudes]
    assert records.crossing(amplitudes, thd, -40) == pytest.approx(250, rel=1e-9)
    assert records.crossing(amplitudes, thd, -46) == pytest.approx(25 * 10 ** (34 / 40), rel=1e-9)
    assert records.crossing(amplitudes, [t - 40 for t in thd], -40) is None


def test_crossing_refuses_bad_sweeps():
    with pytest.raises(MeasureError):
        records.crossing([25, 50], [-30, -20], -40)
    with pytest.raises(MeasureError):
        records.crossing([50, 25], [-80, -20], -40)
    with pytest.raises(MeasureError):
        records.crossing([25], [-80], -40)


def test_scale_for_aim_gives_that_aim_back():
    params = load(HAND_MADE)
    for aim, code in ((-0.75, 0), (-0.25, 0), (3.25, 3), (17.75, 18), (30.75, 31), (31.75, 31)):
        scaled = params.scaled(records.scale_for_aim(params, aim))
        nearest, got = scaled.nearest_code()
        assert got == pytest.approx(aim, abs=1e-9)
        assert nearest == code

    # more current, faster ramp, lower code
    assert records.scale_for_aim(params, 5.0) > records.scale_for_aim(params, 25.0)


def test_scaling_touches_currents_only():
    params = load(HAND_MADE)
    scaled = params.scaled(1.2)
    assert scaled.unit_gm_s[7] == pytest.approx(1.2 * params.unit_gm_s[7])
    assert scaled.replica_gm_s[30] == pytest.approx(1.2 * params.replica_gm_s[30])
    assert scaled.buffer2["pole_hz"] == pytest.approx(1.2 * params.buffer2["pole_hz"])
    assert scaled.c1_f == params.c1_f and scaled.divider == params.divider
    assert params.unit_gm_s[7] != scaled.unit_gm_s[7]


def read_record(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith(f"# parameters: {HAND_MADE}")
    body = [line for line in lines if not line.startswith("#")]
    return list(csv.DictReader(body))


def test_short_thd_record_follows_the_cubic_law(tmp_path, monkeypatch):
    # A pair's third harmonic grows as the amplitude squared, 12 dB for each doubling.
    monkeypatch.setattr(records, "AMPLITUDES_MVPP", (25, 50))
    params = load(HAND_MADE)
    writer = records.Writer(tmp_path, HAND_MADE, params.corner)
    rows, crossings = records.thd_amplitude(params, tmp_path / "runs", writer)
    assert rows[1][3] - rows[0][3] == pytest.approx(12.04, abs=0.3)
    assert crossings == {-40.0: None, -46.0: None}
    table = read_record(tmp_path / "thd_amplitude.csv")
    assert [row["amplitude_mvpp"] for row in table] == ["25", "50"]


def test_short_calibration_record(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "IBIAS_NA", (60, 140))
    params = load(HAND_MADE)
    writer = records.Writer(tmp_path, HAND_MADE, params.corner)
    rows = records.calibration_ibias(params, tmp_path / "runs", writer)
    table = read_record(tmp_path / "calibration_ibias.csv")
    assert [int(row["code"]) for row in table] == [31, 1]
    assert all(row["match"] == "1" for row in table)
    assert records.plot(tmp_path, {"calibration_ibias": rows}, {}).stat().st_size > 1000


def run_records(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_records_refuse_bad_input(tmp_path):
    truncated = tmp_path / "truncated.json"
    truncated.write_text(HAND_MADE.read_text()[:300])
    done = run_records(truncated, "--out", tmp_path / "out")
    assert done.returncode != 0 and "error:" in done.stderr
    assert not list((tmp_path / "out").glob("*.csv"))

    done = run_records(HAND_MADE, "--out", tmp_path / "out", "--only", "thd_everything")
    assert done.returncode != 0 and "unknown record" in done.stderr

    done = run_records(tmp_path / "absent.json", "--out", tmp_path / "out")
    assert done.returncode != 0 and "no such parameter file" in done.stderr
