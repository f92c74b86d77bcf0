# ============================================================================
# test_crossings.py  Crossing summary on runs of known outcome
# ============================================================================

from nagvara.crossings import main

CORNER = "ss_3v15_85c"


def record(folder, bench, status, log, values=None, run_log=""):
    stem = f"{bench}.{CORNER}"
    (folder / f"{stem}.rc").write_text(f"{status}\n")
    (folder / f"{stem}.seconds").write_text("90\n")
    (folder / f"{stem}.log").write_text(log)
    if values is not None:
        (folder / stem / "spec").mkdir(parents=True)
        (folder / stem / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    if run_log:
        (folder / stem / "spec" / bench / CORNER).mkdir(parents=True)
        (folder / stem / "spec" / bench / CORNER / "run.log").write_text(run_log)


def summarise(folder, *benches):
    out = folder / "summary.md"
    status = main(["--dir", str(folder), "--out", str(out), "--benches", *benches, "--corners", CORNER])
    return status, out.read_text()


def row_of(text, bench):
    return next(line for line in text.splitlines() if line.startswith(f"| {bench} "))


# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

def test_a_figure_is_written_with_the_verdict_of_its_row(tmp_path):
    record(tmp_path, "wake", 0, f"row wake, met on the schematic: 0.41 us (at most 1) at {CORNER}\n",
           f"wake,{CORNER} code=0.0,0.41,us,schematic\n")
    status, text = summarise(tmp_path, "wake:wake")
    assert status == 0
    assert "| 0.41 us (met) |" in row_of(text, "wake")


def test_a_run_that_failed_is_written_as_failed_with_its_reason(tmp_path):
    record(tmp_path, "hd3", 1, "row hd3_top, not measured: ngspice: timestep too small; see run.log\n", "")
    status, text = summarise(tmp_path, "hd3:hd3_top")
    assert status == 1
    assert "FAILED [1]" in row_of(text, "hd3")
    assert "timestep too small" in text


def test_a_run_that_never_finished_is_failed_not_blank(tmp_path):
    status, text = summarise(tmp_path, "power:power")
    assert status == 1
    assert "FAILED [1]" in row_of(text, "power")
    assert "did not finish" in text


def test_a_nan_figure_is_failed(tmp_path):
    record(tmp_path, "sleep", 1, "sleep ss_3v15_85c: idd_ua=none\n", f"sleep,{CORNER},nan,uA,schematic\n")
    status, text = summarise(tmp_path, "sleep:sleep")
    assert status == 1
    assert "FAILED" in row_of(text, "sleep")


def test_a_transient_fallback_is_noted(tmp_path):
    record(tmp_path, "spacing", 0, f"row spacing, met on the schematic: 2.4 kT/q (at most 2.5) at {CORNER}\n",
           f"spacing,{CORNER},2.4,kT/q,schematic\n", run_log="Transient op finished successfully\n")
    status, text = summarise(tmp_path, "spacing:spacing")
    assert status == 0
    assert "2.4 kT/q (met) [1]" in row_of(text, "spacing")
    assert "transient fallback" in text
