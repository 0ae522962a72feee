#!/usr/bin/env python3
"""Loop gain of the ota loops inside the frontend, integrator1 and integrator2 cells.

Each cell is copied from the netlist that signoff supplies with one change: a
probe at its ota, a series voltage source and a shunt current source on each
output pin (the differential loop) and on the cmfb node between the sense
capacitors and the sink gates (the common-mode loop).  Middlebrook's double
injection gives the loop gain from the two runs of each probe.

The chain runs the logic's phases for WARM periods, as rtl/sequencer.sv gives
them in Icarus, so every cmfb settles on its own switched capacitors, and then
holds the switch gates of one half tick.
The nodes that only capacitors hold (summing nodes, cmfb nodes) keep the
charge of that run through the operating point: each is tied to its final
value by an inductor that is a short at dc and open in the sweep.
"""

import array
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_phases  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FS = 2e6
HALVES = 32
HALF = 1 / (HALVES * FS)
START = 0.1e-6
WARM = 4
HOLD = 0.3e-6
EDGE = 300e-12
BUFFER_OHM = 1.5e3
SWEEP = (10.0, 10e9, 40)

OTAS = ("ota_fe", "ota", "ota_chopped")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CELLS = {"fe": "frontend", "i1": "integrator1", "i2": "integrator2"}

# held half ticks: reset (cmfb refresh), the reset sample, the sensed sample, integrator2's
# integration, and the integrators' hold with the comparator deciding and the chopper crossed
PHASES = {"reset": 2, "reference": 5, "sense": 10, "integrate": 20, "hold": 30}

# held bit of each period after the first, in which the logic holds none: three 1s and two 0s
# over the five periods leave integrator2 near balance, as the closed loop does
BITS = (1, 1, 0, 1)

# figures: each is the worst over its phases and loops; the front end's gain is not taken
# while rst shorts its outputs
MARGINS = {
    "pm_cds_deg": (("reset", "reference"), ("fe",)),
    "pm_int_deg": (("sense",), ("fe",)),
    "pm_integrator_deg": (tuple(PHASES), ("i1", "i2")),
}
GAIN_PHASES = {"fe": ("reference", "sense", "integrate", "hold"), "i1": tuple(PHASES), "i2": tuple(PHASES)}

# floating nodes held through the operating point, by phase: the front end's summing nodes
# float once rst opens
HELD = ["s1p", "s1n", "s2p", "s2n", "xfe.loop_ctrl", "xint1.loop_ctrl", "xint2.loop_ctrl"]
HELD_FE = ["sum_p", "sum_n"]

# bias levels that settle over microseconds, held at the run's values as well
BIAS = ["vcm_fe", "vcm_int", "xfe.vcm_out"]
INSTANCES = {"fe": "xfe", "i1": "xint1", "i2": "xint2"}
OUTPUTS = {f"{key}_{side}": f"{instance}.loop_out{side}" for key, instance in INSTANCES.items() for side in "pn"}

# an operating point further than this from the run's end is not the run's state; an integrator's
# output moves by its gain times any microvolt by which its held summing nodes miss equilibrium
MATCH_V = 30e-3

PROBE = """
.subckt loop_probe inp inn inp_cell inn_cell xp xn yp yn xc yc
vip inp_cell inp 0
vin inn_cell inn 0
vdp yp xp dc 0 ac 0
vdn yn xn dc 0 ac 0
idp 0 xp dc 0 ac 0
idn 0 xn dc 0 ac 0
vc yc xc dc 0 ac 0
ic 0 xc dc 0 ac 0
.ends loop_probe
"""


class BenchError(RuntimeError):
    pass


