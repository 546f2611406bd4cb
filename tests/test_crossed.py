from arlet import crossed


def test_judge_both_bounds():
    assert crossed.judge({"min": 7}, 6.9) == "missed"
    assert crossed.judge({"min": 7}, 7.1) == "met"
    assert crossed.judge({"max": 1.6}, 1.61) == "missed"
    assert crossed.judge({"max": 1.6}, 1.59) == "met"
    assert crossed.judge({"min": -12, "stretch": True}, -20) == "printed"


def test_limit_text():
    assert crossed.limit_text({"min": 25}) == "at least 25"
    assert crossed.limit_text({"max": -8}) == "at most -8"


def test_printed_value_and_error(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "ROOT", str(tmp_path))
    run = tmp_path / "out" / "spec" / "rx_settle" / "x1"
    run.mkdir(parents=True)
    (run / "post.log").write_text("settle_ns = 8.5\ngain_db = 11.7\n")
    assert crossed.printed_value("out", "rx_settle", "x1", "gain_db") == "11.7"
    assert crossed.printed_value("out", "rx_settle", "x1", "tail_error_db") is None
    failed = tmp_path / "out" / "spec" / "rx_settle" / "x2"
    failed.mkdir(parents=True)
    (failed / "run.log").write_text("Note: gmin\nError: Transient op failed\nError: later\n")
    assert crossed.printed_value("out", "rx_settle", "x2", "gain_db") is None
    assert crossed.run_error("out", "rx_settle", "x2").startswith("ngspice: Error: Transient op failed")
    assert crossed.run_error("out", "rx_settle", "x3") is None
