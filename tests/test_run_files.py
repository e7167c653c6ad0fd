# ============================================================================
# test_run_files.py
# Figures and waveforms read from run folders
# ============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


def load():
    spec = importlib.util.spec_from_file_location("run_files", ROOT / "doc" / "run_files.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_files = load()


def write_log(folder, bench, run, text):
    path = folder / "spec" / bench / run / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def test_log_figures_reads_echo_and_meas_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: energy\n"
                    "e_read              =  6.966920e-11 from=  1.06e-07 to=  1.14e-07\n"
                    "e_read_pj = 69.6692\n"
                    "worst pair: rd xcolumn.xwrite.vb_on_n\n"
                    "e_read_pj = 70.5\n"
                    "vdd#branch = nan\n")
    figures = run_files.log_figures(path)
    assert figures["e_read"] == [pytest.approx(6.96692e-11)]
    assert figures["e_read_pj"] == [69.6692, 70.5]
    assert "vdd" not in figures
    assert run_files.figure(path, "e_read_pj") == 70.5


def test_figure_not_printed_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("e_read_pj = 69.6692\n")
    with pytest.raises(ValueError, match="e_entry_pj"):
        run_files.figure(path, "e_entry_pj")


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_files.figure(tmp_path / "run.log", "e_read_pj")


def test_log_label(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("worst pair: din vss\nworst pair: rd xcolumn.xwrite.vb_on_n\n")
    assert run_files.log_label(path, "worst pair") == "rd xcolumn.xwrite.vb_on_n"
    with pytest.raises(ValueError):
        run_files.log_label(path, "best pair")


@pytest.mark.parametrize("run, corner", [
    ("tt", "tt"), ("ss_cold_sample_12", "ss_cold"), ("fs_hot", "fs_hot"),
    ("tt_rp_cell_sigma_3_rp_ref_sigma_-3", "tt"), ("sf_cold_rp_cell_sigma_-3_rp_ref_sigma_3", "sf_cold"),
])
def test_corner_of_run(run, corner):
    assert run_files.corner_of(run) == corner


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        run_files.corner_of("nokit_hot")


def test_samples_in_numeric_order(tmp_path):
    for sample, value in ((1, 0.1), (2, -0.2), (10, 0.3), (9, -0.4)):
        write_log(tmp_path, "offset", f"ss_cold_sample_{sample}", f"offset_over_sep = {value}\n")
    write_log(tmp_path, "offset", "tt_sample_1", "offset_over_sep = 0.05\n")
    samples = run_files.sample_figures(tmp_path, "offset", "offset_over_sep")
    assert samples["ss_cold"] == [0.1, -0.2, -0.4, 0.3]
    assert samples["tt"] == [0.05]


def test_sample_without_its_figure_fails(tmp_path):
    write_log(tmp_path, "offset", "tt_sample_1", "offset_over_sep = 0.05\n")
    write_log(tmp_path, "offset", "tt_sample_2", "ERROR: the trip current lies outside the search range\n")
    with pytest.raises(ValueError):
        run_files.sample_figures(tmp_path, "offset", "offset_over_sep")


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_files.corner_figures(tmp_path, "model", "ber_log10")


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def test_command_bench_log_read_by_corner(tmp_path):
    for run, value in (("tt", "-8.5"), ("sf_cold", "-6.4")):
        path = tmp_path / "spec" / "model" / run / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"sep_ua = 6.3\nber_log10 = {value}\n")
    found = run_files.corner_figures(tmp_path, "model", "ber_log10")
    assert found == {"tt": [("tt", -8.5)], "sf_cold": [("sf_cold", -6.4)]}


def test_values_by_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "separation,tt rp_cell_sigma=-3 rp_ref_sigma=-3,9.76729,uA,schematic\n"
        "separation,tt rp_cell_sigma=3 rp_ref_sigma=-3,6.35564,uA,schematic\n"
        'read_offset,"ss_cold, sigma of 30 samples",0.2141435,,schematic\n')
    rows = run_files.values(tmp_path)
    by_corner = run_files.row_by_corner(rows, "separation")
    assert by_corner == {"tt": [("tt rp_cell_sigma=-3 rp_ref_sigma=-3", 9.76729),
                                ("tt rp_cell_sigma=3 rp_ref_sigma=-3", 6.35564)]}
    assert run_files.row_by_corner(rows, "read_offset") == {
        "ss_cold": [("ss_cold, sigma of 30 samples", 0.2141435)]}


@pytest.mark.parametrize("text", [
    "row,value\nseparation,6.3\n",
    "row,where,value,unit,netlist\nseparation,tt,none,uA,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(ValueError):
        run_files.values(tmp_path)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def test_known_waveform():
    wave = run_files.waveform(CASES / "stress_wave.txt", ["max_pair_trace", "v(wr)"])
    assert wave["time"] == [0.0, 5e-9, 8.3e-9, 20e-9, 42.5e-9]
    assert min(wave["max_pair_trace"]) == -2.2
    assert wave["v(wr)"][2] == 1.98


def test_waveform_missing_vector_fails():
    with pytest.raises(ValueError, match="v\\(rl\\)"):
        run_files.waveform(CASES / "stress_wave.txt", ["v(rl)"])


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0\n 1e-9 2.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9\n",
    " time v(a)\n 0.0 1.0\n 1e-9 x\n",
    " time v(a)\n 0.0 1.0\n 1e-9 nan\n",
    " time v(a)\n 2e-9 1.0\n 1e-9 2.0\n",
    " time v(a)\n 0.0 1.0\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        run_files.waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_files.waveform(tmp_path / "wave.txt")
