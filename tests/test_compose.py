import numpy as np
import pytest
import skrf

from arlet.codes import best_code
from arlet.compose import attach, code_grid, drive_rows, two_port_network
from arlet.errors import MeasurementError
from arlet.rf import two_port_s
from arlet.spicedata import read_table

# The rest: a 1 V source behind r_source drives node A, which reaches BAL
# through r_series; the observed response is V(A). All values differ, so a
# swapped port or a wrong sign shows.
R_SOURCE = 30.0
R_SERIES = 70.0


def rest_runs():
    total = R_SOURCE + R_SERIES
    # BAL at 0 V: the source's current flows through r_series into the BAL source
    shorted = R_SERIES / total
    shorted_current = 1 / total
    # 1 V at BAL, source off: the BAL source delivers 1/total into the rest
    driven = R_SOURCE / total
    driven_current = -1 / total
    return shorted, shorted_current, driven, driven_current


def node_a(load):
    """V(A) with an impedance load from BAL to ground, solved directly."""
    return (R_SERIES + load) / (R_SOURCE + R_SERIES + load)


def test_attach_matches_a_resistive_network():
    for load in (10.0, 50.0, 400.0):
        assert attach(*rest_runs(), 1 / load) == pytest.approx(node_a(load), rel=1e-12)


def test_attach_with_a_reactive_load():
    load = 20.0 - 35.0j
    assert attach(*rest_runs(), 1 / load) == pytest.approx(node_a(load), rel=1e-12)


def test_attach_swapped_runs_fail_the_known_answer():
    shorted, shorted_current, driven, driven_current = rest_runs()
    swapped = attach(driven, driven_current, shorted, shorted_current, 1 / 50.0)
    flipped = attach(shorted, -shorted_current, driven, driven_current, 1 / 50.0)
    assert abs(swapped - node_a(50.0)) > 0.05
    assert abs(flipped - node_a(50.0)) > 0.05


def test_attach_broadcasts_codes_over_frequencies():
    loads = np.array([[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]])
    result = attach(*rest_runs(), 1 / loads)
    assert result.shape == (2, 3)
    assert result == pytest.approx(node_a(loads), rel=1e-12)


def test_attach_rejects_a_short_and_a_nan():
    shorted, shorted_current, driven, driven_current = rest_runs()
    with pytest.raises(MeasurementError):
        attach(shorted, shorted_current, driven, driven_current, driven_current)
    with pytest.raises(MeasurementError):
        attach(shorted, np.nan, driven, driven_current, 0.02)


def test_composed_two_port_matches_skrf_connect():
    # A series resistor between ports 1 and 2 with BAL at port 2's node.
    # Attaching 1/r_shunt at BAL must give skrf's cascade of the series
    # resistor with a shunt resistor.
    r_series, r_shunt, z1, z2 = 20.0, 75.0, 50.0, 100.0
    frequency = np.array([1e9, 2e9, 3e9])

    def port_runs(emf1, emf2, v_bal):
        # Node voltages of the series path with sources behind z1 and z2 and
        # BAL held at v_bal on port 2's node (when v_bal is given).
        v2 = v_bal
        i_series = (emf1 - v2) / (z1 + r_series)
        v1 = emf1 - z1 * i_series
        i2 = (emf2 - v2) / z2
        # BAL source current, ngspice's sign: out of the rest into the source
        ibal = i_series + i2
        return np.array([v1, i_series, v2, i2]), ibal

    forward, forward_bal = port_runs(1.0, 0.0, 0.0)
    reverse, reverse_bal = port_runs(0.0, 1.0, 0.0)
    driven, driven_bal = port_runs(0.0, 0.0, 1.0)
    ports = [tuple(np.full(3, value, dtype=complex)
                   for value in attach(run, run_bal, driven, driven_bal, 1 / r_shunt))
             for run, run_bal in ((forward, forward_bal), (reverse, reverse_bal))]
    composed = two_port_s(ports[0], ports[1], (z1, z2))

    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=z1)
    series = media.resistor(r_series) ** media.shunt(media.resistor(r_shunt) ** media.short())
    series.renormalize([z1, z2])
    assert composed == pytest.approx(series.s, abs=1e-12)
    assert two_port_network(composed, frequency, (z1, z2)).z0[0] == pytest.approx([z1, z2])


def test_best_code_of_composed_isolation_in_both_orders():
    iso = np.array([30.0, 41.5, 41.5, 12.0])
    codes = np.array([7, 3, 9, 1])
    assert best_code(codes, iso, count=4) == 3
    assert best_code(codes[::-1], iso[::-1], count=4) == 3


def _core_table(tmp_path, rows, name="core.txt"):
    lines = [" frequency codes admittance admittance"]
    lines += [f" {f:.6e} {code} {g:.6e} {b:.6e}" for f, code, g, b in rows]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return read_table(path)


def test_code_grid_orders_codes(tmp_path):
    rows = [(28e9, code, 0.001 * code, 0.01) for code in (2, 0, 3, 1)]
    frequency, values = code_grid(_core_table(tmp_path, rows), "admittance", count=4)
    assert frequency == pytest.approx([28e9])
    assert np.real(values[:, 0]) == pytest.approx([0.0, 0.001, 0.002, 0.003])


def test_code_grid_rejects_a_missing_code_and_a_stray_frequency(tmp_path):
    missing = [(28e9, code, 0.0, 0.01) for code in (0, 1, 3)]
    with pytest.raises(MeasurementError):
        code_grid(_core_table(tmp_path, missing), "admittance", count=4)
    stray = [(28e9, code, 0.0, 0.01) for code in range(4)] + [(29e9, 2, 0.0, 0.01)]
    with pytest.raises(MeasurementError):
        code_grid(_core_table(tmp_path, stray, "stray.txt"), "admittance", count=4)


def test_code_grid_rejects_a_truncated_table(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text(" frequency codes admittance admittance\n 2.8e10 0 1e-3 1e-2\n 2.8e10 1 1e-3\n")
    with pytest.raises(MeasurementError):
        code_grid(read_table(path), "admittance", count=2)


def test_drive_rows_rejects_another_grid_and_an_unknown_drive(tmp_path):
    path = tmp_path / "rest.txt"
    path.write_text(" frequency drives vrx vrx\n 2.8e10 0 1 0\n 2.8e10 1 0.5 0\n 2.8e10 5 0 1\n")
    with pytest.raises(MeasurementError):
        drive_rows(read_table(path), {0: "ant", 1: "tx"}, np.array([28e9]))
    with pytest.raises(MeasurementError):
        drive_rows(read_table(path), {0: "ant", 1: "tx", 5: "bal"}, np.array([29e9]))
    rows = drive_rows(read_table(path), {0: "ant", 1: "tx", 5: "bal"}, np.array([28e9]))
    assert np.real(rows["tx"]["vrx"]) == pytest.approx([0.5])
