"""Block simulations that the macro model takes its parameters from.

The core runs alone in sleep with its source line held at each level of a
sweep, at every supply of SUPPLIES and the corner's own.  The periphery runs
without the core, asleep and awake with CLK stopped: a run from power-up sets
its latches, and a DC sweep from that state solves it down the supply, the
sequencer's supply settling where its switch and its own leakage meet.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import array_blocks  # noqa: E402
import source_line  # noqa: E402

from model import reference  # noqa: E402

SUPPLIES = (1.32, 1.08, 0.84, 0.6)
SOURCE_STEP = 0.05
SOURCE_TOP = 0.45
CELLS = 256

# run from power-up whose last point starts the periphery's operating points
START_NS = 400.0
MAXSTEP_NS = 20.0
SUPPLY_STEP = 0.12



class BlockError(Exception):
    pass


def supplies(corner_vdd):
    """Supplies of the block runs, highest first, the corner's own among them."""
    return sorted(set(SUPPLIES) | {round(float(corner_vdd), 3)}, reverse=True)


def source_levels(supply):
    """Source-line levels held in the core run: 0 V up to half the supply, at most SOURCE_TOP."""
    top = min(SOURCE_TOP, supply / 2)
    count = int(math.floor(top / SOURCE_STEP + 1e-9))
    return [round(step * SOURCE_STEP, 6) for step in range(count + 1)]


def fill(template, **values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"deck template keeps {', '.join(sorted(set(left)))}")
    return text


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "fatal" in lowered:
            raise BlockError(f"{name}: {line.strip()}")
    return output


def sink_probes(netlist_text, path="xcore"):
    """Probes of the clamp (gate on the source line) and of the footer fingers."""
    clamps, footers = [], []
    library = source_line.subcircuits(netlist_text)
    if "core" not in library:
        raise BlockError("the netlist has no subcircuit core")
    ports, _ = library["core"]
    line = f"{path}.{source_line.SOURCE_LINE}"
    for instance, model, (drain, gate, source, _) in source_line.devices(library, "core", ports, path):
        if model != source_line.NMOS or {drain, source} != {line, source_line.GROUND}:
            continue
        (clamps if gate == line else footers).append(source_line.probe(instance, model))
    if len(clamps) != 1 or not footers:
        raise BlockError(f"expected one clamp and a footer, found {len(clamps)} and {len(footers)}")
    return clamps, footers


def pullup_probes(netlist_text, path="xcore"):
    """Probes of the off pull-up of every cell: the PMOS from VDD to the node that the pattern holds low."""
    library = source_line.subcircuits(netlist_text)
    ports, _ = library["core"]
    low = {}
    for _, _, cell, stored in array_blocks.cells(""):
        low[f"{cell}_qb" if stored else f"{cell}_q"] = cell
    found = {}
    for instance, model, (drain, _, source, _) in source_line.devices(library, "core", ports, path):
        if model != "sg13_lv_pmos" or "vdd" not in (drain, source):
            continue
        node = source if drain == "vdd" else drain
        if node in low:
            if low[node] in found:
                raise BlockError(f"cell {low[node]} has two pull-ups on its low node")
            found[low[node]] = source_line.probe(instance, model)
    if len(found) != CELLS:
        raise BlockError(f"found the off pull-ups of {len(found)} of {CELLS} cells")
    return [found[cell] for cell in sorted(found)]


def probe_sum(name, probes, per_line=8):
    """Save and sum lines for many probes, short enough for ngspice's line length."""
    lines = []
    for start in range(0, len(probes), per_line):
        lines.append("save " + " ".join(probes[start:start + per_line]))
    sums = [f"let {name} = 0"]
    for start in range(0, len(probes), per_line):
        sums.append(f"let {name} = {name} + " + " + ".join(probes[start:start + per_line]))
    return lines, sums


