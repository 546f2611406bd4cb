import os
import stat

import pytest

from arlet import MeasurementError, decks
from arlet.decks import config_corners, printed_figures, run_figures, signoff_sim

# stands in for signoff sim: makes one run folder, writes its log and exits
FAKE_SIGNOFF = """#!/bin/sh
while [ $# -gt 0 ]; do
  if [ "$1" = "--out" ]; then out=$2; fi
  shift
done
folder="$out/spec/bench/tt"
mkdir -p "$folder"
cat "$FAKE_LOG" > "$folder/run.log"
if [ -n "$FAKE_SECOND" ]; then mkdir -p "$out/spec/bench/tt_other"; fi
echo "Not a sign-off. Schematic of balance_core; runs in $out/spec"
exit ${FAKE_EXIT:-0}
"""


def test_printed_figures_last_value_wins():
    text = "Note: gmin\ncode = 132\nvpair_max_v = 1.4512\ncode = 181\n"
    assert printed_figures(text, "log") == {"code": 181.0, "vpair_max_v": 1.4512}


def test_printed_figure_that_is_not_a_number_fails():
    with pytest.raises(MeasurementError, match="tx_max_dbm = '12.3.1' is not a number"):
        printed_figures("tx_max_dbm = 12.3.1\n", "log")


def test_run_figures_post_log_after_run_log(tmp_path):
    (tmp_path / "run.log").write_text("code = 132\ngain_db = 10.5\n")
    (tmp_path / "post.log").write_text("gain_db = 11.25\n")
    assert run_figures(tmp_path) == {"code": 132.0, "gain_db": 11.25}


def test_run_figures_of_a_command_bench(tmp_path):
    (tmp_path / "command.log").write_text("mismatch sample: a note\ncode = 115\nmu_min = 2.18\n")
    assert run_figures(tmp_path) == {"code": 115.0, "mu_min": 2.18}


def test_run_figures_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(MeasurementError, match="holds no run.log"):
        run_figures(tmp_path)


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    log = tmp_path / "fake.log"
    monkeypatch.setenv("FAKE_LOG", str(log))
    return log


def test_signoff_sim_returns_the_figures(tmp_path, fake_signoff):
    fake_signoff.write_text("code = 181\ntx_max_dbm = 12.47\n")
    command, summary, folder, values = signoff_sim("signoff/balance_core.toml", "bench", "tt",
                                                   str(tmp_path / "run"), ("tx_max_dbm",),
                                                   at=(("tx_dbm", 10),), schematic=True)
    assert values["tx_max_dbm"] == 12.47 and values["code"] == 181
    assert "--at tx_dbm=10 --schematic --out" in command
    assert summary.startswith("Not a sign-off.")
    assert os.path.isfile(tmp_path / "run" / "signoff.log")


def test_signoff_sim_missing_figure_fails(tmp_path, fake_signoff):
    fake_signoff.write_text("code = 181\n")
    with pytest.raises(MeasurementError, match="no tx_max_dbm printed"):
        signoff_sim("signoff/balance_core.toml", "bench", "tt", str(tmp_path / "run"), ("tx_max_dbm",))


def test_signoff_sim_garbled_figure_fails(tmp_path, fake_signoff):
    fake_signoff.write_text("tx_max_dbm = twelve\n")
    with pytest.raises(MeasurementError, match="is not a number"):
        signoff_sim("signoff/balance_core.toml", "bench", "tt", str(tmp_path / "run"), ("tx_max_dbm",))


def test_signoff_sim_non_zero_exit_fails(tmp_path, fake_signoff, monkeypatch):
    fake_signoff.write_text("tx_max_dbm = 12.47\n")
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(MeasurementError, match="exited with 1"):
        signoff_sim("signoff/balance_core.toml", "bench", "tt", str(tmp_path / "run"), ("tx_max_dbm",))


def test_signoff_sim_with_two_run_folders_fails(tmp_path, fake_signoff, monkeypatch):
    fake_signoff.write_text("tx_max_dbm = 12.47\n")
    monkeypatch.setenv("FAKE_SECOND", "1")
    with pytest.raises(MeasurementError, match="2 run folders of bench, expected 1"):
        signoff_sim("signoff/balance_core.toml", "bench", "tt", str(tmp_path / "run"), ("tx_max_dbm",))


def write(folder, name, text):
    (folder / name).write_text(text)
    return name


@pytest.fixture
def configs(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", str(tmp_path))
    return tmp_path


def test_corners_follow_the_include(configs):
    write(configs, "locked.toml", 'kind = "analog"\n[[corner]]\nname = "tt"\n[[corner]]\nname = "ff_cold"\n')
    write(configs, "own.toml", 'include = "locked.toml"\n[[corner]]\nname = "x_ss_hot"\n')
    assert config_corners("own.toml") == ["tt", "ff_cold", "x_ss_hot"]
    assert config_corners("own.toml", included=False) == ["x_ss_hot"]


def test_corners_of_the_project_configurations():
    assert config_corners("signoff/balance_core.toml") == ["tt", "ss_cold", "ss_hot", "ff_cold"]


def test_garbled_configuration_fails(configs):
    write(configs, "garbled.toml", "[[corner]\nname = tt\n")
    with pytest.raises(MeasurementError, match="not TOML"):
        config_corners("garbled.toml")


def test_missing_configuration_or_include_fails(configs):
    with pytest.raises(MeasurementError, match="cannot read"):
        config_corners("absent.toml")
    write(configs, "dangling.toml", 'include = "absent.toml"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(MeasurementError, match="absent.toml: cannot read"):
        config_corners("dangling.toml")


def test_corner_without_name_or_twice_fails(configs):
    write(configs, "nameless.toml", '[[corner]]\nprocess = "tt"\n')
    with pytest.raises(MeasurementError, match="a corner has no name"):
        config_corners("nameless.toml")
    write(configs, "locked.toml", '[[corner]]\nname = "tt"\n')
    write(configs, "twice.toml", 'include = "locked.toml"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(MeasurementError, match="corner tt is defined twice"):
        config_corners("twice.toml")


def test_configuration_without_corners_or_including_itself_fails(configs):
    write(configs, "empty.toml", 'kind = "analog"\n')
    with pytest.raises(MeasurementError, match="defines no corner"):
        config_corners("empty.toml")
    write(configs, "loop.toml", 'include = "loop.toml"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(MeasurementError, match="includes itself"):
        config_corners("loop.toml")
