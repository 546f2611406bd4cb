"""The receiver at every balance code, composed at BAL from two runs.

Only the balance network changes with the code, and it meets the rest of the
receiver at BAL alone. One run gives the network's admittance at BAL for
every code. One run of the rest holds BAL with a voltage source: at 0 V while
each of the rest's own sources drives, and at 1 V with them off. The rest is
linear about its operating point, so a response with the network attached is
the response with BAL shorted plus V(BAL) times the response to 1 V at BAL.

Source currents are ngspice's i(V) of the BAL source, which flows from the
rest into the source's positive node.
"""

import numpy as np
import skrf

from arlet.constants import CODES
from arlet.errors import MeasurementError


def attach(shorted, shorted_current, driven, driven_current, admittance):
    """Responses of the rest with an admittance to ground at BAL.

    shorted and shorted_current are a drive's responses and BAL current with
    BAL at 0 V. driven and driven_current are the same for 1 V at BAL with the
    rest's sources off. The arrays broadcast against each other, so an
    admittance of shape (codes, frequencies) gives responses of that shape.
    """
    shorted, shorted_current, driven, driven_current, admittance = (
        np.asarray(values, dtype=complex)
        for values in (shorted, shorted_current, driven, driven_current, admittance))
    for name, values in (("shorted", shorted), ("shorted_current", shorted_current),
                         ("driven", driven), ("driven_current", driven_current),
                         ("admittance", admittance)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds a value that is not finite")
    total = admittance - driven_current
    if np.any(np.abs(total) == 0):
        raise MeasurementError("the rest and the balance network resonate to a short at BAL")
    v_bal = shorted_current / total
    return shorted + v_bal * driven


def code_grid(table, column, count=CODES):
    """A table's column as (frequencies, values of shape (codes, frequencies)).

    Each code from 0 to count - 1 must appear once at every frequency, and
    every code must share one frequency grid.
    """
    codes = np.real(np.asarray(table["codes"]))
    if codes.size == 0 or np.any(codes != np.round(codes)):
        raise MeasurementError(f"{table.path}: codes must be whole numbers")
    codes = codes.astype(int)
    frequency = np.real(np.asarray(table["frequency"]))
    values = np.asarray(table[column], dtype=complex)
    present = np.unique(codes)
    if present.size != count or present[0] != 0 or present[-1] != count - 1:
        raise MeasurementError(f"{table.path}: {present.size} codes, expected 0 to {count - 1}")
    grid = frequency[codes == 0]
    if grid.size == 0 or np.any(np.diff(grid) <= 0):
        raise MeasurementError(f"{table.path}: code 0 has no rising frequency grid")
    result = np.empty((count, grid.size), dtype=complex)
    for code in range(count):
        pick = codes == code
        if not np.array_equal(frequency[pick], grid):
            raise MeasurementError(f"{table.path}: code {code} is not on code 0's frequencies")
        result[code] = values[pick]
    return grid, result


def drive_rows(table, drives, frequency):
    """Rows of each named drive of a rest table, each on the given frequencies.

    drives maps a drive number in the table to a name. The result maps each
    name to a dict of the table's columns over those rows.
    """
    numbers = np.real(np.asarray(table["drives"]))
    found = {}
    for number, name in drives.items():
        pick = numbers == number
        rows = np.real(np.asarray(table["frequency"]))[pick]
        if not np.allclose(rows, frequency, rtol=1e-9, atol=0) or rows.size != np.size(frequency):
            raise MeasurementError(f"{table.path}: drive {number} ({name}) is not on the "
                                   f"balance network's frequencies")
        found[name] = {column: np.asarray(table[column])[pick] for column in table}
    extra = set(np.unique(numbers)) - set(drives)
    if extra:
        raise MeasurementError(f"{table.path}: unexpected drives {sorted(extra)}")
    return found


def two_port_network(s, frequency, z0):
    """An skrf Network of a two-port's S-parameters on real port impedances."""
    s = np.asarray(s, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if s.shape != (frequency.size, 2, 2):
        raise MeasurementError(f"S-parameters of shape {s.shape} for {frequency.size} frequencies")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                        z0=np.broadcast_to(np.asarray(z0, dtype=float), (2,)), name="arlet_rx")
