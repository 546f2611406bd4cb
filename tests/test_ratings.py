import numpy as np
import pytest

from arlet import MeasurementError, bank_record, records
from arlet.bank_record import Corner, Run, corner_section, measure_corner, rating_mark, threshold_text, tx_rating


def test_rating_mark_only_above_the_rating():
    assert rating_mark(12.5, 12.47) == "over the rating"
    assert rating_mark(12.47, 12.47) == ""
    assert rating_mark(10.0, 12.47) == ""
    assert rating_mark(15.0, 10.2) == "over the rating"


def fake_sim(values=None, error=None):
    calls = []

    def sim(config, bench, corner, out, figures, at=(), schematic=False, timeout=None):
        calls.append((config, bench, corner, out, tuple(figures), tuple(at), schematic))
        if error:
            raise MeasurementError(error)
        missing = [name for name in figures if name not in values]
        if missing:
            raise MeasurementError(f"no {', '.join(missing)} printed")
        return "signoff sim ...", "Not a sign-off. Extracted netlists", f"{out}/spec/{bench}/{corner}", values

    sim.calls = calls
    return sim


def test_rating_read_from_a_bank_stress_run_of_the_corner(monkeypatch):
    sim = fake_sim({"tx_max_dbm": 12.47, "code": 181})
    monkeypatch.setattr(bank_record, "signoff_sim", sim)
    assert tx_rating("build/x", "ff_cold")[0] == 12.47
    config, bench, corner, out, figures, _, _ = sim.calls[0]
    assert (config, bench, corner, figures) == ("signoff/balance_core.toml", "bank_stress", "ff_cold",
                                                ("tx_max_dbm",))


def test_missing_rating_run_fails_the_corner(monkeypatch):
    monkeypatch.setattr(bank_record, "signoff_sim", fake_sim(error="signoff sim ... exited with 1"))
    with pytest.raises(MeasurementError, match="exited with 1"):
        tx_rating("build/x", "tt")
    corner = measure_corner("build/x", "tt", code=132)
    assert corner.failure.startswith("no TX rating") and not corner.runs
    monkeypatch.setattr(bank_record, "signoff_sim", fake_sim({"code": 181}))
    with pytest.raises(MeasurementError, match="no tx_max_dbm printed"):
        tx_rating("build/x", "tt")


def bank_run(tx_dbm, delta):
    z = complex(40, 10)
    return Run(code=132, tx_dbm=tx_dbm, bal_dbm=tx_dbm - 3, z_small=z, gamma_small=0.1, z_large=z,
               gamma_large=0.1 + delta, delta=delta, drift=0.001, length=3e-9)


def test_bank_record_marks_points_over_the_rating():
    corner = Corner("tt", code=132, code_source="given", summary="Not a sign-off.",
                    runs={10.0: bank_run(10.0, 0.01), 12.5: bank_run(12.5, 0.02), 15.0: bank_run(15.0, 0.03)},
                    rating=12.47, rating_source="bank_stress at tt")
    lines = corner_section(corner, "build/bank_record")
    rows = [lines[index + 6] for index, line in enumerate(lines) if line.startswith("   * - +")]
    assert rows == ["     - within", "     - over the rating", "     - over the rating"]
    assert "The TX rating at tt is +12.47 dBm, from bank_stress at tt" in lines
    assert threshold_text(corner) == "above +15.0 dBm (0.0300 there, over the rating)"
    corner.runs[15.0] = bank_run(15.0, 0.09)
    assert threshold_text(corner) == "+13.57 dBm (over the rating)"
    corner.rating = 14.0
    assert threshold_text(corner) == "+13.57 dBm"


def test_compression_record_marks_points_over_the_rating():
    powers = records.TX_POWERS_DBM
    results = {"tt": (132, -0.04 * (powers + 10)), "ff_cold": (131, -0.08 * (powers + 10))}
    rated = {"tt": (12.47, "signoff sim tt", ""), "ff_cold": (11.2, "signoff sim ff_cold", "")}
    thresholds = {"tt": (15.0, "above")}
    text = records.compression_text(results, np.array([10.0, 9.9, 9.0]), thresholds, "make record-compression",
                                    rated)
    rows = text.split("   * - TX power (dBm)")[1].split("Codes:")[0]
    cells = {}
    for block in rows.split("   * - ")[1:]:
        lines = block.strip().splitlines()
        cells[float(lines[0])] = [line.strip()[2:] for line in lines[1:3]]
    assert cells[10.0] == ["-0.80", "-1.60 (bank not measured)"]
    assert cells[12.5] == ["-0.90 (over the rating)", "-1.80 (bank not measured, over the rating)"]
    assert cells[15.0] == ["-1.00 (over the rating)", "-2.00 (bank not measured, over the rating)"]
    transistors = text.split("Checks on transistors at tt")[1]
    assert transistors.count("over the rating") == 1
    assert "     - +12.47" in text and "     - +11.20" in text
