import pytest

from arlet.errors import MeasurementError
from arlet.receiver import mismatch_sample

KIT = "/kit/models"


def header(tmp_path, monkeypatch, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))


def test_a_corner_header_is_no_sample(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, f"* tt\n.lib {KIT}/cornerMOSlv.lib mos_tt\n.lib {KIT}/cornerRES.lib res_typ\n")
    assert mismatch_sample() is False


def test_mismatch_libraries_make_a_sample(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch,
           f"* tt\n.lib {KIT}/cornerMOSlv.lib mos_tt_mismatch\n.lib {KIT}/cornerDIO.lib dio_tt\n")
    assert mismatch_sample() is True


def test_a_header_without_libraries_fails(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, "* tt\n.temp 27\n")
    with pytest.raises(MeasurementError):
        mismatch_sample()


def test_a_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasurementError):
        mismatch_sample()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasurementError):
        mismatch_sample()
