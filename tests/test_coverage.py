import pytest

from arlet.coverage import antenna_impedance, verdict


def test_antennas_on_the_circle():
    assert antenna_impedance(0) == 50
    # 0 degrees is the highest resistance, 180 degrees the lowest
    assert antenna_impedance(1) == pytest.approx(50 * 1.13 / 0.87)
    assert antenna_impedance(5) == pytest.approx(50 * 0.87 / 1.13)
    # 90 degrees is inductive, 270 degrees capacitive
    assert antenna_impedance(3).imag > 0 > antenna_impedance(7).imag
    for antenna in range(1, 9):
        gamma = (antenna_impedance(antenna) - 50) / (antenna_impedance(antenna) + 50)
        assert abs(gamma) == pytest.approx(0.13)


def test_edge_rule():
    assert verdict({"edge_lsb": 2}) == "met"
    assert verdict({"edge_lsb": 1}) == "missed"
    assert verdict({"edge_lsb": 0}) == "missed"
    assert verdict(None) == "no result"
