#!/usr/bin/env python3
# ============================================================================
# results_table.py
# Copies the last sign-off table into the README
# ============================================================================
"""Write a results table of README.md from a whole sign-off run.

Usage: python3 doc/results_table.py [NAME]

NAME is the configuration (jewra by default), whose run fills
build/signoff/NAME. The README section between that configuration's results
markers is replaced; the rest of the file is left as it is.
"""

import datetime
import json
import pathlib
import sys


def markers(name):
    return f"<!-- results begin {name} -->", f"<!-- results end {name} -->"


def read_run(folder):
    folder = pathlib.Path(folder)
    table = (folder / "spec" / "table.md").read_text()
    report = json.loads((folder / "report.json").read_text())
    verdict = report["verdict"]
    rows = [line for line in table.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[1].startswith("|---"):
        raise ValueError(f"{folder}/spec/table.md holds no table")
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    return rows, verdict, stamp


def section(name, rows, verdict, stamp):
    begin, end = markers(name)
    run = f"`signoff run signoff/{name}.toml` of {stamp:%Y-%m-%d %H:%M} UTC, verdict {verdict}"
    return "\n".join([begin, "", f"Every figure in this table comes from {run}.", ""]
                     + rows + ["", end])


def replace(name, readme, text):
    begin, end = markers(name)
    start = readme.index(begin)
    stop = readme.index(end) + len(end)
    return readme[:start] + text + readme[stop:]


def main(name="jewra", folder=None, readme="README.md"):
    rows, verdict, stamp = read_run(folder or pathlib.Path("build/signoff") / name)
    path = pathlib.Path(readme)
    path.write_text(replace(name, path.read_text(), section(name, rows, verdict, stamp)))


if __name__ == "__main__":
    main(*sys.argv[1:2])
