"""The wire-load table: figures read from bench output, margins, misses."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wireload  # noqa: E402


def test_figures_are_read_and_comments_skipped():
    text = "# corner tt\nfmax_ghz = 6.056\nfmin_ghz = nan\ndither_codes = 40,41\nline bench failed: x\n"
    figures = wireload.parse_figures(text)
    assert figures["fmax_ghz"] == pytest.approx(6.056)
    assert math.isnan(figures["fmin_ghz"])
    assert figures["dither_codes"] == "40,41"
    assert len(figures) == 3


def test_margin_sign_follows_the_limit():
    assert wireload.margin(4.227, {"min": 4.0}) == pytest.approx(0.227)
    assert wireload.margin(3.41, {"min": 4.0}) == pytest.approx(-0.59)
    assert wireload.margin(1.887, {"max": 2.0}) == pytest.approx(0.113)
    assert wireload.margin(49.6, {"min": 45, "max": 55}) == pytest.approx(4.6)
    assert wireload.margin(-4.35, {"abs": 1.5}) == pytest.approx(-2.85)
    assert wireload.margin(+4.35, {"abs": 1.5}) == pytest.approx(-2.85)
    assert math.isnan(wireload.margin(None, {"min": 4.0}))
    assert math.isnan(wireload.margin(math.nan, {"min": 4.0}))
    with pytest.raises(ValueError):
        wireload.margin(1.0, {})


def result(bench, corner, figures, exit_code=0):
    return {"bench": bench, "corner": corner, "commit": "abc", "exit": exit_code, "wall_s": 1.0,
            "figures": figures, "error": ""}


@pytest.mark.parametrize("single, double", [(4.22, 3.41), (3.41, 4.22)])
def test_a_miss_is_listed_at_the_scale_it_happens(single, double):
    results = {("line", "ss"): result("line", "ss", {"fmax_ghz": single}),
               ("line", "ss_w2"): result("line", "ss_w2", {"fmax_ghz": double})}
    lines, _, misses = wireload.table(results)
    row = next(line for line in lines if "line.fmax_ghz" in line and "| ss |" in line)
    assert f"| {single:.4g} | {single - 4.0:.4g} | {double:.4g} | {double - 4.0:.4g} | {double - single:.4g} |" in row
    scale = "2x" if double < 4.0 else "1x"
    assert f"line.fmax_ghz at ss {scale}: 3.41" in misses
    assert not any("fmax_ghz at ss " + ("1x" if scale == "2x" else "2x") in miss for miss in misses)


def test_a_failed_or_missing_figure_is_a_miss():
    results = {("line", "tt"): result("line", "tt", {}, exit_code=1),
               ("line", "tt_w2"): result("line", "tt_w2", {"fmin_ghz": 1.5})}
    _, _, misses = wireload.table(results)
    assert "line.fmax_ghz at tt 1x: failed" in misses
    assert "line.fmax_ghz at tt 2x: nan" in misses
    assert not any(miss.startswith("line.fmin_ghz at tt 2x") for miss in misses)


def test_every_bench_runs_at_both_scales_and_the_crossings():
    pairs = wireload.jobs()
    assert ("loop", "ss_w2") in pairs and ("loop", "ff") in pairs
    assert ("mismatch", "tt_w2") in pairs and ("mismatch", "ss") not in pairs
    assert ("line", "ss_cold") in pairs and ("loop", "ss_cold") not in pairs
    assert ("counter", "ff_hot_low") in pairs
    assert ("model", "ss_cold") in pairs and ("model", "ff_hot_low") not in pairs
    assert len(pairs) == len(set(pairs))


def test_signoff_logs_are_taken_and_a_failed_bench_stays_failed(tmp_path, monkeypatch):
    folder = tmp_path / "clone" / "build" / "signoff" / "kolmad"
    for bench, corner, text in (("line", "tt", "# corner tt\nfmax_ghz = 6.1\n"),
                                ("line", "ss", "fmax_ghz = 4.2\nline bench failed: no edges\n"),
                                ("model", "ff", "# nothing\n")):
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "command.log").write_text(text)
    monkeypatch.setattr(wireload, "RESULTS", tmp_path / "results")
    (tmp_path / "results").mkdir()
    monkeypatch.setattr(wireload, "commit", lambda root=None: "abc1234")
    assert sorted(wireload.import_signoff(folder)) == [("line", "ss"), ("line", "tt")]
    results = wireload.load_results()
    assert results["line", "tt"]["exit"] == 0 and results["line", "tt"]["figures"]["fmax_ghz"] == 6.1
    assert results["line", "ss"]["exit"] == 1 and "no edges" in results["line", "ss"]["error"]
    assert ("model", "ff") not in results
    assert wireload.figure_of(results, "line", "ss", "fmax_ghz") == 4.2
    assert wireload.figure_of(results, "model", "ff", "cold_start_us") == "not run"


def test_a_bench_failing_its_own_check_keeps_its_figures_and_is_listed(tmp_path, monkeypatch):
    failed = result("loop", "ss", {"lock_cycles": 10.0}, exit_code=1)
    failed["error"] = "loop bench failed: the first injected cycle shows 17.31 ps"
    results = {("loop", "ss"): failed}
    assert wireload.figure_of(results, "loop", "ss", "lock_cycles") == 10.0
    assert wireload.figure_of(results, "loop", "ss", "dj_pp_ps") is None
    monkeypatch.setattr(wireload, "DOC", tmp_path / "wireload.md")
    misses = wireload.write_doc(results)
    assert "loop at ss failed: loop bench failed: the first injected cycle shows 17.31 ps" in misses
    assert "loop.dj_pp_ps at ss 1x: failed" in misses


def test_a_row_held_at_tt_alone_is_not_a_miss_elsewhere():
    results = {("loop", "ss"): result("loop", "ss", {"power_mw": 9.0}),
               ("loop", "tt"): result("loop", "tt", {"power_mw": 9.0})}
    lines, _, misses = wireload.table(results)
    assert "loop.power_mw at tt 1x: 9" in misses
    assert not any(miss.startswith("loop.power_mw at ss") for miss in misses)
    assert any("| power | loop.power_mw |" in line and "| ss |" in line and "row at tt" in line for line in lines)


def test_a_run_the_tool_does_not_make_is_not_a_miss():
    results = {("divider", "tt"): result("divider", "tt", {"div_errors": 0.0})}
    _, _, misses = wireload.table(results)
    assert not any(miss.startswith("divider.div_errors at tt 2x") for miss in misses)
    results = {("line", "tt"): result("line", "tt", {"fmax_ghz": 6.0})}
    _, _, misses = wireload.table(results)
    assert "line.fmax_ghz at tt 2x: not run" in misses


def test_a_corner_with_no_run_at_either_scale_has_no_line():
    results = {("mismatch", "tt"): result("mismatch", "tt", {"fine_step_ps": 0.11})}
    lines, _, _ = wireload.table(results)
    rows = [line for line in lines if "mismatch.fine_step_ps" in line]
    assert len(rows) == 1 and "| tt |" in rows[0]


@pytest.mark.parametrize("spread", [0.99, 1.4])
def test_the_capture_sweep_is_judged_at_the_slow_and_cold_crossing_alone(spread):
    results = {("model", "ss_cold"): result("model", "ss_cold", {"capture_spread_ps": spread}),
               ("counter", "ss_cold"): result("counter", "ss_cold", {"sel_setup_ps": 36.2})}
    _, crossing, misses = wireload.table(results)
    rows = [line for line in crossing if "model.capture_spread_ps" in line]
    assert len(rows) == 1
    row = rows[0]
    cells = [cell.strip() for cell in row.split("|")[4:-1]]
    assert cells[0].startswith(f"{spread:.4g}") and cells[1:] == ["not run"] * (len(cells) - 1)
    assert ("model.capture_spread_ps at ss_cold: 1.4" in misses) == (spread > 1)
    assert not any("ff_hot_low" in miss and "model." in miss for miss in misses)
    setup = next(line for line in crossing if "counter.sel_setup_ps" in line)
    assert "| 36.2 |" in setup


def test_a_partial_run_says_so_and_lists_what_was_not_run(tmp_path, monkeypatch):
    results = {("counter", "ss_cold"): result("counter", "ss_cold", {"selb_setup_ps": 36.4, "sel_hold_ps": 41.0})}
    monkeypatch.setattr(wireload, "DOC", tmp_path / "wireload.md")
    wireload.write_doc(results)
    text = (tmp_path / "wireload.md").read_text()
    assert "Only the runs under Runs were made" in text
    assert "No run at 1x or 2x." in text
    assert "Every bench with a figure that a row limits was run" not in text
    absent = text.split("## Not run", 1)[1]
    assert "- loop: tt, ss, ff, tt_w2, ss_w2, ff_w2" in absent
    assert "- counter: tt, ss, ff, tt_w2, ss_w2, ff_w2, ff_hot_low, ss_cap_low, ff_cap_high" in absent
    assert "ss_cold" not in absent.split("- counter:", 1)[1].splitlines()[0]
    setup = next(line for line in text.splitlines() if "counter.selb_setup_ps" in line)
    assert "| 36.4 |" in setup


def test_a_whole_run_has_no_list_of_runs_not_made(tmp_path, monkeypatch):
    results = {job: result(*job, {}) for job in wireload.jobs()}
    monkeypatch.setattr(wireload, "DOC", tmp_path / "wireload.md")
    wireload.write_doc(results)
    text = (tmp_path / "wireload.md").read_text()
    assert "Every bench with a figure that a row limits was run" in text
    assert "No run at 1x or 2x." not in text
    assert "## Not run" not in text


def test_a_bench_with_no_run_at_the_crossings_has_no_row_there():
    results = {("counter", "ss_cold"): result("counter", "ss_cold", {"div_errors": 0.0})}
    _, crossing, misses = wireload.table(results)
    assert not any("line." in line or "divider." in line or "detector." in line for line in crossing)
    assert any(line.startswith("| own | counter.div_errors |") for line in crossing)
    assert "counter.div_errors at ff_hot_low: not run" in misses
