"""Known answers for the strike sweep's table, and its refusal of missing or garbled logs."""

from pathlib import Path

import pytest

from tilepll import strike_sweep

LOG = (Path(__file__).resolve().parent / "cases/strike_sweep/command.log").read_text()


def sweep(tmp_path, texts):
    for corner, text in texts.items():
        path = tmp_path / corner / "spec/strike" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return tmp_path


def test_read_log_takes_figures_and_notes_and_skips_the_run_checks(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures, notes = strike_sweep.read_log(path)
    assert figures["vctrl_nmos_error_pulses"] == 4 and figures["nmos_peak_phase_rad"] == pytest.approx(0.219716)
    assert figures["cpu_s"] == pytest.approx(3000.5)
    assert notes == ["the PMOS-drain strike on ring node s2: the output phase has not fallen below half its peak"]


def test_cells_of_a_whole_case_a_count_without_peak_and_a_case_not_run():
    known = {"a_error_pulses": 4, "a_peak_phase_rad": 7.5, "a_half_peak_after_strike_ns": 310.2,
             "b_settled_periods": 11, "b_error_pulses": 2, "c_settled_periods": 12}
    assert strike_sweep.cell(known, "a") == "4 / 7.50 / 310"
    assert strike_sweep.cell(known, "b") == "2 / no peak"
    assert strike_sweep.cell(known, "c") == "no count"
    assert strike_sweep.cell(known, "d") == "not run"


def test_table_puts_each_corner_in_its_own_column(tmp_path):
    other = LOG.replace("vctrl_nmos_error_pulses = 4", "vctrl_nmos_error_pulses = 6")
    folder = sweep(tmp_path, {"tt": LOG, "ss": other, "ff": LOG.replace("cpu_s = 3000.5", "cpu_s = 600")})
    logs = {corner: strike_sweep.read_log(folder / corner / "spec/strike" / corner / "command.log")
            for corner in strike_sweep.CORNERS}
    lines = strike_sweep.table(logs)
    row = next(line for line in lines if line.startswith("vctrl") and "NMOS" in line)
    assert row.split()[3:] == ["4", "/", "7.50", "/", "310", "6", "/", "7.50", "/", "310", "4", "/", "7.50", "/", "310"]
    assert any(line.startswith("ring node s3") and line.count("not run") == 3 for line in lines)
    text = strike_sweep.document(logs, "make strike-sweep")
    assert "tt 50.0 min, ss 50.0 min, ff 10.0 min" in text
    assert "Notes at ss:" in text


def test_main_writes_the_document(tmp_path):
    folder = sweep(tmp_path / "runs", {corner: LOG for corner in strike_sweep.CORNERS})
    out = tmp_path / "sweep.rst"
    strike_sweep.main([str(folder), "--out", str(out)])
    text = out.read_text()
    assert text.startswith("Strike sweep\n")
    day = strike_sweep.written_on([strike_sweep.log_path(folder, "tt")])
    assert len(day) == 10 and f"logs of {day}; do not edit" in text


def test_a_missing_corner_a_garbled_line_or_an_unfinished_bench_fails(tmp_path):
    with pytest.raises(strike_sweep.SweepError, match="no strike bench log"):
        strike_sweep.main([str(sweep(tmp_path / "a", {"tt": LOG, "ss": LOG})), "--out", str(tmp_path / "x.rst")])
    path = tmp_path / "garbled.log"
    path.write_text(LOG + "vctrl_pmos_error_pulses = two\n")
    with pytest.raises(strike_sweep.SweepError, match="not a figure"):
        strike_sweep.read_log(path)
    path.write_text(LOG.replace("cpu_s = 3000.5\n", ""))
    with pytest.raises(strike_sweep.SweepError, match="cpu_s"):
        strike_sweep.read_log(path)
