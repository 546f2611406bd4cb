import numpy as np
import pytest

from arlet import MeasurementError
from arlet.code_change import (NETS, Change, Run, change_time, cycle_means, device_peaks, measure, net_index,
                               read_pair_peaks, run_rows, seconds)
from arlet.spicedata import read_table
from arlet.stress import worst_pair

CARRIER = 28e9
STEP = 1 / CARRIER / 20
SWITCH = ("XSW3", {"drain": "drain3", "gate": "gate3", "source": "source3", "body": "VSS"})
RAIL_DRIVER = ("XPC7", {"drain": "bias7", "gate": "drive7", "source": "off_level", "body": "VDD12"})


def pair_lines(values=None):
    """A pair_peak line for every pair of every bit, 0.1 V unless values names it."""
    values = values or {}
    lines = []
    for bit in range(8):
        for first in range(len(NETS)):
            for second in range(first + 1, len(NETS)):
                peaks = values.get((bit, first, second), (0.1, 0.1, 0.1))
                lines.append(f"pair_peak {bit} {first} {second} " + " ".join(f"{p:g}" for p in peaks))
    return "\n".join(lines) + "\n"


def test_net_index():
    assert net_index("drain3") == (3, 0)
    assert net_index("B7") == (7, 6)
    assert net_index("off_level") == (None, 7)
    assert net_index("VSS") == (None, 9)
    for net in ("drain8", "body3", "TERM"):
        with pytest.raises(MeasurementError, match="not one that the code_change deck measures"):
            net_index(net)


def test_pair_peaks_read_in_full():
    peaks = read_pair_peaks("code = 181\n" + pair_lines({(3, 0, 9): (1.2, 1.45, 0.3)}), "log")
    assert len(peaks) == 360
    assert peaks[(3, 0, 9)] == (1.2, 1.45, 0.3)


def test_missing_garbled_or_repeated_pair_peaks_fail():
    text = pair_lines()
    with pytest.raises(MeasurementError, match="359 pair peaks, expected 360"):
        read_pair_peaks(text.split("\n", 1)[1], "log")
    with pytest.raises(MeasurementError, match="unreadable line"):
        read_pair_peaks(text.replace("pair_peak 0 0 1 0.1 0.1 0.1", "pair_peak 0 0 1 0.1 nope 0.1"), "log")
    with pytest.raises(MeasurementError, match="unreadable line"):
        read_pair_peaks(text.replace("pair_peak 0 0 1 0.1 0.1 0.1", "pair_peak 0 0 1 0.1 0.1"), "log")
    with pytest.raises(MeasurementError, match="printed twice"):
        read_pair_peaks(text + "pair_peak 0 0 1 0.1 0.1 0.1\n", "log")
    with pytest.raises(MeasurementError, match="not a peak"):
        read_pair_peaks(text.replace("pair_peak 0 0 1 0.1 0.1 0.1", "pair_peak 0 0 1 0.1 -0.2 0.1"), "log")
    with pytest.raises(MeasurementError, match="names no pair"):
        read_pair_peaks(text.replace("pair_peak 0 0 1 ", "pair_peak 0 1 0 "), "log")


def test_worst_device_pair_in_either_order():
    devices = [SWITCH, RAIL_DRIVER]
    # drain3 to VSS against bias7 to VDD12, in the first change
    switch_worse = read_pair_peaks(pair_lines({(3, 0, 9): (0.2, 1.45, 0.2), (7, 5, 8): (0.2, 1.30, 0.2)}), "log")
    assert worst_pair(device_peaks(devices, switch_worse, "first")) == (1.45, "XSW3", ("drain", "body"))
    driver_worse = read_pair_peaks(pair_lines({(3, 0, 9): (0.2, 1.30, 0.2), (7, 5, 8): (0.2, 1.45, 0.2)}), "log")
    assert worst_pair(device_peaks(devices, driver_worse, "first")) == (1.45, "XPC7", ("drain", "body"))
    # the windows are not mixed up
    assert worst_pair(device_peaks(devices, driver_worse, "before"))[0] == 0.2


def test_shared_nets_and_a_device_of_two_bits():
    peaks = read_pair_peaks(pair_lines({(7, 7, 8): (0.4, 0.4, 0.4)}), "log")
    values = {pair: value for value, _, pair in device_peaks([RAIL_DRIVER], peaks, "second")}
    assert values[("source", "body")] == 0.4
    straddling = ("XBAD", {"drain": "drain3", "gate": "gate4", "source": "source3", "body": "VSS"})
    with pytest.raises(MeasurementError, match="does not belong to one bit"):
        device_peaks([straddling], peaks, "first")


