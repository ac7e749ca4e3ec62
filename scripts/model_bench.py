import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import model_params as measure
from waveform import DataError, Waveform, print_figures, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
LIGHT = 50e-6                    # the step bench's loads
HEAVY = 1e-3
DRAIN_STEP = 0.01                # VOUT lower in model_gate.sp's second sweep


class Bench:
    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DataError(f"not set: {', '.join(missing)} (run through signoff)")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        (self.folder / ".spiceinit").write_text(SPICE_INIT)

    def spice(self, name, **params):
        """Run benches/NAME.sp with the corner, the cells and params, and return its printed values."""
        lines = (BENCHES / f"{name}.sp").read_text().splitlines()
        lines = [f".include {BENCHES / line.split()[1]}" if line.lower().startswith(".include ")
                 and not os.path.isabs(line.split()[1]) else line for line in lines]
        inserted = [f".include {self.header}", f".include {self.netlist}"]
        inserted += [f".param {key}={value:.9g}" for key, value in params.items()]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines[:1] + inserted + lines[1:]) + "\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise DataError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
        for line in (result.stdout + result.stderr).splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise DataError(f"ngspice reported on {name}.sp: {line.strip()}")
        values = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise DataError(f"{name}.sp printed a garbled value: {line.strip()}") from None
        return values

    def data(self, name, scale):
        return Waveform(str(self.folder / name), scale)


def need(values, name, deck):
    if name not in values:
        raise DataError(f"{deck} printed no {name}")
    return values[name]


def table_lines(prefix, values):
    return [(f"{prefix}_{index:03d}", value) for index, value in enumerate(values)]


def parameters(bench, light, heavy):
    vdd = bench.vdd

    # PASS DEVICE, REPLICA, DIVIDER AND LOAD
    vout_level = 1.2
    gate = bench.spice("model_gate", vout_level=vout_level)
    sweep = bench.data("model_gate.txt", "v-sweep")
    drain = bench.data("model_gate_low.txt", "v-sweep")
    load = bench.data("model_load.txt", "frequency")
    source_gate = vdd - sweep.scale[::-1]
    pass_current = sweep.real("pass")[::-1]
    replica_current = sweep.real("replica")[::-1]
    pass_low = drain.real("pass_low")[::-1]
    divider_current = need(gate, "divider_current", "model_gate")
    divider_ratio = need(gate, "divider_tap", "model_gate") / vout_level
    gate_light = vdd - measure.level_for(source_gate, pass_current, light + divider_current)
    gate_heavy = vdd - measure.level_for(source_gate, pass_current, heavy + divider_current)
    working = source_gate >= vdd - gate_heavy
    pass_slope = float(np.median((pass_low[working] - pass_current[working]) / pass_current[working] / DRAIN_STEP))
    load_cap = measure.shunt_capacitance(load.scale, -load.complex("load"), low=1e4, high=3e4)

    # EXTRACTED CORE IN THE CLOSED LOOP
    core = bench.spice("model_core")
    n1_level = need(core, "n1_level", "model_core")
    fb_level = need(core, "fb_level", "model_core")
    fb_code15 = need(core, "fb_code15", "model_core")
    vref = need(core, "vref_level", "model_core")

    # COMPENSATION LEAF
    bench.spice("model_comp", n1_level=n1_level)
    comp = bench.data("model_comp.txt", "frequency")
    miller_res, miller_cap = measure.series_rc(comp.scale, comp.complex("branch"))

    # FIRST STAGE
    n1_node = bench.data("model_core_n1.txt", "frequency")
    stage1_cap = measure.driven_capacitance(n1_node.scale, n1_node.complex("n1"))
    fb = bench.data("model_core_fb.txt", "frequency")
    stage1_gm, _ = measure.first_stage(fb.scale, fb.complex("n1"), fb.complex("branch_node"),
                                       miller_cap, stage1_cap)
    stage1_gain = measure.dc_gain(fb.scale, fb.complex("n1"))
    trim_step_current = stage1_gm * (fb_level - fb_code15)
    if trim_step_current <= 0:
        raise DataError(f"code 15 does not need a lower fb than code 16 ({fb_code15:g} against {fb_level:g} V)")
    # n1 where the pair and trim give no net current, at code 16 outside calibration
    stage1_level = n1_level - stage1_gain * (fb_level - vref) + stage1_gain / stage1_gm * 0.5 * trim_step_current
    gate_node = bench.data("model_core_gate.txt", "frequency")
    gate_cap = measure.shunt_capacitance(gate_node.scale, -gate_node.complex("gate"))
    tap = bench.data("model_core_tap.txt", "frequency")
    divider_pole = measure.pole(tap.scale, tap.complex("tap"))

    # STAGE 2, CALIBRATION PULL-UP AND TAIL, FROM THE LEAVES
    stage = bench.spice("model_stage", gate_light=gate_light, gate_heavy=gate_heavy, n1_level=n1_level)
    sinks = bench.data("model_stage.txt", "v-sweep")
    cal_pullup = need(stage, "pullup", "model_stage")
    tail_current = measure.slew_current(need(stage, "tail_sink", "model_stage"),
                                        need(stage, "tail_source", "model_stage"))
    sink_mid = sinks.real("sink_mid")
    sink_heavy = sinks.real("sink_heavy")
    sink_light = sinks.real("sink_light")
    sink_output_conductance = float((sink_light - sink_mid)[np.argmin(np.abs(sinks.scale - n1_level))]
                                    / (gate_light - vdd / 2))
    stage1_low = float(sinks.scale[np.flatnonzero(sink_heavy < sink_heavy[0] * 0.99)[0]])
    stage1_high = vdd

    # FEEDFORWARD LEAF
    ffwd_values = bench.spice("model_ffwd", fb_level=fb_level)
    ffwd = bench.data("model_ffwd.txt", "frequency")
    ffwd_gain, ffwd_low, ffwd_high = measure.bandpass(ffwd.scale, ffwd.complex("ffwd"))

    values = [
        ("vin", vdd), ("vref", vref),
        ("stage1_gm", stage1_gm), ("stage1_gain", stage1_gain), ("stage1_cap", stage1_cap),
        ("stage1_level", stage1_level), ("stage1_low", stage1_low), ("stage1_high", stage1_high),
        ("tail_current", tail_current), ("trim_step_current", trim_step_current),
        ("sink_points", len(sinks.scale)), ("sink_start", sinks.scale[0]),
        ("sink_step", float(np.mean(np.diff(sinks.scale)))),
        ("sink_gate_mid", vdd / 2), ("sink_gate_heavy", gate_heavy), ("sink_gate_light", gate_light),
        ("cal_pullup", cal_pullup), ("sink_output_conductance", sink_output_conductance),
        ("gate_cap", gate_cap),
        ("pass_points", len(source_gate)), ("pass_start", source_gate[0]),
        ("pass_step", float(np.mean(np.diff(source_gate)))),
        ("pass_vout", vout_level), ("pass_slope", pass_slope),
        ("miller_res", miller_res), ("miller_cap", miller_cap),
        ("ffwd_gain", ffwd_gain), ("ffwd_current", need(ffwd_values, "sink", "model_ffwd")),
        ("ffwd_low_corner", ffwd_low), ("ffwd_high_corner", ffwd_high),
        ("ffwd_hold", need(ffwd_values, "hold_s", "model_ffwd")),
        ("load_cap", load_cap), ("divider_ratio", divider_ratio),
        ("divider_res", vout_level / divider_current), ("divider_pole", divider_pole),
    ]
    values += table_lines("sink_mid", sink_mid) + table_lines("sink_heavy", sink_heavy)
    values += table_lines("sink_light", sink_light)
    values += table_lines("pass_current", pass_current) + table_lines("replica_current", replica_current)
    return values


