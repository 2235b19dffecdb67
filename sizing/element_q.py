# Fine-array element Q check

import argparse
import ast
import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SECTIONS = 20
TOLERANCE = 1.35
FREQUENCY = 10e9
CORNER = "mos_tt"
TEMPERATURE = 27
ELEMENT = {"width": 2e-6, "length": 0.2e-6, "fingers": 2}
POINTS = {
    "step": {"tune": 0.6, "gate": 1.2},
    "strong": {"tune": 0.15, "gate": 1.15},
}
RF_CARD = "sg13g2_lv_nmos_psp_rf"
SUBCIRCUIT = "sg13_lv_nmos"
XGW_DEFAULT = 1.0e-7
LENGTH_UNIT = 1.0e-6
CARD_PARAMETERS = ("swgeo", "rshg", "rgo", "rint", "rvpoly", "dlsil",
                   "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw")
FIGURES = (
    "element_gds_s", "element_gds_rf_card_s", "element_r_channel_ohm", "element_r_gate_model_ohm",
    "element_c_channel_f", "element_c_bulk_f", "element_c_overlap_f",
    "element_c_channel_qs_card_f", "element_c_bulk_qs_card_f", "element_c_overlap_qs_card_f",
    "element_c_rf_f", "element_q_rf", "element_r_rf_ohm",
    "element_c_line_f", "element_q_line", "element_r_line_ohm", "element_q_ratio",
    "element_c_qs_card_f", "element_q_qs_card", "element_q_line_qs_card",
)


class CardError(ValueError):
    """A model card that lacks a value or holds one that can't be read."""


# Kit card

