# ============================================================================
# jewra_model.py
# Read model: separation, offset, noise and bit-error rate
# ============================================================================

import bisect
import math
import re

import numpy as np

R_P = 2.5e3
R_P_SIGMA = 0.03
R_AP = 5.0e3
V_B = 1.0
COLUMNS = 16
ROWS = 16
BOLTZMANN = 1.380649e-23

# Drawn sizes (W, L in um) of the read-path devices, counted as the kit's
# mismatch sees them. A device drawn as several fingers has the variance of
# one device of the total width.
ACCESS_SIZE = (9.0, 0.8)
READ_UNIT_SIZE = (3.0, 1.5)
MIRROR_SIZE = (32.0, 2.0)
LATCH_SIZE = (4.0, 1.0)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation results
# ----------------------------------------------------------------------------
def parse_figures(text, names):
    """Figures printed as 'name = number'; each name exactly once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Numeric table written by wrdata with a header line of vector names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"no table {path}: {error}") from None
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ModelError(f"{path}: {len(fields)} fields where {columns} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: garbled line '{line}'") from None
    table = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: empty or not finite")
    return table


# ----------------------------------------------------------------------------
# Device characteristics from the block run
# ----------------------------------------------------------------------------
def _grid(table, first, second, values):
    """Regular grid of a two-source sweep: first varies fastest."""
    xs = np.unique(np.round(table[:, first], 9))
    ys = np.unique(np.round(table[:, second], 9))
    if len(xs) * len(ys) != len(table):
        raise ModelError("sweep is not a regular grid")
    grid = table[:, values].reshape(len(ys), len(xs), len(values))
    return xs, ys, grid


class Surface:
    """Bilinear interpolation on a regular grid, in plain floats for speed."""

    def __init__(self, xs, ys, values):
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]
        self.values = [[float(v) for v in row] for row in values]

    def __call__(self, x, y):
        xs, ys = self.xs, self.ys
        i = min(max(bisect.bisect_left(xs, x) - 1, 0), len(xs) - 2)
        j = min(max(bisect.bisect_left(ys, y) - 1, 0), len(ys) - 2)
        tx = (x - xs[i]) / (xs[i + 1] - xs[i])
        ty = (y - ys[j]) / (ys[j + 1] - ys[j])
        low, high = self.values[j], self.values[j + 1]
        return ((1 - ty) * (low[i] + tx * (low[i + 1] - low[i]))
                + ty * (high[i] + tx * (high[i + 1] - high[i])))


class AccessCharacteristic:
    """M1 current of each row against X and sl, word line at the read level."""

    def __init__(self, table):
        xs, sls, currents = _grid(table, 0, table.shape[1] - 1, [1, 2, 3])
        self.surfaces = [Surface(xs, sls, currents[:, :, row]) for row in range(3)]

    def current(self, row, x, sl):
        return self.surfaces[row](x, sl)

    def covers(self, row, x):
        xs = self.surfaces[row].xs
        return xs[0] <= x <= xs[-1]


class ReadCharacteristic:
    """M2 current of each row against gate and source, with the drain
    conductance taken from a second drain level at the lowest source."""

    def __init__(self, low, high, drain_low, drain_high):
        xs, sources, currents = _grid(low, 0, low.shape[1] - 1, [1, 2, 3])
        if len(high) != len(xs) or np.any(np.abs(high[:, 0] - xs) > 1e-9):
            raise ModelError("the two drain levels have different gate grids")
        conductance = (high[:, 1:4] - currents[0]) / (drain_high - drain_low)
        self.surfaces = [Surface(xs, sources, currents[:, :, row]) for row in range(3)]
        self.conductance = [Surface(xs, (0.0, 1.0), [conductance[:, row]] * 2)
                            for row in range(3)]
        self.drain_low = drain_low

    def current(self, row, gate, source, drain):
        return (self.surfaces[row](gate, source)
                + self.conductance[row](gate, 0.0) * (drain - self.drain_low))

    def transconductance(self, row, gate, source, drain, step=2e-3):
        return (self.current(row, gate + step, source, drain)
                - self.current(row, gate - step, source, drain)) / (2 * step)


class DiodeCharacteristic:
    """Sense-amplifier input diode current against its rl or rlr level."""

    def __init__(self, table):
        self.levels = table[:, 0]
        # the bench source sinks what the diode pushes into the line
        self.cell = -table[:, 1]
        self.reference = -table[:, 2]

    def level(self, side, current):
        currents = self.cell if side == 0 else self.reference
        order = np.argsort(currents)
        if not currents[order[0]] <= current <= currents[order[-1]]:
            raise ModelError(f"diode current {current:.3g} A outside the swept range")
        return float(np.interp(current, currents[order], self.levels[order]))

    def conductance(self, side, current, step=1e-6):
        return 2 * step / (self.level(side, current - step) - self.level(side, current + step))


# ----------------------------------------------------------------------------
# Column read path
# ----------------------------------------------------------------------------
class Column:
    """One column read: X of each row, then M2 currents at their line levels.

    Rows are 0 (storage cell, two M2 units), 1 (P reference) and 2 (AP
    reference). Line levels are linear in the currents that the block run
    put through them.
    """

    UNITS = (2, 1, 1)

    def __init__(self, access, read, diode, lines, v_b=V_B):
        self.access = access
        self.read = read
        self.diode = diode
        self.lines = lines
        self.v_b = v_b

    def x_level(self, row, resistance, bl, sl):
        # X = V_bl - I_j R, with I_j from M1 at that X, by bisection
        low, high = sl, bl
        for _ in range(40):
            x = 0.5 * (low + high)
            if x - (bl - self.access.current(row, x, sl) * resistance) > 0:
                high = x
            else:
                low = x
        x = 0.5 * (low + high)
        # bilinear extrapolation past the swept X range is not a characteristic
        if not self.access.covers(row, x):
            raise ModelError(f"X of row {row} at {x:.3f} V lies outside the swept access range")
        return x

    def row_current(self, row, x, ohms, drain):
        # I = I_M2(X, V_rsl = R I): bisection, because R gm can exceed 1
        low, high = 0.0, max(self.read.current(row, x, 0.0, drain), 0.0)
        for _ in range(40):
            current = 0.5 * (low + high)
            if current - self.read.current(row, x, ohms * current, drain) > 0:
                high = current
            else:
                low = current
        return 0.5 * (low + high)

    def solve(self, r_cell, r_ref_p, r_ref_ap=R_AP):
        resistances = (r_cell, r_ref_p, r_ref_ap)
        ohms = (self.lines["row_ohm"], self.lines["ref_p_ohm"], self.lines["ref_ap_ohm"])
        bl, sl = self.v_b, 0.0
        m2 = [30e-6 * units for units in self.UNITS]
        for _ in range(30):
            last = m2
            xs = [self.x_level(row, resistances[row], bl, sl) for row in range(3)]
            junction = [self.access.current(row, xs[row], sl) for row in range(3)]
            column = sum(junction)
            bl = self.v_b - self.lines["bl_ohm"] * column
            sl = self.lines["sl_ohm"] * column
            rl = self.diode.level(0, m2[0])
            rlr = self.diode.level(1, m2[1] + m2[2])
            drains = (rl, rlr, rlr)
            m2 = [self.row_current(row, xs[row], ohms[row], drains[row]) for row in range(3)]
            if max(abs(a - b) for a, b in zip(m2, last)) < 1e-11:
                break
        else:
            raise ModelError("the column read did not settle")
        rsl = [ohms[row] * m2[row] for row in range(3)]
        return {"x": xs, "junction": junction, "m2": m2, "rsl": rsl, "rl": rl,
                "rlr": rlr, "bl": bl, "sl": sl,
                "difference": m2[0] - m2[1] - m2[2]}

    def separation(self, state, cell_sigma, ref_sigma):
        """Cell against reference current, positive when the read is right."""
        r_ref = R_P * (1 + R_P_SIGMA * ref_sigma)
        if state == 0:
            r_cell = R_P * (1 + R_P_SIGMA * cell_sigma)
            return self.solve(r_cell, r_ref)["difference"]
        return -self.solve(R_AP, r_ref)["difference"]


def worst_separations(column):
    """The offset bench's worst cases: P read with the cell at +3 sigma and
    the P reference at -3 sigma, AP read with the P reference at +3 sigma."""
    return column.separation(0, 3, -3), column.separation(1, 0, 3)


def agreement_error_pct(model, transistors):
    """Worst |model - transistors| / |transistors| over the states, in %."""
    worst = 0.0
    for value, reference in zip(model, transistors):
        if reference == 0:
            raise ModelError("transistor separation is zero")
        worst = max(worst, abs(value - reference) / abs(reference) * 100)
    return worst


# ----------------------------------------------------------------------------
# Offset from the kit's mismatch
# ----------------------------------------------------------------------------
def vth_sigma(slope, size):
    """Threshold sigma of one device, slope in V um over sqrt(W L)."""
    width, length = size
    return slope / math.sqrt(width * length)


def offset_terms(slopes, gains):
    """Input-referred random offset terms, as currents, of one read.

    slopes: the kit's vth0 mismatch slopes by device type. gains: units,
    junction resistance and M2 unit gm of each row (cell, P and AP
    reference), M1 gm, mirror gm, latch current and latch balance level.
    Returns (group, owner, sigma) for every device, where owner is "cell"
    for the storage cell's own devices and "column" for those that a column
    shares.
    """
    access = vth_sigma(slopes["nfet_g5v0d10v5"], ACCESS_SIZE)
    unit = vth_sigma(slopes["nfet_01v8"], READ_UNIT_SIZE)
    mirror = vth_sigma(slopes["pfet_01v8_lvt"], MIRROR_SIZE)
    latch = vth_sigma(slopes["nfet_01v8"], LATCH_SIZE)
    terms = []

    # M1 moves its junction current, and so X, by R gm1 dVth
    for row in range(3):
        owner = "cell" if row == 0 else "column"
        terms.append(("access", owner, gains["gm_read"][row] * gains["units"][row]
                      * gains["resistance"][row] * gains["gm_access"] * access))

    # each M2 unit is its own device
    for row in range(3):
        owner = "cell" if row == 0 else "column"
        for _ in range(gains["units"][row]):
            terms.append(("read", owner, gains["gm_read"][row] * unit))

    # two mirror devices on each side
    for _ in range(4):
        terms.append(("mirror", "column", gains["gm_mirror"] * mirror))

    # The latch nodes rise from reset on the mirror currents, and the pair
    # regenerates near its balance level, so a threshold step of the pair
    # equals a node difference that a current step of I dVth / V builds. Its
    # static gm dVth would be several times larger.
    for _ in range(2):
        terms.append(("latch", "column",
                      gains["latch_current"] * latch / gains["latch_level"]))
    return terms


def combine(terms, key):
    """Root sum of squares of the terms, grouped by key (0 group, 1 owner)."""
    groups = {}
    for term in terms:
        groups[term[key]] = groups.get(term[key], 0.0) + term[2] ** 2
    return {name: math.sqrt(value) for name, value in groups.items()}


def offset_sigma(terms):
    return math.sqrt(sum(term[2] ** 2 for term in terms))


def kit_mismatch_slopes(global_text, fet_text, devices):
    """vth0 mismatch slopes of the kit, checked against each model card.

    The kit writes each device's threshold mismatch as
    sw_mm_vth0_DEVICE * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) /
    sqrt(l*w*mult), with l and w in um, so the slope is in V um.
    """
    slopes = {}
    for device in devices:
        name = f"sw_mm_vth0_sky130_fd_pr__{device}"
        match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", global_text, re.M)
        if not match:
            raise ModelError(f"no mismatch slope {name} in the kit")
        term = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
        card = re.search(rf"\.subckt\s+sky130_fd_pr__{device}\s.*?\.ends", fet_text, re.S)
        if not card or term not in card.group(0).replace(" ", ""):
            raise ModelError(f"the model card of {device} has no slope term {term}")
        slopes[device] = float(match.group(1))
    return slopes


# ----------------------------------------------------------------------------
# Noise over the sense window
# ----------------------------------------------------------------------------
def window_noise(frequency, density, window):
    """rms of the current averaged over the window, from a one-sided
    density in A^2/Hz: the integral of S(f) sinc^2(pi f T)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise density is negative or not finite")
    weight = np.sinc(frequency * window) ** 2
    integrand = density * weight
    return math.sqrt(float(np.sum(0.5 * (integrand[1:] + integrand[:-1])
                                  * np.diff(frequency))))


