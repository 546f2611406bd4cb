import numpy as np
import pytest
from scipy.optimize import brentq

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


def rx_ac_folder(tmp_path, code=166, antenna_ohm=50.0, noise_code=None):
    write_table(tmp_path / "rx_ac_isolation.txt",
                [("frequency", [28e9]), ("codes", [float(code)]), ("ant_resistance", [antenna_ohm]),
                 ("vrx_ant", [1.0 + 0j]), ("vrx_tx", [0.001 + 0j])])
    frequency = np.linspace(27e9, 29e9, 5)
    # 0.5 V over 10 mA is 50 ohm, except the first point, where Gamma is 0.1
    current = np.full(5, 0.01 + 0j)
    voltage = np.full(5, 0.5 + 0j)
    voltage[0] = 0.5 * 1.1 / 0.9
    write_table(tmp_path / "rx_ac_best.txt",
                [("frequency", frequency), ("codes", np.full(5, float(code))),
                 ("v(ant)", voltage), ("iant", current), ("vout", np.full(5, 2.0 + 0j))])
    write_table(tmp_path / "rx_ac_noise.txt",
                [("frequency", [28e9]), ("codes", [float(code if noise_code is None else noise_code)]),
                 ("inoise_spectrum", [1.0e-9]), ("onoise_spectrum", [3.0e-9])])
    return tmp_path


def test_rx_ac_figures(tmp_path):
    figures = post.rx_ac(rx_ac_folder(tmp_path))
    assert figures["code"] == 166
    # 60 dB from the voltages and 3 dB for 50 against 25 ohm
    assert figures["iso_db"] == pytest.approx(60 + 10 * np.log10(2), abs=1e-3)
    # 2 V into 100 ohm from a 1 V source behind 50 ohm: 10 log(0.02 / 0.0025)
    assert figures["gain_db"] == pytest.approx(10 * np.log10(8), abs=1e-3)
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-3)


def test_rx_ac_isolation_takes_the_antenna_resistance(tmp_path):
    # a 100 ohm antenna has half the available power of 50 ohm for the same EMF
    figures = post.rx_ac(rx_ac_folder(tmp_path, antenna_ohm=100.0))
    assert figures["iso_db"] == pytest.approx(60 + 10 * np.log10(4), abs=1e-3)


def test_rx_ac_refuses_runs_at_two_codes(tmp_path):
    with pytest.raises(MeasurementError, match="not at one code"):
        post.rx_ac(rx_ac_folder(tmp_path, noise_code=165))


def test_rx_ac_refuses_a_short_table(tmp_path):
    folder = rx_ac_folder(tmp_path)
    lines = (folder / "rx_ac_best.txt").read_text().splitlines()
    (folder / "rx_ac_best.txt").write_text("\n".join(lines[:-1]) + "\n")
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


def two_pole_loop(f, dc_gain, poles):
    return dc_gain / ((1 + 1j * f / poles[0]) * (1 + 1j * f / poles[1]))


def write_tian_runs(folder, loop, f, T, z_in=1e3, z_out=200.0):
    """Both Tian runs of a loop broken between an amplifier's output, behind
    z_out, and a sensing node loaded by z_in, whose return ratio is T."""
    gain = T * (z_in + z_out) / z_in
    # voltage run: 1 V across the probe
    sense = -1 / (1 + gain + z_out / z_in)
    write_table(folder / f"bias_loop_{loop}_voltage.txt",
                [("frequency", f), ("node", sense + 1), ("probe_current", sense / z_in)])
    # current run: 1 A into the probe node
    node = 1 / ((1 + gain) / z_out + 1 / z_in)
    write_table(folder / f"bias_loop_{loop}_current.txt",
                [("frequency", f), ("node", node), ("probe_current", node / z_in)])


def expected_margins(dc_gain, poles):
    crossing = brentq(lambda f: abs(two_pole_loop(f, dc_gain, poles)) - 1, 1.0, 1e12)
    return 180 + np.degrees(np.angle(two_pole_loop(crossing, dc_gain, poles))), crossing


LOOP_FREQUENCY = np.logspace(3, 11, 8 * 40 + 1)
# about 66 degrees at 0.27 GHz and 42 degrees at 0.79 GHz
CT_LOOP = (100.0, (3e6, 6e8))
VSINK_LOOP = (300.0, (4e6, 7e8))


