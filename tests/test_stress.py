import numpy as np
import pytest

from arlet import MeasurementError
from arlet.stress import highest_level_dbm, mos_devices, pair_peaks, worst_pair

from conftest import CASES

PHASE = np.linspace(0, 2 * np.pi, 721)


def test_devices_of_one_subcircuit_only():
    devices = mos_devices(CASES / "two_switches.spice", "pair_cell")
    # the rhigh and the hv device are left out, and so is the other subcircuit
    assert [name for name, _ in devices] == ["XN1", "XP1", "XSW"]
    assert devices[0][1] == {"drain": "inner", "gate": "EN", "source": "VSS", "body": "VSS"}
    assert devices[2][1] == {"drain": "RF", "gate": "gate", "source": "mid", "body": "VSS"}


def test_missing_cell_or_file_fails():
    with pytest.raises(MeasurementError, match="no subcircuit nokit"):
        mos_devices(CASES / "two_switches.spice", "nokit")
    with pytest.raises(MeasurementError, match="cannot read"):
        mos_devices(CASES / "nokit.spice", "pair_cell")
    with pytest.raises(MeasurementError, match="holds none"):
        mos_devices(CASES / "two_switches.spice", "other", models=("sg13_hv_pmos",))


def test_off_switch_pairs_of_known_swing():
    # drain at 0.9 V with 0.7 V peak, the gate following 0.3 of it, source held
    voltage = {"RF": 0.9 + 0.7 * np.sin(PHASE), "gate": 0.3 * np.sin(PHASE),
               "mid": np.full(PHASE.size, 0.9), "VSS": 0.0}
    peaks = {pair: peak for peak, _, pair in pair_peaks([("XSW", {"drain": "RF", "gate": "gate",
                                                                   "source": "mid", "body": "VSS"})],
                                                        voltage)}
    assert peaks[("drain", "body")] == pytest.approx(1.6, abs=1e-4)
    assert peaks[("gate", "drain")] == pytest.approx(1.3, abs=1e-4)
    assert peaks[("drain", "source")] == pytest.approx(0.7, abs=1e-4)
    assert peaks[("gate", "source")] == pytest.approx(1.2, abs=1e-4)
    assert peaks[("source", "body")] == pytest.approx(0.9, abs=1e-12)


def test_a_negative_excursion_counts():
    # a PMOS whose drain sits 1.5 V below its body
    voltage = {"d": np.full(5, -0.3), "g": np.zeros(5), "s": np.zeros(5), "b": np.full(5, 1.2)}
    peak, name, pair = worst_pair(pair_peaks([("XP", {"drain": "d", "gate": "g", "source": "s",
                                                      "body": "b"})], voltage))
    assert (peak, name, pair) == (pytest.approx(1.5), "XP", ("drain", "body"))


def test_worst_pair_in_both_orders():
    low = (1.2, "XA", ("drain", "body"))
    high = (1.5, "XB", ("gate", "drain"))
    assert worst_pair([low, high]) == high
    assert worst_pair([high, low]) == high
    with pytest.raises(MeasurementError):
        worst_pair([])


def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="no waveform for net gate"):
        pair_peaks([("XSW", {"drain": "RF", "gate": "gate", "source": "mid", "body": "VSS"})],
                   {"RF": np.ones(3), "mid": np.ones(3), "VSS": 0.0})


def test_highest_level_of_a_linear_swing():
    # 0.9 V of bias plus 0.5 V per volt of drive amplitude reaches 1.6 V at 1.4 V,
    # which is 2.92 dB above 1 V
    levels = np.array([-4.0, -2.0, 0.0, 2.0, 4.0, 6.0])
    peaks = 0.9 + 0.5 * 10 ** (levels / 20)
    level, bracketed = highest_level_dbm(levels, peaks, 1.6)
    assert bracketed
    assert level == pytest.approx(20 * np.log10(1.4), abs=1e-9)


def test_highest_level_beyond_the_sweep_is_a_bound():
    assert highest_level_dbm([1.0, 2.0, 3.0], [1.0, 1.1, 1.2], 1.6) == (3.0, False)


def test_highest_level_rejects_bad_sweeps():
    with pytest.raises(MeasurementError, match="must rise"):
        highest_level_dbm([3.0, 2.0], [1.0, 1.1], 1.6)
    with pytest.raises(MeasurementError, match="already exceeds"):
        highest_level_dbm([1.0, 2.0], [1.7, 1.8], 1.6)
    with pytest.raises(MeasurementError, match="differ in shape"):
        highest_level_dbm([1.0, 2.0], [1.7], 1.6)


def core_table(prefix):
    """bank_stress columns with the core's nets under the given path."""
    from arlet.spicedata import Table

    columns = {f"v(b{bit})": np.zeros(4) for bit in range(8)}
    columns["v(vdd12)"] = np.full(4, 1.2)
    columns[f"{prefix}drain3)"] = np.array([0.9, 1.9, 0.9, -0.1])
    columns[f"{prefix}gate3)"] = np.zeros(4)
    columns[f"{prefix}source3)"] = np.full(4, 0.9)
    return Table("bank_stress_tran.txt", columns)


def test_core_waveforms_under_grounded_core():
    from arlet.post import _core_waveforms

    voltage = _core_waveforms(core_table("v(xdut.xcore.xcore."), slice(None))
    device = [("XSW3", {"drain": "drain3", "gate": "gate3", "source": "source3", "body": "VSS"})]
    peak, name, pair = worst_pair(pair_peaks(device, voltage))
    assert (peak, name, pair) == (pytest.approx(1.9), "XSW3", ("gate", "drain"))
    assert voltage["VSS"] == 0.0 and voltage["VDD12"][0] == pytest.approx(1.2)


def test_core_waveforms_of_another_level_are_not_read():
    from arlet.post import _core_waveforms

    voltage = _core_waveforms(core_table("v(xdut.xcore."), slice(None))
    with pytest.raises(MeasurementError, match="no waveform for net gate3"):
        pair_peaks([("XSW3", {"drain": "drain3", "gate": "gate3", "source": "source3", "body": "VSS"})], voltage)
