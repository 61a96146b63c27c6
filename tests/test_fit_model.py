import sys
from pathlib import Path

import numpy as np
import pytest

from model import fit
from rfmeasure import write_wrdata

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import fit_model  # noqa: E402
import linearity  # noqa: E402

TANH_GAIN = 4.0
TANH_SATURATION = 0.5


@pytest.mark.parametrize("block, line, drive", [
    ("stage2", "Xstage2 X1S X2 ", "Vdrive X1S X1 dc 0"),
    ("buffer", "Xbuffer X2S RFOUT ", "Vdrive X2S X2 dc 0"),
])
def test_block_input_split_from_its_driver(block, line, drive):
    text = fit_model.split_top(block)
    assert line in text and drive in text
    assert text.count("Vdrive") == 1
    assert fit_model.split_top("input") == fit_model.TOP.read_text()


def test_split_without_the_instance_fails(tmp_path, monkeypatch):
    top = tmp_path / "biora.spice"
    top.write_text(".subckt biora RFIN RFOUT EN VDD VSS\nXbuffer X2 RFOUT VBT VDD VSS buffer\n.ends biora\n")
    monkeypatch.setattr(fit_model, "TOP", top)
    with pytest.raises(fit_model.ModelError, match="Xstage2 X1"):
        fit_model.split_top("stage2")


def test_spice_numbers():
    assert fit_model.spice_number("3.5566m") == pytest.approx(3.5566e-3)
    assert fit_model.spice_number("2meg") == pytest.approx(2e6)
    assert fit_model.spice_number("11.247M") == pytest.approx(11.247e-3)
    with pytest.raises(fit_model.ModelError):
        fit_model.spice_number("3.5x")


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_model, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(fit_model.ModelError, match="make model"):
        fit_model.run(tmp_path, "header.spice", "cells.spice", "tt")


def test_section_miss_names_the_block(tmp_path, monkeypatch):
    frequency = np.linspace(0.5e9, 20e9, 391)
    known = fit.Block(2.5, [(0.0, 1.2, 0.0, 3.0, 16.0), (0.3, 0.0, 90.0, 4.0, 100.0)])
    (tmp_path / "stage2").mkdir()
    write_wrdata(tmp_path / "stage2" / "response.txt", frequency,
                 [np.ones(frequency.shape, dtype=complex), known.response(frequency)])
    monkeypatch.setattr(fit_model, "SECTIONS", {"stage2": 1})
    with pytest.raises(fit.FitError, match="^stage2: 1 sections miss"):
        fit_model.fit_blocks(tmp_path)


def tanh_card():
    return fit.model_card([fit.Block(TANH_GAIN, [], TANH_SATURATION), fit.Block(1.0, []), fit.Block(1.0, [])], 0.0, 0.0)


@pytest.mark.parametrize("frequency", [3.1e9, 10.6e9])
def test_model_linearity_of_a_known_tanh(tmp_path, osdi, monkeypatch, frequency):
    monkeypatch.setattr(fit_model, "OSDI", osdi)
    card = tanh_card()

    p1db = fit_model.one_db_point(tmp_path / "tone", card, frequency)
    assert p1db == pytest.approx(fit.matched_input_dbm(fit.tanh_p1db(TANH_GAIN, TANH_SATURATION)), abs=0.2)

    tones = (frequency - linearity.SPACING / 2, frequency + linearity.SPACING / 2)
    iip3 = fit_model.model_twotone(tmp_path / "twotone", card, tones, linearity.POWERS, linearity.WINDOW)
    assert iip3 == pytest.approx(fit.matched_input_dbm(fit.tanh_iip3(TANH_GAIN, TANH_SATURATION)), abs=0.5)


def test_linearity_without_a_run_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1
    assert "is missing" in capsys.readouterr().err