def evaluate(text, names):
    """Value of a card expression built from numbers, the given names and + - * /."""
    try:
        tree = ast.parse(text.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise CardError(f"unparsed expression '{text}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CardError(f"unknown name '{node.id}' in '{text}'")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise CardError(f"division by zero in '{text}'")
            return left / right
        raise CardError(f"unsupported expression '{text}'")

    return value(tree)


def model_block(text, name):
    """The parameter text of one .model card, continuation lines joined."""
    lines = text.splitlines()
    blocks = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1].lower() == name.lower():
            block = [" ".join(words[3:])]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                block.append(following[1:])
            blocks.append(" ".join(block))
    if len(blocks) != 1:
        raise CardError(f"{len(blocks)} cards .model {name}, expected one")
    return blocks[0]


def card_values(text, name, wanted, names):
    """The wanted parameters of one card, each evaluated with the given names."""
    block = model_block(text, name)
    found = {}
    for match in re.finditer(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", block):
        key = match.group(1).lower()
        if key in found:
            raise CardError(f"{name}: {key} is given twice")
        found[key] = match.group(2)
    values = {}
    for key in wanted:
        if key not in found:
            raise CardError(f"{name}: no {key} in the card")
        values[key] = evaluate(found[key], names)
    return values


def subcircuit_instance_values(text, name, key):
    """Every value of one instance parameter inside a .subckt, as floats."""
    inside = False
    values = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            for match in re.finditer(rf"(?<![\w]){key}\s*=\s*('[^']*'|[^\s']+)", line, re.IGNORECASE):
                try:
                    values.append(float(match.group(1).strip("'")))
                except ValueError:
                    raise CardError(f"{name}: unparsed {key} '{match.group(1)}'") from None
    return values


def gate_parameters(parm_text, mod_text, width=ELEMENT["width"], length=ELEMENT["length"],
                    fingers=ELEMENT["fingers"]):
    """Gate-resistance parameters of the RF card and of the sg13_lv_nmos instance line."""
    names = {"rfmode": 1, "pre_layout": 1, "ng": fingers, "w": width, "l": length}
    values = card_values(parm_text, RF_CARD, CARD_PARAMETERS, names)

    # Take NGCON and XGW from the instance line
    ngcon = set(subcircuit_instance_values(mod_text, SUBCIRCUIT, "ngcon"))
    if len(ngcon) != 1:
        raise CardError(f"{SUBCIRCUIT}: ngcon values {sorted(ngcon)}, expected one")
    values["ngcon"] = ngcon.pop()
    xgw = set(subcircuit_instance_values(mod_text, SUBCIRCUIT, "xgw"))
    if len(xgw) > 1:
        raise CardError(f"{SUBCIRCUIT}: xgw values {sorted(xgw)}, expected one")
    values["xgw"] = xgw.pop() if xgw else XGW_DEFAULT
    return values


def kit_gate_parameters(kit_folder=None):
    """Gate-resistance parameters read from the kit's lv MOS files."""
    folder = Path(kit_folder) if kit_folder else simulate.kit()
    models = folder / "libs.tech" / "ngspice" / "models"
    parm = models / "sg13g2_moslv_parm.lib"
    mod = models / "sg13g2_moslv_mod.lib"
    for path in (parm, mod):
        if not path.is_file():
            raise CardError(f"missing kit file {path}")
    return gate_parameters(parm.read_text(), mod.read_text())


# Gate resistance
# Each finger has RG_p = RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L_slif) + (RINT + RVPOLY) / (W_f L_f)
# + NF RGO, and the model gives every finger 1 / RG_p of conductance, so the device has RG_p / NF.
# The first term is the gate strip, a line of RSHG W_f / L_slif that feeds the channel evenly along
# its length. Contacted at one end it loses a third of that, and at both ends (NGCON = 2) a twelfth,
# by the same sum as the channel line below, and the two extensions XGWE to the contacts are in
# parallel. RINT is an interface resistance per area and RGO a fixed resistance a device, so RGO
# alone gives 40 ohm whatever the finger count.
def gate_resistance(values, width, length, fingers):
    """Device gate resistance by the PSP formula, from the card's parameter values."""
    if round(values["swgeo"]) != 1:
        raise CardError(f"swgeo = {values['swgeo']}, the formula here is for swgeo = 1")
    finger_width = width / fingers
    inverse_length = LENGTH_UNIT / length
    inverse_width = LENGTH_UNIT / finger_width
    length_shift = values["lvaro"] * (1 + values["lvarl"] * inverse_length) * (1 + values["lvarw"] * inverse_width)
    width_shift = values["wvaro"] * (1 + values["wvarl"] * inverse_length) * (1 + values["wvarw"] * inverse_width)
    length_f = length + length_shift
    silicide_length = length_f + values["dlsil"]
    width_f = finger_width + width_shift
    extension = max(values["xgw"] - 0.5 * width_shift, 1.0e-9)
    contacts = 1.0 if values["ngcon"] < 1.5 else 2.0
    finger = (values["rshg"] * (width_f / (3 * contacts) + extension) / (contacts * silicide_length)
              + (values["rint"] + values["rvpoly"]) / (width_f * length_f)
              + fingers * values["rgo"])
    return finger / fingers


# Line model
# The channel line has the total resistance 1 / g_ds at V_DS = 0 and the intrinsic gate-channel
# capacitance C, cut into T sections (R / 2N, C / N, R / 2N). Take the gate as reference. At low
# frequency a channel fed from one end carries j omega C V x / L at x from its open end, so it
# dissipates R (omega C V)^2 / 3 and its series resistance is R / 3. Fed from both ends it is two
# halves of R / 2 and C / 2 in parallel, each R / 6, so R / 12 in all and Q = 12 / (omega R C).
# The exact impedance of a half is R_h / (theta tanh theta) with theta^2 = j omega R_h C_h, whose
# real part is R_h / 3 less a term of order (omega R_h C_h)^2 R_h. The ladder's nodes sit at the
# middles of N equal cells, so its series resistance is R / 12 (1 + 1 / (2 n^2)) with n = N / 2
# cells a half, 0.5 % high at N = 20.

def line_subcircuit(sections=SECTIONS):
    """A distributed RC line of T sections between a plate node and one channel end node."""
    if sections < 10:
        raise ValueError(f"{sections} sections, the line needs at least 10")
    lines = [f"* Channel line of {sections} T sections fed from both ends, written by sizing/element_q.py",
             ".subckt channel_line plate end resistance=1k capacitance=1f"]
    nodes = ["end"] + [f"n{index}" for index in range(1, sections + 1)] + ["end"]
    for index in range(sections + 1):
        share = 2 if index in (0, sections) else 1
        lines.append(f"r{index} {nodes[index]} {nodes[index + 1]} {{resistance / {share * sections}}}")
    for index in range(1, sections + 1):
        lines.append(f"c{index} plate n{index} {{capacitance / {sections}}}")
    lines.append(".ends channel_line")
    return "\n".join(lines) + "\n"


def line_impedance(resistance, capacitance, omega):
    """Exact impedance of a uniform RC line under a plate, fed from both ends."""
    half_resistance = resistance / 2
    half_capacitance = capacitance / 2
    theta = cmath.sqrt(1j * omega * half_resistance * half_capacitance)
    return half_resistance / (theta * cmath.tanh(theta)) / 2


def element_impedance(figures, gate, omega, scale=1.0):
    """Closed-form impedance of the whole line model at one point."""
    line = line_impedance(scale * figures["element_r_channel_ohm"], figures["element_c_channel_f"], omega)
    shunt = 1j * omega * (figures["element_c_bulk_f"] + figures["element_c_overlap_f"])
    return scale * gate + 1 / (shunt + 1 / line)


def quality(impedance):
    """Q of an impedance, its reactance over its resistance."""
    return -impedance.imag / impedance.real


def ratio_within(ratio, tolerance=TOLERANCE):
    """Whether a ratio lies within a factor of tolerance of one, either way."""
    if not math.isfinite(ratio) or ratio <= 0:
        return False
    return 1 / tolerance <= ratio <= tolerance


# Runs
# The deck measures the RF element and builds this line model beside it:
#
#   gate -- R_gate -- inner --+-- channel line, both ends on VTUNE
#                             +-- C_overlap to VTUNE (cgsol + cgdol of the .op)
#                             +-- C_bulk to VSS (intrinsic gate-bulk)
#
# The RF card scales its gate charge with its own CV length and width (dlq and dwq), so its
# quasi-static capacitance is about 1.5 times the rfmode = 0 card's at both points. The line takes
# its capacitances from the RF card at 1 MHz, and g_ds from the rfmode = 0 card's .op, whose DC
# parameters are the RF card's. The deck also prints the Q of a line built from the rfmode = 0
# card's capacitances, for comparison. The line leaves out the RF card's bulk network (rbulk and
# rwell in series with the gate-bulk charge, rjuns and rjund to the junctions), the share of the
# channel charge that couples to the bulk near threshold, and the NQS channel's own form (five
# collocation points and the mobility factor MUNQS).

def header(point, gate_ohm, line_scale=1.0, frequency=FREQUENCY):
    """Corner, temperature and point parameters of one run."""
    if point not in POINTS:
        raise simulate.SimulationError(f"unknown point '{point}'")
    bias = POINTS[point]
    return (f"* point {point}, written by sizing/element_q.py\n"
            f".lib cornerMOSlv.lib {CORNER}\n"
            f".temp {TEMPERATURE}\n"
            f".param gate={bias['gate']} tune={bias['tune']} width={ELEMENT['width']} "
            f"length={ELEMENT['length']} fingers={ELEMENT['fingers']} signal_frequency={frequency} "
            f"gate_resistance={gate_ohm:.9g} line_scale={line_scale}\n")


def read_element_figures(output):
    """Every figure of one run, each once, finite and consistent."""
    figures = {}
    for name in FIGURES:
        rows = simulate.read_figures(output, name)
        if len(rows) != 1:
            raise simulate.SimulationError(f"'{name}' is printed {len(rows)} times")
        value = rows[0][name]
        if not math.isfinite(value):
            raise simulate.SimulationError(f"'{name}' is not finite")
        figures[name] = value
    for name in ("element_q_rf", "element_q_line", "element_c_rf_f", "element_c_line_f",
                 "element_r_channel_ohm", "element_c_channel_f"):
        if figures[name] <= 0:
            raise simulate.SimulationError(f"'{name}' = {figures[name]} is not positive")
    ratio = figures["element_q_rf"] / figures["element_q_line"]
    if not math.isclose(ratio, figures["element_q_ratio"], rel_tol=1e-4):
        raise simulate.SimulationError(f"element_q_ratio = {figures['element_q_ratio']} is not "
                                       f"element_q_rf / element_q_line = {ratio:.6g}")
    return figures


def measure(point, build, line_scale=1.0, sections=SECTIONS, kit_folder=None):
    """Run the deck at one point and return its figures with the hand values."""
    build = Path(build)
    values = kit_gate_parameters(kit_folder)
    gate_ohm = gate_resistance(values, ELEMENT["width"], ELEMENT["length"], ELEMENT["fingers"])
    build.mkdir(parents=True, exist_ok=True)
    line = build / f"channel_line_{sections}.inc"
    line.write_text(line_subcircuit(sections))
    output = simulate.run("element_q.sp", build / point, header(point, gate_ohm, line_scale), {"line.inc": line})
    figures = read_element_figures(output)
    figures["element_r_gate_ohm"] = gate_ohm
    omega = 2 * math.pi * FREQUENCY
    figures["element_q_hand"] = quality(element_impedance(figures, gate_ohm, omega, line_scale))

    # Remove the gate resistance, which lies in series with the whole element in both
    intrinsic_rf = figures["element_r_rf_ohm"] - figures["element_r_gate_model_ohm"]
    intrinsic_line = figures["element_r_line_ohm"] - line_scale * gate_ohm
    figures["element_intrinsic_ratio"] = intrinsic_rf / intrinsic_line
    return figures


def report(point, figures):
    """Print the figures of one point."""
    bias = POINTS[point]
    print(f"element_q: point {point}, tt {TEMPERATURE} C, sg13_lv_nmos w={ELEMENT['width'] * 1e6:g}u "
          f"l={ELEMENT['length'] * 1e6:g}u ng={ELEMENT['fingers']}, source and drain at {bias['tune']} V, "
          f"gate at {bias['gate']} V, {FREQUENCY / 1e9:g} GHz")
    for name in (*FIGURES, "element_r_gate_ohm", "element_q_hand", "element_intrinsic_ratio"):
        value = figures[name]
        if name.endswith("_f"):
            print(f"{name[:-2]}_ff = {value * 1e15:.4g}")
        else:
            print(f"{name} = {value:.5g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check one fine-array element's RF-model Q against a line model")
    parser.add_argument("--build", default=str(ROOT / "build" / "element_q"))
    options = parser.parse_args(arguments)
    failed = []
    for point in POINTS:
        figures = measure(point, options.build)
        report(point, figures)

        # Hold the loss without the gate resistance to the same factor
        # The gate resistance is the same in both by construction and carries most of the loss
        # well above threshold, where the Q ratio alone would pass a channel twice too lossy.
        for name in ("element_q_ratio", "element_intrinsic_ratio"):
            inside = ratio_within(figures[name])
            print(f"element_q: point {point}, {name} = {figures[name]:.4g} "
                  f"{'within' if inside else 'OUTSIDE'} a factor {TOLERANCE}")
            if not inside:
                failed.append(f"{point} ({name})")
    if failed:
        print(f"element_q: FAIL at {', '.join(failed)}")
        return 1
    print("element_q: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
