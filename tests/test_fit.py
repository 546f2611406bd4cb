import numpy as np
import pytest

from arlet.errors import MeasurementError
from arlet.fit import (amplifier_parameters, bank_parameters, compression_amplitude,
                       model_card, tanh_compression_ratio, tanh_gain)
from arlet.constants import BAND, BAND_POINTS, R_ANT, R_LOAD
from arlet.model import agreement, best_codes, edge_gains_db, tone_gains

OMEGA = 2 * np.pi * 28e9


def shunt(c, q):
    return OMEGA * c * (1 / q + 1j)


def bank_rows(off, bits):
    """core_bank rows for banks with known all-off and per-bit C and Q."""
    banks, numbers, y_on, y_off = [], [], [], []
    for bank in (1, 2):
        banks.append(bank)
        numbers.append(-1)
        y_on.append(shunt(*off[bank]))
        y_off.append(shunt(*off[bank]))
        for bit, (c, q) in enumerate(bits[bank]):
            # the off admittance of a bit is its own, not the step
            base = shunt(c / 3, 40)
            banks.append(bank)
            numbers.append(bit)
            y_off.append(base)
            y_on.append(base + shunt(c, q))
    return np.array(banks), np.array(numbers), np.array(y_on), np.array(y_off)


OFF = {1: (150e-15, 12.0), 2: (180e-15, 9.0)}
BITS = {1: [(20e-15, 30.0), (41e-15, 25.0), (83e-15, 18.0), (166e-15, 11.0)],
        2: [(22e-15, 28.0), (44e-15, 21.0), (90e-15, 16.0), (170e-15, 10.0)]}


def test_bank_of_known_c_and_q():
    fitted = bank_parameters(*bank_rows(OFF, BITS), OMEGA)
    for bank in (1, 2):
        assert fitted[f"c{bank}_off"] == pytest.approx(OFF[bank][0], rel=1e-9)
        assert fitted[f"q{bank}_off"] == pytest.approx(OFF[bank][1], rel=1e-9)
        for bit, (c, q) in enumerate(BITS[bank]):
            assert fitted[f"c{bank}_bit{bit}"] == pytest.approx(c, rel=1e-9)
            assert fitted[f"q{bank}_bit{bit}"] == pytest.approx(q, rel=1e-9)


def test_bank_rows_in_any_order():
    banks, bits, y_on, y_off = bank_rows(OFF, BITS)
    order = np.arange(banks.size)[::-1]
    fitted = bank_parameters(banks[order], bits[order], y_on[order], y_off[order], OMEGA)
    assert fitted["c1_bit3"] == pytest.approx(166e-15, rel=1e-9)
    assert fitted["c2_bit0"] == pytest.approx(22e-15, rel=1e-9)


def test_bank_with_a_missing_bit_fails():
    banks, bits, y_on, y_off = bank_rows(OFF, BITS)
    keep = ~((banks == 2) & (bits == 2))
    with pytest.raises(MeasurementError, match="bank 2 bit 2"):
        bank_parameters(banks[keep], bits[keep], y_on[keep], y_off[keep], OMEGA)


def test_bank_with_a_garbled_admittance_fails():
    banks, bits, y_on, y_off = bank_rows(OFF, BITS)
    y_on[3] = complex(np.nan, 1.0)
    with pytest.raises(MeasurementError, match="not finite"):
        bank_parameters(banks, bits, y_on, y_off, OMEGA)


def test_bank_bit_that_lowers_capacitance_fails():
    banks, bits, y_on, y_off = bank_rows(OFF, BITS)
    y_on[2], y_off[2] = y_off[2], y_on[2]
    with pytest.raises(MeasurementError, match="lowers the capacitance"):
        bank_parameters(banks, bits, y_on, y_off, OMEGA)


Y_LOAD = 1 / 100 + 1j * OMEGA * 10e-15


def amplifier(r_in=80.0, c_in=50e-15, r_out=60.0, c_out=30e-15, gm=0.08, noise=1.5e-9):
    y_out = 1 / r_out + 1j * OMEGA * c_out
    y_total = y_out + Y_LOAD
    # an inverting stage with some phase, as the transistors give
    gain = -gm / y_total * np.exp(-0.4j)
    y_in = 1 / r_in + 1j * OMEGA * c_in
    return y_in, gain, 1 / y_total, noise * abs(gain)


