#!/usr/bin/env python3
# Hand check of the current bench
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = re.compile(r"^current: code (\d): idd (\S+) mA, tap (\S+) V,", re.M)
FIGURE = re.compile(r"^idd_ma = (\S+)$", re.M)


class HandError(Exception):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise HandError(f"{what} is not a number: {text!r}") from None


def mirror_ratio(sizes=ROOT / "layout" / "sizes.tcl"):
    """The top mirror's ratio from the sizes file."""
    found = re.search(r"quelt_pmirror \{[^}]*\bratio (\S+)", Path(sizes).read_text())
    if not found:
        raise HandError(f"no quelt_pmirror ratio in {sizes}")
    return number(found.group(1), "mirror ratio")


def read_log(text):
    """The bench's figure and the tap of the code that gave it."""
    figures = FIGURE.findall(text)
    if len(figures) != 1:
        raise HandError(f"the log prints idd_ma {len(figures)} times, not once")
    figure = number(figures[0], "idd_ma")
    cases = {}
    for code, current, tap in CASE.findall(text):
        cases[int(code)] = (number(current, f"code {code} current"), number(tap, f"code {code} tap"))
    if set(cases) != {0, 7}:
        raise HandError(f"the log gives codes {sorted(cases)}, not 0 and 7")
    code = max(cases, key=lambda key: cases[key][0])
    current, tap = cases[code]
    if abs(current - figure) > 1e-6 * abs(figure):
        raise HandError(f"idd_ma {figure} is not the larger code's current {current}")
    return code, figure, tap


def hand_value(tap, vdd, ibias, ratio, vsg, gout, ladder, divider):
    """Mirror output at the tap's level, with the reference branch, the fine array's ladder and the VB divider."""
    output = ratio * ibias + gout * (vdd - vsg - tap)
    return output + ibias + ladder + divider, output


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the current bench's idd_ma with a hand value")
    parser.add_argument("log", type=Path, help="the bench run's log")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--ibias", type=float, default=100e-6, help="A")
    parser.add_argument("--vsg", type=float, required=True, help="the mirror reference's V_SG, V")
    parser.add_argument("--gout", type=float, required=True, help="the mirror's output conductance, S")
    parser.add_argument("--ladder", type=float, required=True, help="the fine array's ladder current, A")
    parser.add_argument("--divider", type=float, required=True, help="the VB divider's current, A")
    parser.add_argument("--tolerance", type=float, default=3.0, help="%%")
    options = parser.parse_args(arguments)
    print(f"current_hand: reading {options.log}")
    try:
        code, figure, tap = read_log(options.log.read_text())
        ratio = mirror_ratio()
    except (OSError, HandError) as error:
        print(f"current_hand: FAIL {error}")
        return 1
    total, output = hand_value(tap, options.vdd, options.ibias, ratio, options.vsg, options.gout,
                               options.ladder, options.divider)
    difference = 100 * (figure / (total * 1e3) - 1)
    print(f"current_hand: code {code}, tap {tap:.3f} V: mirror {ratio:g} x {options.ibias * 1e6:g} uA + "
          f"{options.gout * 1e3:.3f} mS x ({options.vdd:g} - {options.vsg:.3f} - {tap:.3f}) V = {output * 1e3:.3f} mA")
    print(f"current_hand: hand {total * 1e3:.3f} mA with reference {options.ibias * 1e6:g} uA, ladder "
          f"{options.ladder * 1e6:.1f} uA and divider {options.divider * 1e6:.1f} uA; bench {figure:.3f} mA, "
          f"{difference:+.2f} %")
    if abs(difference) > options.tolerance:
        print(f"current_hand: FAIL the bench lies {difference:+.2f} % from the hand value, over {options.tolerance:g} %")
        return 1
    print("current_hand: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