def test_bias_loop_margins_of_both_loops(tmp_path):
    for loop, (dc_gain, poles) in (("ct", CT_LOOP), ("vsink", VSINK_LOOP)):
        write_tian_runs(tmp_path, loop, LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, dc_gain, poles))
    figures = post.bias_loop(tmp_path)
    for loop, (dc_gain, poles) in (("ct", CT_LOOP), ("vsink", VSINK_LOOP)):
        margin, crossing = expected_margins(dc_gain, poles)
        assert figures[f"{loop}_pm_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"{loop}_unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
        assert figures[f"{loop}_dc_loop_gain_db"] == pytest.approx(20 * np.log10(dc_gain), abs=0.01)
    assert figures["vsink_pm_deg"] < figures["ct_pm_deg"] - 20
    assert figures["pm_deg"] == figures["vsink_pm_deg"]


def test_bias_loop_takes_the_lesser_margin_either_way(tmp_path):
    for loop, (dc_gain, poles) in (("ct", VSINK_LOOP), ("vsink", CT_LOOP)):
        write_tian_runs(tmp_path, loop, LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, dc_gain, poles))
    figures = post.bias_loop(tmp_path)
    assert figures["pm_deg"] == figures["ct_pm_deg"]
    assert figures["pm_deg"] == pytest.approx(expected_margins(*VSINK_LOOP)[0], abs=0.3)


def test_bias_loop_positive_feedback_reads_negative(tmp_path):
    write_tian_runs(tmp_path, "ct", LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, *CT_LOOP))
    write_tian_runs(tmp_path, "vsink", LOOP_FREQUENCY, -two_pole_loop(LOOP_FREQUENCY, *VSINK_LOOP))
    figures = post.bias_loop(tmp_path)
    assert figures["vsink_pm_deg"] == pytest.approx(expected_margins(*VSINK_LOOP)[0] - 180, abs=0.3)
    assert figures["pm_deg"] == figures["vsink_pm_deg"]


def test_bias_loop_needs_both_loops(tmp_path):
    write_tian_runs(tmp_path, "ct", LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, *CT_LOOP))
    with pytest.raises(MeasurementError, match="bias_loop_vsink_voltage.txt: file is missing"):
        post.bias_loop(tmp_path)


def test_bias_loop_refuses_a_cut_run(tmp_path):
    for loop, loop_values in (("ct", CT_LOOP), ("vsink", VSINK_LOOP)):
        write_tian_runs(tmp_path, loop, LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, *loop_values))
    path = tmp_path / "bias_loop_vsink_current.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError):
        post.bias_loop(tmp_path)


def test_bias_loop_refuses_runs_on_different_frequencies(tmp_path):
    write_tian_runs(tmp_path, "ct", LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, *CT_LOOP))
    write_tian_runs(tmp_path, "vsink", LOOP_FREQUENCY, two_pole_loop(LOOP_FREQUENCY, *VSINK_LOOP))
    shifted = LOOP_FREQUENCY * 1.01
    voltage_only = tmp_path / "shifted"
    voltage_only.mkdir()
    write_tian_runs(voltage_only, "vsink", shifted, two_pole_loop(shifted, *VSINK_LOOP))
    (voltage_only / "bias_loop_vsink_voltage.txt").replace(tmp_path / "bias_loop_vsink_voltage.txt")
    with pytest.raises(MeasurementError, match="vsink loop use different frequencies"):
        post.bias_loop(tmp_path)


def cascode_release(first, second):
    """A release at 5 ns: CT rises from 8 ns to 14 ns, the cascodes hold 2.5 V
    until 11 ns, then each has a bump of its own height at 16 ns."""
    t = np.linspace(0, 60e-9, 6001)
    rise = np.clip((t - 8e-9) / 6e-9, 0, 1)
    ct = 0.88 * rise
    conducting = np.where(t < 11e-9, 2.5, 1.25)
    bump = np.exp(-(((t - 16e-9) / 2e-9) ** 2))
    return t, conducting + (first - 1.25) * bump, conducting + (second - 1.25) * bump, ct


def test_cascode_vce_waits_for_the_input_devices():
    t, vce_p, vce_n, ct = cascode_release(1.45, 1.40)
    figure = post.cascode_vce_release_max(t, np.maximum(vce_p, vce_n), ct, 5e-9)
    # the 2.5 V held from power-down is left out; the bump at 16 ns is not
    assert figure == pytest.approx(1.45, abs=1e-6)


