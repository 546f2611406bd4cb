import numpy as np
import pytest
import skrf

from arlet import MeasurementError
from arlet.rf import (
    edwards_sinsky_mu,
    noise_figure_db,
    reflection,
    relative_isolation_db,
    transducer_gain_db,
    two_port_s,
)
from arlet.spicedata import read_table

BOLTZMANN = 1.380649e-23


def excitations(folder):
    runs = []
    for name in ("forward", "reverse"):
        table = read_table(folder / f"{name}.txt", rows=16)
        runs.append((table["v(p1)"], table["i(Vm1)"], table["v(p2)"], table["i(Vm2)"]))
    return runs


def test_reflection_uses_current_into_the_port():
    # 100 ohm load on a 50 ohm reference
    assert reflection(1.0, 0.01, 50) == pytest.approx(1 / 3)
    # a source pushing current out of the port looks like -100 ohm
    assert reflection(1.0, -0.01, 50) == pytest.approx(3.0)
    # 50 + j50 ohm
    assert reflection(50 + 50j, 1.0, 50) == pytest.approx(50j / (100 + 50j))


def test_transducer_gain_of_known_terminations():
    # matched 6 dB pad with 1 V EMF: 0.25 V on 50 ohm
    assert transducer_gain_db(0.25, 50, 1.0, 50) == pytest.approx(-6.0206, abs=1e-4)
    # 0.5 V on 100 ohm from a 50 ohm source: half the available power
    assert transducer_gain_db(0.5, 100, 1.0, 50) == pytest.approx(-3.0103, abs=1e-4)
    # full available power into a matched load
    assert transducer_gain_db(0.5j, 50, 1.0, 50) == pytest.approx(0.0, abs=1e-12)


def test_relative_isolation_scales_to_equal_available_power():
    # 40 dB voltage ratio, and the 25 ohm TX source has twice the available power
    value = relative_isolation_db(0.1, 0.001, 1.0, 50, 1.0, 25)
    assert value == pytest.approx(40 + 10 * np.log10(2), abs=1e-9)
    # the same response from twice the TX EMF means 6 dB less coupling
    value = relative_isolation_db(0.1, 0.001, 1.0, 50, 2.0, 25)
    assert value == pytest.approx(40 + 10 * np.log10(2) + 20 * np.log10(2), abs=1e-9)
    # the ANT path better than the TX path gives a positive number
    assert relative_isolation_db(0.2, 0.1, 1.0, 50, 1.0, 50) == pytest.approx(6.0206, abs=1e-4)


def test_noise_figure_formula():
    # noise equal to the source's own thermal noise at 290 K gives 3 dB
    density = np.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise_figure_db(density, r_source=50) == pytest.approx(10 * np.log10(2), abs=1e-6)
    # the same density on a 100 ohm source
    assert noise_figure_db(density, r_source=100) == pytest.approx(10 * np.log10(1.5), abs=1e-6)
    assert noise_figure_db(0.0, r_source=50) == 0.0
    with pytest.raises(MeasurementError):
        noise_figure_db(-1e-9, r_source=50)


def test_mu_of_a_hand_computed_unstable_two_port():
    # delta = 0.1 - 1 = -0.9, |S22 - delta S11*| = 0.65, |S12 S21| = 1
    s = np.array([[0.5, 0.5], [2.0, 0.2]])
    assert edwards_sinsky_mu(s) == pytest.approx(0.75 / 1.65, abs=1e-12)
    assert edwards_sinsky_mu(s) < 1


def test_mu_of_hand_computed_stable_two_ports():
    # matched pad: delta = -0.25, denominator 0 + 0.25
    pad = np.array([[0.0, 0.5], [0.5, 0.0]])
    assert edwards_sinsky_mu(pad) == pytest.approx(4.0, abs=1e-12)
    # delta = -0.1 + 0.12j, S22 - delta conj(S11) = 0.364 - 0.03j
    amplifier = np.array([[0.3j, 0.05], [2.0, 0.4]])
    expected = 0.91 / (np.hypot(0.364, 0.03) + 0.1)
    assert edwards_sinsky_mu(amplifier) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(1.956004, abs=1e-6)


def test_mu_over_frequency_keeps_shape():
    s = np.stack([np.array([[0.0, 0.5], [0.5, 0.0]]), np.array([[0.5, 0.5], [2.0, 0.2]])])
    assert np.allclose(edwards_sinsky_mu(s), [4.0, 0.75 / 1.65])


def test_matched_pad_from_ngspice(run_deck):
    forward, reverse = excitations(run_deck("pad_two_port.sp"))
    s = two_port_s(forward, reverse, z0=(50, 50))
    assert s.shape == (16, 2, 2)
    assert np.all(np.abs(s[:, 0, 0]) < 1e-3)
    assert np.all(np.abs(s[:, 1, 1]) < 1e-3)
    assert np.all(np.abs(s[:, 1, 0] - 0.5) < 1e-3)
    assert np.all(np.abs(s[:, 0, 1] - 0.5) < 1e-3)
    assert np.all(edwards_sinsky_mu(s) > 3.9)


def test_waves_agree_with_scikit_rf_from_z(run_deck):
    forward, reverse = excitations(run_deck("pad_two_port.sp"))
    voltage = np.array([[forward[0], reverse[0]], [forward[2], reverse[2]]]).transpose(2, 0, 1)
    current = np.array([[forward[1], reverse[1]], [forward[3], reverse[3]]]).transpose(2, 0, 1)
    z = voltage @ np.linalg.inv(current)
    z0 = np.tile([50.0, 100.0], (z.shape[0], 1))
    expected = skrf.network.z2s(z, z0, s_def="power")
    assert np.allclose(two_port_s(forward, reverse, z0=(50.0, 100.0)), expected, atol=1e-9)


def test_series_resistor_between_unequal_ports(run_deck):
    # 50 ohm in series from a 50 ohm port to a 100 ohm port:
    # S11 = (150 - 50) / 200, S22 = (100 - 100) / 200,
    # |S21|^2 = (E/2)^2 / (2 * 100) over E^2 / (8 * 50) = 1/2
    forward, reverse = excitations(run_deck("series_two_port.sp"))
    s = two_port_s(forward, reverse, z0=(50, 100))
    assert np.allclose(s[:, 0, 0], 0.5, atol=1e-6)
    assert np.allclose(s[:, 1, 1], 0.0, atol=1e-6)
    assert np.allclose(s[:, 1, 0], np.sqrt(0.5), atol=1e-6)
    assert np.allclose(s[:, 0, 1], np.sqrt(0.5), atol=1e-6)


def test_dependent_excitations_raise():
    run = (np.ones(3), np.full(3, 0.01), np.full(3, 0.5), np.full(3, -0.01))
    with pytest.raises(MeasurementError, match="not independent"):
        two_port_s(run, run, z0=(50, 100))


def test_pad_noise_figure_at_85_c(run_deck):
    table = read_table(run_deck("pad_noise.sp") / "noise.txt", rows=16)
    expected = 10 * np.log10(1 + (4 - 1) * 358.15 / 290)
    assert expected == pytest.approx(6.73, abs=0.005)
    figure = noise_figure_db(table["inoise_spectrum"], r_source=50)
    assert np.all(np.abs(figure - expected) < 0.02)
