# ---------------------------------------------------------------------------
# test_summary.py  main-run summary with units and netlists
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

import summary

CASES = Path(__file__).resolve().parent / "cases" / "summary"


def test_every_figure_has_its_unit_and_every_cell_its_netlist():
    text = summary.summary(CASES, "tt", 0.5)
    assert "efficiency into 10 kohm, cycles 150 to 200" in text
    line = next(line for line in text.splitlines() if line.strip().startswith("efficiency"))
    assert line.split()[-2:] == ["62.13", "%"]
    line = next(line for line in text.splitlines() if "idle time" in line)
    assert line.split()[-2:] == ["184.2", "ns"]
    assert "oscillator         extracted layout" in text
    assert "gate_driver        schematic" in text
    assert "met" not in text


def copied_case(tmp_path):
    """A copy of the run folder and the path of its post.log."""
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    return folder, folder / "spec" / "loop" / "tt_vin_0.5" / "post.log"


def without(log, prefix):
    return [line for line in log.read_text().splitlines() if not line.startswith(prefix)]


def test_a_missing_figure_fails(tmp_path):
    folder, log = copied_case(tmp_path)
    log.write_text("\n".join(without(log, "idle")))
    with pytest.raises(summary.SummaryError, match="idle_ns"):
        summary.summary(folder, "tt", 0.5)


def test_a_garbled_figure_fails(tmp_path):
    folder, log = copied_case(tmp_path)
    log.write_text(log.read_text().replace("62.13", "62.1x"))
    assert summary.main([str(folder)]) == 1


def test_a_missing_netlist_fails(tmp_path):
    folder, _ = copied_case(tmp_path)
    (folder / "netlists" / "power_switch.schematic.spice").unlink()
    with pytest.raises(summary.SummaryError, match="power_switch"):
        summary.summary(folder, "tt", 0.5)


def test_another_input_is_another_folder():
    with pytest.raises(summary.SummaryError, match="tt_vin_0.35"):
        summary.summary(CASES, "tt", 0.35)


def test_a_refused_margin_is_said_plainly(tmp_path):
    folder, log = copied_case(tmp_path)
    log.write_text("\n".join(without(log, "phase")))
    line = next(line for line in summary.summary(folder, "tt", 0.5).splitlines() if "phase margin" in line)
    assert "none" in line and "refused" in line


def test_a_declined_figure_line_is_passed_over_and_others_still_parse(tmp_path):
    folder, log = copied_case(tmp_path)
    kept = without(log, "phase")
    log.write_text("phase_margin_deg: no figure, because the fit leaves the margin undecided\n" + "\n".join(kept))
    assert "62.13" in summary.summary(folder, "tt", 0.5)
    log.write_text("phase_margin_deg: the fit failed\n" + "\n".join(kept))
    with pytest.raises(summary.SummaryError, match="not a figure"):
        summary.summary(folder, "tt", 0.5)


def test_the_main_job_reads_the_folder_that_its_run_writes():
    """`make` once read a folder that `signoff sim` did not write, because
    signoff sim writes elsewhere without --out; the dry run shows both."""
    import re
    import subprocess
    root = Path(__file__).resolve().parent.parent
    text = subprocess.run(["make", "-n", "-C", str(root), "--no-print-directory", "loop"],
                          capture_output=True, text=True, check=True).stdout
    runs = re.findall(r"\bsim \S+ loop .*--out (\S+)", text)
    reads = re.findall(r"summary\.py (\S+)", text)
    assert len(runs) == 1 and len(reads) == 1, text
    assert runs[0] == reads[0]
