#!/usr/bin/env python3
# ============================================================================
# results_table.py
# Copies the last sign-off table into the README
# ============================================================================
"""Write the results table of README.md from a whole sign-off run.

Usage: python3 doc/results_table.py [RUN_FOLDER]

RUN_FOLDER defaults to build/signoff/jewra, the folder that
`signoff run signoff/jewra.toml` fills. The README section between the
results markers is replaced; the rest of the file is left as it is.
"""

import datetime
import json
import pathlib
import sys

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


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


def section(rows, verdict, stamp):
    run = f"`signoff run signoff/jewra.toml` of {stamp:%Y-%m-%d %H:%M} UTC, verdict {verdict}"
    return "\n".join([BEGIN, "", f"Every figure in this table comes from {run}.", ""]
                     + rows + ["", END])


def replace(readme, text):
    start = readme.index(BEGIN)
    stop = readme.index(END) + len(END)
    return readme[:start] + text + readme[stop:]


def main(folder="build/signoff/jewra", readme="README.md"):
    rows, verdict, stamp = read_run(folder)
    path = pathlib.Path(readme)
    path.write_text(replace(path.read_text(), section(rows, verdict, stamp)))


if __name__ == "__main__":
    main(*sys.argv[1:2])
