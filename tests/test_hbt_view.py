import importlib.util
import sys
from pathlib import Path

import pytest

from conftest import CASES

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("hbt_view", LAYOUT / "hbt_view.py")
hbt_view = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hbt_view)


def view(extracted=None, schematic=None):
    return hbt_view.hbt_view(schematic or (CASES / "follower_schematic.spice").read_text(),
                             extracted or (CASES / "follower_extracted.spice").read_text(), "follower")


def test_each_hbt_gets_selft_back():
    lines = view().splitlines()
    assert "XQ2 OUT SINK TAIL VSS npn13g2 nx=1 selft={selft}" in lines
    # a continued line is joined before selft goes on
    assert "XQ1 VDD IN OUT VSS npn13g2  nx=4 selft={selft}" in lines
    assert sum("selft" in line for line in lines) == 2


def test_other_lines_are_kept():
    text = view()
    assert "XR1 TAIL VSS VSS rppd w=2u l=0.7u b=0\n" in text
    assert "C0 OUT VSS 2.1e-15\n" in text


def test_missing_hbt_fails():
    text = (CASES / "follower_extracted.spice").read_text().replace("XQ2 OUT SINK TAIL VSS npn13g2 nx=1\n", "")
    with pytest.raises(hbt_view.ViewError, match="lacks xq2"):
        view(text)


def test_stray_hbt_fails():
    text = (CASES / "follower_extracted.spice").read_text().replace("XQ2 OUT", "XQ9 OUT")
    with pytest.raises(hbt_view.ViewError, match="XQ9 in the extraction has no npn13G2"):
        view(text)


def test_swapped_nodes_fail():
    text = (CASES / "follower_extracted.spice").read_text().replace("XQ2 OUT SINK TAIL", "XQ2 TAIL SINK OUT")
    with pytest.raises(hbt_view.ViewError, match="XQ2 joins TAIL SINK OUT"):
        view(text)


def test_wrong_emitter_count_fails():
    text = (CASES / "follower_extracted.spice").read_text().replace("nx=1", "nx=2")
    with pytest.raises(hbt_view.ViewError, match="nx=2 in the extraction, nx=1 in the schematic"):
        view(text)


def test_schematic_without_selft_fails():
    schematic = (CASES / "follower_schematic.spice").read_text().replace("Nx=1 selft={selft}", "Nx=1")
    with pytest.raises(hbt_view.ViewError, match="XQ2 in the schematic does not pass selft"):
        view(schematic=schematic)


def test_truncated_extraction_fails():
    text = (CASES / "follower_extracted.spice").read_text().replace(".ends follower\n", "")
    with pytest.raises(hbt_view.ViewError, match="once and whole"):
        view(text)
