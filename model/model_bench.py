#!/usr/bin/env python3
# ============================================================================
# model_bench.py
# Model bench: block runs, model fit, transistor path
# ============================================================================

import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import jewra_model as model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"
KIT_DEVICES = ("nfet_01v8", "nfet_g5v0d10v5", "pfet_01v8_lvt")

LINE_FIGURES = ("read_level_v", "wl_v", "row_ohm", "ref_p_ohm", "ref_ap_ohm", "bl_ohm",
                "sl_ohm", "gm_access", "latch_v", "lines_done")
CORE_FIGURES = ("core_done",)
PATH_FIGURES = ("path_sep_p_ua", "path_sep_ap_ua", "path_cell_p_ua", "path_cell_ap_ua",
                "path_wlr_v", "path_rl_p_v", "path_rlr_p_v", "path_window_ns",
                "path_centre_ua", "path_trip_ua")
NOISE_FIGURES = ("noise_rl_v", "noise_x_v", "noise_access_v", "noise_rl_total",
                 "noise_access_ratio", "noise_done")


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set")
    return value


def write_deck(template, folder, values):
    text = (DECKS / template).read_text()
    values = dict(values, HEADER=environment("SIGNOFF_HEADER"),
                  NETLIST=environment("SIGNOFF_NETLIST"), ROOT=str(ROOT), DIR=str(folder))
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise model.ModelError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    deck = folder / template
    deck.write_text(text)
    return deck


def sense_prefix(netlist):
    """Prefix of the sense amplifier's nets below the read core.

    A schematic keeps sense_amp as a subcircuit (xcore.xsense.out_cell); the
    flat extraction of the drawn core names the same net xcore.xsense_out_cell.
    """
    text = pathlib.Path(netlist).read_text(errors="replace")
    if re.search(r"^\.subckt\s+sense_amp\s", text, re.M | re.I):
        return "xcore.xsense."
    if re.search(r"(?<![\w.])xsense_out_cell(?![\w.])", text, re.I):
        return "xcore.xsense_"
    raise model.ModelError(f"{netlist}: no sense_amp subcircuit and no xsense_out_cell net")


def run_ngspice(deck, names):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise model.ModelError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|ERROR)\b", line) or "Error:" in line:
            raise model.ModelError(f"{deck.name}: {line.strip()}")
    return model.parse_figures(text, names)


# ----------------------------------------------------------------------------
# Model of this corner
# ----------------------------------------------------------------------------
def build_column(folder, blocks, rl_low, rl_high):
    access = model.AccessCharacteristic(model.read_table(folder / "access.txt", 5))
    read = model.ReadCharacteristic(model.read_table(folder / "read_low.txt", 5),
                                    model.read_table(folder / "read_high.txt", 4),
                                    rl_low, rl_high)
    diode = model.DiodeCharacteristic(model.read_table(folder / "diode.txt", 3))
    return model.Column(access, read, diode, blocks)


def kit_slopes():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
    try:
        global_text = (kit / "models_global.spice").read_text()
        fet_text = (kit / "models_fet.spice").read_text()
    except OSError as error:
        raise model.ModelError(f"kit model files not readable: {error}") from None
    return model.kit_mismatch_slopes(global_text, fet_text, KIT_DEVICES)


