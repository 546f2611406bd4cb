import numpy as np
import pytest

from arlet import MeasurementError
from arlet.banks import (bank_admittances, bank_codes, code_capacitances_ff, largest_step_lsb,
                         read_returns, read_routes, simulated_codes)
from arlet.spicedata import read_table

from conftest import CASES

OMEGA = 2 * np.pi * 28e9
HEADER = "frequency banks bits yon yon yoff yoff\n"


@pytest.fixture
def ideal_table(tmp_path):
    """A wrdata table of two banks of lossless bits, as core_bank writes it.

    10 fF is fixed, and the bits are 30, 60, 120 and 240 fF on and 5, 10, 20
    and 40 fF off.
    """
    on = [30e-15, 60e-15, 120e-15, 240e-15]
    off = [5e-15, 10e-15, 20e-15, 40e-15]
    text = ""
    for bank in (1, 2):
        rows = [(-1, 10e-15 + sum(off), 10e-15 + sum(off))] + list(zip(range(4), on, off))
        for bit, c_on, c_off in rows:
            text += HEADER + f"28e9 {bank} {bit} 0 {OMEGA * c_on:.12e} 0 {OMEGA * c_off:.12e}\n"
    path = tmp_path / "core_bank_bits.txt"
    path.write_text(text)
    return path


def ideal_bank(path, bank=1):
    return bank_admittances(read_table(path), bank)


def test_codes_of_an_ideal_bank(ideal_table):
    values = code_capacitances_ff(*ideal_bank(ideal_table))
    assert values[0] == pytest.approx(85.0)
    assert values[1] == pytest.approx(110.0)
    assert values[8] == pytest.approx(285.0)
    assert values[15] == pytest.approx(460.0)


def test_route_inductance_enlarges_a_bit(ideal_table):
    frequency, off, branches = ideal_bank(ideal_table, 2)
    routes = [0.0, 0.0, 0.0, 4e-12]
    values = code_capacitances_ff(frequency, off, branches, routes)
    on = 240e-15 / (1 - OMEGA**2 * 4e-12 * 240e-15)
    off_bit = 40e-15 / (1 - OMEGA**2 * 4e-12 * 40e-15)
    assert values[8] - values[0] == pytest.approx((on - off_bit) * 1e15, rel=1e-9)
    assert values[8] - values[0] > 200.5


def test_largest_step_in_units_of_the_mean_step(ideal_table):
    values = code_capacitances_ff(*ideal_bank(ideal_table))
    # every step is 25 fF, the mean step, until an MSB grown to 270 fF
    assert largest_step_lsb(values)[0] == pytest.approx(1.0)
    grown = values.copy()
    grown[8:] += 30.0
    step, code = largest_step_lsb(grown)
    assert code == 7
    assert step == pytest.approx(55 / (405 / 15))


def test_largest_step_found_at_either_end():
    ramp = np.arange(16.0) * 10
    first = ramp.copy()
    first[1:] += 5
    last = ramp.copy()
    last[15] += 5
    assert largest_step_lsb(first)[1] == 0
    assert largest_step_lsb(last)[1] == 14


def test_a_falling_bank_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        largest_step_lsb(-np.arange(16.0))
    with pytest.raises(MeasurementError, match="16 finite"):
        largest_step_lsb(np.arange(15.0))


def test_missing_bit_row_fails(ideal_table, tmp_path):
    lines = ideal_table.read_text().splitlines(keepends=True)
    (tmp_path / "cut.txt").write_text("".join(lines[:-2]))
    with pytest.raises(MeasurementError, match="0 rows for bank 2 bit 3"):
        bank_admittances(read_table(tmp_path / "cut.txt"), 2)


def test_routes_file():
    routes = read_routes(CASES / "routes.txt")
    assert routes[0] == pytest.approx([1e-12, 1.5e-12, 2e-12, 3e-12])
    assert routes[1][3] == pytest.approx(3.1e-12)


def test_garbled_routes_file_fails(tmp_path):
    (tmp_path / "routes.txt").write_text("route_bit0_ph = 1.0\nroute_bit1_ph: 2\n")
    with pytest.raises(MeasurementError, match="not a 'name = value' line"):
        read_routes(tmp_path / "routes.txt")
    (tmp_path / "routes.txt").write_text("route_bit0_ph = 1.0\n")
    with pytest.raises(MeasurementError, match="no route_bit1_ph"):
        read_routes(tmp_path / "routes.txt")
    with pytest.raises(MeasurementError, match="cannot read"):
        read_routes(tmp_path / "nokit.txt")


CODES_HEADER = "frequency banks codes ybank ybank\n"


def write_codes(path, banks_codes):
    """A core_bank code table from each bank's 16 admittances."""
    text = ""
    for bank, admittances in banks_codes.items():
        for code, admittance in enumerate(admittances):
            text += CODES_HEADER + f"28e9 {bank} {code} {admittance.real:.12e} {admittance.imag:.12e}\n"
    path.write_text(text)
    return path


def shared_return_codes(fixed, on, off, inductance):
    """Each code's admittance of lossless bits behind one shared return."""
    values = []
    for code in range(16):
        total = 1j * OMEGA * (fixed + sum(on[bit] if code >> bit & 1 else off[bit] for bit in range(4)))
        values.append(1 / (1 / total + 1j * OMEGA * inductance))
    return np.array(values)