def ota_copy(name, header, body):
    """The ota with its sink gates moved off the cmfb node onto a port of their own."""
    ports, parameters = netlist.split_header(header)
    if "ctrl" not in ports and not any("ctrl" in netlist.split_element(line)[1] for line in body if line[0] in "xX"):
        raise BenchError(f"{name} has no cmfb node ctrl")
    lines = []
    moved = 0
    for line in body:
        if line[0] in "xX":
            instance, nodes, model, values = netlist.split_element(line)
            if model in MOS and len(nodes) == 4 and nodes[1].lower() == "ctrl":
                nodes = [nodes[0], "ctrl_gate"] + nodes[2:]
                line = " ".join([instance] + nodes + [model] + values)
                moved += 1
        lines.append(line)
    if not moved:
        raise BenchError(f"no gate of {name} sits on ctrl")
    head = " ".join([".subckt", f"{name}_loop"] + ports + ["ctrl", "ctrl_gate"] + parameters)
    return "\n".join([head] + lines + [f".ends {name}_loop"])


def cell_copy(name, header, body):
    """The cell with the loop probe at its one ota's pins and cmfb node."""
    ports, parameters = netlist.split_header(header)
    lines = []
    otas = 0
    for line in body:
        if line[0] in "xX":
            instance, nodes, model, values = netlist.split_element(line)
            if model in OTAS:
                otas += 1
                if len(nodes) < 4:
                    raise BenchError(f"{name}: {instance} has too few nodes")
                inp, inn, outp, outn = nodes[:4]
                nodes = ["loop_inp", "loop_inn", "loop_outp", "loop_outn"] + nodes[4:] + ["loop_ctrl", "loop_ctrl_gate"]
                line = " ".join([instance] + nodes + [f"{model}_loop"] + values)
                lines.append(f"xloop loop_inp loop_inn {inp} {inn} loop_outp loop_outn {outp} {outn} "
                             "loop_ctrl loop_ctrl_gate loop_probe")
        lines.append(line)
    if otas != 1:
        raise BenchError(f"{name} holds {otas} otas, the probe needs exactly one")
    head = " ".join([".subckt", f"{name}_loop"] + ports + parameters)
    return "\n".join([head] + lines + [f".ends {name}_loop"])


def loop_cells(text, where="netlist"):
    """Copies of the three cells and of the otas they use, with the probe subcircuit."""
    found, _ = netlist.definitions(netlist.statements(text, where), where)
    parts = [PROBE.strip()]
    for ota in OTAS:
        if ota in found:
            parts.append(ota_copy(ota, *found[ota]))
    for cell in CELLS.values():
        if cell not in found:
            raise BenchError(f"the netlist has no {cell}")
        parts.append(cell_copy(cell, *found[cell]))
    return "\n\n".join(parts) + "\n"


def logic_nets():
    """The logic's outputs that the deck's elements name."""
    text = (ROOT / "benches" / "ota_ac.sp").read_text().split("\n", 1)[1]
    lines = netlist.statements(text, "ota_ac.sp")
    names = {word.lower() for line in lines if not line.startswith(".") for word in line.split()[1:]}
    return sorted(names & set(loop.pins.OUTPUTS))


def logic_changes(folder):
    """{net: (level in reset, [change times in ns])} of the logic, its first period starting at START."""
    if len(BITS) != WARM:
        raise BenchError(f"{len(BITS)} held bits for {WARM} periods")
    half, release, first = logic_phases.clock(FS / 1e6)
    stop = first + (WARM + 1) * HALVES * half
    # each decision changes mid-period, clear of the edge that loads it
    middles = [first + (period + 0.5) * HALVES * half for period in range(WARM)]
    decisions = [(0.0, BITS[0])] + list(zip(middles[1:], BITS[1:]))
    bench = logic_phases.bench(half, release, stop, decisions, fb_en=0)
    found = logic_phases.events(logic_phases.run(folder, "ota_ac_tb", bench), half, release, logic_nets())
    shift = START * 1e9 - first
    return {net: (initial, [time + shift for time in changes]) for net, (initial, changes) in found.items()}


def held_gates(changes, phase):
    """The changes up to and with the held half tick, after WARM periods."""
    if not 0 <= PHASES[phase] < HALVES:
        raise BenchError(f"held half tick {PHASES[phase]} is outside the period")
    hold = (START + (WARM * HALVES + PHASES[phase]) * HALF) * 1e9 + logic_phases.EDGE_TOLERANCE_NS
    return {net: (initial, [time for time in times if time <= hold]) for net, (initial, times) in changes.items()}