def footer_gate_nets(netlist_text):
    """Footer gate and buffer nets of the core, as the extraction or the schematic names them."""
    lowered = netlist_text.lower()
    for gate, gate_n in (("xdriver_gate", "xdriver_gate_n"), ("xdriver.gate", "xdriver.gate_n")):
        if re.search(rf"\s{re.escape(gate)}\s", lowered) and re.search(rf"\s{re.escape(gate_n)}\s", lowered):
            return gate, gate_n
    return None


def core_nodeset(netlist_text, level):
    """Nodesets at level, the highest supply of the block runs.

    A high node set well below the supply of a run can leave every cell at its metastable point
    (a run at 1.32 V from nodesets at 0.48 V held none), while a level above the supply is safe.
    """
    lines = ["* generated by model/blocks.py; cell pattern and footer gate of the core in sleep"]
    for _, _, cell, stored in array_blocks.cells(""):
        true, complement = (level, 0) if stored else (0, level)
        lines.append(f".nodeset v({cell}_q)={true} v({cell}_qb)={complement}")
    nets = footer_gate_nets(netlist_text)
    if nets:
        lines.append(f".nodeset v(xcore.{nets[0]})=0 v(xcore.{nets[1]})={level}")
    return lines


def held_lines(supply):
    """held counts, at each level, the cells whose stored node stands above the other by half the cell's supply."""
    lines = [f"let margin = 0.5 * ({supply} - v(xcore.vssc))", "let held = 0 * margin"]
    rows = {}
    for row, _, cell, stored in array_blocks.cells(""):
        high, low = (f"{cell}_q", f"{cell}_qb") if stored else (f"{cell}_qb", f"{cell}_q")
        rows.setdefault(row, []).append(f"(v({high}) - v({low}) gt margin)")
    for _, terms in sorted(rows.items()):
        for half in (terms[:8], terms[8:]):
            lines.append("let held = held + " + " + ".join(half))
    return lines


def core_sweeps(levels_by_supply, pullup_sums):
    lines = []
    for supply, levels in levels_by_supply:
        lines += [
            f"alter vcore dc = {supply}",
            f"alter vbitline dc = {supply}",
            f"dc vforce 0 {levels[-1]} {SOURCE_STEP}",
            "let clamp = 0",
            "foreach probe $clamp_probes",
            "  let clamp = clamp + $probe",
            "end",
            "let footer = 0",
            "foreach probe $footer_probes",
            "  let footer = footer + $probe",
            "end",
        ]
        lines += pullup_sums
        lines += held_lines(supply)
        lines.append(f"wrdata core_{supply:.3f}.txt i(vcore) i(vbitline) i(vforce) clamp footer pullup held")
        lines.append("destroy all")
    return lines


