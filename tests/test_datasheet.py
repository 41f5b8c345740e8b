import hashlib
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import datasheet as ds  # noqa: E402
from tools import release  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path: Path, report: dict, values: str = HEADER + "fc_error,tt,0.97,%,layout\n") -> Path:
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "report.json").write_text(json.dumps(report))
    (tmp_path / "spec" / "values.csv").write_text(values)
    return tmp_path


REPORT = {"verdict": "OPEN", "inputs": {"README.md": "0"}, "figures": {},
          "checks": {"spec": {"items": [{"name": "fc_error", "status": "pass", "text": ""}]}}}


def test_a_report_without_its_spec_section_fails(tmp_path):
    broken = json.loads(json.dumps(REPORT))
    del broken["checks"]["spec"]
    with pytest.raises(ds.DatasheetError):
        ds.load_report(run_folder(tmp_path, broken))
    assert ds.load_report(run_folder(tmp_path, REPORT))["verdict"] == "OPEN"


@pytest.mark.parametrize("values", [HEADER + "fc_error,tt,high,%,layout\n", HEADER + "fc_error,tt,0.97\n",
                                    "row,value\nfc_error,0.97\n", HEADER, HEADER + "fc_error,tt,nan,%,layout\n"])
def test_a_garbled_values_file_fails(tmp_path, values):
    with pytest.raises(ds.DatasheetError):
        ds.load_values(run_folder(tmp_path, REPORT, values))


def test_values_read_by_row(tmp_path):
    got = ds.load_values(run_folder(tmp_path, REPORT, HEADER + "fc_error,tt,0.97,%,layout\nfc_error,ss_hot,0.13,%,layout\n"))
    assert got == {"fc_error": [("tt", 0.97, "%"), ("ss_hot", 0.13, "%")]}


def test_an_input_changed_since_the_run_is_refused():
    readme = ROOT / "requirements.txt"
    digest = hashlib.sha256(readme.read_bytes()).hexdigest()
    assert ds.run_commit({"inputs": {"requirements.txt": digest}})
    with pytest.raises(ds.DatasheetError, match="changed since the run"):
        ds.run_commit({"inputs": {"requirements.txt": "0" * 64}})
    with pytest.raises(ds.DatasheetError, match="changed since the run"):
        ds.run_commit({"inputs": {"build/no_such_file": digest}})


MAX_ROW = {"name": "deviation", "max": 0.5}
BOTH_ROW = {"name": "fc_error", "min": -4, "max": 4}


@pytest.mark.parametrize("row, entries, expected", [
    (MAX_ROW, [("tt", 0.40, ""), ("ss_hot", 0.45, "")], ("ss_hot", 0.45)),
    (MAX_ROW, [("ss_hot", 0.45, ""), ("tt", 0.40, "")], ("ss_hot", 0.45)),
    (BOTH_ROW, [("tt", 3.0, ""), ("ff_hot", -3.9, "")], ("ff_hot", -3.9)),
    (BOTH_ROW, [("ff_hot", -3.9, ""), ("tt", 3.0, "")], ("ff_hot", -3.9)),
    ({"name": "psrr", "min": 40}, [("tt", 46.5, ""), ("ff_hot", 45.3, "")], ("ff_hot", 45.3)),
])
def test_worst_corner_in_both_orders(row, entries, expected):
    where, value, room = ds.worst(row, entries)
    assert (where, value) == expected
    assert room == pytest.approx(ds.margin(row, value))


def test_a_value_past_its_limit_has_a_negative_margin():
    assert ds.margin(MAX_ROW, 0.51) == pytest.approx(-0.01)
    with pytest.raises(ds.DatasheetError):
        ds.worst(MAX_ROW, [])


# the release's pending list

CONFIGS = {"filter": {"kept": {"name": "kept", "out_of_reach": ["README.md", "Makefile", "requirements.txt"]},
                      "short": {"name": "short", "out_of_reach": ["README.md", "Makefile"]},
                      "lost": {"name": "lost", "out_of_reach": ["README.md", "Makefile", "docs/none.md"]},
                      "plain": {"name": "plain"}}}


def test_release_carries_only_rows_out_of_reach():
    assert release.refused(["filter:spec:kept"], CONFIGS) == []
    assert release.refused(["filter:spec:short"], CONFIGS) == ["filter:spec:short (2 recorded attempts)"]
    assert release.refused(["filter:spec:lost"], CONFIGS) == ["filter:spec:lost (missing docs/none.md)"]
    assert release.refused(["filter:spec:plain"], CONFIGS) == ["filter:spec:plain (0 recorded attempts)"]
    assert release.refused(["unbuilt:view:datasheet"], CONFIGS) == ["unbuilt:view:datasheet (not a row out of reach)"]
    assert release.refused(["filter:spec:none"], CONFIGS) == ["filter:spec:none (no such row)"]


def test_pending_keys_skip_comments():
    assert release.pending_keys("# open items\n\nfilter:spec:kept unmet, out of reach\n") == ["filter:spec:kept"]


def test_verdict_line():
    assert release.verdict("x\nSIGNOFF OPEN filter (not signed off): 7 passed\n").startswith("SIGNOFF OPEN")
    with pytest.raises(release.ReleaseError):
        release.verdict("no verdict\n")
