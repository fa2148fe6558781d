# ---------------------------------------------------------------------------
# test_records.py  wrdata records, good and garbled
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import records

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(vout)", "v(xdut.clk)"]


def test_reads_named_columns():
    data = records.read_record(CASES / "short_record.data", NAMES)
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(xdut.clk)"]) == [0.0, 1.8, 0.0]


@pytest.mark.parametrize("case, message", [
    ("missing_column.data", "no column v\\(xdut.clk\\)"),
    ("garbled_number.data", "not a number"),
    ("short_line.data", "fields where the header has"),
    ("backwards.data", "time runs backwards"),
    ("no_header.data", "header"),
    ("empty.data", "empty"),
    ("not_there.data", "no such record"),
])
def test_bad_records_fail_with_a_reason(case, message):
    with pytest.raises(records.RecordError, match=message):
        records.read_record(CASES / case, NAMES)


def init_repository(path):
    for command in (["init", "-q"], ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q",
                                     "--allow-empty", "-m", "start"]):
        subprocess.run(["git", *command], cwd=path, check=True, capture_output=True)


def test_revision_is_dirty_for_sources_not_for_records(monkeypatch, tmp_path):
    init_repository(tmp_path)
    for name in ("doc/records/a.csv", "measure/a.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("one\n")
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "files"],
                   cwd=tmp_path, check=True)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    clean = records.revision()
    assert clean and not clean.endswith("-dirty")
    (tmp_path / "doc/records/a.csv").write_text("two\n")
    assert records.revision() == clean
    (tmp_path / "measure/a.py").write_text("two\n")
    assert records.revision() == clean + "-dirty"


def test_revision_names_the_work_tree(monkeypatch, tmp_path):
    assert records.revision()
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(records.RecordError, match="git describe failed"):
        records.revision()


@pytest.mark.parametrize("text, value", [("1.5e-3", 1.5e-3), ("-2", -2.0), ("nan", None), ("inf", None),
                                         ("1,5", None), ("", None)])
def test_finite_numbers_only(text, value):
    assert records.finite(text) == value