def read_table(path, columns):
    """Rows of a wrdata file with a header, as dicts of the named columns."""
    if not path.exists():
        raise BlockError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{path.name} holds no data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BlockError(f"{path.name} lacks {', '.join(missing)}")
    rows = []
    for words in lines[1:]:
        if len(words) != len(header):
            raise BlockError(f"{path.name}: a row of {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise BlockError(f"{path.name}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{path.name}: a value is not finite")
        rows.append({name: values[header.index(name)] for name in columns})
    return rows


def core_rows(folder, levels_by_supply):
    """Per supply and source level: currents into the core from VDD and the bitlines, the held
    source's current, the clamp's, the footer's and the off pull-ups', and the cells held."""
    found = []
    for supply, levels in levels_by_supply:
        rows = read_table(folder / f"core_{supply:.3f}.txt",
                          ["v-sweep", "i(vcore)", "i(vbitline)", "i(vforce)", "clamp", "footer", "pullup", "held"])
        if len(rows) != len(levels):
            raise BlockError(f"core run at {supply} V gave {len(rows)} levels, not {len(levels)}")
        for level, row in zip(levels, rows):
            if abs(row["v-sweep"] - level) > 1e-6:
                raise BlockError(f"core run at {supply} V: level {row['v-sweep']} where {level} was set")
            if row["held"] != CELLS:
                raise BlockError(f"core run at {supply} V, source line {level} V: "
                                 f"{CELLS - row['held']:.0f} cells lost their data")
            found.append({
                "supply": supply, "source": level,
                "vdd": -row["i(vcore)"], "bitline": -row["i(vbitline)"], "held_source": row["i(vforce)"],
                "clamp": row["clamp"], "footer": row["footer"], "pullup": row["pullup"],
            })
    return found


def core(folder, header, netlist, corner_vdd):
    text = Path(netlist).read_text()
    clamps, footers = sink_probes(text)
    saves, sums = probe_sum("pullup", pullup_probes(text))
    levels_by_supply = [(supply, source_levels(supply)) for supply in supplies(corner_vdd)]
    (folder / "core_nodeset.sp").write_text("\n".join(core_nodeset(text, levels_by_supply[0][0])) + "\n")
    template = (ROOT / "benches/model/core_sweep.sp").read_text()
    deck = fill(template, HEADER=header, NETLIST=netlist, ROOT=ROOT, FOLDER=folder,
                CLAMP=" ".join(clamps), FOOTER=" ".join(footers), PULLUP_SAVES="\n".join(saves),
                SWEEPS="\n".join(core_sweeps(levels_by_supply, sums)))
    run_ngspice(folder, "core_sweep", deck)
    return core_rows(folder, levels_by_supply)


def periphery_cells(netlist_text):
    """The netlist with the core's subcircuit emptied, so the periphery runs on its own."""
    pattern = re.compile(r"^\.subckt\s+core\b(.*?)^\.ends\b[^\n]*", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    matches = pattern.findall(netlist_text)
    if len(matches) != 1:
        raise BlockError(f"the netlist has {len(matches)} subcircuits named core")
    match = pattern.search(netlist_text)
    header_lines = []
    for line in match.group(0).splitlines():
        if header_lines and not line.startswith("+"):
            break
        header_lines.append(line)
    stub = "\n".join(["* generated by model/blocks.py; the core left out of the periphery's run"]
                     + header_lines + [".ends"])
    return netlist_text[:match.start()] + stub + netlist_text[match.end():]


PINS_ASLEEP = {"sleep": 1, "rst_n": 1, "wake0": 1, "wake1": 1}
PINS_AWAKE = {"rst_n": 1, "wake0": 1, "wake1": 1}
PINS = ["clk", "ce", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)] + ["sleep", "rst_n"] + [
    f"wake{i}" for i in range(4)]
SWITCH = "@n.xdut.xmacro.xsleep.xsw.nsg13_lv_pmos[ids]"


def pins(high):
    return [f"vsource_{pin} SOURCE_{pin.upper()} {'VDD_SOURCE' if high.get(pin) else '0'} 0" for pin in PINS]


def raw_last_point(path):
    """{name: value} of every variable at the last point of an ngspice ASCII raw file."""
    try:
        columns = reference.read_raw(path)
    except reference.ReferenceRunError as error:
        raise BlockError(str(error)) from None
    return {name: values[-1] for name, values in columns.items()}


# nodes that a bench source drives: a nodeset on one leaves the operating point without a solution
DRIVEN = ("vdd_source", "vdd_bench")


def nodeset_lines(values, what):
    lines = [f"* generated by model/blocks.py; every node at the end of the {what}"]
    for name, value in sorted(values.items()):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name == "time" or "#" in node or "(" in node or node in DRIVEN or node.startswith("source_"):
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    if len(lines) < 50:
        raise BlockError(f"the {what} left only {len(lines) - 1} nodes")
    return lines


def start_run(folder, header, name, supply, state, high, state_lines):
    template = (ROOT / "benches/model/periphery_start.sp").read_text()
    deck = fill(template, HEADER=header, FOLDER=folder, ROOT=ROOT, STATE=state, SUPPLY=supply,
                PINS="\n".join(pins(high)), STATE_LINES=state_lines, STOP=f"{START_NS:.0f}n", KEEP=f"{START_NS - 50:.0f}n",
                MAXSTEP=f"{MAXSTEP_NS}n", NAME=name)
    run_ngspice(folder, f"{name}_start", deck)
    values = raw_last_point(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()
    (folder / f"{name}_nodeset.sp").write_text("\n".join(nodeset_lines(values, f"{state} run")) + "\n")


SLEEP_STATE = "* asleep from power-up: latch set, sequencer supply collapsed"
SLEEP_IC = ".ic v(xdut.xmacro.xsleep.latch)=0.1 v(xdut.xmacro.xsleep.latch_n)=0 v(xdut.vdd_seq)=0"
AWAKE_STATE = "* latch clear from power-up, the sequencer on its switch and out of reset"
STATES = {"asleep": (PINS_ASLEEP, "\n".join([SLEEP_STATE, SLEEP_IC])), "awake": (PINS_AWAKE, AWAKE_STATE)}


def sweep_supplies(corner_vdd):
    """Supplies of the periphery sweep: SUPPLY_STEP apart from the highest, which holds every block supply."""
    wanted = supplies(corner_vdd)
    top, bottom = wanted[0], wanted[-1]
    count = int(round((top - bottom) / SUPPLY_STEP))
    points = [round(top - step * SUPPLY_STEP, 6) for step in range(count + 1)]
    missing = [supply for supply in wanted if not any(abs(supply - point) < 1e-6 for point in points)]
    if missing or abs(points[-1] - bottom) > 1e-6:
        raise BlockError(f"the supply sweep misses {missing or bottom}")
    return points


def periphery_state(folder, header, state, corner_vdd):
    """Supply, current and the sequencer's supply of the periphery in one state, at every sweep supply."""
    high, lines = STATES[state]
    points = sweep_supplies(corner_vdd)
    name = f"periphery_{state}"
    start_run(folder, header, name, points[0], state, high, lines)
    template = (ROOT / "benches/model/periphery.sp").read_text()
    deck = fill(template, HEADER=header, FOLDER=folder, ROOT=ROOT, STATE=state, TOP=points[0],
                BOTTOM=points[-1], STEP=SUPPLY_STEP, PINS="\n".join(pins(high)), NAME=name,
                STATE_LINES=lines.splitlines()[0], SWITCH=SWITCH)
    run_ngspice(folder, name, deck)
    rows = read_table(folder / f"{name}.txt", ["v-sweep", "i(vsupply)", "i(vbench)", "v(xdut.vdd_seq)",
                                               "v(xdut.xmacro.slp_n)", "v(xdut.xmacro.xsleep.latch)", "switch"])
    if len(rows) != len(points):
        raise BlockError(f"{name}: {len(rows)} of {len(points)} supplies solved")
    found = []
    for supply, row in zip(points, rows):
        if abs(row["v-sweep"] - supply) > 1e-6:
            raise BlockError(f"{name}: supply {row['v-sweep']} where {supply} was set")
        footer_enable, latch = row["v(xdut.xmacro.slp_n)"], row["v(xdut.xmacro.xsleep.latch)"]
        asleep = footer_enable < 0.1 * supply and latch > 0.9 * supply
        awake = footer_enable > 0.9 * supply and latch < 0.1 * supply
        if not (asleep if state == "asleep" else awake):
            raise BlockError(f"{name} at {supply} V: SLP_N {footer_enable:.3f} V and latch {latch:.3f} V")
        found.append({"supply": supply, "state": state,
                      "total": row["i(vbench)"] - row["i(vsupply)"],
                      "sequencer_supply": row["v(xdut.vdd_seq)"], "switch": row["switch"]})
    return found


def periphery(folder, header, netlist, corner_vdd):
    (folder / "periphery_cells.spice").write_text(periphery_cells(Path(netlist).read_text()))
    return periphery_state(folder, header, "asleep", corner_vdd), periphery_state(folder, header, "awake", corner_vdd)
