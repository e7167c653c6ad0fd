# ============================================================================
# flow_reports.py
# Violations and worst slack from the sequencer's flow
# ============================================================================
import math
import re
import sys

CORNERS = ("slow", "fast")

# Route log tags, with the text that carries each count
ROUTE_COUNTS = {
    "routing": ("[INFO DRT-0199]", re.compile(r"Number of violations = (\d+)\.$")),
    "antenna_nets": ("[INFO ANT-0002]", re.compile(r"Found (\d+) net violations\.$")),
    "antenna_pins": ("[INFO ANT-0001]", re.compile(r"Found (\d+) pin violations\.$")),
}

SLACKS = ("setup_slack", "hold_slack")

# worst_slack_cmd gives seconds, and a huge value where no path was timed
LONGEST_SLACK = 1e-6


class ReportError(ValueError):
    pass


def route_violations(text):
    counts = {}
    for name, (tag, pattern) in ROUTE_COUNTS.items():
        lines = [line.strip() for line in text.splitlines() if tag in line]
        if not lines:
            raise ReportError(f"route log has no {tag} line")

        # Detailed routing reports every iteration, and the last one stands
        match = pattern.search(lines[-1])
        if not match:
            raise ReportError(f"garbled route log line: {lines[-1]!r}")
        counts[name] = int(match.group(1))
    return sum(counts.values())


def corner_slacks(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 1 or fields[0] not in ("corner", "timing_checks") + SLACKS:
            continue
        if len(fields) != 2:
            raise ReportError(f"garbled timing line: {line!r}")
        key, value = fields
        if key in values:
            raise ReportError(f"{key} is given twice")
        values[key] = value

    for key in ("corner", "timing_checks") + SLACKS:
        if key not in values:
            raise ReportError(f"timing output has no {key} line")
    if values["timing_checks"] != "clean":
        raise ReportError(f"check_setup is not clean at the {values['corner']} corner")

    slacks = {}
    for key in SLACKS:
        try:
            seconds = float(values[key])
        except ValueError:
            raise ReportError(f"garbled {key}: {values[key]!r}") from None
        if not math.isfinite(seconds) or abs(seconds) >= LONGEST_SLACK:
            raise ReportError(f"{key} {values[key]} at the {values['corner']} corner times no path")
        slacks[key] = seconds * 1e9
    return values["corner"], slacks


def worst_slacks(texts):
    corners = {}
    for text in texts:
        corner, slacks = corner_slacks(text)
        if corner in corners:
            raise ReportError(f"the {corner} corner is given twice")
        corners[corner] = slacks
    if sorted(corners) != sorted(CORNERS):
        raise ReportError(f"corners {sorted(corners)} instead of {list(CORNERS)}")
    return {key: min(slacks[key] for slacks in corners.values()) for key in SLACKS}


def figures(route_text, slack_texts):
    violations = route_violations(route_text)
    worst = worst_slacks(slack_texts)
    return [
        f"route_violations = {violations}",
        f"setup_slack_ns = {worst['setup_slack']:.3f}",
        f"hold_slack_ns = {worst['hold_slack']:.3f}",
    ]


def main(arguments):
    if len(arguments) < 2:
        raise ReportError("usage: flow_reports.py ROUTE_LOG SLACK_OUTPUT...")
    route_log, *slack_outputs = arguments
    with open(route_log) as handle:
        route_text = handle.read()
    slack_texts = []
    for path in slack_outputs:
        with open(path) as handle:
            slack_texts.append(handle.read())
    print("\n".join(figures(route_text, slack_texts)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ReportError) as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        sys.exit(1)
