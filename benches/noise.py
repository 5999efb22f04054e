#!/usr/bin/env python3
# capmon reading noise testbench

import math
import re
from pathlib import Path

import numpy as np

import harness
from capmon.netlist import c2_capacitance_paths, devices, node_path, ring_bias_chain

# production gate of the sequencer, 15,000 clock cycles
GATE_CYCLES = 15000
WINDOW_CYCLES = 25
# step of the switched capacitor's equivalent resistance for the bias current's slope
R_STEP = 0.01
LEADERS = 6

# ngspice's devices are silent in transient and it has no periodic noise analysis, so the
# clocked core is replaced by its continuous-time equivalent. The switched capacitor becomes a
# noiseless resistor that carries the bias current measured in a transient of the drawn core,
# and the ring's bias chain drives its starve devices, whose drains are held at mid-supply.
NOISE_DECK = """* capmon reading noise {name}
.include {header}
.include {netlist}
{chain}
vsup vdd 0 dc {vdd} ac 1

* core with both phases off, its switched capacitor as a noiseless resistor
xcore vdd 0 0 vdd 0 vdd 0 vbp vbn capmon_core
rsc vdd {s_node} {resistance:.6e} noisy=0

* ring's bias chain, starve drains held at mid-supply
xchain vdd 0 vbp vbn {chain_ports} capmon_ring_bias
{holds}
{sums}
rsum isum 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{run}
.endc
.end
"""

STAGES = ("bottom1", "bottom2", "bottom3", "top1", "top2", "top3")


def transfer(frequency, gate):
    """Power transfer from a spectrum to the difference of two consecutive gate means."""
    x = np.pi * frequency * gate
    return 4 * np.sin(x) ** 2 * np.sinc(frequency * gate) ** 2


def gate_pair_variance(frequency, density, gate):
    """Variance of the difference of two consecutive gate means, for an ngspice density in per rtHz.

    The spectrum is interpolated on log axes, and below 50 times the gate rate it is
    integrated on a linear grid fine enough for the transfer's ripple, above on the
    transfer's mean of 1.5 / (pi f T)^2.
    """
    power = np.maximum(np.asarray(density, float) ** 2, 1e-300)
    log_f = np.log(frequency)
    knee = 50 / gate

    def spectrum(f):
        return np.exp(np.interp(np.log(f), log_f, np.log(power)))

    fine = np.linspace(frequency[0], knee, 20000)
    low = np.trapezoid(spectrum(fine) * transfer(fine, gate), fine)
    coarse = np.geomspace(knee, frequency[-1], 2000)
    high = np.trapezoid(spectrum(coarse) * 1.5 / (np.pi * coarse * gate) ** 2, coarse)
    return low + high


def read_spectra(path):
    """Columns of `wrdata all` in plot noise1, whose frequency scale is written twice."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header, rows = lines[0], lines[1:]
    if header[:2] != ["frequency", "frequency"] or not rows:
        raise harness.BenchError(f"{path}: not a noise1 record of wrdata all")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(header):
        raise harness.BenchError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(header) if index != 1}


def printed(log, name):
    """Values of `print name` lines in an ngspice log, in order."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    values = [float(value) for value in pattern.findall(log)]
    if not values:
        raise harness.BenchError(f"the log prints no {name}")
    return values


def write_deck(env, name, text, chain, chain_ports, s_node, resistance, sums, run):
    vdd = env["vdd"]
    holds = "\n".join(f"vsense_{port} {port} 0 {vdd / 2:.4f}" for port in chain_ports)
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(NOISE_DECK.format(
        name=name, header=env["header"], netlist=env["netlist"], chain=chain, vdd=vdd,
        s_node=s_node, resistance=resistance, chain_ports=" ".join(chain_ports), holds=holds,
        sums=sums, run=run))


def describe(found, path):
    """A device of the core or the ring's chain, by its model and nets."""
    top, _, inner = path.partition(".")
    if top == harness.BENCH_CORE:
        for device in found:
            if device.path == inner.lower():
                model = device.model.replace("sky130_fd_pr__", "")
                return f"{path} ({model}, nets {' '.join(device.nodes[:3])})"
    return path


