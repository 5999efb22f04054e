#!/usr/bin/env python3
# capmon whole circuit with its sequencer testbench

import re
import shutil
import subprocess

import numpy as np

import harness
from harness import measure

DCC = 0.02
GATE_CYCLES = 50
RESET_NS = 100.0
# the clock reaches full swing about 0.5 us into the supply ramp, and start follows
START = 0.6e-6
# Each handshake takes about six ring periods, 1 us at the slowest corner.
HANDSHAKE = 1.0e-6

# SEL comes from the sequencer in Icarus, through the testbench's usual kit buffer.
# One threshold and no band between, since a level inside the band reads X and each edge
# through it gave the sequencer two rising edges. The delays are 1 ps, so gate and ring
# edges keep the order they have in the waveform.
SEQUENCER = """.model to_logic adc_bridge(in_low={level} in_high={level} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["{image}"]
aclk [clk pad] [clk_logic ring_logic] to_logic
aseq [clk_logic ring_logic] [sel_logic gate_logic done_logic error_logic] sequencer
asel [sel_logic gate_logic done_logic] [sel_src gate done] to_analog"""

# ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE device,
# which doubled the CPU of the macro. The bridges and the sequencer need no such step.
BEFORE = """set xtrtol=7
stop when v(done) > {level}"""

GATE = re.compile(r"cosim: gate (open|close) ([\d.]+) ns sel (\d)")
DONE = re.compile(r"cosim: done ([\d.]+) ns n1 (\d+) n2 (\d+) diff (-?\d+) flag (\d)")


def rtl_parameter(name):
    """Default of one of the sequencer's parameters, read from its source."""
    text = (harness.ROOT / "rtl" / "capmon_seq.sv").read_text()
    match = re.search(rf"parameter int {name} = (\d+)", text)
    if match is None:
        raise harness.BenchError(f"capmon_seq has no parameter {name}")
    return int(match.group(1))


def compile_sequencer(folder):
    if shutil.which("iverilog") is None:
        raise harness.BenchError("iverilog is not installed")
    image = folder / "whole_seq.vvp"
    # the wrapper goes first, so that its timescale covers the sequencer too
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                            f"-Pcapmon_seq_cosim.GATE_CYCLES={GATE_CYCLES}",
                            f"-Pcapmon_seq_cosim.RESET_NS={RESET_NS}",
                            str(harness.ROOT / "benches" / "capmon_seq_cosim.sv"),
                            str(harness.ROOT / "rtl" / "capmon_seq.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise harness.BenchError(f"iverilog failed on the sequencer:\n{build.stdout}{build.stderr}")
    return image


def main():
    env = harness.environment()
    folder = env["dir"]
    cells = harness.netlist_with_c2(env, DCC, "plus")
    image = compile_sequencer(folder)

    # reset wait, two gates with their handshakes and the wait after SEL
    cycle = harness.CLOCK_PERIOD
    settle_reset = rtl_parameter("SETTLE_RESET_CYCLES")
    settle_select = rtl_parameter("SETTLE_SELECT_CYCLES")
    first_gate = START + max(settle_reset, settle_select) * cycle
    tstop = first_gate + 2 * (GATE_CYCLES * cycle + HANDSHAKE) + settle_select * cycle + 0.3e-6

    level = harness.threshold(env)
    data = harness.simulate(env, "whole", cells, tstop, save="v(sel) v(gate) v(done)",
                            options=harness.FAST_OPTIONS, before=BEFORE.format(level=level),
                            sel_source=SEQUENCER.format(level=level, vdd=env["vdd"], image=image))
    log = (folder / "whole.log").read_text(errors="replace")

    # gate edges and counts as the sequencer reported them
    edges = [(kind, float(time) * 1e-9, int(sel)) for kind, time, sel in GATE.findall(log)]
    done = DONE.findall(log)
    if len(done) != 1:
        raise harness.BenchError(f"the sequencer reported {len(done)} results, not one")
    _, n1, n2, diff, error = done[0]
    n1, n2, diff, error = int(n1), int(n2), int(diff), int(error)
    if error:
        raise harness.BenchError(f"the sequencer ended with its error flag (n1 {n1}, n2 {n2})")
    opens = [(time, sel) for kind, time, sel in edges if kind == "open"]
    closes = [(time, sel) for kind, time, sel in edges if kind == "close"]
    if [sel for _, sel in opens] != [0, 1] or [sel for _, sel in closes] != [0, 1]:
        raise harness.BenchError(f"expected one gate with C1 and one with C2, got {edges}")

    # OUT's rising edges in the waveform between the same gate edges
    rising = measure.crossings(data["time"], data["v(pad)"], level)
    counted = [int(np.count_nonzero((rising > start) & (rising <= stop)))
               for (start, _), (stop, _) in zip(opens, closes)]
    print(f"whole: sequencer n1 {n1} n2 {n2} diff {diff}, waveform {counted[0]} and {counted[1]}",
          flush=True)

    harness.emit("count_error", abs(counted[0] - n1))
    harness.emit("count_error", abs(counted[1] - n2))
    harness.emit("n1", n1)
    harness.emit("n2", n2)
    harness.emit("diff", diff)
    harness.emit("gate_us", (closes[0][0] - opens[0][0]) * 1e6)


if __name__ == "__main__":
    harness.run_bench(main)
