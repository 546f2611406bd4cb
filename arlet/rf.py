"""Port quantities from AC and noise results.

Voltages and currents are peak phasors, and a port current flows into the
network. An ngspice ammeter source placed from the driving side to the port
node reads this current directly.
"""

import numpy as np
from scipy.constants import k as BOLTZMANN

from arlet.errors import MeasurementError


def _complex(values, name):
    array = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    array = np.asarray(value, dtype=float)
    if not np.all(array > 0):
        raise MeasurementError(f"{name} must be positive, got {value}")
    return array


def available_power(emf, r_source):
    """Available power of a source of peak EMF emf behind r_source."""
    return np.abs(_complex(emf, "emf")) ** 2 / (8 * _positive(r_source, "r_source"))


def reflection(v, i, z0):
    """Reflection coefficient (V - Z0 I) / (V + Z0 I) at a port."""
    v = _complex(v, "v")
    i = _complex(i, "i")
    incident = v + z0 * i
    if np.any(incident == 0):
        raise MeasurementError("no incident wave at the port")
    return (v - z0 * i) / incident


def transducer_gain_db(v_load, r_load, emf, r_source):
    """Load power over source available power, in dB."""
    load_power = np.abs(_complex(v_load, "v_load")) ** 2 / (2 * _positive(r_load, "r_load"))
    source_power = available_power(emf, r_source)
    if np.any(source_power == 0):
        raise MeasurementError("source EMF is zero")
    return 10 * np.log10(load_power / source_power)


def relative_isolation_db(v_rx_ant, v_rx_tx, emf_ant, r_ant, emf_tx, r_tx):
    """LNA input voltage for an ANT drive over that for a TX drive, in dB.

    Both responses are scaled to one watt of available source power, so the
    result compares the two paths at equal available power.
    """
    ant = np.abs(_complex(v_rx_ant, "v_rx_ant")) / np.sqrt(available_power(emf_ant, r_ant))
    tx = np.abs(_complex(v_rx_tx, "v_rx_tx")) / np.sqrt(available_power(emf_tx, r_tx))
    if np.any(tx == 0) or np.any(ant == 0):
        raise MeasurementError("receive voltage is zero, isolation is undefined")
    return 20 * np.log10(ant / tx)


def noise_figure_db(inoise_density, r_source, t0=290.0):
    """Noise figure from the input-referred noise density of ngspice .noise.

    The source resistor must be noiseless (noisy=0) in the deck, so that
    inoise holds the added noise only.
    """
    density = np.asarray(inoise_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("input noise density must be finite and not negative")
    factor = 1 + density**2 / (4 * BOLTZMANN * t0 * _positive(r_source, "r_source"))
    return 10 * np.log10(factor)


def two_port_s(forward, reverse, z0):
    """S-parameters of a two-port from two independent excitations.

    forward and reverse each give (v1, i1, v2, i2) over frequency. The
    result has shape (frequencies, 2, 2) and uses power waves on the real
    reference impedances z0 of each port.
    """
    z0 = _positive(np.broadcast_to(np.asarray(z0, dtype=float), (2,)), "z0")
    arrays = []
    for name, run in (("forward", forward), ("reverse", reverse)):
        if len(run) != 4:
            raise MeasurementError(f"{name} excitation needs v1, i1, v2, i2")
        arrays.extend(_complex(values, name) for values in run)
    if any(array.shape != arrays[0].shape for array in arrays):
        raise MeasurementError("port voltages and currents differ in length")
    v1f, i1f, v2f, i2f, v1r, i1r, v2r, i2r = arrays

    voltage = np.stack([np.stack([v1f, v1r], -1), np.stack([v2f, v2r], -1)], -2)
    current = np.stack([np.stack([i1f, i1r], -1), np.stack([i2f, i2r], -1)], -2)
    # Waves rather than Z = V I^-1, because a network with a series path
    # between the ports (no shunt element) has no Z matrix.
    scale = (1 / (2 * np.sqrt(z0)))[:, None]
    incident = scale * (voltage + z0[:, None] * current)
    reflected = scale * (voltage - z0[:, None] * current)
    condition = np.linalg.cond(incident)
    if np.any(~np.isfinite(condition)) or np.any(condition > 1e9):
        raise MeasurementError("the two excitations are not independent")
    return reflected @ np.linalg.inv(incident)


def edwards_sinsky_mu(s):
    """Edwards-Sinsky stability factor mu; above 1 means unconditionally stable."""
    s = _complex(s, "s")
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"S-parameters must end in a 2 x 2 matrix, got shape {s.shape}")
    s11, s12 = s[..., 0, 0], s[..., 0, 1]
    s21, s22 = s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