def gains_at(column, solution, resistances, blocks):
    gm_read = [column.read.transconductance(row, solution["x"][row], solution["rsl"][row],
                                            solution["rl"] if row == 0 else solution["rlr"])
               / column.UNITS[row] for row in range(3)]
    return {"units": column.UNITS, "resistance": resistances, "gm_read": gm_read,
            "gm_access": blocks["gm_access"],
            "gm_mirror": column.diode.conductance(0, solution["m2"][0]),
            "latch_current": solution["m2"][0], "latch_level": blocks["latch_v"]}


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))

    # block characteristics
    deck = write_deck("model_lines.spice", folder,
                      {"I_ROW": "50u", "I_REF": "25u", "I_COLUMN": "100u"})
    blocks = run_ngspice(deck, LINE_FIGURES)
    vdd = float(environment("SIGNOFF_VDD"))
    rl_low, rl_high = vdd - 1.0, vdd - 0.6
    deck = write_deck("model_core.spice", folder, {"WL_V": blocks["wl_v"], "VDD": vdd,
                                                   "RL_LOW": rl_low, "RL_HIGH": rl_high})
    run_ngspice(deck, CORE_FIGURES)
    column = build_column(folder, blocks, rl_low, rl_high)

    # transistor path at the same corner
    deck = write_deck("model_path.spice", folder,
                      {"SENSE": sense_prefix(environment("SIGNOFF_NETLIST"))})
    path = run_ngspice(deck, PATH_FIGURES)

    # separation at the worst junctions
    sep_p, sep_ap = model.worst_separations(column)
    error_pct = model.agreement_error_pct(
        (sep_p, sep_ap), (path["path_sep_p_ua"] * 1e-6, path["path_sep_ap_ua"] * 1e-6))

    # random offset: the offset bench's mid-point junction, then each state
    slopes = kit_slopes()
    terms = {}
    for name, r_cell in (("middle", 0.5 * (model.R_P + model.R_AP)), ("p", model.R_P),
                         ("ap", model.R_AP)):
        solution = column.solve(r_cell, model.R_P)
        resistances = (r_cell, model.R_P, model.R_AP)
        terms[name] = model.offset_terms(slopes, gains_at(column, solution, resistances, blocks))
    sigma = model.offset_sigma(terms["middle"])
    groups = model.combine(terms["middle"], 0)
    owners = {name: model.combine(terms[name], 1) for name in ("p", "ap")}
    systematic = path["path_trip_ua"] * 1e-6

    # noise at the nominal P read, the larger cell current
    nominal = column.solve(model.R_P, model.R_P)
    m2 = nominal["m2"]
    others = model.COLUMNS - 1
    deck = write_deck("model_noise.spice", folder, {
        "R_CELL": model.R_P, "WL_V": blocks["wl_v"],
        "I_ROW_OTHERS": others * m2[0], "I_REF_P_OTHERS": others * m2[1],
        "I_REF_AP_OTHERS": others * m2[2],
        "I_COLUMN_OTHERS": others * sum(nominal["junction"]),
        "TEMP_K": temperature + 273.15})
    noise_run = run_ngspice(deck, NOISE_FIGURES)
    if noise_run["noise_access_ratio"] <= 0:
        raise model.ModelError("M1 at the read level gives no positive channel noise")
    cell_side = model.read_table(folder / "noise_rl.txt", 3)
    reference_side = model.read_table(folder / "noise_rlr.txt", 3)
    if len(cell_side) != len(reference_side) or any(cell_side[:, 0] != reference_side[:, 0]):
        raise model.ModelError("the two noise runs have different frequencies")
    gm_mirror = column.diode.conductance(0, m2[0])
    density = (model.referred_density(cell_side) + model.referred_density(reference_side)
               + 2 * model.thermal_density(gm_mirror, temperature))
    window = path["path_window_ns"] * 1e-9
    noise = model.window_noise(cell_side[:, 0], density, window)

    # bit-error rate over R_P, offset and noise
    grid = (-6, -3, 0, 3, 6)
    p_samples = [(a, b, column.separation(0, a, b)) for a in grid for b in grid]
    ap_samples = [(a, b, column.separation(1, 0, b)) for a in (0, 1) for b in grid]
    rates = model.error_rates(model.quadratic_surface(p_samples),
                              model.quadratic_surface(ap_samples), systematic,
                              owners["p"]["column"],
                              (owners["p"]["cell"], owners["ap"]["cell"]), noise)

    worst = model.headline(sep_p, sep_ap, rates)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures = [
        ("sep_error_pct", error_pct),
        ("ber_log10", model.log10_floor(worst["read"])),
        ("ber_p_log10", model.log10_floor(rates["read_p"])),
        ("ber_ap_log10", model.log10_floor(rates["read_ap"])),
        ("array_ber_log10", model.log10_floor(rates["array"])),
        ("sep_ua", worst["sep"] * 1e6),
        ("sep_p_ua", sep_p * 1e6),
        ("sep_ap_ua", sep_ap * 1e6),
        ("path_sep_p_ua", path["path_sep_p_ua"]),
        ("path_sep_ap_ua", path["path_sep_ap_ua"]),
        ("offset_systematic_ua", systematic * 1e6),
        ("offset_sigma_ua", sigma * 1e6),
        ("offset_access_ua", groups["access"] * 1e6),
        ("offset_read_ua", groups["read"] * 1e6),
        ("offset_mirror_ua", groups["mirror"] * 1e6),
        ("offset_latch_ua", groups["latch"] * 1e6),
        ("offset_column_ua", owners["p"]["column"] * 1e6),
        ("offset_cell_p_ua", owners["p"]["cell"] * 1e6),
        ("offset_cell_ap_ua", owners["ap"]["cell"] * 1e6),
        ("noise_ua", noise * 1e6),
        ("window_ns", path["path_window_ns"]),
        ("access_noise_ratio", noise_run["noise_access_ratio"]),
        ("read_level_v", blocks["read_level_v"]),
        ("cell_p_ua", nominal["m2"][0] * 1e6),
        ("cpu_s", usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
