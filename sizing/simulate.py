# Sizing simulations
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import forms

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing"

# Corners of the specification, each also run at the other supply
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "temp": 27, "vcc": 1.5},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "temp": 125, "vcc": 1.35},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "temp": -40, "vcc": 1.5},
}
SUPPLIES = (1.08, 1.2)
BIAS_SHARE = 0.75
SETTLED = 0.005


class SimulationError(RuntimeError):
    """A deck that did not run, or output that can't be read."""


def points():
    """Every corner at both supplies, in a fixed order."""
    return [(corner, supply) for corner in CORNERS for supply in SUPPLIES]


def header(corner, supply, vtank, pair_fingers=40):
    """Corner libraries, temperature and bias parameters of one run."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner '{corner}'")
    values = CORNERS[corner]
    lines = [
        f"* {corner} corner at {supply} V, written by sizing/simulate.py",
        f".lib cornerMOSlv.lib {values['mos']}",
        f".lib cornerCAP.lib {values['cap']}",
        f".lib cornerRES.lib {values['res']}",
        f".lib cornerHBT.lib {values['hbt']}",
        f".temp {values['temp']}",
        f".param vdd={supply} vcc={values['vcc']} vb={BIAS_SHARE * supply:.4f} vtank={vtank:.6f}"
        f" pair_fingers={pair_fingers}",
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


def read_table(path, columns, scale="frequency"):
    """Blocks of a wrdata file; every line must hold exactly the named columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    blocks = []
    expected = [scale, *columns]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == scale:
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
    tables = read_table(path, ["width_um", "vgs_v", "gm_s", "gds_s", "cgg_f", "supply_a", "g", "b"])
    rows = []
    for table in tables:
        rows.append({
            "width": float(table["width_um"][0]),
            "vgs": float(table["vgs_v"][0]),
            "gm": float(table["gm_s"][0]),
            "gds": float(table["gds_s"][0]),
            "cgg": float(table["cgg_f"][0]),
            "supply": float(table["supply_a"][0]),
            "frequency": table["frequency"],
            "g": table["g"],
            "b": table["b"],
        })
    return rows


def pair_cell(path):
    """Bias voltage and admittance of the pair cell."""
    table = read_table(path, ["vgs_v", "g", "b"])[0]
    return {"vgs": float(table["vgs_v"][0]), "frequency": table["frequency"], "g": table["g"], "b": table["b"]}


def two_port(path, name):
    """A differential admittance sweep of one block."""
    table = read_table(path, ["g", "b"])
    if len(table) != 1:
        raise SimulationError(f"{path}: {len(table)} sweeps of the {name}, expected one")
    return {"frequency": table[0]["frequency"], "g": table[0]["g"], "b": table[0]["b"]}


def tail_sweep(path):
    """Mirror output and supply current against the centre tap's level."""
    table = read_table(path, ["tail_a", "supply_a"], scale="v-sweep")
    if len(table) != 1:
        raise SimulationError(f"{path}: {len(table)} sweeps of the mirror, expected one")
    values = table[0]
    if np.any(np.diff(values["v-sweep"]) <= 0) or np.any(values["tail_a"] <= 0):
        raise SimulationError(f"{path}: the mirror sweep is not a rising tap with a positive tail")
    return {"tap": values["v-sweep"], "tail": values["tail_a"], "supply": values["supply_a"]}


# Tank parts, their cells, and the gates whose devices the RF form rewrites
KINDS = ("unit", "pair", "bank", "fine")
CELLS = {"unit": "quelt_capunit", "pair": "quelt_ccpair", "bank": "quelt_capbank3", "fine": "quelt_finecap"}
LIVE = {"bank": {"B0", "B1", "B2"}}
MODELS = ("quasi-static", "rf")


def view_name(view, model):
    return view if model == "quasi-static" else f"{view} rf"


def write_form(build, name, kind, source, split=False, rf=False):
    """A part's netlist, one instance a finger and in the kit's RF form as asked, written into the build.

    Returns the netlist's path and the count of devices written in the RF form.
    """
    source = Path(source)
    if not source.is_file():
        raise SimulationError(f"missing netlist {source}")
    text = source.read_text()
    count = 0
    try:
        if split:
            text, _ = forms.split_fingers(text)
        if rf:
            text, count = forms.rf_rewrite(text, CELLS[kind], LIVE.get(kind))
    except forms.FormError as error:
        raise SimulationError(f"{source}: {error}") from None
    folder = Path(build) / "forms"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path, count


def rf_include(build, view, kind, source):
    """The part's netlist in the kit's RF form, written into the build, and its count of rewritten devices."""
    return write_form(build, f"{kind}_{view}_rf", kind, source, rf=True)