def test_simulated_codes_set_each_code(ideal_table, tmp_path):
    # 20 pH shared by the bank: the all-on code of 460 fF reads 460 / (1 - w^2 L C)
    on, off = [30e-15, 60e-15, 120e-15, 240e-15], [5e-15, 10e-15, 20e-15, 40e-15]
    simulated = shared_return_codes(10e-15, on, off, 20e-12)
    path = write_codes(tmp_path / "core_bank_codes.txt", {1: simulated, 2: simulated[::-1]})
    frequency, bank_off, branches = ideal_bank(ideal_table)
    values = code_capacitances_ff(frequency, bank_off, branches,
                                  simulated=simulated_codes(read_table(path), 1, frequency))
    assert values[15] == pytest.approx(460 / (1 - OMEGA**2 * 20e-12 * 460e-15), rel=1e-9)
    assert values[15] > 600
    # the second bank was written in the other order, so it falls
    reversed_values = code_capacitances_ff(frequency, bank_off, branches,
                                           simulated=simulated_codes(read_table(path), 2, frequency))
    assert reversed_values[0] == pytest.approx(values[15])
    # a return in series with the whole bank widens the top steps past the mean
    step, code = largest_step_lsb(values)
    assert code == 14
    assert step > 1.1


def test_routes_add_to_simulated_codes(ideal_table, tmp_path):
    frequency, bank_off, branches = ideal_bank(ideal_table)
    simulated = np.array([1j * OMEGA * 1e-15 * c for c in code_capacitances_ff(frequency, bank_off, branches)])
    routes = [0.0, 0.0, 0.0, 4e-12]
    added = code_capacitances_ff(frequency, bank_off, branches, routes, simulated)
    summed = code_capacitances_ff(frequency, bank_off, branches, routes)
    assert added == pytest.approx(summed, rel=1e-9)
    on = 240e-15 / (1 - OMEGA**2 * 4e-12 * 240e-15)
    off_bit = 40e-15 / (1 - OMEGA**2 * 4e-12 * 40e-15)
    assert added[8] - added[0] == pytest.approx((on - off_bit) * 1e15, rel=1e-9)


def test_bank_codes_reads_both_passes(ideal_table, tmp_path):
    on, off = [30e-15, 60e-15, 120e-15, 240e-15], [5e-15, 10e-15, 20e-15, 40e-15]
    folder = ideal_table.parent
    carried = shared_return_codes(10e-15, on, off, 10e-12)
    bare = shared_return_codes(10e-15, on, off, 0.0)
    write_codes(folder / "core_bank_codes.txt", {1: carried, 2: carried})
    write_codes(folder / "core_bank_bare_codes.txt", {1: bare, 2: bare})
    (folder / "core_bank_bare_bits.txt").write_text(ideal_table.read_text())
    assert bank_codes(folder)[0][15] > bank_codes(folder, prefix="bare_")[0][15] + 50
    assert bank_codes(folder, prefix="bare_")[1][15] == pytest.approx(460.0)


def test_missing_or_doubled_code_fails(tmp_path):
    admittances = shared_return_codes(10e-15, [30e-15] * 4, [5e-15] * 4, 0.0)
    path = write_codes(tmp_path / "codes.txt", {1: admittances})
    lines = path.read_text().splitlines(keepends=True)
    (tmp_path / "cut.txt").write_text("".join(lines[:-2]))
    with pytest.raises(MeasurementError, match="0 rows for bank 1 code 15"):
        simulated_codes(read_table(tmp_path / "cut.txt"), 1, 28e9)
    (tmp_path / "doubled.txt").write_text("".join(lines + lines[-2:]))
    with pytest.raises(MeasurementError, match="2 rows for bank 1 code 15"):
        simulated_codes(read_table(tmp_path / "doubled.txt"), 1, 28e9)
    with pytest.raises(MeasurementError, match="another frequency"):
        simulated_codes(read_table(path), 1, 27e9)


def test_returns_file(tmp_path):
    (tmp_path / "routes.txt").write_text("return_term_ph = 14.8\nreturn_c1_ph = 9.9\nreturn_c2_ph = 4.5\n")
    assert read_returns(tmp_path / "routes.txt") == pytest.approx([9.9, 4.5, 14.8])
    (tmp_path / "routes.txt").write_text("return_c1_ph = 9.9\nreturn_c2_ph = 4.5\n")
    with pytest.raises(MeasurementError, match="no return_term_ph"):
        read_returns(tmp_path / "routes.txt")
    (tmp_path / "routes.txt").write_text("return_c1_ph = 9.9\nreturn_term_ph = 14.8\n")
    with pytest.raises(MeasurementError, match="no return_c2_ph"):
        read_returns(tmp_path / "routes.txt")
    (tmp_path / "routes.txt").write_text("return_c1_ph = 9.9\nreturn_c2_ph = 4.5\nreturn_term_ph = 14,8\n")
    with pytest.raises(MeasurementError, match="no number"):
        read_returns(tmp_path / "routes.txt")
