import shutil

import numpy as np
import pytest

from arlet import MeasurementError
from arlet.bank_record import main, read_run, search, threshold

from conftest import CASES

CARRIER = 28e9
# the AC case is 40 + j10 ohm
Z_SMALL = 40 + 10j
GAMMA_SMALL = (Z_SMALL - 50) / (Z_SMALL + 50)
# 30 - j40 ohm reflects -j0.5 against 50 ohm
Z_LARGE = 30 - 40j


def write_transient(path, tx_dbm=10.0, code=132, emf_scale=1.0, seed=7):
    """A 4 ns port record at Z_LARGE with a DC offset and harmonics, driven from 50 ohm."""
    nominal = 0.5e-12
    steps = nominal * np.random.default_rng(seed).uniform(0.6, 1.4, int(4e-9 / nominal) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < 4e-9], 4e-9)
    emf = emf_scale * np.sqrt(8 * 50 * 1e-3 * 10 ** ((tx_dbm - 3) / 10))
    current = emf / (Z_LARGE + 50)
    carrier = np.exp(2j * np.pi * CARRIER * t + 0.4j)
    i = np.real(current * carrier) + 1e-3 + 0.2 * abs(current) * np.cos(4 * np.pi * CARRIER * t)
    v = np.real(Z_LARGE * current * carrier) + 0.6 + 0.1 * emf * np.sin(6 * np.pi * CARRIER * t)
    source = np.real(emf * carrier)
    rows = "".join(f" {a:.12e} {code:.1f} {tx_dbm:.6e} {b:.12e} {c:.12e} {d:.12e}\n"
                   for a, b, c, d in zip(t, v, source, i))
    path.write_text(" time codes tx_dbm v(bal) v(source) current\n" + rows)


@pytest.fixture
def run_folder(tmp_path):
    shutil.copy(CASES / "bank_large_signal_ac.txt", tmp_path)
    write_transient(tmp_path / "bank_large_signal_tran.txt")
    return tmp_path


def test_impedance_of_a_known_port(run_folder):
    run = read_run(run_folder, code=132, tx_dbm=10.0)
    assert run.z_small == pytest.approx(Z_SMALL, rel=1e-9)
    assert run.gamma_small == pytest.approx(GAMMA_SMALL, rel=1e-9)
    assert run.z_large == pytest.approx(Z_LARGE, abs=1e-3)
    assert run.gamma_large == pytest.approx(-0.5j, abs=1e-5)
    assert run.delta == pytest.approx(abs(-0.5j - GAMMA_SMALL), abs=1e-5)
    assert run.bal_dbm == pytest.approx(7.0, abs=1e-4)
    assert run.drift < 1e-5


def test_run_at_another_code_or_power_fails(run_folder):
    with pytest.raises(MeasurementError, match="code 132, not 131"):
        read_run(run_folder, code=131)
    with pytest.raises(MeasurementError, match="10 dBm TX, not 12"):
        read_run(run_folder, tx_dbm=12.0)


def test_drive_that_misses_its_power_fails(run_folder):
    # twice the EMF is 6 dB too much at BAL
    write_transient(run_folder / "bank_large_signal_tran.txt", emf_scale=2.0)
    with pytest.raises(MeasurementError, match="13.021 dBm available"):
        read_run(run_folder)


def test_missing_or_garbled_run_fails(tmp_path):
    shutil.copy(CASES / "bank_large_signal_ac.txt", tmp_path)
    with pytest.raises(MeasurementError, match="file is missing"):
        read_run(tmp_path)
    shutil.copy(CASES / "bank_large_signal_garbled.txt", tmp_path / "bank_large_signal_tran.txt")
    with pytest.raises(MeasurementError, match="unreadable value"):
        read_run(tmp_path)
    assert main(["bank_record", "post", str(tmp_path)]) == 1


def test_threshold_between_unequal_points_in_either_order():
    rising = [(0.0, 0.03), (5.0, 0.13)]
    assert threshold(rising) == (pytest.approx(1.0), "crossed")
    assert threshold(rising[::-1]) == (pytest.approx(1.0), "crossed")
    falling = [(0.0, 0.13), (5.0, 0.03)]
    assert threshold(falling) == (0.0, "below")
    assert threshold(falling[::-1]) == (0.0, "below")
    assert threshold([(5.0, 0.03), (0.0, 0.01)]) == (5.0, "above")


def test_threshold_is_the_first_crossing():
    points = [(10.0, 0.09), (-10.0, 0.01), (5.0, 0.04), (0.0, 0.06)]
    assert threshold(points) == (pytest.approx(-2.0), "crossed")


def test_search_bisects_the_first_crossing():
    calls = []

    def measure(power):
        calls.append(power)
        return 0.05 * 10 ** ((power - 7.3) / 20)

    points = search(measure)
    assert len(calls) == 10
    assert calls[:6] == [-10.0, -5.0, 0.0, 5.0, 10.0, 15.0]
    assert calls[6:] == [7.5, 6.25, 6.875, 7.1875]
    power, kind = threshold(points)
    assert kind == "crossed"
    assert power == pytest.approx(7.3, abs=0.01)


def test_search_without_a_crossing_does_not_bisect():
    assert len(search(lambda power: 0.01)) == 6
    assert threshold(search(lambda power: 0.01)) == (15.0, "above")
    assert threshold(search(lambda power: 0.2 - 0.01 * power)) == (-10.0, "below")