def main():
    parser = argparse.ArgumentParser(description="Model parameters from block runs, and the model's load step")
    parser.add_argument("--params-only", action="store_true",
                        help="write model.params and stop, printing no figure")
    arguments = parser.parse_args()
    bench = Bench()

    values = parameters(bench, LIGHT, HEAVY)
    params = bench.folder / "model.params"
    with open(params, "w") as handle:
        for name, value in values:
            handle.write(f"{name} {value:.9g}\n")
    if arguments.params_only:
        return

    # TRANSISTORS
    bench.spice("model_step")
    step = bench.data("model_step.txt", "time")
    transistors, *_ = measure.undershoot(step.scale, step.real("v(vout)"), 40e-6)

    # MODEL
    image = bench.folder / "model_step_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/lipreg_model.sv"),
                               str(BENCHES / "model_step_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise DataError(f"iverilog failed: {compiled.stderr.strip()}")
    record = bench.folder / "model_step_model.txt"
    plusargs = [f"+params={params}", f"+light={LIGHT:g}", f"+heavy={HEAVY:g}", "+settle=200e-6", f"+out={record}"]
    simulated = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (bench.folder / "model_step_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "FATAL" in simulated.stdout + simulated.stderr:
        raise DataError(f"the model's step failed: {(simulated.stdout + simulated.stderr).strip()[-300:]}")
    model_step = bench.data(record.name, "time")
    model, *_ = measure.undershoot(model_step.scale, model_step.real("v(vout)"), 0.0)

    figures = {"undershoot_error_pct": 100 * abs(model - transistors) / transistors,
               "undershoot_transistors_mv": 1000 * transistors, "undershoot_model_mv": 1000 * model}
    figures.update({name: value for name, value in values if not re.search(r"_\d{3}$", name)})

    # n1's wiring alone, printed beside stage1_cap
    netlist = Path(bench.netlist).read_text()
    figures["stage1_wiring_cap"] = measure.wiring_capacitance(netlist, "lipreg_erramp", "n1")
    print_figures(figures)


if __name__ == "__main__":
    run("model_bench.py", main)
