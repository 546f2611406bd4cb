import shutil
import subprocess

import pytest

from arlet import MeasurementError
from arlet import constants
from arlet.constants import NAMES, PATH, bench_constants, read_constants
from conftest import CASES


def test_known_values_with_their_suffixes():
    values = read_constants(CASES / "constants_known.spice")
    assert values["r_antenna"] == 75
    assert values["r_tx"] == 12.5
    assert values["r_load"] == 200
    assert values["load_capacitance"] == pytest.approx(35e-15, rel=1e-12)
    assert values["carrier"] == 60e9
    assert values["reference_current"] == pytest.approx(50e-6, rel=1e-12)
    assert values["antenna_reflection"] == 0.2
    assert values["ant_offset"] == 100e6
    assert values["ip3_spacing"] == 50e6
    assert (values["band_low"], values["band_high"], values["band_points"]) == (55e9, 65e9, 5)


def test_garbled_value_names_its_line():
    with pytest.raises(MeasurementError, match=r"constants_garbled\.spice:3: unreadable line"):
        read_constants(CASES / "constants_garbled.spice")


def test_missing_constant_is_named():
    with pytest.raises(MeasurementError, match="no .param for r_load"):
        read_constants(CASES / "constants_missing.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file is missing"):
        read_constants(tmp_path / "constants.spice")


def test_constant_set_twice_fails(tmp_path):
    path = tmp_path / "constants.spice"
    text = (CASES / "constants_known.spice").read_text()
    path.write_text(text + ".param r_tx = 25\n")
    with pytest.raises(MeasurementError, match="r_tx is set twice"):
        read_constants(path)


def test_control_section_copy_needs_its_param(tmp_path):
    path = tmp_path / "constants.spice"
    text = (CASES / "constants_known.spice").read_text()
    path.write_text(text + ".csparam r_source = {r_source}\n")
    with pytest.raises(MeasurementError, match="r_source has no .param"):
        read_constants(path)


def test_ngspice_reads_the_bench_file_as_we_do(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "echo.sp"
    lines = ["constants as ngspice reads them", f".include {PATH}"]
    lines += [f".csparam echo_{name} = {{{name}}}" for name in NAMES]
    lines += ["R1 1 0 1", ".control", "op"]
    lines += [f'echo "{name} = $&echo_{name}"' for name in NAMES]
    lines += [".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in NAMES:
            printed[name] = float(value)
    ours = read_constants()
    assert set(printed) == set(NAMES)
    for name in NAMES:
        assert printed[name] == pytest.approx(ours[name], rel=1e-9), name


def test_names_of_known_values():
    named = bench_constants(CASES / "constants_known.spice")
    assert named["R_ANT"] == 75
    assert named["R_TX"] == 12.5
    assert named["R_LOAD"] == 200
    assert named["LOAD_CAPACITANCE"] == pytest.approx(35e-15, rel=1e-12)
    assert named["CARRIER"] == 60e9
    assert named["ANT_OFFSET"] == 100e6
    assert named["IP3_SPACING"] == 50e6
    assert named["ANTENNA_REFLECTION"] == 0.2
    assert named["BAND"] == (55e9, 65e9)
    assert named["BAND_POINTS"] == 5 and isinstance(named["BAND_POINTS"], int)
    assert named["REFERENCE_CURRENT"] == pytest.approx(50e-6, rel=1e-12)
    assert named["TX_TO_BAL_DB"] == 6


def test_module_names_come_from_the_bench_file():
    named = bench_constants()
    for name, value in named.items():
        assert getattr(constants, name) == value, name
    assert constants.BAND[0] < constants.CARRIER < constants.BAND[1]
    assert constants.CODES == 256


def _known_with(tmp_path, old, new):
    path = tmp_path / "constants.spice"
    text = (CASES / "constants_known.spice").read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def test_fractional_band_points_fail(tmp_path):
    path = _known_with(tmp_path, "band_points = 5", "band_points = 4.5")
    with pytest.raises(MeasurementError, match="band_points is 4.5"):
        bench_constants(path)


def test_reversed_band_fails(tmp_path):
    path = _known_with(tmp_path, "band_low = 55g", "band_low = 70g")
    with pytest.raises(MeasurementError, match="outside the band"):
        bench_constants(path)


def test_carrier_outside_the_band_fails(tmp_path):
    path = _known_with(tmp_path, "carrier = 60e9", "carrier = 28e9")
    with pytest.raises(MeasurementError, match="outside the band"):
        bench_constants(path)