def referred_density(table):
    """Input current density from the output voltage noise of a node, by the
    node's DC transimpedance (output over input noise at the lowest
    frequency). Columns: frequency, output V/rtHz, input A/rtHz."""
    output, source = table[:, 1], table[:, 2]
    if np.any(output <= 0) or np.any(source <= 0):
        raise ModelError("noise spectrum is not positive")
    transimpedance = output[0] / source[0]
    return (output / transimpedance) ** 2


def thermal_density(gm, temperature_c, gamma=2.0 / 3.0):
    """Drain-current thermal noise of a saturated long-channel device."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * gamma * gm


# ----------------------------------------------------------------------------
# Bit-error rate
# ----------------------------------------------------------------------------
def gaussian_tail(x):
    """Probability that a unit Gaussian exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


_TAIL = np.vectorize(gaussian_tail, otypes=[float])


def quadratic_surface(samples):
    """Least-squares fit s(a, b) = c0 + c1 a + c2 b + c3 a^2 + c4 a b + c5 b^2."""
    points = np.array(samples, dtype=float)
    a, b, value = points[:, 0], points[:, 1], points[:, 2]
    basis = np.column_stack([np.ones_like(a), a, b, a * a, a * b, b * b])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return coefficients


def surface(coefficients, a, b):
    c = coefficients
    return c[0] + c[1] * a + c[2] * b + c[3] * a * a + c[4] * a * b + c[5] * b * b