def phase_sources(gates, vdd):
    lines = logic_phases.sources(gates, vdd, 0.0, EDGE * 1e9, f"{BUFFER_OHM:g}", dc=True)
    # the bench's own clear, released two half ticks before START; the logic releases clr at START
    clear = f"pwl(0 {vdd:g} {(START - 2 * HALF) * 1e9:.4f}n {vdd:g} {(START - 2 * HALF + EDGE) * 1e9:.4f}n 0)"
    clearb = f"pwl(0 0 {(START - 2 * HALF) * 1e9:.4f}n 0 {(START - 2 * HALF + EDGE) * 1e9:.4f}n {vdd:g})"
    lines.append(f"vclrc clrc_s 0 dc 0 {clear}")
    lines.append(f"rclrc clrc_s clrc {BUFFER_OHM:g}")
    lines.append(f"vclrcb clrcb_s 0 dc {vdd:g} {clearb}")
    lines.append(f"rclrcb clrcb_s clrcb {BUFFER_OHM:g}")
    return "\n".join(lines)


def held_nodes(gates):
    nodes = list(HELD)
    if not logic_phases.final_level(gates["rst"]):
        nodes += HELD_FE
    return nodes


def hold_name(node):
    return "hold_" + re.sub(r"\W", "_", node)


def run_control(phase, folder, floating):
    """The run up to the held half tick and on; its last period goes to a raw file."""
    held = START + (WARM * HALVES + PHASES[phase] + 1) * HALF
    kept = held - HALVES * HALF - 2e-9
    lines = [".control", "set num_threads=1", f"tran 0.2n {held + HOLD:.6e} {kept:.6e} 2n",
             "set filetype=binary", f"write {folder / f'run_{phase}.raw'}", "let last = length(time) - 1"]
    for index, node in enumerate(floating + BIAS + list(OUTPUTS.values())):
        lines.append(f"let final{index} = v({node})[last]")
        lines.append(f"echo \"final {node} = $&final{index}\"")
    for key, node in OUTPUTS.items():
        lines.append(f"meas tran now_{key} find v({node}) at={held:.6e}")
        lines.append(f"meas tran before_{key} find v({node}) at={held - HALVES * HALF:.6e}")
        lines.append(f"echo \"step_{key} = $&now_{key} $&before_{key}\"")
    return "\n".join(lines + [".endc", ".end"])


def sweep_control(phase, folder):
    """Operating point, then two sweeps for each probe of each cell."""
    lines = [".control", "set num_threads=1", "op"]
    for key, node in OUTPUTS.items():
        lines.append(f"let op_{key} = v({node})")
        lines.append(f"echo \"op_{key} = $&op_{key}\"")
    for key, instance in INSTANCES.items():
        tail = f"@n.{instance}.xota.xmtail.nsg13_lv_pmos"
        lines.append(f"let tail_{key} = abs({tail}[vds]) - abs({tail}[vdss])")
        lines.append(f"echo \"tail_{key} = $&tail_{key}\"")

    start, stop, points = SWEEP
    sweep = f"ac dec {points} {start:g} {stop:g}"
    for key, instance in INSTANCES.items():
        probe = f"{instance}.xloop"
        out = f"(v({instance}.loop_outp) - v({instance}.loop_outn))"
        pins = f"(v({instance}.loop_inp) - v({instance}.loop_inn))"
        runs = [
            ("dmv", [("vdp", 0.5), ("vdn", -0.5)],
             [f"real({out})", f"imag({out})", f"real({pins})", f"imag({pins})"]),
            ("dmi", [("idp", 0.5), ("idn", -0.5)],
             [f"real(i(v.{probe}.vdp) - i(v.{probe}.vdn))", f"imag(i(v.{probe}.vdp) - i(v.{probe}.vdn))"]),
            ("cmv", [("vc", 1)], [f"real(v({instance}.loop_ctrl))", f"imag(v({instance}.loop_ctrl))"]),
            ("cmi", [("ic", 1)], [f"real(i(v.{probe}.vc))", f"imag(i(v.{probe}.vc))"]),
        ]
        for label, sources, vectors in runs:
            for source, value in sources:
                lines.append(f"alter @{source[0]}.{probe}.{source}[acmag] = {value}")
            lines.append(sweep)
            names = []
            for index, vector in enumerate(vectors):
                lines.append(f"let w{index} = {vector}")
                names.append(f"w{index}")
            lines.append(f"wrdata {folder / f'{phase}_{key}_{label}.txt'} {' '.join(names)}")
            for source, _ in sources:
                lines.append(f"alter @{source[0]}.{probe}.{source}[acmag] = 0")
    return "\n".join(lines + [".endc", ".end"])


