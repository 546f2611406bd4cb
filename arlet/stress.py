"""Terminal-pair voltages of MOS devices under a large-signal drive."""

import re

import numpy as np

from arlet.errors import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "body")
PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "body"),
         ("drain", "source"), ("drain", "body"), ("source", "body"))


def mos_devices(path, cell, models=MOS_MODELS):
    """Devices of the given models in a subcircuit: (name, {terminal: net})."""
    try:
        with open(path) as handle:
            text = re.sub(r"\n\+", " ", handle.read())
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise MeasurementError(f"{path}: no subcircuit {cell}")
    devices = []
    for line in match.group(1).splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if len(words) == 6 and words[0][0] in "Xx" and words[5] in models:
            devices.append((words[0], dict(zip(TERMINALS, words[1:5]))))
    if not devices:
        raise MeasurementError(f"{path}: subcircuit {cell} holds none of {', '.join(models)}")
    return devices


def pair_peaks(devices, voltage):
    """Largest |V| over time across each terminal pair of each device.

    voltage maps a net name to its waveform (an array, or 0 for ground).
    Returns (peak, device, pair) for every device and pair.
    """
    peaks = []
    for name, nets in devices:
        for first, second in PAIRS:
            try:
                across = np.asarray(voltage[nets[first]], dtype=float) - voltage[nets[second]]
            except KeyError as error:
                raise MeasurementError(f"no waveform for net {error.args[0]} of {name}") from None
            # two ground terminals give a constant
            across = np.atleast_1d(across)
            if across.ndim != 1 or across.size == 0 or not np.all(np.isfinite(across)):
                raise MeasurementError(f"the {first} to {second} voltage of {name} is not a waveform")
            peaks.append((float(np.max(np.abs(across))), name, (first, second)))
    return peaks


def worst_pair(peaks):
    """The pair with the largest peak; a tie goes to the one listed first."""
    if not peaks:
        raise MeasurementError("no terminal pairs to judge")
    return max(peaks, key=lambda item: item[0])


def highest_level_dbm(levels_dbm, peaks_v, limit_v):
    """Highest drive level at which the peak pair voltage stays within limit_v.

    The levels must rise. Between the last level within the limit and the
    first beyond it, the peak is interpolated linearly in drive amplitude.
    Returns (level, bracketed): bracketed is False when every level stays
    within the limit, so the result is only a lower bound.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    peaks = np.asarray(peaks_v, dtype=float)
    if levels.ndim != 1 or levels.shape != peaks.shape or levels.size < 2:
        raise MeasurementError("drive levels and peaks differ in shape")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("drive levels and peaks must be finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("drive levels must rise")
    beyond = np.flatnonzero(peaks > limit_v)
    if beyond.size == 0:
        return float(levels[-1]), False
    k = int(beyond[0])
    if k == 0:
        raise MeasurementError(f"the lowest drive level, {levels[0]:g} dBm, already exceeds {limit_v:g} V")
    amplitude = 10 ** (levels[k - 1 : k + 1] / 20)
    fraction = (limit_v - peaks[k - 1]) / (peaks[k] - peaks[k - 1])
    return float(20 * np.log10(amplitude[0] + fraction * (amplitude[1] - amplitude[0]))), True
