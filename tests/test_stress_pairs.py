# ============================================================================
# test_stress_pairs.py
# Probe list of the stress bench from known netlists
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress_pairs"
SCRIPT = ROOT / "benches" / "stress_pairs.py"


def load_generator():
    spec = importlib.util.spec_from_file_location("stress_pairs", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pairs_module = load_generator()


def read_case(netlists=CASES / "netlists", deck=CASES / "bench.spice"):
    netlist = pairs_module.Netlist()
    for leaf in sorted(pathlib.Path(netlists).glob("*.spice")):
        netlist.read(leaf, ROOT)
    netlist.read(deck, ROOT, has_title=True)
    netlist.read_kit_cells(CASES / "kit_cells.spice", netlist.kit_cells_used())
    return netlist


# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------
def test_known_devices():
    devices = pairs_module.thin_nfets(read_case())
    assert sorted(devices) == [
        ("xblock.xcell.xm2", "rl", "xblock.x", "xblock.rsl", "0"),
        ("xblock.xcell.xm3", "rl", "xblock.x", "rl", "0"),
        ("xblock.xdrive.x1.x0", "0", "xblock.xdrive.mid", "xblock.xdrive.out_n", "0"),
        ("xblock.xdrive.xmn1", "xblock.xdrive.mid", "in", "0", "0"),
    ]


def test_drawn_cell_nets_are_flat():
    devices = pairs_module.thin_nfets(read_case(), drawn={"block"})
    assert sorted(devices) == [
        ("xblock.xcell.xm2", "rl", "xblock.x", "xblock.rsl", "0"),
        ("xblock.xcell.xm3", "rl", "xblock.x", "rl", "0"),
        ("xblock.xdrive.x1.x0", "0", "xblock.xdrive_mid", "xblock.xdrive_out_n", "0"),
        ("xblock.xdrive.xmn1", "xblock.xdrive_mid", "in", "0", "0"),
    ]


def test_kit_cell_nets_below_a_drawn_cell_lose_their_hash(tmp_path):
    leaves = tmp_path / "netlists"
    leaves.mkdir()
    (leaves / "cell.spice").write_text((CASES / "netlists" / "cell.spice").read_text())
    text = (CASES / "netlists" / "driver.spice").read_text()
    (leaves / "driver.spice").write_text(
        text.replace(".ends", "x2 mid vss vss vdd vdd buffered sky130_fd_sc_hd__buf_2\n.ends"))
    drawn = pairs_module.thin_nfets(read_case(netlists=leaves), drawn={"block"})
    schematic = pairs_module.thin_nfets(read_case(netlists=leaves))
    assert ("xblock.xdrive.x2.x0", "xblock.xdrive_x2_a_27_47", "xblock.xdrive_mid", "0", "0") in drawn
    assert ("xblock.xdrive.x2.x1", "xblock.xdrive_buffered", "xblock.xdrive_x2_a_27_47", "0", "0") in drawn
    assert ("xblock.xdrive.x2.x0", "xblock.xdrive.x2.a_27_47#", "xblock.xdrive.mid", "0", "0") in schematic
    assert not any("#" in net for _, *nets in drawn for net in nets)


def test_known_pairs():
    pairs = pairs_module.terminal_pairs(pairs_module.thin_nfets(read_case()))
    assert pairs == [
        ("0", "in"), ("0", "rl"), ("0", "xblock.rsl"), ("0", "xblock.x"),
        ("0", "xblock.xdrive.mid"), ("0", "xblock.xdrive.out_n"),
        ("in", "xblock.xdrive.mid"), ("rl", "xblock.rsl"), ("rl", "xblock.x"),
        ("xblock.rsl", "xblock.x"), ("xblock.xdrive.mid", "xblock.xdrive.out_n"),
    ]


def test_body_terminal_counts():
    devices = [("x.m1", "d", "g", "s", "b")]
    assert ("b", "d") in pairs_module.terminal_pairs(devices)
    assert len(pairs_module.terminal_pairs(devices)) == 6


def test_bench_buffers_and_other_devices_are_left_out():
    nets = {net for pair in pairs_module.terminal_pairs(pairs_module.thin_nfets(read_case()))
            for net in pair}
    assert "source" not in nets
    assert "xblock.x" in nets
    assert not any(net.startswith("xbuffer") for net in nets)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
def test_missing_leaf_netlist_fails(tmp_path):
    (tmp_path / "driver.spice").write_text((CASES / "netlists" / "driver.spice").read_text())
    with pytest.raises(pairs_module.NetlistError, match="cell"):
        pairs_module.thin_nfets(read_case(netlists=tmp_path))


def test_wrong_port_count_fails(tmp_path):
    leaves = tmp_path / "netlists"
    leaves.mkdir()
    (leaves / "driver.spice").write_text((CASES / "netlists" / "driver.spice").read_text())
    text = (CASES / "netlists" / "cell.spice").read_text()
    (leaves / "cell.spice").write_text(text.replace(".subckt cell x rl rsl vss", ".subckt cell x rl rsl"))
    with pytest.raises(pairs_module.NetlistError, match="ports"):
        pairs_module.thin_nfets(read_case(netlists=leaves))


def test_subckt_without_ends_fails(tmp_path):
    broken = tmp_path / "cell.spice"
    broken.write_text((CASES / "netlists" / "cell.spice").read_text().replace(".ends", ""))
    with pytest.raises(pairs_module.NetlistError, match="no .ends"):
        pairs_module.Netlist().read(broken, ROOT)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text((CASES / "bench.spice").read_text().replace("level.spice", "absent.spice"))
    with pytest.raises(pairs_module.NetlistError, match="missing"):
        read_case(deck=deck)


def test_bench_without_nfets_fails(tmp_path):
    leaves = tmp_path / "netlists"
    leaves.mkdir()
    for name in ("driver.spice", "cell.spice"):
        text = (CASES / "netlists" / name).read_text()
        (leaves / name).write_text(text.replace("nfet_01v8", "nfet_g5v0d10v5")
                                   .replace("sky130_fd_sc_hd__inv_1", "sky130_fd_pr__res_generic_po"))
    with pytest.raises(pairs_module.NetlistError, match="no nfet_01v8"):
        pairs_module.thin_nfets(read_case(netlists=leaves))


def test_command_line_fails_without_netlists(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "bench.spice"),
                             "--netlists", str(tmp_path), "--kit-cells", str(CASES / "kit_cells.spice"),
                             "--root", str(ROOT), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "pairs.spice").exists()


