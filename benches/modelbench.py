# Block simulations and Icarus runs for the real-number model

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import harness
from capmon import model

# dC/C of C2 for the bias fit, nominal first so that start-up is timed at C0
CORE_FRACTIONS = [0.0, -0.05, -0.10, 0.05, 0.10]
# ring currents for the transfer fit, as shares of the fitted I0
RING_SHARES = [0.88, 1.0, 1.12]

# The fit needs each point to about 1e-4 of its current, far looser than the sweeps, so the
# core runs at reltol 1e-3, with waits of seven lag time constants and one window a point.
CORE_WAIT = 2.5e-6
CORE_CYCLES = 25

# kit's MIM capacitance per area in F/um^2 at each capacitance corner
MIM_CA = {"nom": 2.0e-15, "typ": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
UNIT_UM = 3.39

RING_SETTLE = 1.5e-6
RING_PERIODS = 20

RING_DECK = """* capmon ring {name} testbench
.include {header}
.include {netlist}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd {rsup}
vpad vdd_pad 0 {vdd}

* stand-in bias through copies of MN2 and MP1
ibn vdd vbn {current:.6e}
xmn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp vbp 0 {current:.6e}
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9

* ring and pad buffer
xring vdd 0 vbp vbn out capmon_ring
xpad out 0 0 vdd_pad vdd_pad pad sky130_fd_sc_hd__buf_16
cpad pad 0 2p

* kick the ring off its symmetric operating point
.ic v(xring.a1)=0 v(xring.b1)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save v(pad)
tran 0.1n {tstop:.6e} 0 {maxstep}
wrdata {wave} v(pad)
.endc
.end
"""


def nominal_capacitance(env):
    """Capacitance of one capacitor of two units at the corner, as the kit's model gives it."""
    cap = env["cap"]
    if cap not in MIM_CA:
        raise harness.BenchError(f"unknown capacitance corner {cap!r}")
    return 2 * MIM_CA[cap] * (UNIT_UM + harness.mim_dw(env)) ** 2


def cycle_means(t, values, start, stop):
    """Mean of values over each whole clock cycle from start to stop."""
    count = int((stop - start) / harness.CLOCK_PERIOD)
    times = start + harness.CLOCK_PERIOD * (np.arange(count) + 0.5)
    means = [harness.cycle_mean(t, values, start + k * harness.CLOCK_PERIOD, 1) for k in range(count)]
    return times, np.array(means)


def core_sweep(env, name, cells):
    """Bias current at each C2 of CORE_FRACTIONS, with the start-up and lag of the first step."""
    plan = harness.timing(env)
    span = CORE_CYCLES * harness.CLOCK_PERIOD
    c0 = nominal_capacitance(env)

    ends = [plan.core_first_window + span]
    for _ in CORE_FRACTIONS[1:]:
        ends.append(ends[-1] + CORE_WAIT + span)
    alters = [(end, 1 + harness.C2_UNITS * dcc) for end, dcc in zip(ends, CORE_FRACTIONS[1:])]
    sel_edges = [(10 * harness.CLOCK_PERIOD + plan.ph1_offset, 1)]
    print(f"{name}: core at dC/C {', '.join(f'{d:+.2f}' for d in CORE_FRACTIONS)}", flush=True)
    wave = harness.simulate_core(env, name, cells, ends[-1] + 0.1e-6, sel_edges, alters,
                                 options=harness.FAST_OPTIONS)
    t = wave["time"]
    bias = wave["i(vcopy)"]

    # settled current of each point from its last window
    currents = np.array([harness.cycle_mean(t, bias, end - span, CORE_CYCLES) for end in ends])
    capacitance = c0 * (1 + np.array(CORE_FRACTIONS))

    # lag from the first step, start-up from power-up at C0
    times, means = cycle_means(t, bias, ends[0] - span, ends[1] - span)
    tau = model.fit_lag(times, means, ends[0], currents[1])
    times, means = cycle_means(t, bias, 0.0, ends[0])
    t_start = model.dead_time(model.rise_time(times, means, currents[0]), tau)
    return capacitance, currents, tau, t_start, c0


def ring_point(env, name, cells, current, plan):
    folder = env["dir"]
    wave = folder / f"{name}.dat"
    tstop = RING_SETTLE + plan.windows(RING_PERIODS, count=1) + harness.TAIL
    (folder / f"{name}.sp").write_text(RING_DECK.format(
        name=name, header=env["header"], netlist=cells, vdd=env["vdd"],
        rsup=harness.SUPPLY_RESISTANCE, current=current, options=harness.FAST_OPTIONS,
        tstop=tstop, maxstep=harness.MAXSTEP, wave=wave.name))
    harness.run_ngspice(folder, name, pause=harness.CORE_PAUSE)
    data = harness.read_wrdata(wave)
    return harness.measure.mean_frequency(data["time"], data["v(pad)"], harness.threshold(env),
                                          RING_SETTLE, min_periods=RING_PERIODS, fit=True)


def ring_sweep(env, name, cells, i0):
    """Ring frequency at each share of i0 in RING_SHARES, one transient a point, side by side."""
    plan = harness.timing(env)
    currents = [share * i0 for share in RING_SHARES]
    print(f"{name}: ring at {', '.join(f'{i * 1e6:.4f}' for i in currents)} uA", flush=True)
    with ThreadPoolExecutor(len(currents)) as pool:
        jobs = [pool.submit(ring_point, env, f"{name}_{k}", cells, current, plan)
                for k, current in enumerate(currents)]
        frequencies = [job.result() for job in jobs]
    return np.array(currents), np.array(frequencies)


def fit(env, name, cells):
    """Fit every parameter of the model at the corner; returns them by their model names."""
    capacitance, currents, tau, t_start, c0 = core_sweep(env, f"{name}_core", cells)
    bias = model.fit_bias(capacitance, currents, c0)
    print(f"{name}: I0 {bias.i0 * 1e6:.5f} uA, n {bias.n:.4f}, Cp {bias.cp * 1e15:.3f} fF, "
          f"rms {bias.rms:.2e}, lag {tau * 1e6:.4f} us, dead time {t_start * 1e6:.4f} us", flush=True)
    ring_currents, frequencies = ring_sweep(env, f"{name}_ring", cells, bias.i0)
    ring = model.fit_ring(ring_currents, frequencies, bias.i0)
    print(f"{name}: f0 {ring.f0 / 1e6:.5f} MHz, g {ring.g:.4f}, rms {ring.rms:.2e}", flush=True)
    return {
        "C0_F": c0, "CP_F": bias.cp, "N_EXP": bias.n, "I0_A": bias.i0, "F0_HZ": ring.f0,
        "G_EXP": ring.g, "T_START_S": t_start, "TAU_S": tau,
    }


def params_text(corner, params, source):
    lines = [f"// capmon model parameters at {corner}", f"// {source}"]
    lines += [f"localparam real CAPMON_{key} = {value:.9e};" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def icarus_frequencies(env, name, params, dcc):
    """Model frequencies at C2 of C0, C0 (1 + dcc) and C0 (1 - dcc), from Icarus."""
    include = env["dir"] / f"{name}_params.svh"
    include.write_text(params_text(env["corner"], params, "fitted by this bench run"))
    return model.icarus_frequencies(harness.ROOT, include, dcc, env["dir"])


def model_alpha(f0, f_plus, f_minus, dcc):
    """Alpha over the span from -dcc to +dcc, and its two halves."""
    span = math.log(f_plus / f_minus) / math.log((1 + dcc) / (1 - dcc))
    return span, math.log(f_plus / f0) / math.log(1 + dcc), math.log(f_minus / f0) / math.log(1 - dcc)
