# Sizing simulations
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing"

# Corners of the specification, each also run at the other supply
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": -40},
}
SUPPLIES = (1.08, 1.2)
BIAS_SHARE = 0.75


class SimulationError(RuntimeError):
    """A deck that did not run, or output that can't be read."""


def points():
    """Every corner at both supplies, in a fixed order."""
    return [(corner, supply) for corner in CORNERS for supply in SUPPLIES]


def header(corner, supply, vtank, pair_fingers=40, tail=4.6e-3):
    """Corner libraries, temperature and bias parameters of one run."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner '{corner}'")
    values = CORNERS[corner]
    lines = [
        f"* {corner} corner at {supply} V, written by sizing/simulate.py",
        f".lib cornerMOSlv.lib {values['mos']}",
        f".lib cornerCAP.lib {values['cap']}",
        f".lib cornerRES.lib {values['res']}",
        f".temp {values['temp']}",
        f".param vdd={supply} vb={BIAS_SHARE * supply:.4f} vtank={vtank:.6f} tail={tail} pair_fingers={pair_fingers}",
    ]
    return "\n".join(lines) + "\n"


def kit():
    """The kit folder, which must hold the ngspice setup."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2"
    if not (folder / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice setup in {folder}")
    return folder


def run(deck, folder, header_text, includes):
    """Run one deck in its own folder and return ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "header.inc").write_text(header_text)
    for name, source in includes.items():
        source = Path(source)
        if not source.is_file():
            raise SimulationError(f"{deck}: missing input {source}")
        shutil.copy(source, folder / name)
    deck = SIZING / deck
    shutil.copy(deck, folder / deck.name)

    # Keep each run on one thread, because the runs share the cores
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors or "sizing: done" not in output:
        shown = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{folder / deck.name}: {shown}")
    return output


def read_table(path, columns):
    """Blocks of a wrdata file; every line must hold exactly the named columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    blocks = []
    expected = ["frequency", *columns]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            if words != expected:
                raise SimulationError(f"{path}:{number}: columns {words}, expected {expected}")
            blocks.append([])
            continue
        if not blocks:
            raise SimulationError(f"{path}:{number}: data before the column names")
        if len(words) != len(expected):
            raise SimulationError(f"{path}:{number}: {len(words)} values, expected {len(expected)}")
        try:
            blocks[-1].append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
    if not blocks or any(len(block) < 2 for block in blocks):
        raise SimulationError(f"{path}: no complete sweep")
    tables = []
    for block in blocks:
        values = np.array(block)
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{path}: a value is not finite")
        tables.append({name: values[:, index] for index, name in enumerate(expected)})
    return tables


def read_figures(output, name):
    """Every 'name = value' pair on the lines that begin with name."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != name:
            continue
        if len(words) % 3:
            raise SimulationError(f"unparsed line '{line.strip()}'")
        row = {}
        for index in range(0, len(words), 3):
            if words[index + 1] != "=":
                raise SimulationError(f"unparsed line '{line.strip()}'")
            try:
                row[words[index]] = float(words[index + 2])
            except ValueError:
                raise SimulationError(f"unparsed value in '{line.strip()}'") from None
        rows.append(row)
    if not rows:
        raise SimulationError(f"no '{name}' line in the output")
    return rows


def unit_admittance(path):
    """On and off admittance of the unit, and the reference MIM's capacitance."""
    tables = read_table(path, ["state", "g", "b", "reference"])
    states = {}
    for table in tables:
        level = set(table["state"])
        if len(level) != 1 or level.pop() not in (0.0, 1.0):
            raise SimulationError(f"{path}: a sweep mixes states")
        key = "on" if table["state"][0] == 1.0 else "off"
        states[key] = {"frequency": table["frequency"], "g": table["g"], "b": table["b"]}
        states["reference_f"] = float(table["reference"][0])
    if set(states) != {"on", "off", "reference_f"}:
        raise SimulationError(f"{path}: needs one sweep on and one off")
    return states


def fine_admittance(path):
    """Admittance of the fine array at each VTUNE step."""
    tables = read_table(path, ["tune_v", "g", "b"])
    frequency = tables[0]["frequency"]
    tune = []
    for table in tables:
        if len(table["frequency"]) != len(frequency) or np.any(table["frequency"] != frequency):
            raise SimulationError(f"{path}: VTUNE steps differ in frequency")
        tune.append(float(table["tune_v"][0]))
    if np.any(np.diff(tune) <= 0):
        raise SimulationError(f"{path}: VTUNE steps are not rising")
    return {
        "tune": np.array(tune),
        "frequency": frequency,
        "g": np.array([table["g"] for table in tables]),
        "b": np.array([table["b"] for table in tables]),
    }


def bank_admittance(path, codes=8):
    """Admittance of the bank at every code, each code once and in order."""
    tables = read_table(path, ["code_n", "g", "b"])
    found = []
    for table in tables:
        level = set(table["code_n"])
        if len(level) != 1:
            raise SimulationError(f"{path}: a sweep mixes codes")
        found.append(level.pop())
    if found != [float(code) for code in range(codes)]:
        raise SimulationError(f"{path}: codes {found}, expected 0 to {codes - 1} in order")
    frequency = tables[0]["frequency"]
    for table in tables:
        if len(table["frequency"]) != len(frequency) or np.any(table["frequency"] != frequency):
            raise SimulationError(f"{path}: codes differ in frequency")
    return {code: {"frequency": frequency, "g": table["g"], "b": table["b"]} for code, table in enumerate(tables)}


def pair_sweep(path):
    """Bias values and admittance of the pair at each width."""
    tables = read_table(path, ["width_um", "vgs_v", "gm_s", "gds_s", "cgg_f", "g", "b"])
    rows = []
    for table in tables:
        rows.append({
            "width": float(table["width_um"][0]),
            "vgs": float(table["vgs_v"][0]),
            "gm": float(table["gm_s"][0]),
            "gds": float(table["gds_s"][0]),
            "cgg": float(table["cgg_f"][0]),
            "frequency": table["frequency"],
            "g": table["g"],
            "b": table["b"],
        })
    return rows


def pair_cell(path):
    """Bias voltage and admittance of the pair cell."""
    table = read_table(path, ["vgs_v", "g", "b"])[0]
    return {"vgs": float(table["vgs_v"][0]), "frequency": table["frequency"], "g": table["g"], "b": table["b"]}


def characterise(build, views, pair, tail, workers=None):
    """Run every sizing deck at every point and return the data by point."""
    build = Path(build)
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    workers = workers or os.cpu_count() or 1
    pair_width = float(pair["width"])
    pair_fingers = int(pair["fingers"])

    # Bias the pair first, because the other decks hold the tank at its voltage
    def pair_job(point):
        corner, supply = point
        folder = build / f"{corner}_{supply}" / "pair_op"
        output = run("pair_op.sp", folder, header(corner, supply, 0.6, pair_fingers=pair_fingers, tail=tail),
                     {"inductor.inc": inductor})
        read_figures(output, "pair_width")
        return pair_sweep(folder / "pair.txt")

    print(f"sizing: pair width sweeps at {len(points())} points")
    with ThreadPoolExecutor(workers) as pool:
        sweeps = dict(zip(points(), pool.map(pair_job, points())))

    def at_width(point, key):
        rows = sweeps[point]
        widths = [row["width"] for row in rows]
        if not widths[0] <= pair_width <= widths[-1]:
            raise SimulationError(f"pair width {pair_width} um lies outside the sweep")
        return float(np.interp(pair_width, widths, [row[key] for row in rows]))

    jobs = []
    for point in points():
        for view, files in views.items():
            jobs.append((point, view, "unit", files["unit"]))
            jobs.append((point, view, "pair", files["pair"]))
            jobs.append((point, view, "bank", files["bank"]))
            jobs.append((point, view, "fine", files["fine"]))
        jobs.append((point, "schematic", "offstate", views["schematic"]["unit"]))

    # Start the extracted banks first, because they are the longest runs
    jobs.sort(key=lambda entry: entry[2] != "bank")

    def job(entry):
        (corner, supply), view, kind, source = entry
        folder = build / f"{corner}_{supply}" / f"{kind}_{view}"
        text = header(corner, supply, at_width((corner, supply), "vgs"), pair_fingers, tail)
        if kind == "unit":
            run("unit_ac.sp", folder, text, {"unit.inc": source})
            result = unit_admittance(folder / "unit.txt")
        elif kind == "pair":
            output = run("pair_ac.sp", folder, text, {"inductor.inc": inductor, "pair.inc": source})
            read_figures(output, "pair_vgs")
            result = pair_cell(folder / "pair_cell.txt")
            result["gm"] = at_width((corner, supply), "gm")
            result["gds"] = at_width((corner, supply), "gds")
            result["cgg"] = at_width((corner, supply), "cgg")
        elif kind == "bank":
            run("bank_ac.sp", folder, text, {"bank.inc": source})
            result = bank_admittance(folder / "bank.txt")
        elif kind == "offstate":
            output = run("unit_offstate.sp", folder, text, {"unit.inc": source})
            result = read_figures(output, "peak_p_v")[0]
        else:
            run("finecap_cv.sp", folder, text, {"finecap.inc": source})
            result = fine_admittance(folder / "fine.txt")
        print(f"sizing: {kind} ({view}) at {corner}, {supply} V done")
        return result

    print(f"sizing: {len(jobs)} unit, pair, bank, fine and off-state runs on {workers} worker(s)")
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(job, jobs))

    data = {point: {"pair_sweep": sweeps[point]} for point in points()}
    for (point, view, kind, _), result in zip(jobs, results):
        data[point].setdefault(view, {})[kind] = result
    return data