def test_gain_stage_of_known_gain():
    fitted = amplifier_parameters(OMEGA, *amplifier()[:3], Y_LOAD, amplifier()[3])
    assert fitted["r_in"] == pytest.approx(80.0, rel=1e-9)
    assert fitted["c_in"] == pytest.approx(50e-15, rel=1e-9)
    assert fitted["r_out"] == pytest.approx(60.0, rel=1e-9)
    assert fitted["c_out"] == pytest.approx(30e-15, rel=1e-9)
    assert fitted["gm"] == pytest.approx(0.08, rel=1e-9)
    assert fitted["noise_voltage"] == pytest.approx(1.5e-9, rel=1e-9)


def test_inductive_output_becomes_series_r_and_l():
    omega = OMEGA
    z_out = 40.0 + 1j * omega * 100e-12
    y_out = 1 / z_out
    y_total = y_out + Y_LOAD
    gain = -0.08 / y_total
    fitted = amplifier_parameters(omega, 1 / 80.0, gain, 1 / y_total, Y_LOAD, 1e-9)
    assert fitted["r_out"] == pytest.approx(40.0, rel=1e-9)
    assert fitted["l_out"] == pytest.approx(100e-12, rel=1e-9)
    assert fitted["c_out"] == 0.0
    # a capacitive output keeps its shunt form
    assert amplifier_parameters(OMEGA, *amplifier()[:3], Y_LOAD, amplifier()[3])["l_out"] == 0.0


def test_amplifier_with_negative_input_resistance_fails():
    y_in, gain, z_total, noise = amplifier()
    with pytest.raises(MeasurementError, match="input admittance"):
        amplifier_parameters(OMEGA, -y_in.conjugate(), gain, z_total, Y_LOAD, noise)


def test_amplifier_without_noise_figure_fails():
    y_in, gain, z_total, _ = amplifier()
    with pytest.raises(MeasurementError, match="noise"):
        amplifier_parameters(OMEGA, y_in, gain, z_total, Y_LOAD, float("nan"))


def test_tanh_small_signal_and_third_order():
    assert tanh_gain(0.0) == 1.0
    # tanh(u) = u - u^3/3, and sin^3 holds 3/4 of sin: 1 - x^2/4
    assert tanh_gain(0.05) == pytest.approx(1 - 0.05 ** 2 / 4, rel=1e-5)


def test_tanh_compression_ratio_gives_one_db():
    ratio = tanh_compression_ratio()
    assert 20 * np.log10(tanh_gain(ratio)) == pytest.approx(-1.0, abs=1e-9)
    assert 0.5 < ratio < 1.5


def test_gain_stage_of_known_compression():
    v_limit = 0.13
    drive = np.array([0.01, 0.05, 0.1, 0.15, 0.2, 0.3])
    gain_db = 7.5 + 20 * np.log10([tanh_gain(d / v_limit) for d in drive])
    amplitude = compression_amplitude(drive, gain_db)
    assert amplitude / tanh_compression_ratio() == pytest.approx(v_limit, rel=1e-6)


def test_compression_takes_the_first_crossing():
    # tanh stages of limit 0.1 and 0.2 compress by 1 dB at these drives
    first = 0.1 * tanh_compression_ratio()
    second = 0.2 * tanh_compression_ratio()
    drive = np.array([0.001, first, 10.0])
    assert compression_amplitude(drive, np.array([10.0, 9.0, 8.0])) == pytest.approx(first, rel=1e-3)
    drive = np.array([0.001, 0.01, second])
    assert compression_amplitude(drive, np.array([10.0, 9.99, 9.0])) == pytest.approx(second, rel=1e-3)


def test_compression_never_reached_fails():
    with pytest.raises(MeasurementError, match="falls by"):
        compression_amplitude([0.01, 0.1], [10.0, 9.8])


def test_compression_with_falling_drive_fails():
    with pytest.raises(MeasurementError, match="rising"):
        compression_amplitude([0.1, 0.01, 0.2], [10.0, 9.0, 5.0])


def test_tone_gains_of_a_known_tanh_stage():
    v_limit, gm = 0.1, 2.0
    t = np.arange(0, 2e-9, 1e-12)
    columns = {"time": [], "drive": [], "vin": [], "vout": []}
    for amplitude in (0.01, 0.2):
        vin = amplitude * np.sin(2 * np.pi * 28e9 * t)
        columns["time"].append(t)
        columns["drive"].append(np.full(t.size, amplitude))
        columns["vin"].append(vin)
        columns["vout"].append(-gm * v_limit * np.tanh(vin / v_limit))
    table = {name: np.concatenate(values) for name, values in columns.items()}
    drive, gain = tone_gains(table, "drive", "vout", "vin")
    assert drive == pytest.approx([0.01, 0.2], rel=1e-4)
    assert gain[0] == pytest.approx(20 * np.log10(gm * tanh_gain(0.1)), abs=1e-3)
    assert gain[1] == pytest.approx(20 * np.log10(gm * tanh_gain(2.0)), abs=1e-3)