def main():
    env = harness.environment()
    plan = harness.timing(env)
    netlist = Path(env["netlist"])
    text = netlist.read_text()
    core = harness.BENCH_CORE
    s_node = node_path(text, core, "S")
    chain, chain_ports = ring_bias_chain(text)
    gate = GATE_CYCLES * harness.CLOCK_PERIOD

    # bias point of the switched capacitor, from a transient of the drawn core
    start = plan.core_first_window
    wave = harness.simulate_core(env, "noise_bias", netlist, start + WINDOW_CYCLES * harness.CLOCK_PERIOD
                                 + harness.TAIL, save=f"v(vdd) v({s_node})",
                                 options=harness.FAST_OPTIONS)
    t = wave["time"]
    bias = harness.cycle_mean(t, wave["i(vcopy)"], start, WINDOW_CYCLES)
    drop = harness.cycle_mean(t, wave["v(vdd)"] - wave[f"v({s_node})"], start, WINDOW_CYCLES)
    resistance = drop / bias
    print(f"noise: switched capacitor carries {bias * 1e6:.4f} uA across {drop * 1e3:.2f} mV, "
          f"{resistance / 1e3:.1f} kOhm", flush=True)

    # operating currents of the starve devices at R and at R(1 + R_STEP), and C2's units
    unit_paths = c2_capacitance_paths(text, core)
    sense = " ".join(f"i(vsense_{stage})" for stage in STAGES)
    run = "\n".join([
        "op", f"print {sense}", *(f"print {path}" for path in unit_paths),
        f"alter rsc = {resistance * (1 + R_STEP):.6e}", "op", f"print {sense}"])
    write_deck(env, "noise_op", text, chain, chain_ports, s_node, resistance, "", run)
    harness.run_ngspice(env["dir"], "noise_op", pause=harness.CORE_PAUSE)
    log = (env["dir"] / "noise_op.log").read_text(errors="replace")
    currents = {}
    for stage in STAGES:
        values = printed(log, f"i(vsense_{stage})")
        if len(values) != 2 or not all(values):
            raise harness.BenchError(f"expected two nonzero operating currents of {stage}, read {values}")
        currents[stage] = values
    capacitance = sum(printed(log, path)[0] for path in unit_paths)
    total = [sum(abs(values[index]) for values in currents.values()) for index in (0, 1)]
    slope = -math.log(total[1] / total[0]) / math.log(1 + R_STEP)
    # Ceff = 1 / (f_clk R) in the equivalent, and C is a share C / Ceff of it
    share = capacitance * resistance / harness.CLOCK_PERIOD
    sensitivity = slope * share
    print(f"noise: C2 {capacitance * 1e15:.2f} fF is {share:.3f} of the equivalent capacitance, "
          f"dlnI/dlnR {-slope:.4f}, so dlnI/dlnC {sensitivity:.4f}", flush=True)

    # mean relative current of the six starve devices into isum
    sums = "\n".join(f"fsum_{stage} 0 isum vsense_{stage} {1 / (len(STAGES) * currents[stage][0]):.8e}"
                     for stage in STAGES)
    run = "\n".join([
        "noise v(isum) vsup dec 20 0.1 100meg 1", "setplot noise1", "wrdata noise_spectrum.dat all"])
    write_deck(env, "noise", text, chain, chain_ports, s_node, resistance, sums, run)
    harness.run_ngspice(env["dir"], "noise", pause=harness.CORE_PAUSE)
    spectra = read_spectra(env["dir"] / "noise_spectrum.dat")
    frequency = spectra["frequency"]
    density = spectra["onoise_spectrum"]
    variance = gate_pair_variance(frequency, density, gate)
    relative = math.sqrt(variance)

    # largest contributions, each device's total and its flicker part
    # wrdata names a device's part NAME.1overf, NAME.id and so on
    names = [name for name in spectra if name.startswith("onoise.")]
    totals = [name for name in names if not any(name.startswith(other + ".") for other in names)]
    shares = sorted(((gate_pair_variance(frequency, spectra[name], gate) / variance, name) for name in totals),
                    reverse=True)
    flicker = sum(gate_pair_variance(frequency, spectra[name], gate) for name in names
                  if name.endswith(".1overf")) / variance
    found = devices(text)
    print(f"noise: an estimate from .noise of the continuous-time equivalent, since ngspice's "
          f"devices are silent in transient; two gates of {gate * 1e6:.0f} us", flush=True)
    print(f"noise: flicker is {100 * flicker:.1f}% of the variance; largest devices:", flush=True)
    for fraction, name in shares[:LEADERS]:
        path = name[len("onoise."):].split(".", 1)[1]
        device = describe(found, path.rsplit(".", 1)[0])
        print(f"noise:   {100 * fraction:5.1f}%  {device}", flush=True)
    at_1k = float(np.exp(np.interp(np.log(1e3), np.log(frequency), np.log(density))))
    harness.emit("current_ppm_rthz_1k", 1e6 * at_1k)
    harness.emit("current_ppm", 1e6 * relative)
    harness.emit("dlni_dlnc", sensitivity)
    harness.emit("reading_pct", 100 * relative / sensitivity)


if __name__ == "__main__":
    harness.run_bench(main)
