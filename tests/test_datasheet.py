import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"


def make_datasheet(run, out):
    return subprocess.run(
        [sys.executable, str(ROOT / "doc" / "datasheet.py"), str(run),
         "--config", str(CASE / "biora.toml"), "--doc", str(out / "doc"), "--touchstone", str(out / "touchstone")],
        capture_output=True, text=True)


def table(path):
    """Rows of the generated list-table by parameter, each a list of its cells."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[6:].strip())
    heading = rows[0]
    return {cells[0]: dict(zip(heading, cells)) for cells in rows[1:]}


@pytest.fixture
def run(tmp_path):
    return Path(shutil.copytree(CASE / "run", tmp_path / "run"))


def test_table_plots_and_touchstone(run, tmp_path):
    result = make_datasheet(run, tmp_path)
    assert result.returncode == 0, result.stderr

    characteristics = tmp_path / "doc" / "characteristics.rst"
    first = characteristics.read_text().splitlines()[0]
    assert "doc/datasheet.py" in first and str(run) in first and "not edit" in first.lower()

    rows = table(characteristics)
    assert len(rows) == 3
    s21 = rows["S21, 3.1 to 10.6 GHz"]
    assert (s21["min"], s21["typ"], s21["max"]) == ("13.1", "13.1", "15.4")
    assert (s21["corners"], s21["status"], s21["source"]) == ("2 corners", "met", "extracted core")

    model = rows["model against the transistors, S21 at 6.85 GHz"]
    assert (model["typ"], model["corners"], model["source"]) == ("0.42", "tt only", "model")

    iip3 = rows["two-tone IIP3 at 6.85 GHz, model"]
    assert (iip3["typ"], iip3["status"], iip3["source"]) == ("not measured", "not measured (stretch)", "model")

    plots = sorted((tmp_path / "doc" / "datasheet").glob("*.png"))
    assert len(plots) == 7
    for plot in plots:
        with Image.open(plot) as picture:
            assert picture.text["Software"] == "doc/datasheet.py"
            assert str(run) in picture.text["Source"]

    for corner in ("tt", "slow_cold"):
        touchstone = (tmp_path / "touchstone" / f"biora_{corner}.s2p").read_text()
        assert touchstone.startswith("!") and str(run) in touchstone.splitlines()[0]


def test_missing_wrdata_file_fails(run, tmp_path):
    (run / "spec" / "noise" / "slow_cold" / "noise_gain.txt").unlink()
    result = make_datasheet(run, tmp_path)
    assert result.returncode != 0
    assert "slow_cold/noise_gain.txt: file not found" in result.stderr
    assert not (tmp_path / "doc" / "characteristics.rst").exists()


def test_garbled_values_line_fails(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("s21,slow_cold,15.4,dB", "s21,slow_cold,15.4 dB,dB"))
    result = make_datasheet(run, tmp_path)
    assert result.returncode != 0
    assert "values.csv, line 3" in result.stderr
    assert not (tmp_path / "doc" / "characteristics.rst").exists()


def test_missing_run_folder_fails(tmp_path):
    result = make_datasheet(tmp_path / "nowhere", tmp_path)
    assert result.returncode != 0
    assert "run folder" in result.stderr and "not found" in result.stderr