def error_rates(p_surface, ap_surface, offset_mean, column_sigma, cell_sigma, noise,
                points=121, span=8.0, columns=COLUMNS, rows=ROWS):
    """Bit-error rate of one read in each state and of the whole array.

    p_surface gives the P-read separation against the cell's and the P
    reference's R_P in sigmas, ap_surface the AP-read separation against the
    P reference's (its first argument is unused). A column shares its
    reference pair and the offset of its shared devices (column_sigma), which
    leans the read toward P when positive. The cell's own devices
    (cell_sigma, one value for each state) and the noise of the read are
    drawn for every bit. Each bit of the array is counted in the worse state
    of its column.
    """
    if noise <= 0 or column_sigma < 0 or min(cell_sigma) < 0:
        raise ModelError("noise must be positive and no offset sigma negative")
    spread_p = math.hypot(noise, cell_sigma[0])
    spread_ap = math.hypot(noise, cell_sigma[1])
    z = np.linspace(-span, span, points)
    weight = np.exp(-0.5 * z * z)
    weight /= weight.sum()

    # axes: reference R_P, column offset, cell R_P
    ref = z[:, None, None]
    offset = offset_mean + column_sigma * z[None, :, None]
    cell = z[None, None, :]
    p_margin = surface(p_surface, cell, ref) + offset
    p_error = np.tensordot(_TAIL(p_margin / spread_p), weight, axes=([2], [0]))
    ap_margin = surface(ap_surface, 0.0, ref[:, :, 0]) - offset[:, :, 0]
    ap_error = _TAIL(ap_margin / spread_ap)

    column_weight = weight[:, None] * weight[None, :]
    read_p = float(np.sum(column_weight * p_error))
    read_ap = float(np.sum(column_weight * ap_error))

    worse = np.maximum(p_error, ap_error)
    column_fail = -np.expm1(rows * np.log1p(-np.minimum(worse, 1 - 1e-16)))
    column_fail = float(np.sum(column_weight * column_fail))
    array_fail = -math.expm1(columns * math.log1p(-min(column_fail, 1 - 1e-16)))
    return {"read_p": read_p, "read_ap": read_ap, "array": array_fail}


def headline(sep_p, sep_ap, rates):
    """The worse state of each figure: the smaller separation and the larger
    read error rate."""
    return {"sep": min(sep_p, sep_ap), "read": max(rates["read_p"], rates["read_ap"])}


def log10_floor(probability, floor=1e-300):
    """log10 of a probability, held at the floor where the tail underflows."""
    if not 0 <= probability <= 1:
        raise ModelError(f"probability {probability} out of range")
    return math.log10(max(probability, floor))