def test_command_line_writes_both_fragments(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "bench.spice"),
                             "--netlists", str(CASES / "netlists"),
                             "--kit-cells", str(CASES / "kit_cells.spice"),
                             "--root", str(ROOT), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "save v(in) v(rl)" in (tmp_path / "save.spice").read_text()
    assert "let pair_count = 11" in (tmp_path / "pairs.spice").read_text()


# ----------------------------------------------------------------------------
# The written fragments in ngspice
# ----------------------------------------------------------------------------
DECK = """fragment check
va a 0 pwl(0 0 1n {a})
vb b 0 pwl(0 0 1n {b})
vc c 0 pwl(0 0 1n {c})
.control
.include save.spice
tran 10p 1n 0 10p
.include pairs.spice
echo "worst: $max_pair"
echo "max_pair_v = $&max_pair_v"
let trace_end = max_pair_trace[length(max_pair_trace) - 1]
echo "trace_end = $&trace_end"
.endc
.end
"""


def fragments_output(tmp_path, pairs, a, b, c):
    (tmp_path / "save.spice").write_text(pairs_module.save_fragment(pairs))
    (tmp_path / "pairs.spice").write_text(pairs_module.check_fragment(pairs, 1))
    (tmp_path / "deck.spice").write_text(DECK.format(a=a, b=b, c=c))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout.splitlines()


def run_fragments(tmp_path, pairs, a, b, c):
    lines = fragments_output(tmp_path, pairs, a, b, c)
    figure = [line for line in lines if line.startswith("max_pair_v =")]
    worst = [line for line in lines if line.startswith("worst:")]
    return float(figure[0].split("=")[1]), worst[0].split(":", 1)[1].split()


@pytest.mark.parametrize("a, b, c, value, pair", [
    (2.0, -0.5, 1.0, 2.5, ["a", "b"]),
    (0.5, -0.5, 3.0, 3.5, ["b", "c"]),
    (-1.5, -1.0, -0.8, 1.5, ["0", "a"]),
])
def test_fragments_pick_the_largest_pair(tmp_path, a, b, c, value, pair):
    pairs = [("0", "a"), ("a", "b"), ("b", "c")]
    measured, worst = run_fragments(tmp_path, pairs, a, b, c)
    assert measured == pytest.approx(value, rel=1e-3)
    assert worst == pair


@pytest.mark.parametrize("a, b, c, trace", [
    (2.0, -0.5, 1.0, 2.5),
    (0.5, -0.5, 3.0, -3.5),
    (-1.5, -1.0, -0.8, 1.5),
])
def test_fragments_keep_the_worst_pair_trace(tmp_path, a, b, c, trace):
    pairs = [("0", "a"), ("a", "b"), ("b", "c")]
    lines = fragments_output(tmp_path, pairs, a, b, c)
    end = [line for line in lines if line.startswith("trace_end =")]
    assert float(end[0].split("=")[1]) == pytest.approx(trace, rel=1e-3)
