import importlib.util
import shutil

import pytest
from conftest import CASES

spec = importlib.util.spec_from_file_location("datasheet_table", CASES.parent.parent / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def test_worst_value_at_each_corner_in_both_orders():
    values = datasheet_table.values_of(CASES / "datasheet" / "arlet")
    # a min row takes the least, a max row the greatest, whatever the file order
    assert datasheet_table.worst({"min": 7}, values["gain"]["tt"]) == 10.9
    assert datasheet_table.worst({"max": 1.5}, values["hbt_vce"]["tt"]) == 1.35
    assert datasheet_table.worst({"max": 1.5}, values["hbt_vce"]["ss_cold"]) == 1.41
    assert datasheet_table.worst({"min": 7}, list(reversed(values["gain"]["tt"]))) == 10.9


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="missing"):
        datasheet_table.values_of(tmp_path / "nokit")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet" / "garbled.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(datasheet_table.TableError, match="no number"):
        datasheet_table.values_of(tmp_path)


def test_model_figures_by_corner():
    figures = datasheet_table.model_figures(CASES / "datasheet" / "arlet")
    assert figures["tt"]["gain_model_db"] == 11.14
    assert figures["ss_cold"]["gain_model_db"] == 10.31
    assert figures["ff_cold"]["code"] == 132


def test_model_log_without_a_figure_fails(tmp_path):
    shutil.copytree(CASES / "datasheet" / "arlet", tmp_path / "arlet")
    log = tmp_path / "arlet" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("nf_model_db = 6.38\n", ""))
    with pytest.raises(datasheet_table.TableError, match="nf_model_db"):
        datasheet_table.model_figures(tmp_path / "arlet")
