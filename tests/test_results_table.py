# ============================================================================
# test_results_table.py
# README results table from a sign-off run folder
# ============================================================================
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| separation | at least 4 | 6.2084 | uA | tt | 6.2084 | 9.7102 | met on the schematic |
"""


def load():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_run(folder, table=TABLE, verdict="SIGNOFF OPEN"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict}))


def test_section_replaced_and_run_named(tmp_path):
    make_run(tmp_path / "run")
    readme = tmp_path / "README.md"
    readme.write_text("head\n<!-- results begin jewra -->\nold\n<!-- results end jewra -->\ntail\n")
    load().main("jewra", tmp_path / "run", readme)
    text = readme.read_text()
    assert "old" not in text
    assert "| separation | at least 4 | 6.2084 |" in text
    assert "verdict SIGNOFF OPEN" in text
    assert text.startswith("head\n") and text.endswith("tail\n")


def test_missing_run_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("<!-- results begin jewra -->\n<!-- results end jewra -->\n")
    with pytest.raises(FileNotFoundError):
        load().main("jewra", tmp_path / "absent", readme)


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path / "run", table="no table here\n")
    readme = tmp_path / "README.md"
    readme.write_text("<!-- results begin jewra -->\n<!-- results end jewra -->\n")
    with pytest.raises(ValueError):
        load().main("jewra", tmp_path / "run", readme)


def test_missing_markers_fail(tmp_path):
    make_run(tmp_path / "run")
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(ValueError):
        load().main("jewra", tmp_path / "run", readme)


def test_each_configuration_has_its_own_section(tmp_path):
    make_run(tmp_path / "core", table=TABLE.replace("separation", "core_separation"),
             verdict="SIGNOFF PASS")
    readme = tmp_path / "README.md"
    readme.write_text("<!-- results begin jewra -->\nmacro\n<!-- results end jewra -->\n"
                      "<!-- results begin jewra_core -->\ncore\n<!-- results end jewra_core -->\n")
    load().main("jewra_core", tmp_path / "core", readme)
    text = readme.read_text()
    assert "macro" in text and "core\n" not in text
    assert "| core_separation |" in text
    assert "`signoff run signoff/jewra_core.toml`" in text and "verdict SIGNOFF PASS" in text
