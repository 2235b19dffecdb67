# Tank budget
import argparse
import math
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import forms  # noqa: E402
import simulate  # noqa: E402

# Inductor model of the benches
INDUCTANCE = 0.5e-9
SERIES_RESISTANCE = 1.57
PARALLEL_RESISTANCE = 628.0

# Fixed parts and requirements of the budget
WIRING_CAPACITANCE = 10e-15
REFERENCE_CURRENT = 100e-6
DIVIDER_CURRENT = 20e-6
CORE_CURRENT_LIMIT = 4.9e-3
CURRENT_POINT = ("tt", 1.2)
FORM_AGREEMENT = 5e-15
FINE_LENGTHS = (0.13, 0.15, 0.2)
PAPER_A = 40e9
TOP_LIMIT = 10.8e9
BOTTOM_LIMIT = 9.2e9
FREQUENCY_MARGIN = 1.5
RATIO_TARGET = 1.4
RATIO_LIMIT = 1.25
RATIO_CEILING = 2.5
LOOP_GAIN_TARGET = 2.0
SWING_TARGET = 0.75
UNITS = 7
STRESS_LIMIT = 1.5
BAND = (9.2e9, 10.8e9)
PENDING_ROWS = {"quasi-static": "unbuilt:sizing:tank_budget", "rf": "rf:tank_budget"}
JUDGED = {"quasi-static": "extracted", "rf": "extracted rf"}
REFERENCE = {"schematic": ", for reference only", "schematic rf": ", for reference only"}


class BudgetError(RuntimeError):
    """Data that the budget can't use."""


def omega(frequency):
    return 2 * math.pi * np.asarray(frequency, dtype=float)


def inductor_admittance(frequency):
    """Differential admittance of the stated inductor model."""
    return 1 / (SERIES_RESISTANCE + 1j * omega(frequency) * INDUCTANCE) + 1 / PARALLEL_RESISTANCE


def capacitance(frequency, susceptance):
    return np.asarray(susceptance) / omega(frequency)


def interpolate(frequency, table, key, at):
    """A column of a sweep at other frequencies; outside the sweep is an error."""
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise BudgetError(f"frequency {at.min():.3g} to {at.max():.3g} Hz lies outside the sweep")
    return np.interp(at, frequency, table[key])


# Equation 1

def unit_figures(unit, at=10e9):
    """C_on, C_off, m, Q_on and Q_on (m - 1) of a unit at one frequency."""
    values = {}
    for state in ("on", "off"):
        sweep = unit[state]
        g = interpolate(sweep["frequency"], sweep, "g", at)
        b = interpolate(sweep["frequency"], sweep, "b", at)
        if b <= 0 or g <= 0:
            raise BudgetError(f"unit {state}: admittance {g:.3g} + j{b:.3g} S is not a lossy capacitor")
        values[f"c_{state}"] = float(capacitance(at, b))
        values[f"q_{state}"] = float(b / g)
    values["m"] = values["c_on"] / values["c_off"]
    values["merit"] = values["q_on"] * (values["m"] - 1)
    return values


def m_range(unit, band=BAND):
    """Least and greatest m over a band."""
    frequency = np.linspace(band[0], band[1], 33)
    on = capacitance(frequency, interpolate(unit["on"]["frequency"], unit["on"], "b", frequency))
    off = capacitance(frequency, interpolate(unit["off"]["frequency"], unit["off"], "b", frequency))
    ratio = on / off
    return float(ratio.min()), float(ratio.max())


# Equation 2

def fit_parallel_resistance(frequency, g, b):
    """Fit R_p = A / (f^2 C) by least squares of the relative error; return A and the rms residual."""
    frequency = np.asarray(frequency, dtype=float)
    g = np.asarray(g, dtype=float)
    b = np.asarray(b, dtype=float)
    if len(frequency) < 3 or not (len(frequency) == len(g) == len(b)):
        raise BudgetError("the fit needs at least three points of equal length")
    if np.any(g <= 0) or np.any(b <= 0) or np.any(frequency <= 0):
        raise BudgetError("the fit needs a positive frequency, conductance and susceptance at every point")
    resistance = 1 / g
    shape = 1 / (frequency ** 2 * capacitance(frequency, b))
    ratio = shape / resistance
    value = float(np.sum(ratio) / np.sum(ratio ** 2))
    residual = float(np.sqrt(np.mean((value * ratio - 1) ** 2)))
    return value, residual


# Fine array