def deck(env, phase, cells_path, changes, final=None, start=None):
    """The run's deck, or with the run's final voltages the deck of the sweeps, whose operating
    point starts from the voltages of every node at the run's end."""
    body = (ROOT / "benches" / "ota_ac.sp").read_text().split("\n", 1)[1]
    gates = held_gates(changes, phase)
    parts = [
        f"ota_ac {phase}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {cells_path}",
        body,
        f"* switch gates of half tick {PHASES[phase]}, after {WARM} periods",
        phase_sources(gates, env["vdd"]),
    ]
    if final is None:
        parts.append(run_control(phase, env["dir"], held_nodes(gates)))
        return "\n".join(parts) + "\n"
    missing = [node for node in held_nodes(gates) + BIAS + list(OUTPUTS.values()) if node not in final]
    if missing:
        raise BenchError(f"the run gave no final value of {' '.join(missing)}")
    parts.append("* the run's charge on the floating nodes and its bias levels, open in the sweeps")
    for node in held_nodes(gates) + BIAS:
        name = hold_name(node)
        parts.append(f"v{name} {name} 0 {final[node]:.9g}")
        parts.append(f"l{name} {name} {node} 1e12")
    parts.append(".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(start.items())))
    parts.append(sweep_control(phase, env["dir"]))
    return "\n".join(parts) + "\n"


def read_complex(path, count):
    """Frequencies and `count` complex vectors of a wrdata file written as real, imaginary pairs."""
    table = measure.read_table(path, [f"c{index}" for index in range(2 * count)])
    vectors = []
    for index in range(count):
        vectors.append([complex(re_, im) for re_, im in zip(table[f"c{2 * index}"], table[f"c{2 * index + 1}"])])
    return table["x"], vectors


def loop_figures(folder, phase, key):
    """Margins of the differential and common-mode loops and the dc gain of one cell's ota."""
    def path(label):
        return folder / f"{phase}_{key}_{label}.txt"

    frequencies, (out, pins) = read_complex(path("dmv"), 2)
    frequencies_i, (current,) = read_complex(path("dmi"), 1)
    if frequencies_i != frequencies:
        raise measure.MeasureError(f"{phase} {key}: sweeps differ")
    differential = measure.middlebrook_loop_gain(
        [measure.voltage_return(value, 1.0) for value in out],
        [measure.current_return(-value, 1.0) for value in current])
    frequencies_c, (ctrl,) = read_complex(path("cmv"), 1)
    _, (current_c,) = read_complex(path("cmi"), 1)
    if frequencies_c != frequencies:
        raise measure.MeasureError(f"{phase} {key}: sweeps differ")
    common = measure.middlebrook_loop_gain(
        [measure.voltage_return(value, 1.0) for value in ctrl],
        [measure.current_return(-value, 1.0) for value in current_c])
    return {
        "dm": measure.phase_margin(frequencies, differential),
        "cm": measure.phase_margin(frequencies, common),
        "gain_db": measure.dc_gain_db(out[0], pins[0]),
    }


def spice(folder, name, text):
    loop.run_spice(text, folder, name)
    return (folder / f"{name}.log").read_text(errors="replace")


def echoed(output, name):
    found = re.findall(rf"^{name} = (.*)$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        return [float(word) for word in found[0].split()]
    except ValueError:
        raise BenchError(f"{name}: {found[0]}") from None


def last_voltages(path):
    """Every node voltage at the last point of an ngspice binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        names = header[header.index("Variables:") + 1:header.index("Variables:") + 1 + count]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: garbled header") from None
    if "real" not in flags or len(names) != count or points < 1:
        raise BenchError(f"{path}: {count} variables, {points} points, flags {' '.join(flags)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes for {count} variables at {points} points")
    values = array.array("d")
    values.frombytes(body[-8 * count:])
    if sys.byteorder != "little":
        values.byteswap()
    found = {}
    for line, value in zip(names, values):
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"{path}: variable line '{line}'")
        name = words[1]
        # ngspice names top-level nodes v(node) and nodes inside instances plainly
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if words[2] == "voltage" and "#" not in name and math.isfinite(value):
            found[name] = value
    return found


def finals(output):
    found = {}
    for node, value in re.findall(r"^final (\S+) = (\S+)$", output, re.M):
        try:
            found[node] = float(value)
        except ValueError:
            raise BenchError(f"final value of {node}: {value}") from None
    return found


def main():
    env = loop.environment()
    # the decks name their output files by full path, and ngspice runs in the folder
    folder = env["dir"] = env["dir"].resolve()
    cells_path = folder / "loop_cells.spice"
    cells_path.write_text(loop_cells(Path(env["netlist"]).read_text(), env["netlist"]))
    changes = logic_changes(folder)

    results = {}
    tails = []
    for phase in PHASES:
        run = spice(folder, f"run_{phase}", deck(env, phase, cells_path, changes))
        final = finals(run)
        start = last_voltages(folder / f"run_{phase}.raw")
        output = spice(folder, f"sweep_{phase}", deck(env, phase, cells_path, changes, final, start))
        for key in CELLS:
            common = []
            for side in "pn":
                now, before = echoed(run, f"step_{key}_{side}")
                (operating,) = echoed(output, f"op_{key}_{side}")
                end = final[OUTPUTS[f"{key}_{side}"]]
                if abs(operating - end) > MATCH_V:
                    raise BenchError(f"{phase}: operating point of {key} {side} at {operating:.4f} V, "
                                     f"the run ended at {end:.4f} V")
                common.append((operating, now - before))
            print(f"out_cm_{phase}_{key}_v = {(common[0][0] + common[1][0]) / 2:.4f}")
            print(f"out_dm_{phase}_{key}_v = {common[0][0] - common[1][0]:.4f}")
            print(f"cm_step_{phase}_{key}_mv = {1000 * (common[0][1] + common[1][1]) / 2:.3f}")
            (tail,) = echoed(output, f"tail_{key}")
            tails.append(tail)
            results[phase, key] = loop_figures(folder, phase, key)
            for mode in ("dm", "cm"):
                margin = results[phase, key][mode]
                if margin is None:
                    print(f"detail {phase} {key} {mode}: below unity at every frequency")
                else:
                    print(f"ugf_{phase}_{key}_{mode}_mhz = {margin[0] / 1e6:.4g}")
                    print(f"pm_{phase}_{key}_{mode}_deg = {margin[1]:.4g}")
            if phase in GAIN_PHASES[key]:
                print(f"gain_{phase}_{key}_db = {results[phase, key]['gain_db']:.4g}")

    for figure, (phases, keys) in MARGINS.items():
        margins = [results[phase, key][mode] for phase in phases for key in keys for mode in ("dm", "cm")]
        print(f"{figure} = {measure.worst_margin(margins):.4g}")
    for key, phases in GAIN_PHASES.items():
        print(f"dc_gain_{key}_db = {min(results[phase, key]['gain_db'] for phase in phases):.4g}")
    print(f"tail_sat_margin_mv = {1000 * min(tails):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"ota_ac: {error}")
