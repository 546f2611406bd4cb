import numpy as np
import pytest

from arlet import post
from arlet.errors import MeasurementError


def write_table(path, columns):
    """Write columns (name, values) in the wrdata layout; complex values take two columns."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in np.array(data).T:
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def rx_ac_folder(tmp_path, deck_code, best=166, antenna_ohm=50.0):
    codes = np.arange(256.0)
    vrx_tx = np.full(256, 0.1 + 0j)
    vrx_tx[best] = 0.001
    write_table(tmp_path / "rx_ac_codes.txt",
                [("frequency", np.full(256, 28e9)), ("codes", codes),
                 ("ant_resistance", np.full(256, antenna_ohm)),
                 ("vrx_ant", np.full(256, 1.0 + 0j)), ("vrx_tx", vrx_tx)])
    frequency = np.linspace(27e9, 29e9, 5)
    # 0.5 V over 10 mA is 50 ohm, except the first point, where Gamma is 0.1
    current = np.full(5, 0.01 + 0j)
    voltage = np.full(5, 0.5 + 0j)
    voltage[0] = 0.5 * 1.1 / 0.9
    write_table(tmp_path / "rx_ac_best.txt",
                [("frequency", frequency), ("codes", np.full(5, float(deck_code))),
                 ("v(ant)", voltage), ("iant", current), ("vout", np.full(5, 2.0 + 0j))])
    write_table(tmp_path / "rx_ac_noise.txt",
                [("frequency", [28e9]), ("codes", [float(deck_code)]),
                 ("inoise_spectrum", [1.0e-9]), ("onoise_spectrum", [3.0e-9])])
    return tmp_path


def test_rx_ac_figures(tmp_path):
    figures = post.rx_ac(rx_ac_folder(tmp_path, 166))
    assert figures["code"] == 166
    assert figures["edge_lsb"] == 5
    # 60 dB from the voltages and 3 dB for 50 against 25 ohm
    assert figures["iso_db"] == pytest.approx(60 + 10 * np.log10(2), abs=1e-3)
    # 2 V into 100 ohm from a 1 V source behind 50 ohm: 10 log(0.02 / 0.0025)
    assert figures["gain_db"] == pytest.approx(10 * np.log10(8), abs=1e-3)
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-3)


def test_rx_ac_isolation_takes_the_antenna_resistance(tmp_path):
    # a 100 ohm antenna has half the available power of 50 ohm for the same EMF
    figures = post.rx_ac(rx_ac_folder(tmp_path, 166, antenna_ohm=100.0))
    assert figures["iso_db"] == pytest.approx(60 + 10 * np.log10(4), abs=1e-3)


def test_rx_ac_refuses_a_deck_at_another_code(tmp_path):
    with pytest.raises(MeasurementError, match="isolates better"):
        post.rx_ac(rx_ac_folder(tmp_path, 165))


def test_rx_ac_refuses_a_short_table(tmp_path):
    folder = rx_ac_folder(tmp_path, 166)
    lines = (folder / "rx_ac_codes.txt").read_text().splitlines()
    (folder / "rx_ac_codes.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        post.rx_ac(folder)


def test_falling_edge_at_half_swing():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 1.2, 0.0)
    v[500:511] = np.linspace(1.2, 0.0, 11)
    assert post._falling_edge(t, v) == pytest.approx(5.05e-9, abs=1e-12)


def test_falling_edge_needs_a_release():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        post._falling_edge(t, np.zeros_like(t))


def test_main_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "rx_ac"]) == 2
    assert post.main(["post", "nobench", "."]) == 2
