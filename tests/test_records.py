import numpy as np
import pytest
from conftest import CASES

from arlet.errors import MeasurementError
from arlet.records import ant_tone_gain_db, antenna_impedance, balance_lines, bank_thresholds, outside_model


def test_antenna_on_the_circle_as_the_deck_builds_it():
    # the deck's series resistance and reactance for gamma 0.13 at angle a
    for antenna, points in ((1, 16), (5, 16), (12, 16), (3, 8)):
        angle = (antenna - 1) * 2 * np.pi / points
        scale = 1 - 2 * 0.13 * np.cos(angle) + 0.13 ** 2
        impedance = antenna_impedance(antenna, points)
        assert impedance.real == pytest.approx(50 * (1 - 0.13 ** 2) / scale, rel=1e-12)
        assert impedance.imag == pytest.approx(100 * 0.13 * np.sin(angle) / scale, rel=1e-12)


def test_antenna_at_quarter_turn_is_inductive():
    assert antenna_impedance(5, 16).imag > 0
    assert antenna_impedance(13, 16).imag < 0


def test_bank_thresholds_read_by_corner():
    assert bank_thresholds(CASES / "bank_thresholds.rst") == {"tt": (15.0, "above"),
                                                               "ss_hot": (11.52, "at")}


def test_points_outside_the_model():
    assert outside_model(12.5, (11.52, "at")) == "outside the model"
    assert outside_model(10.0, (11.52, "at")) == ""
    assert outside_model(15.0, (15.0, "above")) == ""
    assert outside_model(17.5, (15.0, "above")) == "beyond the bank record"
    assert outside_model(-10.0, (-10.0, "below")) == "outside the model"
    assert outside_model(0.0, None) == "bank not measured"


def test_bank_thresholds_missing_record_fails():
    with pytest.raises(MeasurementError, match="missing"):
        bank_thresholds(CASES / "nokit.rst")


def test_bank_thresholds_without_a_line_fails():
    with pytest.raises(MeasurementError, match="no threshold"):
        bank_thresholds(CASES / "garbled.txt")


def test_ant_tone_gain_of_a_known_stage():
    t = np.arange(0, 15e-9, 0.25e-12)
    emf = 2e-3
    ant = emf * np.sin(2 * np.pi * 28.25e9 * t)
    tx = 0.4 * np.sin(2 * np.pi * 28e9 * t)
    # 2 V/V on the ANT tone into 100 ohm from a 50 ohm source: 4 * 4 * 50 / 100 = 8, 9.03 dB
    out = 2.0 * ant + 0.01 * tx
    table = {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2, "v(ant_source)": ant}
    assert ant_tone_gain_db(table) == pytest.approx(10 * np.log10(8.0), abs=1e-3)


def test_balance_lines_give_the_difference_with_its_sign():
    lines = balance_lines({"tt": {"iso_model_db": 37.1, "iso_transistor_db": 44.8},
                           "ss_hot": {"iso_model_db": 40.0, "iso_transistor_db": 38.5}})
    assert "- tt: 37.1 dB on the model, 44.8 dB on transistors, -7.7 dB apart." in lines
    assert "- ss_hot: 40.0 dB on the model, 38.5 dB on transistors, +1.5 dB apart." in lines


def test_balance_lines_need_both_isolations():
    with pytest.raises(KeyError):
        balance_lines({"tt": {"iso_model_db": 37.1}})