def write_bias(path, drain, source, rail, count):
    t = np.arange(count) * STEP
    rows = "".join(f" {a:.12e} {b:.12e} {c:.12e} {d:.12e}\n"
                   for a, b, c, d in zip(t, drain(t), source(t), rail(t)))
    path.write_text(" time drain source off_level\n" + rows)


def test_change_time_of_a_known_exponential(tmp_path):
    start, tau, level = 2e-9, 2e-9, 0.8
    count = int(22e-9 / STEP)

    def bias(t):
        return np.where(t < start, 0.0, level * (1 - np.exp(-(t - start) / tau)))

    write_bias(tmp_path / "bias.txt", lambda t: bias(t) + 0.5 * np.sin(2 * np.pi * CARRIER * t),
               bias, lambda t: level + 0 * t, count)
    ends, means = cycle_means(read_table(tmp_path / "bias.txt"))
    # 1 % of the final bias after tau ln 100, to within the averaging of one period
    settled = change_time(ends, means, start, ends[-1], False, level)
    assert settled == pytest.approx(tau * np.log(100), abs=2 / CARRIER)
    # turning on, towards 0 V from the same level
    write_bias(tmp_path / "on.txt", lambda t: level - bias(t) + 0.5 * np.sin(2 * np.pi * CARRIER * t),
               lambda t: level - bias(t), lambda t: level + 0 * t, count)
    ends, means = cycle_means(read_table(tmp_path / "on.txt"))
    assert change_time(ends, means, start, ends[-1], True, level) == pytest.approx(tau * np.log(100),
                                                                                   abs=2 / CARRIER)


def test_change_not_finished_in_the_run(tmp_path):
    start, tau = 1e-9, 5e-9
    count = int(6e-9 / STEP)
    write_bias(tmp_path / "bias.txt", lambda t: 0.8 * (1 - np.exp(-np.maximum(t - start, 0) / tau)),
               lambda t: 0.8 * (1 - np.exp(-np.maximum(t - start, 0) / tau)), lambda t: 0.8 + 0 * t, count)
    ends, means = cycle_means(read_table(tmp_path / "bias.txt"))
    assert change_time(ends, means, start, ends[-1], False, 0.8) is None


def test_bias_off_the_carrier_grid_fails(tmp_path):
    count = 400
    t = np.arange(count) * STEP * 1.5
    rows = "".join(f" {a:.12e} 0.8 0.8 0.8\n" for a in t)
    (tmp_path / "bias.txt").write_text(" time drain source off_level\n" + rows)
    with pytest.raises(MeasurementError, match="not on a grid"):
        cycle_means(read_table(tmp_path / "bias.txt"))


def test_run_of_another_bit_power_or_step_fails(tmp_path):
    figures = {"code": 181, "toggle_bit": 3, "tx_dbm": 10.0, "step_v": 1.2, "toggle_s": 2e-9, "back_s": 2.02e-7}
    with pytest.raises(MeasurementError, match="toggled bit 3, not 7"):
        measure(tmp_path, figures, 7)
    with pytest.raises(MeasurementError, match="drove 7 dBm TX, not the rated 10 dBm"):
        measure(tmp_path, {**figures, "tx_dbm": 7.0}, 3)
    # bit 3 of code 181 is off, so only a rising step toggles it
    with pytest.raises(MeasurementError, match="does not toggle bit 3 of code 181"):
        measure(tmp_path, {**figures, "step_v": -1.2}, 3)
    with pytest.raises(MeasurementError, match="does not toggle bit 7 of code 181"):
        measure(tmp_path, {**figures, "toggle_bit": 7}, 7)


def test_record_rows_judge_each_change_and_show_failures():
    run = Run("ff_cold", 3, code=181, before=(1.5, "XSW3", ("drain", "body")),
              changes=[Change(True, 2.5e-7, (1.42, "XSW3", ("drain", "body")), 1.1e-7),
                       Change(False, 2.5e-7, (1.63, "XSW7", ("gate", "drain")), None)])
    rows = run_rows(run)
    assert rows[0] == ["ff_cold", "C1 MSB", "on", "1.420", "XSW3 drain to body", "0.110 us", "within"]
    assert rows[1] == ["ff_cold", "C1 MSB", "off", "1.630", "XSW7 gate to drain", "not within the 250 ns run",
                       "beyond"]
    failed = Run("tt", 7, failure="signoff sim ... exited with 1")
    assert run_rows(failed) == [["tt", "C2 MSB", "", "no result", "signoff sim ... exited with 1", "",
                                 "no result"]]


def test_window_as_signoff_takes_it():
    assert seconds("250n") == pytest.approx(2.5e-7)
    assert seconds("1.5u") == pytest.approx(1.5e-6)
    assert seconds("2e-7") == pytest.approx(2e-7)
    for text in ("250 ns", "n", "-3n", "0"):
        with pytest.raises(MeasurementError):
            seconds(text)
