import importlib.util
from pathlib import Path

import pytest

from conftest import CASES

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rf_view.py"
spec = importlib.util.spec_from_file_location("rf_view", SCRIPT)
rf_view = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rf_view)


def view(extracted=None):
    return rf_view.rf_view((CASES / "switch_schematic.spice").read_text(),
                           extracted or (CASES / "switch_extracted.spice").read_text(), "bit")


def test_fingers_become_one_switch():
    lines = view().splitlines()
    switches = [line for line in lines if line.startswith("XSW")]
    # the reversed finger gives its ps to the drain: 4 + 5 + 4 um, not 4 + 6 + 4
    assert switches == ["XSW drain GATE source VSS sg13_lv_nmos w=14.4u l=0.13u ng=3 "
                        "ad=2p as=3p pd=13u ps=20u rfmode=1 pre_layout=0"]
    # the merged device takes the first finger's place
    assert lines.index(switches[0]) == 2


def test_other_lines_are_kept():
    text = view()
    assert "X1 VSS EN GATE VSS sg13_lv_nmos" in text
    assert "X3 RF drain cap_cmim l=7u w=7u" in text
    assert "Cw0 RF VSS 1.5e-15" in text
    assert "X0 " not in text and "X2 " not in text and "X4 " not in text


def test_finger_count_must_match():
    text = (CASES / "switch_extracted.spice").read_text().replace("X2 source GATE drain", "X2 source GATE other")
    with pytest.raises(rf_view.ViewError, match="XSW has 2 fingers in the extraction, 3 in the schematic"):
        view(text)


def test_cut_netlist_fails():
    text = (CASES / "switch_extracted.spice").read_text().replace(".ends bit", "")
    with pytest.raises(rf_view.ViewError, match="once and whole"):
        view(text)


def test_schematic_without_rf_switch_fails():
    with pytest.raises(rf_view.ViewError, match="holds no device with rfmode = 1"):
        rf_view.rf_view(".subckt bit A\nX1 A A 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n",
                        (CASES / "switch_extracted.spice").read_text(), "bit")


def test_return_port_and_its_mim_are_kept():
    extracted = (CASES / "switch_extracted.spice").read_text()
    extracted = extracted.replace(".subckt bit RF GATE VSS\n", ".subckt bit RF GATE VSS VSS_RETURN\n")
    extracted = extracted.replace("Cw0 RF VSS 1.5e-15\n", "Cw0 RF VSS 1.5e-15\nX5 source VSS_RETURN cap_cmim l=9u w=9u\n")
    text = view(extracted)
    assert ".subckt bit RF GATE VSS VSS_RETURN" in text
    assert "X5 source VSS_RETURN cap_cmim l=9u w=9u" in text
    assert sum(line.startswith("XSW") for line in text.splitlines()) == 1