def test_cascode_vce_takes_the_larger_side_either_way():
    t, vce_p, vce_n, ct = cascode_release(1.40, 1.52)
    assert post.cascode_vce_release_max(t, np.maximum(vce_p, vce_n), ct, 5e-9) == pytest.approx(1.52, abs=1e-6)
    t, vce_p, vce_n, ct = cascode_release(1.52, 1.40)
    assert post.cascode_vce_release_max(t, np.maximum(vce_p, vce_n), ct, 5e-9) == pytest.approx(1.52, abs=1e-6)


def test_cascode_vce_window_opens_100_mv_short_of_final_ct():
    # CT reaches 0.78 V, 0.1 V short of its final 0.88 V, at 13.32 ns
    t, vce_p, _, ct = cascode_release(1.45, 1.40)
    step = np.where((t > 13.3e-9) & (t < 13.5e-9), 3.0, vce_p)
    assert post.cascode_vce_release_max(t, step, ct, 5e-9) == 3.0
    step = np.where((t > 13.1e-9) & (t < 13.3e-9), 3.0, vce_p)
    assert post.cascode_vce_release_max(t, step, ct, 5e-9) == pytest.approx(1.45, abs=1e-6)


def test_cascode_vce_needs_ct_settled_before_the_end():
    t, vce_p, _, _ = cascode_release(1.45, 1.40)
    late = 0.88 * np.clip((t - 40e-9) / 15e-9, 0, 1)
    with pytest.raises(MeasurementError, match="only in the last 10 ns"):
        post.cascode_vce_release_max(t, vce_p, late, 5e-9)


def test_cascode_vce_refuses_ct_that_never_rises():
    t, vce_p, _, _ = cascode_release(1.45, 1.40)
    with pytest.raises(MeasurementError, match="CT does not move"):
        post.cascode_vce_release_max(t, vce_p, np.zeros_like(t), 5e-9)


def test_cascode_vce_refuses_mismatched_columns():
    t, vce_p, _, ct = cascode_release(1.45, 1.40)
    with pytest.raises(MeasurementError, match="differ in shape"):
        post.cascode_vce_release_max(t, vce_p[:-1], ct, 5e-9)


def rx_settle_folder(tmp_path):
    """Release and reference runs of a tone whose envelope rises after 5 ns."""
    t = np.arange(0, 60e-9, 2e-12)
    tone = np.sin(2 * np.pi * post.CARRIER * t)
    envelope = 0.05 * (1 - np.exp(-np.clip(t - 5e-9, 0, None) / 2e-9))
    pd = np.where(t < 5e-9, 1.2, 0.0)
    write_table(tmp_path / "rx_settle_release.txt",
                [("time", t), ("v(outp)", envelope * tone / 2), ("v(outn)", -envelope * tone / 2),
                 ("v(pd)", pd)])
    reference = t < 15e-9
    write_table(tmp_path / "rx_settle_reference.txt",
                [("time", t[reference]), ("v(outp)", 0.025 * tone[reference]),
                 ("v(outn)", -0.025 * tone[reference]), ("v(ant_source)", 0.01 * tone[reference])])
    ct = 0.88 * np.clip((t - 8e-9) / 6e-9, 0, 1)
    bump = np.exp(-(((t - 16e-9) / 2e-9) ** 2))
    held = np.where(t < 11e-9, 2.5, 1.25)
    write_table(tmp_path / "rx_settle_cascode.txt",
                [("time", t), ("v(xdut.xrx.xamplifier.cp_pin)", np.full_like(t, 2.5)),
                 ("v(xdut.xrx.xamplifier.cn_pin)", np.full_like(t, 2.5)),
                 ("v(xdut.xrx.xamplifier.xlna.xp)", 2.5 - (held + 0.2 * bump)),
                 ("v(xdut.xrx.xamplifier.xlna.xn)", 2.5 - (held + 0.3 * bump)), ("v(xdut.ct)", ct)])
    return tmp_path


def test_rx_settle_prints_the_cascode_vce(tmp_path):
    figures = post.rx_settle(rx_settle_folder(tmp_path))
    assert figures["cascode_vce_release_max_v"] == pytest.approx(1.55, abs=1e-6)
    # 0.05 V peak into 100 ohm from 0.01 V peak behind 50 ohm, 17 dB
    assert figures["gain_db"] == pytest.approx(10 * np.log10((0.05 ** 2 / 200) / (0.01 ** 2 / 400)), abs=0.01)


def test_rx_settle_needs_the_cascode_run(tmp_path):
    folder = rx_settle_folder(tmp_path)
    (folder / "rx_settle_cascode.txt").unlink()
    with pytest.raises(MeasurementError, match="rx_settle_cascode.txt: file is missing"):
        post.rx_settle(folder)
