"""signoff/pending names one open item a row, never a '*', and each row gives its reason."""

import re
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def rows(text: str) -> list[tuple[str, str]]:
    out = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not m:
            raise ValueError(f"pending row without a reason: {line!r}")
        out.append((m.group(1), m.group(2)))
    return out


def check(text: str) -> None:
    seen = set()
    for key, _ in rows(text):
        if "*" in key:
            raise ValueError(f"pending row {key} holds a '*'")
        if key.count(":") < 2:
            raise ValueError(f"pending row {key} names no single item (NAME:CHECK:ITEM)")
        if key in seen:
            raise ValueError(f"pending row {key} stands twice")
        seen.add(key)


def test_project_pending_names_each_item():
    check(PENDING.read_text())


@pytest.mark.parametrize("bad", [
    "filter:spec:*   Release 3: rows",
    "filter:spec     the whole spec",
    "filter:spec:offset",
    "filter:spec:offset  a\nfilter:spec:offset  b",
])
def test_bad_rows_fail(bad):
    with pytest.raises(ValueError):
        check(bad)
