#!/usr/bin/env python3
"""Whole-loop bench: feedback-path run for a_fb, then the closed loop on transistors."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim_wrapper  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import pins  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SENSOR = dict(c0=7e-12, d0=2e-6, mass=2.64e-7)
TICKS = 16
CYCLES = int(os.environ.get("LOOP_CYCLES", "300"))
WINDOW = 200
SWING_FROM = 10
RESET_NS = 1000.0
# the logic's reset releases a quarter tick after a clock edge, clear of both edges
RELEASE_NS = RESET_NS + 7.8
RAMP_NS = 200.0
CINT_CODE = 44   # 2.3 pF + 44 x 38.6 fF = 4.0 pF, the nominal sensor's code
CFB_CODE = 3     # (3 + 1) x 5 fF
C_INT1 = 6.7e-12
C_FR = 50e-15
C_E_UNIT = 5e-15
KICK_HALVES = (1, 13)   # static start charge, in half ticks of the first period
DRIFT_PERIODS = 5
FBPATH_BITS = [1, 1, 0, 0, 1, 0]


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VHV", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"missing {' '.join(missing)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vhv": float(os.environ["SIGNOFF_VHV"]),
        "accel_g": float(os.environ.get("SIGNOFF_ACCEL_G", "1")),
        "fs_mhz": float(os.environ.get("SIGNOFF_FS_MHZ", "2")),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def run_spice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    children = os.times()

    bad = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|cannot|not found).*$", text)
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice {name} failed: {bad.group(0) if bad else 'exit ' + str(done.returncode)} (see {log})")
    return children.children_user + children.children_system


def code_sources(prefix, code, bits, vdd):
    lines = []
    for index in range(bits):
        level = f"pwl(0 0 {RAMP_NS}n {vdd})" if code >> index & 1 else "0"
        lines.append(f"v{prefix}{index} {prefix}{index}_s 0 {level}")
        lines.append(f"r{prefix}{index} {prefix}{index}_s {prefix}{index} 1k")
    return "\n".join(lines)


# shifters of the feedback-path deck: request, switch gate, and whether the gate follows the request
SHIFTERS = [
    ("iso", "iso", "iso_g", True),
    ("dn_p", "dn_p", "dnp_g", True),
    ("dn_n", "dn_n", "dnn_g", True),
    ("up_p", "up_p", "upb_p", False),
    ("up_n", "up_n", "upb_n", False),
]
RAILS = ["vgn", "vgp", "vpr", "vnr", "vpre"]
SETTLE_TOLERANCE = 0.02


def fbpath_devices(models=("sg13_hv_nmos", "sg13_hv_pmos")):
    """Devices of the feedback-path deck, with its own node names."""
    paths = sorted((ROOT / "cells").glob("*.sp")) + [ROOT / "benches" / "fbpath.sp"]
    subcircuits = netlist.read_subcircuits(paths, top="fbpath")
    return netlist.find_devices(subcircuits, "fbpath", "", set(models))


def pulse_windows(bits, period, tick):
    """Window starts of each bit's periods, leaving out the first and last period of the record."""
    if len(bits) < 3 or any(bit not in (0, 1) for bit in bits):
        raise measure.MeasureError(f"feedback-path bits {bits} need three periods of 0 or 1")
    starts = {0: [], 1: []}
    for index, bit in enumerate(bits[1:-1], 1):
        starts[bit].append(index * period + tick)
    return starts


def electrodes(bit):
    """(pulsed, other) stator of a held bit: 1 pulls the mass towards stator_n."""
    if bit not in (0, 1):
        raise measure.MeasureError(f"bit {bit!r} is neither 0 nor 1")
    return ("n", "p") if bit else ("p", "n")