def pool_map(function, jobs, workers=None):
    """Run the jobs on the cores, one ngspice thread each."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(function, jobs))


def characterise(build, views, pair, rf_views=("schematic",), workers=None):
    """Run every sizing deck at every point and return the data by point and view.

    views gives the netlists of each view (unit, pair, bank, fine, mirror, driver). Every view runs
    under the quasi-static model, and the views in rf_views also run with the tank's live devices
    in the kit's RF form. The driver and the mirror stay quasi-static in every view.
    """
    build = Path(build)
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    pair_width = float(pair["width"])
    pair_fingers = int(pair["fingers"])

    # Write the RF forms once
    includes = {}
    counts = {}
    for view, files in views.items():
        for kind in KINDS:
            includes[(view, "quasi-static", kind)] = files[kind]
            if view in rf_views:
                path, count = rf_include(build, view, kind, files[kind])
                includes[(view, "rf", kind)] = path
                counts[(view, kind)] = count
                print(f"sizing: RF form of the {view} {kind}: {count} MOS devices rewritten")

    # Bias the pair first, because the other decks hold the tank at its voltage
    def pair_job(point):
        corner, supply = point
        folder = build / f"{corner}_{supply}" / "pair_op"
        output = run("pair_op.sp", folder, header(corner, supply, 0.6, pair_fingers=pair_fingers),
                     {"inductor.inc": inductor, "mirror.inc": views["extracted"]["mirror"]})
        read_figures(output, "pair_width")
        return pair_sweep(folder / "pair.txt")

    print(f"sizing: pair width sweeps at {len(points())} points")
    sweeps = dict(zip(points(), pool_map(pair_job, points(), workers)))

    def at_width(point, key):
        rows = sweeps[point]
        widths = [row["width"] for row in rows]
        if not widths[0] <= pair_width <= widths[-1]:
            raise SimulationError(f"pair width {pair_width} um lies outside the sweep")
        return float(np.interp(pair_width, widths, [row[key] for row in rows]))

    jobs = []
    for point in points():
        for view in views:
            for model in MODELS:
                if model == "rf" and view not in rf_views:
                    continue
                for kind in KINDS:
                    jobs.append((point, view, model, kind, includes[(view, model, kind)]))
            jobs.append((point, view, "quasi-static", "driver", views[view]["driver"]))
            jobs.append((point, view, "quasi-static", "tail", views[view]["mirror"]))
        jobs.append((point, "schematic", "quasi-static", "offstate", views["schematic"]["unit"]))

    # Start the extracted banks first, because they are the longest runs
    jobs.sort(key=lambda entry: (entry[3] != "bank", entry[1] != "extracted"))

    def job(entry):
        (corner, supply), view, model, kind, source = entry
        name = view_name(view, model).replace(" ", "_")
        folder = build / f"{corner}_{supply}" / f"{kind}_{name}"
        text = header(corner, supply, at_width((corner, supply), "vgs"), pair_fingers)
        if kind == "unit":
            run("unit_ac.sp", folder, text, {"unit.inc": source})
            result = unit_admittance(folder / "unit.txt")
        elif kind == "pair":
            output = run("pair_ac.sp", folder, text, {"inductor.inc": inductor, "pair.inc": source,
                                                      "mirror.inc": views[view]["mirror"]})
            figures = read_figures(output, "pair_vgs")[0]
            result = pair_cell(folder / "pair_cell.txt")
            result["supply"] = figures["pair_supply_a"]
            for key in ("gm", "gds", "cgg"):
                result[key] = at_width((corner, supply), key)
        elif kind == "bank":
            run("bank_ac.sp", folder, text, {"bank.inc": source})
            result = bank_admittance(folder / "bank.txt")
        elif kind == "fine":
            output = run("finecap_cv.sp", folder, text, {"finecap.inc": source})
            result = fine_admittance(folder / "fine.txt")
            result["supply"] = read_figures(output, "fine_supply_a")[0]["fine_supply_a"]
        elif kind == "driver":
            run("driver_ac.sp", folder, text, {"driver.inc": source})
            result = two_port(folder / "driver.txt", "driver")
        elif kind == "tail":
            run("tail_dc.sp", folder, text, {"mirror.inc": source})
            result = tail_sweep(folder / "tail.txt")
        else:
            output = run("unit_offstate.sp", folder, text, {"unit.inc": source})
            result = read_figures(output, "peak_p_v")[0]
        print(f"sizing: {kind} ({view_name(view, model)}) at {corner}, {supply} V done")
        return result

    print(f"sizing: {len(jobs)} unit, pair, bank, fine, driver, tail and off-state runs")
    results = pool_map(job, jobs, workers)

    data = {point: {"pair_sweep": sweeps[point]} for point in points()}
    for (point, view, model, kind, _), result in zip(jobs, results):
        data[point].setdefault(view_name(view, model), {})[kind] = result
    for point in points():
        for view in rf_views:
            for kind in ("driver", "tail"):
                data[point][view_name(view, "rf")][kind] = data[point][view][kind]
    return data, counts


# Form study of the RF model
STUDY_POINTS = (("tt", 1.2), ("slow", 1.08), ("fast", 1.2))
FORMS = ("written", "one instance a finger")


def form_netlist(build, kind, source, form, model):
    """One part's netlist in a netlist form and a model, written into the build."""
    name = f"study_{kind}_{form.replace(' ', '_')}_{model}"
    path, _ = write_form(build, name, kind, source, split=form == "one instance a finger", rf=model == "rf")
    return path


