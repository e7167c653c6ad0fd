# ============================================================================
# test_datasheet_plots.py
# Datasheet plots from a small run tree
# ============================================================================
import importlib.util
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def load():
    sys.path.insert(0, str(ROOT / "doc"))
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load()


def place(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run_tree(base, stress_peak="2.2"):
    place(CASES / "write_wave.txt", base / "write" / "spec" / "write" / "tt" / "write_wave.txt")
    place(CASES / "read_wave.txt", base / "energy" / "spec" / "energy" / "tt" / "read_wave.txt")
    place(CASES / "stress_wave.txt", base / "stress" / "spec" / "stress" / "ff_hot" / "stress_wave.txt")
    write(base / "stress" / "spec" / "stress" / "ff_hot" / "run.log",
          f"worst pair: rd xcolumn.xwrite.vb_on_n\nmax_pair_v = {stress_peak}\n")
    lines = ["row,where,value,unit,netlist"]
    for position, corner in enumerate(CORNERS):
        lines.append(f"separation,{corner} rp_cell_sigma=3 rp_ref_sigma=-3,{5 + position},uA,schematic")
        lines.append(f"separation,{corner} rp_cell_sigma=-3 rp_ref_sigma=3,{8 + position},uA,schematic")
        for sample, value in enumerate((0.1, -0.2, 0.15), start=1):
            write(base / "offset" / "spec" / "offset" / f"{corner}_sample_{sample}" / "run.log",
                  f"offset_over_sep = {value}\n")
    write(base / "separation" / "spec" / "values.csv", "\n".join(lines) + "\n")
    return base


def arguments(base, out):
    return ["--write", str(base / "write"), "--read", str(base / "energy"),
            "--stress", str(base / "stress"), "--separation", str(base / "separation"),
            "--offset", str(base / "offset"), "--out", str(out)]


def test_plots_from_a_small_run(tmp_path, capsys):
    base = run_tree(tmp_path / "runs")
    plots.main(arguments(base, tmp_path))
    for name in ("timing", "stress", "separation", "offset"):
        path = tmp_path / f"datasheet_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
    assert not (tmp_path / "datasheet_ber.png").exists()
    assert "not yet run" in capsys.readouterr().out


def test_model_plot_when_the_model_has_run(tmp_path):
    base = run_tree(tmp_path / "runs")
    for corner in CORNERS:
        write(base / "model" / "spec" / "model" / corner / "run.log",
              "ber_log10 = -9.5\narray_ber_log10 = -7.1\n")
    plots.main(arguments(base, tmp_path) + ["--model", str(base / "model")])
    assert (tmp_path / "datasheet_ber.png").stat().st_size < 100_000


def test_stress_peak_unlike_the_bench_fails(tmp_path):
    base = run_tree(tmp_path / "runs", stress_peak="1.9")
    with pytest.raises(ValueError, match="peaks at"):
        plots.stress_plot(base / "stress", tmp_path / "stress.png")


def test_missing_waveform_fails(tmp_path):
    base = run_tree(tmp_path / "runs")
    (base / "energy" / "spec" / "energy" / "tt" / "read_wave.txt").unlink()
    with pytest.raises(FileNotFoundError):
        plots.timing_plot(base / "write", base / "energy", tmp_path / "timing.png")


def test_garbled_waveform_fails(tmp_path):
    base = run_tree(tmp_path / "runs")
    path = base / "write" / "spec" / "write" / "tt" / "write_wave.txt"
    path.write_text(path.read_text().replace("3.30000e+00", "garbled", 1))
    with pytest.raises(ValueError):
        plots.timing_plot(base / "write", base / "energy", tmp_path / "timing.png")


def test_read_without_read_mode_fails(tmp_path):
    base = run_tree(tmp_path / "runs")
    path = base / "energy" / "spec" / "energy" / "tt" / "read_wave.txt"
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:1] + ["0.0"] + line.split()[2:]) for line in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(ValueError, match="rd never rises"):
        plots.timing_plot(base / "write", base / "energy", tmp_path / "timing.png")
