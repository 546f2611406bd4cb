import pytest
from conftest import CASES

from arlet.errors import MeasurementError
from arlet.model_check import model_gain_db


def test_gain_read_from_the_model_log():
    assert model_gain_db(CASES / "model_command.log") == 11.147


def test_missing_log_fails():
    with pytest.raises(MeasurementError, match="missing"):
        model_gain_db(CASES / "nokit.log")


def test_log_without_gain_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        model_gain_db(CASES / "garbled.txt")


def test_log_with_two_gains_fails():
    with pytest.raises(MeasurementError, match="2 times"):
        model_gain_db(CASES / "model_command_twice.log")
