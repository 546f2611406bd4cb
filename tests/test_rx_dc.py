from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_rx_dc_prints_the_biased_output_common_mode():
    lines = [line.strip() for line in (ROOT / "benches" / "rx_dc.sp").read_text().splitlines()]
    assert lines.count('echo "out_cm_v = $&out_cm"') == 1
    assert lines.count("let out_cm = (v(outp) + v(outn)) / 2") == 1
    # read at the PD-low operating point, before the power-down transient
    biased = lines.index("op")
    printed = lines.index('echo "out_cm_v = $&out_cm"')
    assert biased < lines.index("let out_cm = (v(outp) + v(outn)) / 2") < printed
    assert printed < lines.index("tran 100p 100n")