def slope_ratio(tune, values, share=0.8):
    """Largest over smallest slope of C against VTUNE over the middle share of the range."""
    tune = np.asarray(tune, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(tune) < 3 or len(tune) != len(values) or np.any(np.diff(tune) <= 0):
        raise BudgetError("a C-V curve needs at least three rising VTUNE steps")
    span = tune[-1] - tune[0]
    edge = (1 - share) / 2 * span
    inside = (tune[:-1] >= tune[0] + edge - 1e-9) & (tune[1:] <= tune[-1] - edge + 1e-9)
    if inside.sum() < 2:
        raise BudgetError("the middle of the VTUNE range holds fewer than two steps")
    slope = np.abs(np.diff(values) / np.diff(tune))[inside]
    if slope.min() <= 0:
        return math.inf
    return float(slope.max() / slope.min())


def fine_figures(fine, at=10e9):
    """Largest and smallest capacitance, their step and the slope ratio of the fine array."""
    index = int(np.argmin(np.abs(fine["frequency"] - at)))
    if abs(fine["frequency"][index] - at) > 1e6:
        raise BudgetError(f"the fine sweep has no point at {at / 1e9:g} GHz")
    values = capacitance(at, fine["b"][:, index])
    return {"c_max": float(values.max()), "c_min": float(values.min()),
            "step": float(values.max() - values.min()), "slope_ratio": slope_ratio(fine["tune"], values)}


# Bank

def tank_bank(bank, frequency, code):
    """Admittance of a measured bank at one code."""
    if code not in bank:
        raise BudgetError(f"the bank sweep has no code {code}")
    sweep = bank[code]
    return (interpolate(sweep["frequency"], sweep, "g", frequency)
            + 1j * interpolate(sweep["frequency"], sweep, "b", frequency))


def bank_figures(bank, at=10e9):
    """Capacitance at the end codes, m, mean and largest step and Q of the bank at one frequency."""
    codes = sorted(bank)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise BudgetError("the bank sweep needs every code from 0 up")
    values = np.array([tank_bank(bank, at, code) for code in codes])
    if np.any(values.real <= 0) or np.any(values.imag <= 0):
        raise BudgetError("the bank is not a lossy capacitor at every code")
    c = capacitance(at, values.imag)
    steps = np.diff(c)
    mean = (c[-1] - c[0]) / (len(c) - 1)
    return {"c_low": float(c[0]), "c_high": float(c[-1]), "m": float(c[-1] / c[0]), "step": float(mean),
            "step_ratio": float(steps.max() / mean), "q_low": float(values[0].imag / values[0].real),
            "q_high": float(values[-1].imag / values[-1].real)}


# Tank

class Tank:
    """The parts on the tank at one corner and supply, as differential admittances."""

    def __init__(self, unit, fine, pair, reference_ratio, fine_scale=1.0, fixed=0.0, bank=None, driver=None, strict=True):
        self.unit = unit
        self.bank = bank
        self.fine = fine
        self.pair = pair
        self.driver = driver
        self.reference_ratio = reference_ratio
        self.fine_scale = fine_scale
        self.fixed = fixed
        if driver is None:
            raise BudgetError("the tank needs the driver's input admittance")
        at_ten = capacitance(10e9, fine["b"][:, np.searchsorted(fine["frequency"], 10e9)])
        self.high = int(np.argmax(at_ten))
        self.low = int(np.argmin(at_ten))
        if strict and {self.high, self.low} != {0, len(fine["tune"]) - 1}:
            raise BudgetError("the fine element's capacitance is not monotonic at the ends of VTUNE")
        self.middle = len(fine["tune"]) // 2

    def fine_admittance(self, frequency, index):
        sweep = {"g": self.fine["g"][index], "b": self.fine["b"][index]}
        grid = self.fine["frequency"]
        return self.fine_scale * (interpolate(grid, sweep, "g", frequency)
                                  + 1j * interpolate(grid, sweep, "b", frequency))

    def unit_admittance(self, frequency, state):
        sweep = self.unit[state]
        return (interpolate(sweep["frequency"], sweep, "g", frequency)
                + 1j * interpolate(sweep["frequency"], sweep, "b", frequency))

    def bank_admittance(self, frequency, code):
        """The drawn bank at a code, or the unit repeated where no bank is given."""
        if self.bank is None:
            return code * self.unit_admittance(frequency, "on") + (UNITS - code) * self.unit_admittance(frequency, "off")
        return tank_bank(self.bank, frequency, code)

    def pair_admittance(self, frequency):
        """The pair's susceptance and its losses, without the negative conductance."""
        sweep = self.pair
        loss = interpolate(sweep["frequency"], sweep, "g", frequency) + sweep["gm"] / 2
        return loss + 1j * interpolate(sweep["frequency"], sweep, "b", frequency)

    def driver_admittance(self, frequency):
        sweep = self.driver
        return (interpolate(sweep["frequency"], sweep, "g", frequency)
                + 1j * interpolate(sweep["frequency"], sweep, "b", frequency))

    def parts(self, frequency, code, index):
        fixed = 1j * omega(frequency) * (WIRING_CAPACITANCE + self.fixed * self.reference_ratio)
        return {
            "inductor": inductor_admittance(frequency),
            "bank": self.bank_admittance(frequency, code),
            "fine": self.fine_admittance(frequency, index),
            "pair": self.pair_admittance(frequency),
            "driver": self.driver_admittance(frequency),
            "fixed": fixed,
        }

    def admittance(self, frequency, code, index):
        return sum(self.parts(frequency, code, index).values())

    def resonance(self, code, index):
        """Frequency where the tank's susceptance crosses zero."""
        low, high = 2.5e9, 19.5e9
        function = lambda frequency: float(np.imag(self.admittance(frequency, code, index)))  # noqa: E731
        if function(low) * function(high) > 0:
            raise BudgetError(f"code {code}: no resonance between {low / 1e9} and {high / 1e9} GHz")
        return brentq(function, low, high, xtol=1e3)

    def rest(self, code, index):
        """The tank without the inductor and the pair, as one capacitance and one resistance at resonance."""
        frequency = self.resonance(code, index)
        parts = self.parts(frequency, code, index)
        value = sum(admittance for name, admittance in parts.items() if name not in ("inductor", "pair"))
        return {"frequency": frequency, "c": float(capacitance(frequency, np.imag(value))), "r": float(1 / np.real(value))}


def evaluate(tank, tail):
    """The cases of the budget at one corner and supply, with the tail that sets the swing."""
    result = {}
    result["top_hz"] = tank.resonance(0, tank.low)
    result["bottom_hz"] = tank.resonance(UNITS, tank.high)

    # Bands of every code
    low = [tank.resonance(code, tank.high) for code in range(UNITS + 1)]
    high = [tank.resonance(code, tank.low) for code in range(UNITS + 1)]
    result["overlap_pct"] = overlap_percent(low, high)

    # Steps of the fine array and the bank
    middle = tank.resonance(4, tank.middle)
    fine_step = float(capacitance(middle, np.imag(tank.fine_admittance(middle, tank.high) - tank.fine_admittance(middle, tank.low))))
    unit_step = float(capacitance(middle, np.imag(tank.bank_admittance(middle, UNITS) - tank.bank_admittance(middle, 0)))) / UNITS
    if unit_step <= 0 or fine_step <= 0:
        raise BudgetError("the unit's or the fine array's capacitance does not step up")
    result["fine_step_f"] = fine_step
    result["unit_step_f"] = unit_step
    result["ratio"] = fine_step / unit_step

    # Slope of frequency against VTUNE at the middle of its range
    tune = tank.fine["tune"]
    before, after = max(tank.middle - 1, 0), min(tank.middle + 1, len(tune) - 1)
    result["kvco_hz_v"] = {code: (tank.resonance(code, after) - tank.resonance(code, before)) / (tune[after] - tune[before])
                           for code in (0, 4, UNITS)}

    # Start-up at the highest capacitance
    frequency = tank.resonance(UNITS, tank.high)
    parts = tank.parts(frequency, UNITS, tank.high)
    conductance = {name: float(np.real(value)) for name, value in parts.items()}
    total = sum(conductance.values())
    result["startup_hz"] = frequency
    result["startup_parts_ohm"] = {name: (1 / value if value > 0 else math.inf) for name, value in conductance.items() if name != "fixed"}
    result["tank_ohm"] = 1 / total
    result["loop_gain"] = tank.pair["gm"] / 2 / total
    result["tail_a"] = tail
    result["swing_vpp"] = 4 / math.pi * tail / total
    return result


def overlap_percent(low, high):
    """Least overlap of adjacent code bands as a share of the step between their centres."""
    if len(low) != len(high) or len(low) < 2:
        raise BudgetError("bands need a low and a high edge for at least two codes")
    least = math.inf
    for code in range(len(low) - 1):
        overlap = high[code + 1] - low[code]
        step = (low[code] + high[code]) / 2 - (low[code + 1] + high[code + 1]) / 2
        share = 100 * overlap / step if step > 0 else -100.0
        least = min(least, share)
    return least


# Worst points and margins

def worst(values, sense):
    """The key of the least ('min') or greatest ('max') value."""
    if not values:
        raise BudgetError("no values to pick a worst from")
    if sense == "min":
        return min(values, key=lambda key: values[key])
    if sense == "max":
        return max(values, key=lambda key: values[key])
    raise BudgetError(f"unknown sense '{sense}'")


def overlap_status(ratio):
    """Met at the target, short of it above the overlap limit, and failing below the limit."""
    if ratio >= RATIO_TARGET:
        return "met"
    if ratio >= RATIO_LIMIT:
        return f"unmet, short of the {RATIO_TARGET} target"
    return f"fails, below {RATIO_LIMIT} (overlap under 25 %)"


def cases(results, model="quasi-static"):
    """Each case at its worst point, with its margin and status."""
    summary = []

    def pick(name, key, sense, requirement, margin, met, text):
        values = {point: result[key] for point, result in results.items()}
        point = worst(values, sense)
        value = values[point]
        summary.append({"case": name, "point": point, "value": value, "requirement": requirement,
                        "margin": margin(value), "status": met(value), "text": text(value)})

    top_floor = TOP_LIMIT * (1 + FREQUENCY_MARGIN / 100)
    pick("top of band", "top_hz", "min", f">= {top_floor / 1e9:.3f} GHz",
         lambda value: 100 * (value / TOP_LIMIT - 1) - FREQUENCY_MARGIN,
         lambda value: "met" if value >= top_floor else "unmet",
         lambda value: f"{value / 1e9:.3f} GHz")
    bottom_ceiling = BOTTOM_LIMIT * (1 - FREQUENCY_MARGIN / 100)
    pick("bottom of band", "bottom_hz", "max", f"<= {bottom_ceiling / 1e9:.3f} GHz",
         lambda value: 100 * (1 - value / BOTTOM_LIMIT) - FREQUENCY_MARGIN,
         lambda value: "met" if value <= bottom_ceiling else "unmet",
         lambda value: f"{value / 1e9:.3f} GHz")
    pick("overlap", "ratio", "min", f">= {RATIO_TARGET}",
         lambda value: 100 * (value / RATIO_TARGET - 1),
         overlap_status,
         lambda value: f"{value:.3f}")
    if model == "quasi-static":
        pick("fine span", "ratio", "max", f"<= {RATIO_CEILING} LSB",
             lambda value: 100 * (RATIO_CEILING / value - 1),
             lambda value: "met" if value <= RATIO_CEILING else "unmet",
             lambda value: f"{value:.3f}")
    pick("start-up loop gain", "loop_gain", "min", f">= {LOOP_GAIN_TARGET}",
         lambda value: 100 * (value / LOOP_GAIN_TARGET - 1),
         lambda value: "met" if value >= LOOP_GAIN_TARGET else "unmet",
         lambda value: f"{value:.2f}")
    pick("start-up swing", "swing_vpp", "min", f">= {SWING_TARGET} Vpp",
         lambda value: 100 * (value / SWING_TARGET - 1),
         lambda value: "met" if value >= SWING_TARGET else "unmet",
         lambda value: f"{value:.3f} Vpp")
    binding = min(summary, key=lambda entry: entry["margin"])
    for entry in summary:
        entry["binds"] = entry is binding
    return summary


# Sizes

def read_sizes(path):
    """The size dictionary of layout/sizes.tcl, read by tclsh."""
    script = ("namespace eval quelt {variable sizes [dict create]}\n"
              f"source {{{Path(path).resolve()}}}\n"
              "dict for {cell values} $quelt::sizes {dict for {key value} $values {puts \"$cell $key $value\"}}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise BudgetError(f"{path}: {result.stderr.strip()}")
    sizes = {}
    for line in result.stdout.splitlines():
        words = line.split(maxsplit=2)
        if len(words) != 3:
            raise BudgetError(f"{path}: unparsed size '{line}'")
        sizes.setdefault(words[0], {})[words[1]] = words[2]
    for cell in ("quelt_capunit", "quelt_ccpair", "quelt_finecap", "quelt_vco_core"):
        if cell not in sizes:
            raise BudgetError(f"{path}: no sizes for {cell}")
    return sizes


# Proposal

def unit_model(unit, grid):
    """MIM capacitance, ON series resistance and switch-node impedance of a measured unit."""
    on = interpolate(unit["on"]["frequency"], unit["on"], "g", grid) + 1j * interpolate(unit["on"]["frequency"], unit["on"], "b", grid)
    off = interpolate(unit["off"]["frequency"], unit["off"], "g", grid) + 1j * interpolate(unit["off"]["frequency"], unit["off"], "b", grid)
    impedance = 1 / on
    mim = -2 / (omega(grid) * np.imag(impedance))
    series = np.real(impedance)
    node = 1 / off - 2 / (1j * omega(grid) * mim)
    return mim, series, node


def scaled_unit(model, grid, mim_scale, switch_scale):
    """ON and OFF admittance with the MIM area and the switch scaled apart."""
    mim, series, node = model
    plates = 2 / (1j * omega(grid) * mim * mim_scale)
    return 1 / (plates + series / switch_scale), 1 / (plates + node / switch_scale)


def sample(values, grid, frequency):
    """Values on a frequency grid, broadcast to the designs and read at each design's frequency."""
    values = np.broadcast_to(values, frequency.shape + grid.shape)
    index = np.clip(np.searchsorted(grid, frequency), 1, len(grid) - 1)
    share = (frequency - grid[index - 1]) / (grid[index] - grid[index - 1])
    lower = np.take_along_axis(values, index[..., None] - 1, -1)[..., 0]
    upper = np.take_along_axis(values, index[..., None], -1)[..., 0]
    return lower + (upper - lower) * share


def propose(data, tails, pair_width, ceiling=RATIO_CEILING, views=("extracted",)):
    """Search the unit's MIM and switch, the fine array's scale, the pair width and the fixed MIM for the largest least margin.

    The least margin is taken over every point and every view given, and tails gives the swing's tail current at each point.
    """
    grid = np.linspace(2.5e9, 19.5e9, 171)
    mim_scales = np.round(np.arange(0.6, 1.601, 0.1), 3)
    switch_scales = np.round(np.arange(0.5, 1.501, 0.1), 3)
    fine_scales = np.round(np.arange(0.5, 1.501, 0.25), 3)
    fixed = np.arange(0, 60.1e-15, 5e-15)
    widths = [row["width"] for row in data[simulate.points()[0]]["pair_sweep"]]
    a = mim_scales.reshape(-1, 1, 1, 1, 1)
    s = switch_scales.reshape(1, -1, 1, 1, 1)
    n = fine_scales.reshape(1, 1, -1, 1, 1)
    c = fixed.reshape(1, 1, 1, -1, 1)
    best = None
    for width_index, width in enumerate(widths):
        margins = None
        for point, view in [(point, view) for point in simulate.points() for view in views]:
            entry = data[point]
            tail = tails[point]
            unit = entry[view]["unit"]
            fine = entry[view]["fine"]
            row = entry["pair_sweep"][width_index]
            if row["width"] != width:
                raise BudgetError("pair sweeps differ in width between points")
            ratio = unit["reference_f"] / data[("tt", 1.2)][view]["unit"]["reference_f"]
            tank = Tank(unit, fine, {**row}, ratio, driver=entry[view]["driver"])

            # Add the drawn cell's extra capacitance and loss to the sweep of single devices
            cell = entry[view]["pair"]
            chosen = interpolate(cell["frequency"], cell, "b", grid)
            swept = [interpolate(sweep["frequency"], sweep, "b", grid) for sweep in entry["pair_sweep"]]
            offset = chosen - np.array([np.interp(pair_width, widths, column) for column in np.array(swept).T])
            extra_loss = interpolate(cell["frequency"], cell, "g", grid) + cell["gm"] / 2 - cell["gds"] / 2
            pair = row["gds"] / 2 + extra_loss + 1j * (interpolate(row["frequency"], row, "b", grid) + offset)

            # Tank at both ends of the band
            on, off = scaled_unit(unit_model(unit, grid), grid, a, s)
            high = tank.fine_admittance(grid, tank.high)
            low = tank.fine_admittance(grid, tank.low)
            base = (inductor_admittance(grid) + pair + tank.driver_admittance(grid)
                    + 1j * omega(grid) * (WIRING_CAPACITANCE + c * ratio))

            # Add the drawn bank's wiring to the repeated unit
            bank = entry[view]["bank"]
            wiring_top = tank_bank(bank, grid, 0) - UNITS * tank.unit_admittance(grid, "off")
            wiring_bottom = tank_bank(bank, grid, UNITS) - UNITS * tank.unit_admittance(grid, "on")
            top_tank = base + UNITS * off + wiring_top + n * low
            bottom_tank = base + UNITS * on + wiring_bottom + n * high

            def crossing(admittance):
                """First zero crossing of the susceptance on the grid, by linear interpolation."""
                susceptance = np.imag(admittance)
                above = susceptance > 0
                index = np.argmax(above, axis=-1)
                if np.any(~above.any(axis=-1)) or np.any(index == 0):
                    return None, None
                lower = np.take_along_axis(susceptance, index[..., None] - 1, -1)[..., 0]
                upper = np.take_along_axis(susceptance, index[..., None], -1)[..., 0]
                share = -lower / (upper - lower)
                frequency = grid[index - 1] + (grid[index] - grid[index - 1]) * share
                conductance = np.real(admittance)
                low_g = np.take_along_axis(conductance, index[..., None] - 1, -1)[..., 0]
                high_g = np.take_along_axis(conductance, index[..., None], -1)[..., 0]
                return frequency, low_g + (high_g - low_g) * share

            shape = np.broadcast_shapes(top_tank.shape, bottom_tank.shape)
            top, _ = crossing(np.broadcast_to(top_tank, shape))
            bottom, loss = crossing(np.broadcast_to(bottom_tank, shape))
            if top is None or bottom is None:
                raise BudgetError("the proposal grid holds a tank with no resonance")
            step_unit = sample(np.imag(on - off), grid, bottom)
            step_fine = n[..., 0] * sample(np.imag(high - low), grid, bottom)
            ratio_value = step_fine / step_unit
            gain = row["gm"] / 2 / loss
            swing = 4 / math.pi * tail / loss
            point_margin = np.minimum.reduce([
                100 * (top / TOP_LIMIT - 1) - FREQUENCY_MARGIN,
                100 * (1 - bottom / BOTTOM_LIMIT) - FREQUENCY_MARGIN,
                100 * (ratio_value / RATIO_TARGET - 1),
                100 * (gain / LOOP_GAIN_TARGET - 1),
                100 * (swing / SWING_TARGET - 1),
            ])

            # Drop a fine array far above the target, because it raises Kvco and the noise it converts
            point_margin = np.where(ratio_value > ceiling, -np.inf, point_margin)
            margins = point_margin if margins is None else np.minimum(margins, point_margin)
        index = np.unravel_index(np.argmax(margins), margins.shape)
        value = float(margins[index])
        if not np.isfinite(value):
            continue
        if best is None or value > best["margin"]:
            best = {"margin": value, "width": width, "mim_scale": float(mim_scales[index[0]]),
                    "switch_scale": float(switch_scales[index[1]]), "fine_scale": float(fine_scales[index[2]]),
                    "fixed_f": float(fixed[index[3]])}
    if best is None:
        return None
    return best


# Netlist form of the RF model

def at_frequency(sweep, at=10e9):
    """Capacitance and conductance of a sweep at one frequency."""
    g = float(interpolate(sweep["frequency"], sweep, "g", at))
    b = float(interpolate(sweep["frequency"], sweep, "b", at))
    return float(capacitance(at, b)), g


def study_parts(result, kind):
    """The named admittances of one form-study run: the pair, the unit on and off, the element at both VTUNE ends."""
    if kind == "pair":
        return {"pair": result}
    if kind == "unit":
        return {"unit on": result["on"], "unit off": result["off"]}
    if kind == "fine":
        grid = result["frequency"]
        ends = {"fine element, VTUNE low": 0, "fine element, VTUNE high": len(result["tune"]) - 1}
        return {name: {"frequency": grid, "g": result["g"][index], "b": result["b"][index]} for name, index in ends.items()}
    raise BudgetError(f"unknown form-study part '{kind}'")


def form_table(study):
    """C and G of every part at 10 GHz, by point, form and model."""
    values = {}
    for (point, kind, form, model), result in study.items():
        for name, sweep in study_parts(result, kind).items():
            values[(point, name, form, model)] = at_frequency(sweep)
    return values


def form_agreement(values, points):
    """The pair's RF capacitance in each form less its written quasi-static one, at each point."""
    differences = {}
    for form in simulate.FORMS:
        differences[form] = {}
        for point in points:
            try:
                reference = values[(point, "pair", "written", "quasi-static")][0]
                differences[form][point] = values[(point, "pair", form, "rf")][0] - reference
            except KeyError as missing:
                raise BudgetError(f"the form study has no run {missing}") from None
    return differences


def choose_method(differences, limit=FORM_AGREEMENT):
    """Direct RF form on the extracted netlist where one instance a finger agrees, else the written correction."""
    agree = {}
    for form, by_point in differences.items():
        if not by_point:
            raise BudgetError(f"the form study has no point for the {form} form")
        agree[form] = all(abs(value) <= limit for value in by_point.values())
    worst_text = {form: max(abs(value) for value in by_point.values()) * 1e15 for form, by_point in differences.items()}
    if agree.get("one instance a finger"):
        return "direct", (f"one instance a finger agrees within {limit * 1e15:g} fF at every point, so the RF form "
                          "is written onto the extracted netlist itself")
    if agree.get("written"):
        return "correction", (f"only the written form agrees within {limit * 1e15:g} fF, so each extracted part takes "
                              "its written RF-minus-quasi-static difference")
    text = ", ".join(f"{form} by up to {value:.1f} fF" for form, value in worst_text.items())
    return "correction", (f"no form agrees within {limit * 1e15:g} fF ({text}), so each extracted part takes its "
                          "written RF-minus-quasi-static difference")


def shifted(extracted, written, written_rf, name):
    """An extracted sweep plus the written RF-minus-quasi-static difference."""
    for other in (written, written_rf):
        if len(other["frequency"]) != len(extracted["frequency"]) or np.any(other["frequency"] != extracted["frequency"]):
            raise BudgetError(f"{name}: the views differ in frequency, so the RF difference can't be added")
    result = dict(extracted)
    result["g"] = extracted["g"] + written_rf["g"] - written["g"]
    result["b"] = extracted["b"] + written_rf["b"] - written["b"]
    return result


def corrected_view(extracted, written, written_rf):
    """The extracted parts under the RF model by the written correction."""
    view = {key: value for key, value in extracted.items() if key not in ("unit", "pair", "bank", "fine")}
    view["unit"] = {**extracted["unit"], **{state: shifted(extracted["unit"][state], written["unit"][state],
                                                            written_rf["unit"][state], f"unit {state}")
                                            for state in ("on", "off")}}
    if set(extracted["bank"]) != set(written["bank"]) or set(written["bank"]) != set(written_rf["bank"]):
        raise BudgetError("the bank views differ in their codes")
    view["bank"] = {code: shifted(extracted["bank"][code], written["bank"][code], written_rf["bank"][code], f"bank code {code}")
                    for code in extracted["bank"]}
    view["pair"] = shifted(extracted["pair"], written["pair"], written_rf["pair"], "pair")
    fine = extracted["fine"]
    for other in (written["fine"], written_rf["fine"]):
        if other["g"].shape != fine["g"].shape or np.any(np.abs(other["tune"] - fine["tune"]) > 1e-9):
            raise BudgetError("fine array: the views differ in VTUNE steps")
    view["fine"] = shifted(fine, written["fine"], written_rf["fine"], "fine array")
    return view


# Tail at the centre tap

def tail_at(sweep, tap):
    """Mirror output current at a tap level, inside the sweep only."""
    if not sweep["tap"][0] <= tap <= sweep["tap"][-1]:
        raise BudgetError(f"tap level {tap:.3f} V lies outside the mirror sweep")
    return float(np.interp(tap, sweep["tap"], sweep["tail"]))


def core_current(oscillation, ladder, divider=DIVIDER_CURRENT):
    """The core's supply current in steady oscillation: mirror with its reference, fine-array ladder and VB divider."""
    return oscillation["supply"] + ladder + divider


# Bank m against the fine element's length

def needed_m(entries, reference=("tt", 1.2)):
    """The bank m (code 7 over code 0) that closes the band, and the m that the drawn bank reaches.

    entries maps a point to the room left for the bank at the top of the band (room), the bank
    capacitance needed at the bottom (need), and the drawn bank's code-0 and code-7 capacitance there
    (low, high). The bank scales as drawn, with its own corner spread.
    """
    if reference not in entries:
        raise BudgetError(f"no entry at the reference point {reference}")
    low_reference = entries[reference]["low"]
    high_reference = entries[reference]["high"]
    if low_reference <= 0 or high_reference <= 0:
        raise BudgetError("the drawn bank has no positive capacitance at the reference point")
    most_low = min(entry["room"] * low_reference / entry["low"] for entry in entries.values())
    least_high = max(entry["need"] * high_reference / entry["high"] for entry in entries.values())
    needed = least_high / most_low if most_low > 0 else math.inf
    return needed, high_reference / low_reference


def band_room(tank, code_low, code_high):
    """Capacitance left for the bank at the top of the band and needed from it at the bottom."""
    result = {}
    for name, frequency, code, index in (("room", TOP_LIMIT * (1 + FREQUENCY_MARGIN / 100), code_low, tank.low),
                                         ("need", BOTTOM_LIMIT * (1 - FREQUENCY_MARGIN / 100), code_high, tank.high)):
        parts = tank.parts(frequency, code, index)
        others = sum(value for part, value in parts.items() if part not in ("inductor", "bank"))
        result[name] = float(capacitance(frequency, -np.imag(parts["inductor"] + others)))
        result["low" if name == "room" else "high"] = float(capacitance(frequency, np.imag(parts["bank"])))
    return result


def written_subcircuit(cell, command, sizes_path):
    """A subcircuit written by the quelt package, as the layout build writes it."""
    root = Path(__file__).resolve().parents[1]
    script = (f"lappend auto_path {{{root / 'tcl'}}}\npackage require quelt\n"
              f"namespace eval quelt {{variable sizes [dict create]}}\nsource {{{Path(sizes_path).resolve()}}}\n"
              f"quelt::netlist::begin {cell}\n{command}\nputs -nonewline [quelt::netlist::text]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or ".subckt" not in result.stdout:
        raise BudgetError(f"the quelt package did not write {cell}: {result.stderr.strip()}")
    return result.stdout


# Report

def table(headers, rows):
    """An RST simple table, which also reads as plain text."""
    widths = [max(len(str(item)) for item in column) for column in zip(headers, *rows)]
    line = "  ".join("=" * width for width in widths)
    text = [line, "  ".join(str(item).ljust(width) for item, width in zip(headers, widths)), line]
    text += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    text.append(line)
    return "\n".join(text)


def point_name(point):
    corner, supply = point
    return f"{corner} {supply:.2f} V"


def length_netlist(text, length):
    """The written fine array with every varactor at another length."""
    lines = []
    count = 0
    for line in text.splitlines():
        if forms.is_mos(line):
            instance, nodes, model, parameters = forms.split_words(line)
            parameters["l"] = f"{length:g}u"
            line = forms.join_words(instance, nodes, model, parameters)
            count += 1
        lines.append(line)
    if count == 0:
        raise BudgetError("the fine array holds no varactor")
    return "\n".join(lines) + "\n"


def element_options(sizes):
    """The fine array's sizes with one element a side, on the ladder's middle tap."""
    options = dict(sizes)
    ladder = int(options["ladder"])
    options["elements"] = "1"
    options["taps"] = str(ladder * 3 // 4)
    return " ".join(f"{key} {{{value}}}" for key, value in options.items())


def current_case(value):
    """The core current at the typical corner and 1.2 V against its limit."""
    return {"case": "core current", "point": CURRENT_POINT, "value": value,
            "requirement": f"<= {CORE_CURRENT_LIMIT * 1e3:.1f} mA", "margin": 100 * (CORE_CURRENT_LIMIT / value - 1),
            "status": "met" if value <= CORE_CURRENT_LIMIT else "unmet", "text": f"{value * 1e3:.3f} mA"}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Size the tank and write its report")
    parser.add_argument("--build", default="build/sizing")
    parser.add_argument("--sizes", default="layout/sizes.tcl")
    for part in ("unit", "pair", "bank", "fine", "mirror", "driver"):
        parser.add_argument(f"--{part}", nargs=2, metavar=("SCHEMATIC", "EXTRACTED"), required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--report", default="doc/sizing.rst")
    parser.add_argument("--attempts", default="sizing/attempts.rst")
    parser.add_argument("--run", default="make sizing")
    options = parser.parse_args(arguments)
    build = Path(options.build)

    sizes = read_sizes(options.sizes)
    fixed = float(sizes["quelt_vco_core"]["fixed"]) * 1e-15
    pair_width = float(sizes["quelt_ccpair"]["width"])
    pair_fingers = int(sizes["quelt_ccpair"]["fingers"])
    parts = ("unit", "pair", "bank", "fine", "mirror", "driver")
    views = {view: {part: getattr(options, part)[index] for part in parts}
             for index, view in enumerate(("schematic", "extracted"))}
    sections = []

    def emit(title, headers=None, rows=None, note=None):
        """Print a titled table or note and keep it for the report."""
        print(title)
        text = table(headers, rows) if headers else note
        print(text)
        print()
        sections.append((title, text))

    # Form study
    element = build / "forms" / "element.spice"
    element.parent.mkdir(parents=True, exist_ok=True)
    element.write_text(written_subcircuit("quelt_finecap", f"quelt::finecap::subcircuit {{{element_options(sizes['quelt_finecap'])}}}",
                                          options.sizes))
    study = simulate.form_study(build, {"pair": views["schematic"]["pair"], "unit": views["schematic"]["unit"],
                                        "fine": element, "mirror": views["schematic"]["mirror"]}, pair_fingers)
    values = form_table(study)
    names = list(dict.fromkeys(name for (_, name, _, _) in values))
    rows = []
    for point in simulate.STUDY_POINTS:
        for name in names:
            row = [point_name(point), name]
            for form in simulate.FORMS:
                for model in simulate.MODELS:
                    c, g = values[(point, name, form, model)]
                    row += [f"{c * 1e15:.1f}", f"{g * 1e6:.1f}"]
            rows.append(row)
    emit("Form study: C (fF) and G (uS) at 10 GHz, written with ng and one instance a finger, under both models",
         ["Point", "Part", "Written QS C", "G", "Written RF C", "G", "Finger QS C", "G", "Finger RF C", "G"], rows)
    differences = form_agreement(values, simulate.STUDY_POINTS)
    method, reason = choose_method(differences)
    emit("Pair's RF capacitance against its written quasi-static one",
         ["Point", *[f"{form} (fF)" for form in simulate.FORMS]],
         [[point_name(point), *[f"{differences[form][point] * 1e15:+.1f}" for form in simulate.FORMS]]
          for point in simulate.STUDY_POINTS])
    emit("RF method", note=f"Method: {method}. {reason[0].upper()}{reason[1:]}.")

    # Characterise every part
    print("sizing: simulating the unit, the bank, the fine array, the pair, the driver and the mirror")
    rf_views = ("schematic", "extracted") if method == "direct" else ("schematic",)
    data, counts = simulate.characterise(build, views, sizes["quelt_ccpair"], rf_views)
    if method == "correction":
        for point in simulate.points():
            data[point]["extracted rf"] = corrected_view(data[point]["extracted"], data[point]["schematic"],
                                                         data[point]["schematic rf"])
    emit("MOS devices in the kit's RF form",
         ["View", *simulate.KINDS], [[view, *[str(counts[(view, kind)]) for kind in simulate.KINDS]] for view in rf_views])
    all_views = ("schematic", "extracted", "schematic rf", "extracted rf")

    # Equation 1 and equation 2
    unit_rows = []
    fit_rows = []
    for point in simulate.points():
        for view in all_views:
            unit = data[point][view]["unit"]
            figures = unit_figures(unit)
            least, greatest = m_range(unit)
            unit_rows.append([point_name(point), view, f"{figures['c_on'] * 1e15:.2f}", f"{figures['c_off'] * 1e15:.2f}",
                              f"{figures['m']:.3f}", f"{least:.3f} to {greatest:.3f}", f"{figures['q_on']:.1f}",
                              f"{figures['merit']:.1f}"])
            on = unit["on"]
            value, residual = fit_parallel_resistance(on["frequency"], on["g"], on["b"])
            fit_rows.append([point_name(point), view, f"{value / 1e9:.1f}", f"{PAPER_A / 1e9:.0f}", f"{100 * residual:.1f}"])
    emit("Unit (equation 1), differential, at 10 GHz",
         ["Point", "View", "C_on (fF)", "C_off (fF)", "m", "m, 9.2 to 10.8 GHz", "Q_on", "Q_on (m - 1)"], unit_rows)
    emit("ON-state parallel resistance fitted to A / (f^2 C) from 2 to 20 GHz (equation 2)",
         ["Point", "View", "A (GHz)", "Paper, 130 nm (GHz)", "rms residual (%)"], fit_rows)

    # Bank by code
    bank_rows = []
    for point in simulate.points():
        for view in all_views:
            figures = bank_figures(data[point][view]["bank"])
            bank_rows.append([point_name(point), view, f"{figures['c_low'] * 1e15:.1f}", f"{figures['c_high'] * 1e15:.1f}",
                              f"{figures['m']:.3f}", f"{figures['step'] * 1e15:.2f}", f"{figures['step_ratio']:.3f}",
                              f"{figures['q_low']:.1f}", f"{figures['q_high']:.1f}"])
    emit("Bank, differential, at 10 GHz",
         ["Point", "View", "C code 0 (fF)", "C code 7 (fF)", "m = C7 / C0", "Mean step (fF)",
          "Largest / mean step", "Q code 0", "Q code 7"], bank_rows)

    # Fine array, pair and driver
    fine_rows = []
    pair_rows = []
    driver_rows = []
    for point in simulate.points():
        for view in all_views:
            figures = fine_figures(data[point][view]["fine"])
            fine_rows.append([point_name(point), view, f"{figures['c_max'] * 1e15:.1f}", f"{figures['c_min'] * 1e15:.1f}",
                              f"{figures['step'] * 1e15:.1f}", f"{figures['slope_ratio']:.1f}"])
            pair = data[point][view]["pair"]
            c_pair, g_pair = at_frequency(pair)
            pair_rows.append([point_name(point), view, f"{pair['vgs']:.3f}", f"{pair['gm'] * 1e3:.1f}",
                              f"{pair['gds'] * 1e3:.2f}", f"{c_pair * 1e15:.1f}", f"{(g_pair + pair['gm'] / 2) * 1e3:.2f}",
                              f"{(pair['supply'] - REFERENCE_CURRENT) * 1e3:.3f}"])
        for view in ("schematic", "extracted"):
            c_driver, g_driver = at_frequency(data[point][view]["driver"])
            driver_rows.append([point_name(point), view, f"{c_driver * 1e15:.1f}", f"{1 / g_driver / 1e3:.2f}"])
    emit("Fine array, differential, at 10 GHz over VTUNE 0.15 V to VDD - 0.15 V",
         ["Point", "View", "C_max (fF)", "C_min (fF)", "Delta C_fine (fF)", "Slope ratio, middle 80 %"], fine_rows)
    emit(f"Pair of 2 x {pair_width:g} um on the top mirror, before it oscillates",
         ["Point", "View", "V_GS (V)", "gm a device (mS)", "gds a device (mS)", "C differential, .ac (fF)",
          "Loss, .ac (mS)", "Tail (mA)"], pair_rows)
    emit("Driver input across the tank at 10 GHz (quasi-static in every view)",
         ["Point", "View", "C (fF)", "R parallel (kohm)"], driver_rows)

    # Off-state stress
    stress_rows = []
    stress = {}
    for point in simulate.points():
        values_stress = data[point]["schematic"]["offstate"]
        for name in ("peak_p_v", "peak_n_v", "least_p_v", "across_v"):
            if name not in values_stress:
                raise BudgetError(f"off-state run at {point_name(point)} printed no {name}")
        stress[point] = max(values_stress["peak_p_v"], values_stress["peak_n_v"])
        stress_rows.append([point_name(point), f"{values_stress['peak_p_v']:.3f}", f"{values_stress['peak_n_v']:.3f}",
                            f"{values_stress['least_p_v']:.3f}", f"{values_stress['across_v']:.3f}"])
    emit(f"Off-state stress of the schematic unit, bias at {simulate.BIAS_SHARE} VDD, 0.475 V peak a tank node",
         ["Point", "Peak SP (V)", "Peak SN (V)", "Least SP (V)", "Peak SP - SN (V)"], stress_rows)
    stress_point = worst(stress, "max")

    # Tanks at every point, first with the static tail
    tanks = {}
    static_tail = {}
    for point in simulate.points():
        for view in all_views:
            entry = data[point][view]
            ratio = entry["unit"]["reference_f"] / data[("tt", 1.2)][view]["unit"]["reference_f"]
            tanks[(view, point)] = Tank(entry["unit"], entry["fine"], entry["pair"], ratio, fixed=fixed,
                                        bank=entry["bank"], driver=entry["driver"])
            static_tail[(view, point)] = entry["pair"]["supply"] - REFERENCE_CURRENT

    # Tail in steady oscillation at both ends of the band
    # Run code 0 only on the extracted cells, because only the core current takes it
    cases_oscillation = {}
    for point in simulate.points():
        for view in ("schematic", "extracted"):
            tank_model = tanks[(view, point)]
            vtank = data[point][view]["pair"]["vgs"]
            for name, code, index in (("code 0", 0, tank_model.low), ("code 7", UNITS, tank_model.high)):
                if name == "code 7" or view == "extracted":
                    cases_oscillation[(point, view, name)] = {**tank_model.rest(code, index), "vtank": vtank}
    oscillation = simulate.oscillate(build, cases_oscillation, views, pair_fingers)
    tail_rows = []
    currents = {}
    for point in simulate.points():
        for view in ("schematic", "extracted"):
            ladder = data[point][view]["fine"]["supply"]
            high = oscillation[(point, view, "code 7")]
            low = oscillation.get((point, view, "code 0"), high)
            currents[(view, point)] = max(core_current(low, ladder), core_current(high, ladder))
            swept_tail = tail_at(data[point][view]["tail"], high["tap"])
            tail_rows.append([point_name(point), view, f"{data[point][view]['pair']['vgs']:.3f}",
                              f"{static_tail[(view, point)] * 1e3:.3f}",
                              f"{low['tap']:.3f}" if (point, view, "code 0") in oscillation else "", f"{high['tap']:.3f}",
                              f"{(high['supply'] - REFERENCE_CURRENT) * 1e3:.3f}", f"{swept_tail * 1e3:.3f}",
                              f"{ladder * 1e6:.1f}", f"{currents[(view, point)] * 1e3:.3f}"])
    emit("Tail at the centre tap's level, quasi-static, with the extracted mirror where the view is extracted",
         ["Point", "View", "Static tap (V)", "Static tail (mA)", "Tap, code 0 (V)", "Tap, code 7 (V)",
          "Tail, code 7 (mA)", "Mirror sweep at that tap (mA)", "Ladder (uA)", "Core current (mA)"], tail_rows)
    emit("Core current", note=(f"The core current is the mean VDD current of the mirror with its reference in steady "
                               f"oscillation, the larger of codes 0 and 7 (code 7 alone with the schematic cells), "
                               f"plus the fine array's ladder and "
                               f"{DIVIDER_CURRENT * 1e6:.0f} uA for the VB divider. At {point_name(CURRENT_POINT)} with the "
                               f"extracted cells it is {currents[('extracted', CURRENT_POINT)] * 1e3:.3f} mA, against "
                               f"{CORE_CURRENT_LIMIT * 1e3:.1f} mA."))

    # Budget at every point under both models
    verdicts = {}
    results_by_view = {}
    for view in all_views:
        model = "rf" if view.endswith("rf") else "quasi-static"
        base = view.replace(" rf", "")
        results = {}
        rows = []
        for point in simulate.points():
            tail = oscillation[(point, base, "code 7")]["supply"] - REFERENCE_CURRENT
            result = evaluate(tanks[(view, point)], tail)
            results[point] = result
            rows.append([point_name(point), f"{result['top_hz'] / 1e9:.3f}", f"{result['bottom_hz'] / 1e9:.3f}",
                         f"{result['ratio']:.3f}", f"{result['overlap_pct']:.1f}", f"{result['startup_hz'] / 1e9:.3f}",
                         f"{result['tank_ohm']:.0f}", f"{result['loop_gain']:.2f}", f"{result['swing_vpp']:.3f}"])
        results_by_view[view] = results
        emit(f"Budget with the {view} cells, every corner and supply" + REFERENCE.get(view, ""),
             ["Point", "Top (GHz)", "Bottom (GHz)", "Fine/LSB", "Overlap (%)", "Start-up (GHz)",
              "Tank (ohm)", "Loop gain", "Swing (Vpp)"], rows)
        summary = cases(results, model)
        if model == "quasi-static":
            summary.append(current_case(currents[(base, CURRENT_POINT)]))
            binding = min(summary, key=lambda entry: entry["margin"])
            for entry in summary:
                entry["binds"] = entry is binding
        verdicts[view] = summary
        rows = []
        for point, result in results.items():
            entry = next(entry for entry in cases({point: result}, model) if entry["binds"])
            rows.append([point_name(point), entry["case"], entry["text"], f"{entry['margin']:+.1f}"])
        emit(f"Binding case at each corner and supply with the {view} cells" + REFERENCE.get(view, ""),
             ["Point", "Binding case", "Value", "Margin (%)"], rows)
        emit(f"Cases with the {view} cells, each at its worst point" + REFERENCE.get(view, ""),
             ["Case", "Worst point", "Value", "Requirement", "Margin (%)", "Status", "Binds"],
             [[entry["case"], point_name(entry["point"]), entry["text"], entry["requirement"],
               f"{entry['margin']:+.1f}", entry["status"], "yes" if entry["binds"] else ""] for entry in summary])
        worst_point = worst({point: results[point]["loop_gain"] for point in results}, "min")
        losses = results[worst_point]["startup_parts_ohm"]
        emit(f"Start-up losses with the {view} cells",
             ["Point", "Frequency (GHz)", *[f"{name} (ohm)" for name in losses], "Tank (ohm)"],
             [[point_name(worst_point), f"{results[worst_point]['startup_hz'] / 1e9:.3f}",
               *[f"{value:.0f}" for value in losses.values()], f"{results[worst_point]['tank_ohm']:.0f}"]])

    # Budget against the transients of the same tanks
    check_rows = []
    for point in simulate.points():
        for view in ("schematic", "extracted"):
            result = results_by_view[view][point]
            for name, key in (("code 0", "top_hz"), ("code 7", "bottom_hz")):
                if (point, view, name) not in oscillation:
                    continue
                run = oscillation[(point, view, name)]
                row = [point_name(point), view, name, f"{result[key] / 1e9:.3f}", f"{run['frequency'] / 1e9:.3f}"]
                row += [f"{result['swing_vpp']:.3f}", f"{run['swing']:.3f}"] if name == "code 7" else ["", ""]
                check_rows.append(row)
    emit("Budget against a transient of the pair and mirror with the rest of the same tank",
         ["Point", "View", "Case", "Budget f (GHz)", "Transient f (GHz)", "Predicted swing (Vpp)",
          "Transient swing (Vpp)"], check_rows)

    # Kvco at mid-VTUNE
    emit("Kvco at mid-VTUNE with the extracted cells (GHz/V)",
         ["Point", *[f"{model}, code {code}" for model in ("quasi-static", "RF") for code in (0, 4, UNITS)]],
         [[point_name(point), *[f"{results_by_view[view][point]['kvco_hz_v'][code] / 1e9:.3f}"
                                for view in ("extracted", "extracted rf") for code in (0, 4, UNITS)]]
          for point in simulate.points()])

    # Bank m against the fine element's length
    drawn_length = float(sizes["quelt_finecap"]["length"])
    lengths = sorted(set(FINE_LENGTHS) | {drawn_length})
    written_fine = Path(views["schematic"]["fine"]).read_text()
    netlists = {}
    for length_value in lengths:
        path = build / "forms" / f"fine_length_{length_value:g}.spice"
        path.write_text(length_netlist(written_fine, length_value))
        netlists[length_value] = path
    vtank = {point: data[point]["extracted"]["pair"]["vgs"] for point in simulate.points()}
    swept = simulate.fine_lengths(build, netlists, vtank, pair_fingers)
    m_rows = []
    reference_step = fine_figures(swept[(("tt", 1.2), drawn_length, "quasi-static")])["step"]
    for length_value in lengths:
        row = [f"{length_value:g}" + (" (drawn)" if length_value == drawn_length else "")]

        # Scale the array at this length to the drawn array's quasi-static range at tt, 1.2 V
        scale = reference_step / fine_figures(swept[(("tt", 1.2), length_value, "quasi-static")])["step"]
        row.append(f"{scale:.2f}")
        for view, model in (("extracted", "quasi-static"), ("extracted rf", "rf")):
            entries = {}
            spans = []
            for point in simulate.points():
                entry = data[point][view]
                fine = swept[(point, length_value, model)]

                # Carry the drawn array's extraction over to the other lengths
                drawn = data[point]["extracted"]["fine"]
                written_drawn = swept[(point, drawn_length, "quasi-static")]
                fine = {**fine, "g": scale * fine["g"] + drawn["g"] - written_drawn["g"],
                        "b": scale * fine["b"] + drawn["b"] - written_drawn["b"]}
                ratio = entry["unit"]["reference_f"] / data[("tt", 1.2)][view]["unit"]["reference_f"]
                candidate = Tank(entry["unit"], fine, entry["pair"], ratio, fixed=fixed, bank=entry["bank"],
                                 driver=entry["driver"], strict=False)
                entries[point] = band_room(candidate, 0, UNITS)
                spans.append(evaluate(candidate, static_tail[(view, point)])["ratio"])
            needed, reached = needed_m(entries)
            row += [f"{needed:.2f}", f"{reached:.2f}", f"{min(spans):.2f} to {max(spans):.2f}"]
        m_rows.append(row)
    emit("Bank m (code 7 over code 0 at tt, 1.20 V) that closes the band with the plan's margins, against the drawn bank",
         ["Fine element L (um)", "Array scale", "Needed, QS", "Drawn, QS", "Fine span (LSB), QS", "Needed, RF",
          "Drawn, RF", "Fine span (LSB), RF"], m_rows)
    emit("How the lengths are compared", note=(
        "Each length takes the drawn array's written netlist with every varactor at that length, scaled so that "
        "its quasi-static range at tt, 1.20 V equals the drawn array's, plus the drawn array's extracted wiring. "
        "Needed is the least m of a bank of the drawn bank's shape, scaled in size, that meets the top and the "
        "bottom of the band with their margins at every corner and supply."))

    # Proposal
    tails = {point: static_tail[("extracted", point)] for point in simulate.points()}
    proposals = [propose(data, tails, pair_width, views=("extracted", "extracted rf")),
                 propose(data, tails, pair_width, ceiling=math.inf, views=("extracted", "extracted rf"))]
    if proposals[1] is None:
        raise BudgetError("the proposal grid holds no design at all")
    unit = sizes["quelt_capunit"]

    def cells(text):
        """One cell a proposal, or a note where the ceiling leaves no design."""
        return [text(entry) if entry else "none at or below the ceiling" for entry in proposals]

    emit("Proposal from the extracted cells under both models, the unit's MIM and switch scaled apart",
         ["Part", f"Proposed, fine array at most {RATIO_CEILING} LSB", "Proposed, fine array unbounded",
          "Chosen in layout/sizes.tcl"], [
        ["Bank unit", *cells(lambda entry: f"MIM {float(unit['mim']) * math.sqrt(entry['mim_scale']):.2f} um, "
                                           f"switch {float(unit['switch']) * entry['switch_scale']:.1f} um"),
         f"MIM {unit['mim']} um, switch {unit['switch']} um"],
        ["Pair", *cells(lambda entry: f"2 x {entry['width']:g} um"), f"2 x {pair_width:g} um"],
        ["Fine array", *cells(lambda entry: f"{entry['fine_scale']:g} times the cell"), "the cell"],
        ["Fixed MIM", *cells(lambda entry: f"{entry['fixed_f'] * 1e15:.1f} fF"), f"{fixed * 1e15:.1f} fF"],
        ["Least margin", *cells(lambda entry: f"{entry['margin']:+.1f} %"), "see the extracted cases"],
    ])

    # Pending list
    write_report(options, sections, method)
    status = 0
    for model, view in JUDGED.items():
        unmet = [entry for entry in verdicts[view] if entry["status"] != "met"]
        verdict, message = pending_verdict(unmet, options.pending, PENDING_ROWS[model])
        print(f"sizing: {model} model, {message}")
        status = max(status, verdict)
    if stress[stress_point] > STRESS_LIMIT:
        print(f"sizing: FAIL an off unit's switch node peaks at {stress[stress_point]:.3f} V at "
              f"{point_name(stress_point)}, above {STRESS_LIMIT} V")
        return 1
    return status


def case_key(name):
    """The pending-list item of a case, such as startup_loop_gain."""
    return "".join(letter if letter.isalnum() else "_" for letter in name.replace("-", "")).strip("_")


def pending_verdict(unmet, path, row):
    """Fail where an unmet case is not pending, or a pending row has nothing unmet under it.

    A case is pending under the whole row or under the row narrowed to the case (ROW:case_key).
    """
    path = Path(path)
    if not path.is_file():
        return 1, f"FAIL no pending list at {path}"
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.split() and not line.startswith("#")]
    whole = row in keys
    narrowed = {key.split(":")[-1] for key in keys if key.startswith(row + ":")}
    names = {case_key(entry["case"]) for entry in unmet}
    missing = sorted(name for name in names if not whole and name not in narrowed)
    if missing:
        return 1, f"FAIL {len(missing)} case(s) unmet ({', '.join(missing)}) and not pending under {row}"
    if whole and not unmet:
        return 1, f"FAIL every case is met, so {row} must leave the pending list"
    stale = sorted(narrowed - names)
    if stale:
        return 1, f"FAIL {', '.join(f'{row}:{name}' for name in stale)} must leave the pending list, because the case is met"
    if unmet:
        return 0, f"{len(unmet)} case(s) unmet ({', '.join(sorted(names))}), listed as pending under {row}"
    return 0, "all cases met"


def write_report(options, sections, method):
    """Write the generated report."""
    text = [
        "Tank sizing",
        "===========",
        "",
        f"This page is generated by ``sizing/tank.py`` through ``{options.run}`` on {date.today().isoformat()}.",
        "Do not edit it. Change the sizes in ``layout/sizes.tcl`` and run the command again.",
        "",
        "The tank is the stated inductor model (0.5 nH, 1.57 ohm in series, 628 ohm across) with the pair,",
        "the coarse bank quelt_capbank3, the fine array quelt_finecap, the driver's input, a fixed MIM and",
        f"{WIRING_CAPACITANCE * 1e15:g} fF of lossless wiring. Every part is the differential admittance that ngspice",
        "gives from 2 to 20 GHz at each corner and supply, the bank at each code and the fine array at each",
        "VTUNE step, and each case is solved at its own resonance. The fixed MIM follows the corner of a",
        "reference cap_cmim. The pair is biased by the top mirror, and the swing takes the tail at the centre",
        "tap's level in steady oscillation. Each case is judged at its worst corner and supply with the",
        "extracted cells, under the kit's quasi-static MOS model and under its RF model, because the",
        "specification holds after extraction. The schematic figures are printed beside them for reference.",
        "",
        "Under the RF model only the tank's live MOS devices take rfmode = 1: the pair, the fine array and the",
        "units of the bank whose gates are on B0, B1 or B2. The mirror, the driver and the dummy units stay",
        f"quasi-static. The extracted RF view is made by the {method} method of the form study below.",
        "",
        "The proposal searches the unit's MIM area and switch width apart, with the unit's ON resistance and",
        "switch-node impedance following the switch and the bank's wiring held as extracted, over the pair",
        "widths of the width sweep, the fine array scaled from 0.5 to 1.5 times and a fixed MIM of 0 to 60 fF,",
        "each judged under both models. It takes the pair's tail before oscillation.",
        f"It is run once with the fine array held to {RATIO_CEILING} LSB steps, to keep Kvco low, and once",
        "without that ceiling. The chosen sizes are built and extracted before they are judged.",
        "",
    ]
    for title, body in sections:
        text += [title, "-" * len(title), "", body, ""]

    # Append the record of the sizing attempts, which is kept by hand beside this script
    attempts = Path(options.attempts)
    if not attempts.is_file():
        raise BudgetError(f"no record of the sizing attempts at {attempts}")
    text += [attempts.read_text()]
    Path(options.report).parent.mkdir(parents=True, exist_ok=True)
    Path(options.report).write_text("\n".join(text))
    print(f"sizing: wrote {options.report}")


def run_main():
    """Print a failure line for an error that stops the sizing."""
    try:
        return main()
    except (simulate.SimulationError, BudgetError) as error:
        print(f"sizing: FAIL {error}")
        return 1


if __name__ == "__main__":
    sys.exit(run_main())
