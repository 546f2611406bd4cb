"""The receiver model's parameters from block runs on transistors."""

import numpy as np
from scipy.optimize import brentq

from arlet.errors import MeasurementError

BITS = 4


def _finite(value, name):
    value = complex(value)
    if not (np.isfinite(value.real) and np.isfinite(value.imag)):
        raise MeasurementError(f"{name} is not finite")
    return value


def capacitance_and_q(admittance, omega, name):
    """A shunt admittance at omega as its capacitance and Q."""
    admittance = _finite(admittance, name)
    if admittance.real == 0:
        raise MeasurementError(f"{name} has no loss, so its Q is undefined")
    return admittance.imag / omega, admittance.imag / admittance.real


def bank_parameters(banks, bits, y_on, y_off, omega):
    """Each bank's all-off C and Q, and each bit's step in C with its Q.

    The rows come from core_bank: bit -1 holds a bank's all-off admittance,
    and bits 0 to 3 each bit's on and off admittance. A bit that turns on adds
    the difference of the two.
    """
    banks = np.rint(np.real(banks)).astype(int)
    bits = np.rint(np.real(bits)).astype(int)
    parameters = {}
    for bank in (1, 2):
        for bit in range(-1, BITS):
            rows = np.flatnonzero((banks == bank) & (bits == bit))
            if rows.size != 1:
                raise MeasurementError(f"bank {bank} bit {bit} has {rows.size} rows, not one")
            row = rows[0]
            if bit < 0:
                c, q = capacitance_and_q(y_on[row], omega, f"bank {bank} all-off admittance")
                parameters[f"c{bank}_off"], parameters[f"q{bank}_off"] = c, q
            else:
                step = complex(y_on[row]) - complex(y_off[row])
                c, q = capacitance_and_q(step, omega, f"bank {bank} bit {bit} step")
                if c <= 0:
                    raise MeasurementError(f"bank {bank} bit {bit} lowers the capacitance")
                parameters[f"c{bank}_bit{bit}"], parameters[f"q{bank}_bit{bit}"] = c, q
    return parameters


def amplifier_parameters(omega, y_in, gain, z_total, y_load, output_noise):
    """Shunt input and output admittances, transconductance and input noise.

    The output shunt is r_out in series with l_out, in parallel with c_out, and
    takes the capacitance or the inductance that the sign of its susceptance asks.

    y_in is the differential input admittance, gain the differential output
    voltage per volt at the input with the load on, z_total the impedance of
    the output with the load for a test current, y_load the load's own
    admittance and output_noise the output noise density with the input shorted.
    """
    y_in = _finite(y_in, "input admittance")
    gain = _finite(gain, "gain")
    z_total = _finite(z_total, "output impedance")
    y_load = _finite(y_load, "load admittance")
    if abs(gain) == 0 or abs(z_total) == 0:
        raise MeasurementError("the amplifier has no gain or a shorted output")
    if y_in.real <= 0:
        raise MeasurementError("the input admittance has no positive real part")
    y_total = 1 / z_total
    y_out = y_total - y_load
    if y_out.real <= 0:
        raise MeasurementError("the output admittance has no positive real part")
    if not output_noise > 0:
        raise MeasurementError("the output noise is not positive")
    # An inductive output, as a follower gives, is a series R and L. A negative
    # shunt capacitance in its place would leave the transient unstable.
    if y_out.imag >= 0:
        r_out, c_out, l_out = 1 / y_out.real, y_out.imag / omega, 0.0
    else:
        z_out = 1 / y_out
        r_out, c_out, l_out = z_out.real, 0.0, z_out.imag / omega
    return {
        "r_in": 1 / y_in.real,
        "c_in": y_in.imag / omega,
        "r_out": r_out,
        "c_out": c_out,
        "l_out": l_out,
        "gm": abs(gain) * abs(y_total),
        "noise_voltage": output_noise / abs(gain),
    }


def tanh_gain(x):
    """Fundamental gain of tanh(x sin) against its small-signal gain, for peak x."""
    theta = (np.arange(512) + 0.5) * (2 * np.pi / 512)
    if x == 0:
        return 1.0
    return 2 * np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta)) / x


def tanh_compression_ratio(drop_db=1.0):
    """Peak input over the limit voltage at which tanh compresses by drop_db."""
    return _tanh_input(drop_db)


def _tanh_input(drop_db):
    """The peak tanh input x at which the gain has fallen by drop_db."""
    if drop_db <= 0:
        return 0.0
    target = 10 ** (-drop_db / 20)
    return brentq(lambda x: tanh_gain(x) - target, 1e-6, 50.0, xtol=1e-12)


def compression_amplitude(drive, gain_db, drop_db=1.0):
    """Input amplitude at which the gain has fallen by drop_db from the first point.

    The drive must rise and the first point must be nearly small-signal. Each of the
    two points around the crossing gives the limit voltage of a tanh stage with
    its own drop, and the crossing takes that limit interpolated linearly in dB.
    A pure tanh stage then gives its own point exactly.
    """
    drive = np.asarray(drive, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if drive.size < 2 or drive.shape != gain_db.shape:
        raise MeasurementError("compression needs at least two drive levels with their gains")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("a drive level or gain is not finite")
    if np.any(drive <= 0) or np.any(np.diff(drive) <= 0):
        raise MeasurementError("drive levels must be positive and rising")
    # the first point's own small drop, taken from the limit found without it
    first_drop = 0.0
    for _ in range(4):
        drop = gain_db[0] - gain_db + first_drop
        above = np.flatnonzero(drop >= drop_db)
        if above.size == 0:
            raise MeasurementError(f"the gain falls by {drop.max():.3g} dB at most, not {drop_db:g} dB")
        low, high = above[0] - 1, above[0]
        limit_high = drive[high] / _tanh_input(drop[high])
        if drop[low] <= 0:
            limit = limit_high
        else:
            limit_low = drive[low] / _tanh_input(drop[low])
            share = (drop_db - drop[low]) / (drop[high] - drop[low])
            limit = limit_low + share * (limit_high - limit_low)
        first_drop = -20 * np.log10(tanh_gain(drive[0] / limit))
    return float(limit * _tanh_input(drop_db))


def model_card(name, module, parameters):
    """An ngspice .model line for one OSDI module."""
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} {module} {values}"