def feedback_path(env, folder):
    """a_fb, HV stress, shifter delays, stator settling, precharge, rail kicks and summing nodes of the path."""
    template = (ROOT / "benches" / "fbpath.sp").read_text()
    body = template.split("\n", 1)[1]
    body = re.sub(r"(?is)^\.control.*?^\.endc\s*$", "", body, flags=re.M)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    period = 1e-6 / env["fs_mhz"]
    stop = period * (len(FBPATH_BITS) + 0.2)
    devices = fbpath_devices()
    # the precharge switches are the only sg13_lv devices of the deck that touch a stator's stack
    switches = {name: nodes for name, nodes in fbpath_devices(("sg13_lv_nmos",)).items() if name.startswith("xfb")}
    watched = (["stator_p", "stator_n", "rotor", "pre", "xfbp.preg", "xfbn.preg", "vcm_fe",
                "sum_p", "sum_n", "fe_p", "fe_n", "xfe.vcm_out", "cds_r"]
               + [name for shifter in SHIFTERS for name in shifter[1:3]])
    terminals = {node for group in (devices, switches) for nodes in group.values() for node in nodes}
    nodes = watched + RAILS + sorted(terminals - set(watched + RAILS + ["0"]))
    deck = "\n".join([
        "* feedback path for a_fb",
        f".include {env['header']}",
        f".include {env['netlist']}",
        body,
        ".control",
        f"tran 0.05n {stop:.6g} 0 1n",
        "set wr_singlescale",
        "wrdata fbpath.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ])
    cpu = run_spice(deck, folder, "fbpath")
    table = measure.read_singlescale(folder / "fbpath.txt", nodes)
    times = table["x"]
    tick = period / TICKS
    figures = {}

    # mean force over the four middle periods
    driven = {side: [value - rotor for value, rotor in zip(table[f"stator_{side}"], table["rotor"])] for side in "pn"}
    starts = pulse_windows(FBPATH_BITS, period, tick)
    values = []
    for bit in (1, 0):
        if starts[bit]:
            pulsed, other = electrodes(bit)
            value = measure.feedback_acceleration(times, driven[pulsed], driven[other], period, starts[bit], **SENSOR)
            values.append((value, len(starts[bit])))
    figures["a_fb_g"] = sum(value * count for value, count in values) / sum(count for _, count in values)

    (vgs, vgs_device), (vgd, vgd_device), (vds, vds_device) = measure.device_stress(table, devices, start=0.0, times=times)
    figures.update(hv_vgs_max_v=vgs, hv_vgd_max_v=vgd, hv_vds_max_v=vds)
    stress = f"|vgs| by {vgs_device}, |vgd| by {vgd_device}, |vds| by {vds_device}"
    low = measure.device_stress(table, switches, start=0.0, times=times)
    figures["precharge_lv_max_v"] = max(value for value, _ in low)

    # each shifter from its request at vdd/2 to its gate at the middle of the gate's own swing
    threshold = {}
    for name, request, gate, follows in SHIFTERS:
        swing = [value for time, value in zip(times, table[gate]) if time >= period]
        threshold[gate] = (max(swing) + min(swing)) / 2
        for edge, rising in (("on", True), ("off", False)):
            delays = measure.edge_delays(times, table[request], table[gate], (env["vdd"] / 2, threshold[gate]),
                                         (rising, rising == follows), tick)
            figures[f"delay_{name}_{edge}_ns"] = max(delays) * 1e9

    # stator from the pull-up gate's fall to within 2% of vhv, for every pulse up to its end
    settle = []
    for side in "pn":
        gate = f"upb_{side}"
        falls = measure.falling_edges(times, table[gate], threshold[gate])
        ends = measure.falling_edges(times, table[f"up_{side}"], env["vdd"] / 2)
        for fall in falls:
            end = min((end for end in ends if end > fall), default=None)
            if end is None:
                raise measure.MeasureError(f"pulse on {side} at {fall:.6g} s has no end")
            settle.append(measure.settling_time(times, table[f"stator_{side}"], fall, end, env["vhv"],
                                                SETTLE_TOLERANCE * env["vhv"]))
    figures["stator_settle_ns"] = max(settle) * 1e9

    # break before make: pull-up gate up to pull-down gate up, pull-down gate down to precharge gate up
    after_pullup, after_pulldown = [], []
    for side in "pn":
        gate, pulldown = f"upb_{side}", f"dn{side}_g"
        after_pullup += measure.edge_delays(times, table[gate], table[pulldown], (threshold[gate], threshold[pulldown]),
                                            (True, True), tick)
        after_pulldown += measure.edge_delays(times, table[pulldown], table[f"xfb{side}.preg"],
                                              (threshold[pulldown], env["vdd"] / 2), (False, True), tick)
    figures["gap_up_dn_ns"] = min(after_pullup) * 1e9
    figures["gap_dn_pre_ns"] = min(after_pulldown) * 1e9

    # stator against vcm_fe as the precharge ends, before iso connects it
    errors = []
    for end in measure.falling_edges(times, table["pre"], env["vdd"] / 2):
        if end > period:
            for side in "pn":
                errors.append(measure.interpolate(times, table[f"stator_{side}"], end)
                              - measure.interpolate(times, table["vcm_fe"], end))
    if not errors:
        raise measure.MeasureError("no precharge after the first period")
    figures["precharge_error_mv"] = max(errors, key=abs) * 1e3

    for rail in RAILS:
        figures[f"kick_{rail}_mv"] = measure.peak_to_peak(times, table[rail], period) * 1e3

    # summing nodes, and the front end's output common mode at the measured periods' reset samples
    figures["sum_low_v"] = min(min(table["sum_p"]), min(table["sum_n"]))
    figures["sum_peak_v"] = max(max(table["sum_p"]), max(table["sum_n"]))
    samples = [time for time in measure.falling_edges(times, table["cds_r"], env["vdd"] / 2)
               if period <= time < (len(FBPATH_BITS) - 1) * period]
    figures["fe_cm_error_mv"] = measure.common_mode_error(times, table["fe_p"], table["fe_n"], table["xfe.vcm_out"],
                                                          samples) * 1e3
    return figures, stress, cpu


def dut_nets():
    """Bench nets of dilate_loop's ports: the logic's outputs by name, the trim codes as the logic passes them."""
    subcircuits = netlist.read_subcircuits([ROOT / "cells" / "dilate_loop.sp"])
    nets = []
    for port in subcircuits["dilate_loop"][0]:
        if port == "vss":
            nets.append("0")
        elif re.fullmatch(r"(cint|cfb)\d", port):
            nets.append(f"{port}_q")
        else:
            nets.append(port)
    return nets


def devices(models):
    paths = sorted((ROOT / "cells").glob("*.sp"))
    subcircuits = netlist.read_subcircuits(paths)
    mapping = dict(zip(subcircuits["dilate_loop"][0], dut_nets()))
    return netlist.find_devices(subcircuits, "dilate_loop", "xdut", models, mapping)


def hv_devices():
    return devices({"sg13_hv_nmos", "sg13_hv_pmos"})


def mos_count():
    return len(devices({"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}))


def cosim_lines(vdd):
    """The logic by d_cosim, Verilator's model copied into the run folder, each output through a kit buffer's resistance."""
    inputs = pins.INPUTS
    outputs = pins.OUTPUTS
    driven = [name for name in inputs if name != "decision"]
    in_order = cosim_wrapper.digital_order(
        cosim_wrapper.read_ports((ROOT / "build" / "sequencer_inputs.h").read_text()), inputs, "in")
    out_order = cosim_wrapper.digital_order(
        cosim_wrapper.read_ports((ROOT / "build" / "sequencer_outputs.h").read_text()), outputs, "out")
    return "\n".join([
        f"alogic_in [{' '.join(driven)}] [{' '.join(name + '_d' for name in driven)}] logic_adc",
        f".model logic_adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=10p fall_delay=10p",
        "* the shim ignores an unknown input, so the band between the levels holds the last decision;",
        "* the decision is read only at the period's start, and it reaches the bridge through 1 ns of rc:",
        "* a bridge crossing inside the latch's own regeneration stopped runs with timestep too small",
        "rdecision decision decision_in 10k",
        "cdecision decision_in 0 100f",
        "alogic_decision [decision_in] [decision_d] decision_adc",
        f".model decision_adc adc_bridge in_low={0.3 * vdd:.4g} in_high={0.7 * vdd:.4g} rise_delay=10p fall_delay=10p",
        "* d_cosim lists its pins port by port as the shim found them, each port from its top bit",
        f"alogic [{' '.join(name + '_d' for name in in_order)}]",
        f"+ [{' '.join(name + '_d' for name in out_order)}] logic_rtl",
        '.model logic_rtl d_cosim simulation="./sequencer.so" delay=1e-9',
        f"alogic_out [{' '.join(name + '_d' for name in outputs)}] [{' '.join(name + '_a' for name in outputs)}] logic_dac",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 t_rise=300p t_fall=300p input_load=1e-15",
        *(f"rlogic_{name} {name}_a {name} 1.5k" for name in outputs),
    ])


def static_start(env, a_fb):
    """Integrator1's differential output at the static state of this input, corner and C_FB code."""
    ratio = (CFB_CODE + 1) * C_E_UNIT / C_FR
    return measure.static_integrator1(env["accel_g"], a_fb, env["vdd"], ratio)


def kick_line(env, start_v1):
    """A charge pulse into integrator1's summing nodes in the first period after the clear.

    It leaves C_INT1 at the static value of its output; the source carries no current before or after.
    """
    period = 1e-6 / env["fs_mhz"]
    half = period / TICKS / 2
    first = period_start(env) + KICK_HALVES[0] * half
    last = period_start(env) + KICK_HALVES[1] * half
    edge = 10e-9
    current = C_INT1 * start_v1 / 2 / (last - first - edge)
    return (f"ikick xdut.s1p xdut.s1n pwl(0 0 {first:.6g} 0 {first + edge:.6g} {current:.6g} "
            f"{last - edge:.6g} {current:.6g} {last:.6g} 0)")


def period_start(env):
    """The first rising clock edge after reset releases, where the first period starts."""
    tick = 1e-6 / env["fs_mhz"] / TICKS
    release = RELEASE_NS * 1e-9
    edges = int((release - tick / 2) / tick) + 1
    return tick / 2 + edges * tick


def loop_deck(env, cycles, saved, sequencer="cosim", accel_g=None, start_v1=None):
    """The closed-loop deck: dilate_loop, the sensor and the logic.

    The logic runs as a Verilator model by d_cosim, or as kit standard cells. With start_v1 the
    first period charges integrator1 to that differential output.
    """
    period = 1e-6 / env["fs_mhz"]
    tick = period / TICKS
    stop = RESET_NS * 1e-9 + (cycles + 1) * period
    vdd = env["vdd"]
    if sequencer == "cosim":
        logic_lines = cosim_lines(vdd)
        settings = [
            "* settings of the long runs (doc/simulation_budget.rst); rshunt cleared a timestep-too-small stop,",
            "* and reltol 2e-3 stopped runs the same way 1.8 ns after a comparator decision",
            ".option reltol=1e-3 rshunt=1e12",
        ]
        control = [
            "* the bridges need no trtol of 1, which ngspice would otherwise impose on the whole circuit",
            "set xtrtol=20",
            f"tran 0.5n {stop:.6g} 0 10n uic",
        ]
    else:
        logic_lines = "\n".join([
            f".include {ROOT / 'build' / 'sequencer_cells.sp'}",
            f"xlogic {' '.join(pins.INPUTS)}",
            f"+ {' '.join(pins.OUTPUTS)} vdd 0 sequencer_cells",
        ])
        # the kit-cell logic stopped with timestep too small at 2 ns and at 1 ns largest steps, under
        # gear and under trap, 1 ns or so after a clock edge (doc/design_notes.rst)
        settings = [".option reltol=2e-3 rshunt=1e12 method=gear"]
        control = [f"tran 0.5n {stop:.6g} 0 0.5n uic"]
    accel = env["accel_g"] if accel_g is None else accel_g
    return "\n".join([
        "* dilate-loop closed loop",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'cells' / 'dilate_loop.sp'}",
        logic_lines,
        "* supplies and static inputs ramp up from zero, so no operating point is needed",
        f"vsupply vdd 0 pwl(0 0 {RAMP_NS}n {vdd})",
        f"vhigh vhv 0 pwl(0 0 {RAMP_NS}n {env['vhv']})",
        "ibench vdd ibias 10u",
        f"vclock clock_source 0 pulse(0 {vdd} {tick / 2:.6g} 0.2n 0.2n {tick / 2 - 0.2e-9:.6g} {tick:.6g})",
        "rclock clock_source clk 500",
        f"vreset reset_source 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.2}n {vdd})",
        "rreset reset_source rst_n 1k",
        code_sources("cint", CINT_CODE, pins.CINT_BITS, vdd),
        code_sources("cfb", CFB_CODE, pins.CFB_BITS, vdd),
        f"venable enable_source 0 pwl(0 0 {RAMP_NS}n {vdd})",
        "renable enable_source fb_en 1k",
        "xdut " + " ".join(dut_nets()) + " dilate_loop",
        *([kick_line(env, start_v1)] if start_v1 is not None else []),
        "* sensor with its pads and bond wires",
        ".model mems_sensor mems_sensor",
        f"nsensor rotor stator_p stator_n fnoise xnm mems_sensor accel_g={accel} x0=0 v0=0",
        "vforce fnoise 0 0",
        "cpadr rotor 0 2p",
        "cpadp stator_p 0 2p",
        "cpadn stator_n 0 2p",
        "cbit bit 0 20f",
        "* looser vntol, abstol or chgtol stopped runs with timestep too small",
        *settings,
        ".save " + " ".join(saved),
        ".control",
        *control,
        "rusage totiter traniter tranpoints accept rejected",
        "set wr_singlescale",
        "wrdata loop.txt " + " ".join(saved),
        ".endc",
        ".end",
    ])


def whole_loop(env, folder, a_fb):
    period = 1e-6 / env["fs_mhz"]
    tick = period / TICKS
    devices = hv_devices()
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})
    watched = ["bit", "rst", "xdut.o1p", "xdut.o1n", "xdut.o2p", "xdut.o2n", "xnm", "xdut.sum_p", "xdut.sum_n"]
    saved = watched + [node for node in nodes if node not in watched]
    vdd = env["vdd"]
    start_v1 = static_start(env, a_fb)
    deck = loop_deck(env, CYCLES, [f"v({node})" for node in saved], start_v1=start_v1)
    shutil.copy(ROOT / "build" / "sequencer.so", folder / "sequencer.so")
    cpu = run_spice(deck, folder, "loop")
    print(f"# closed loop: {CYCLES} cycles in {cpu / 60:.3g} CPU minutes", flush=True)
    counts = measure.solver_counts((folder / "loop.log").read_text(errors="replace"))
    table = measure.read_singlescale(folder / "loop.txt", saved)
    times = table["x"]

    # each period starts as rst rises
    edges = measure.rising_edges(times, table["rst"], vdd / 2)
    if len(edges) < CYCLES:
        raise measure.MeasureError(f"{len(edges)} periods in the record, {CYCLES} needed")
    edges = edges[:CYCLES]
    bits = measure.sample_bits(times, table["bit"], vdd / 2, [edge + 12 * tick for edge in edges])
    error = measure.density_error(bits, env["accel_g"], a_fb, WINDOW)
    density = measure.ones_density(bits[-WINDOW:])
    outputs = {name: table[f"xdut.{name}"] for name in ("o1p", "o1n", "o2p", "o2n")}
    margin, worst, side = measure.rail_margin(times, outputs, 0.0, vdd, edges[SWING_FROM])
    window_start = edges[CYCLES - WINDOW]
    excursion = max(abs(value) for time, value in zip(times, table["xnm"]) if time >= window_start)
    (vgs, vgs_device), (vgd, vgd_device), (vds, vds_device) = measure.device_stress(table, devices, start=0.0, times=times)
    # integrators before int_s, the first period holds the kick
    before = [edge + 14 * tick / 2 for edge in edges]
    integrator1 = [measure.interpolate(times, table["xdut.o1p"], at) - measure.interpolate(times, table["xdut.o1n"], at)
                   for at in before]
    integrator2 = [measure.interpolate(times, table["xdut.o2p"], at) - measure.interpolate(times, table["xdut.o2n"], at)
                   for at in before]
    summing = max(max(table["xdut.sum_p"]), max(table["xdut.sum_n"]))
    summing_low = min(min(table["xdut.sum_p"]), min(table["xdut.sum_n"]))
    plot(folder, times, table, edges, bits, period)
    return {
        "density_error": error,
        "density": density,
        "density_reference": measure.reference_density(env["accel_g"], a_fb),
        "swing_margin_v": margin,
        "excursion_nm": excursion,
        "hv_vgs_max_v": vgs,
        "hv_vgd_max_v": vgd,
        "hv_vds_max_v": vds,
        "int1_static_v": start_v1,
        "int1_drift_v": measure.drift(integrator1[1:], DRIFT_PERIODS),
        "int2_drift_v": measure.drift(integrator2[1:], DRIFT_PERIODS),
        "int1_window_mean_v": sum(integrator1[-WINDOW:]) / WINDOW,
        "int2_window_mean_v": sum(integrator2[-WINDOW:]) / WINDOW,
        "sum_peak_v": summing,
        "sum_low_v": summing_low,
        "mos_devices": mos_count(),
        "iterations_per_period": counts["iterations"] / (CYCLES + RESET_NS * 1e-9 / period),
        "accepted_per_period": counts["accepted"] / (CYCLES + RESET_NS * 1e-9 / period),
    }, cpu, (worst, side, vgs_device, vgd_device, vds_device)


def plot(folder, times, table, edges, bits, period):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    micro = [time * 1e6 for time in times]
    axes[0].step([edge * 1e6 for edge in edges], bits, where="post", linewidth=0.7)
    axes[0].set_ylabel("held bit")
    axes[1].plot(micro, [p - n for p, n in zip(table["xdut.o1p"], table["xdut.o1n"])], linewidth=0.6, label="integrator1")
    axes[1].plot(micro, [p - n for p, n in zip(table["xdut.o2p"], table["xdut.o2n"])], linewidth=0.6, label="integrator2")
    axes[1].set_ylabel("output (V, diff.)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(micro, table["xnm"], linewidth=0.6)
    axes[2].set_ylabel("mass x (nm)")
    axes[2].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(folder / "loop.png", dpi=80)
    plt.close(figure)


def main():
    env = environment()
    folder = env["dir"]
    path_figures, stress, cpu_fbpath = feedback_path(env, folder)
    a_fb = path_figures["a_fb_g"]
    for name, value in path_figures.items():
        print(f"{'fbpath_' if name.startswith(('hv_', 'sum_')) else ''}{name} = {value:.5g}")
    print(f"# feedback path: {stress}")
    print(f"cpu_fbpath_min = {cpu_fbpath / 60:.3g}")
    if CYCLES == 0:
        return
    figures, cpu_loop, worst = whole_loop(env, folder, a_fb)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_loop_min = {(cpu_loop - cpu_fbpath) / 60:.4g}")
    print(f"# swing set by {worst[0]} ({worst[1]} rail), |vgs| by {worst[2]}, |vgd| by {worst[3]}, |vds| by {worst[4]}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"loop: {error}")
