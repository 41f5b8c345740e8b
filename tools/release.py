"""make release: refuses while signoff/pending holds a row that is not out of reach, runs `signoff run
--release` for both configurations, and records the release in docs/releases.md.

.venv/bin/python tools/release.py [--check]  (--check: the pending list alone, no run)
"""

from __future__ import annotations

import argparse
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIGS = ("signoff/primitives.toml", "signoff/filter.toml")
RECORD = ROOT / "docs" / "releases.md"
RECORDS_NEEDED = 3


class ReleaseError(ValueError):
    pass


def spec_rows(config: Path) -> dict[str, dict]:
    data = tomllib.loads(config.read_text())
    specs = data.get("spec", [])
    if "include" in data:
        specs = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + specs
    return {row["name"]: row for row in specs}


def pending_keys(text: str) -> list[str]:
    return [ln.split()[0] for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]


def refused(keys: list[str], configs: dict[str, dict[str, dict]], root: Path = ROOT) -> list[str]:
    """The pending rows that a release cannot carry: all but NAME:spec:ROW of a row whose out_of_reach names
    three records that exist."""
    out = []
    for key in keys:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec" or parts[0] not in configs:
            out.append(f"{key} (not a row out of reach)")
            continue
        row = configs[parts[0]].get(parts[2])
        if row is None:
            out.append(f"{key} (no such row)")
            continue
        records = row.get("out_of_reach", [])
        if len(records) < RECORDS_NEEDED:
            out.append(f"{key} ({len(records)} recorded attempts)")
        elif missing := [r for r in records if not (root / r).is_file()]:
            out.append(f"{key} (missing {', '.join(missing)})")
    return out


def verdict(output: str) -> str:
    lines = [ln for ln in output.splitlines() if ln.startswith("SIGNOFF ")]
    if not lines:
        raise ReleaseError("signoff printed no verdict line")
    return lines[-1]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tools/release.py")
    ap.add_argument("--check", action="store_true", help="the pending list alone")
    args = ap.parse_args(argv)
    configs = {Path(c).stem: spec_rows(ROOT / c) for c in CONFIGS}
    keys = pending_keys(PENDING.read_text())
    bad = refused(keys, configs)
    if bad:
        print("release: signoff/pending holds rows that a release cannot carry: " + "; ".join(bad), file=sys.stderr)
        return 1
    if args.check:
        print(f"release: {len(keys)} pending rows, each out of reach with its records")
        return 0
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                            text=True)
    if status.stdout.strip():
        print("release: the tree differs from its commit; commit first", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    verdicts = []
    for config in CONFIGS:
        proc = subprocess.run(["signoff", "run", config, "--release"], cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(proc.stdout[-3000:])
        line = verdict(proc.stdout)
        verdicts.append((config, line))
        if proc.returncode:
            print(f"release: {config}: {line}", file=sys.stderr)
            return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    reach = [f"- `{k.split(':')[2]}` ({k.split(':')[0]}): " + " ".join(
        ln.split(None, 1)[1] for ln in PENDING.read_text().splitlines() if ln.startswith(k + " "))
        for k in keys]
    entry = [f"## {commit}, {date}", "", "`make release` (`signoff run --release` of each configuration):", "",
             *(f"- `{c}`: `{line}`" for c, line in verdicts), "", "Rows out of reach, with their best figures:", "",
             *(reach or ["- none"]), ""]
    text = RECORD.read_text() if RECORD.is_file() else "# Releases\n\nEach release's commit, verdicts and rows out of reach, written by tools/release.py.\n"
    RECORD.write_text(text.rstrip("\n") + "\n\n" + "\n".join(entry))
    print(f"release: recorded in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