def search_rows(best, wide):
    frequency = np.linspace(26e9, 30e9, 9)
    codes = np.repeat(np.arange(256), 9)
    iso = np.full((256, 9), 20.0)
    iso[best, 4] = 45.0
    iso[best, 0] = 5.0
    iso[wide, :] = 30.0
    return codes, np.tile(frequency, 256), iso.ravel()


@pytest.mark.parametrize("best,wide", [(40, 200), (200, 40)])
def test_best_codes_in_both_orders(best, wide):
    found = best_codes(*search_rows(best, wide))
    assert found["code"] == best
    assert found["iso_model_db"] == 45.0
    assert found["wide_code"] == wide
    assert found["iso_wide_db"] == 30.0


def test_best_codes_with_a_code_missing_fails():
    codes, frequency, iso = search_rows(40, 200)
    codes[9 * 7] = 8
    with pytest.raises(MeasurementError, match="every code once"):
        best_codes(codes, frequency, iso)


def test_best_codes_with_short_search_fails():
    codes, frequency, iso = search_rows(40, 200)
    with pytest.raises(MeasurementError, match="rows"):
        best_codes(codes[:-1], frequency[:-1], iso[:-1])


def test_model_card():
    assert model_card("m", "arlet_amplifier", {"gm": 0.05, "r_in": 97.5}) == \
        ".model m arlet_amplifier gm=0.05 r_in=97.5"


def load_voltage(gain_db):
    """Load voltage for a transducer gain from a 1 V emf behind the antenna resistance."""
    return np.sqrt(10 ** (np.asarray(gain_db) / 10) * 2 * R_LOAD / (8 * R_ANT))


def band_sweep(low_db, high_db):
    frequency = np.linspace(*BAND, BAND_POINTS)
    gain = np.full(BAND_POINTS, 20.0)
    gain[0], gain[-1] = low_db, high_db
    return frequency, load_voltage(gain) * np.exp(1j * np.linspace(0, 3, BAND_POINTS))


@pytest.mark.parametrize("low,high", [(5.0, 9.0), (9.0, 5.0)])
def test_edge_gains_of_known_levels(low, high):
    frequency, vout = band_sweep(low, high)
    assert edge_gains_db(frequency, vout) == pytest.approx((low, high), abs=1e-9)
    assert edge_gains_db(frequency[::-1], vout[::-1]) == pytest.approx((low, high), abs=1e-9)


def test_edge_gains_without_an_edge_fail():
    frequency, vout = band_sweep(5.0, 9.0)
    with pytest.raises(MeasurementError, match=f"no {BAND[0] / 1e9:g} GHz point"):
        edge_gains_db(frequency[1:], vout[1:])


def test_agreement_of_known_figures():
    model = {"gain": 11.2, "edges": (10.0, 12.0)}
    transistors = {"gain": 11.0, "edges": (11.0, 9.0)}
    low, high = (f"{edge / 1e9:g}" for edge in BAND)
    figures = agreement(model, transistors, 42.2, 39.5)
    assert figures["gain_error_db"] == pytest.approx(0.2)
    assert figures[f"gain_model_{low}_db"] == 10.0
    assert figures[f"gain_transistor_{low}_db"] == 11.0
    assert figures[f"gain_error_{low}_db"] == pytest.approx(1.0)
    assert figures[f"gain_error_{high}_db"] == pytest.approx(3.0)
    assert (figures["iso_model_db"], figures["iso_transistor_db"]) == (42.2, 39.5)
    assert figures["iso_error_db"] == pytest.approx(2.7)
    swapped = agreement(transistors, model, 39.5, 42.2)
    assert swapped["iso_model_db"] == 39.5
    assert swapped["iso_error_db"] == pytest.approx(2.7)
    assert swapped[f"gain_error_{high}_db"] == pytest.approx(3.0)


def test_agreement_with_a_missing_figure_fails():
    model = {"gain": 11.2, "edges": (10.0, float("nan"))}
    transistors = {"gain": 11.0, "edges": (11.0, 9.0)}
    with pytest.raises(MeasurementError, match="not finite"):
        agreement(model, transistors, 42.2, 39.5)