def form_study(build, netlists, pair_fingers, vtank=0.575, workers=None):
    """The pair, one unit and one fine element in both netlist forms under both models.

    netlists gives the written pair, unit and fine element, and the mirror that biases the pair.
    """
    build = Path(build) / "form_study"
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"
    jobs = [(point, kind, form, model) for point in STUDY_POINTS for kind in ("pair", "unit", "fine")
            for form in FORMS for model in MODELS]

    def job(entry):
        (corner, supply), kind, form, model = entry
        source = form_netlist(build, kind, netlists[kind], form, model)
        folder = build / f"{corner}_{supply}" / f"{kind}_{form.replace(' ', '_')}_{model}"
        text = header(corner, supply, vtank, pair_fingers)
        if kind == "pair":
            run("pair_ac.sp", folder, text, {"inductor.inc": inductor, "pair.inc": source,
                                             "mirror.inc": netlists["mirror"]})
            return pair_cell(folder / "pair_cell.txt")
        if kind == "unit":
            run("unit_ac.sp", folder, text, {"unit.inc": source})
            return unit_admittance(folder / "unit.txt")
        run("finecap_cv.sp", folder, text, {"finecap.inc": source})
        return fine_admittance(folder / "fine.txt")

    print(f"sizing: form study, {len(jobs)} runs of the pair, a unit and a fine element")
    results = pool_map(job, jobs, workers)
    return dict(zip(jobs, results))


def check_settled(folder, drift, limit=SETTLED):
    """Fail a run whose supply current still drifts between its two windows."""
    if not drift <= limit:
        raise SimulationError(f"{folder}: the supply current still drifts by {100 * drift:.2f} % between 16 and 24 ns")


def oscillate(build, cases, views, pair_fingers, workers=None):
    """The pair and the mirror in steady oscillation with the rest of each case's tank.

    cases maps (point, view, name) to the rest of the tank ({"c", "r"}) and the tank's DC level.
    """
    build = Path(build)
    inductor = ROOT / "benches" / "models" / "tank_inductor.spice"

    def job(entry):
        ((corner, supply), view, name), rest = entry
        folder = build / f"{corner}_{supply}" / f"oscillation_{view.replace(' ', '_')}_{name.replace(' ', '_')}"
        folder.mkdir(parents=True, exist_ok=True)
        tank = folder.parent / f"tank_{view.replace(' ', '_')}_{name.replace(' ', '_')}.inc"
        tank.write_text(f"* Rest of the tank\n.param rest_c={rest['c']:.6e} rest_r={rest['r']:.6e}\n")
        output = run("tank_osc.sp", folder, header(corner, supply, rest["vtank"], pair_fingers),
                     {"inductor.inc": inductor, "mirror.inc": views[view]["mirror"], "pair.inc": views[view]["pair"],
                      "tank.inc": tank})
        figures = read_figures(output, "oscillation_tap_v")[0]
        print(f"sizing: oscillation ({view}, {name}) at {corner}, {supply} V done")
        check_settled(folder, figures["oscillation_drift"])
        return {"tap": figures["oscillation_tap_v"], "supply": figures["oscillation_supply_a"],
                "swing": figures["oscillation_swing_vpp"], "frequency": figures["oscillation_frequency_hz"]}

    entries = list(cases.items())
    print(f"sizing: {len(entries)} runs of the tank in steady oscillation")
    return dict(zip(cases, pool_map(job, entries, workers)))


def fine_lengths(build, netlists, vtank, pair_fingers, workers=None):
    """The written fine array at each element length under both models, at every point.

    netlists maps a length to its written netlist; vtank gives the tank's DC level at each point.
    """
    build = Path(build) / "fine_lengths"
    jobs = [(point, length, model) for point in points() for length in netlists for model in MODELS]

    def job(entry):
        (corner, supply), length, model = entry
        source = netlists[length]
        if model == "rf":
            source, _ = rf_include(build, f"length_{length}", "fine", source)
        folder = build / f"{corner}_{supply}" / f"fine_{length}_{model}"
        run("finecap_cv.sp", folder, header(corner, supply, vtank[(corner, supply)], pair_fingers),
            {"finecap.inc": source})
        return fine_admittance(folder / "fine.txt")

    print(f"sizing: fine array at {len(netlists)} element lengths, {len(jobs)} runs")
    return dict(zip(jobs, pool_map(job, jobs, workers)))
