# Whole-macro testbench harness

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from capmon import measure  # noqa: E402
from capmon.netlist import resize_instance  # noqa: E402
from capmon.wave import read_wrdata  # noqa: E402

# MIM dw of the kit's model at each capacitance corner, in um
MIM_DW = {"nom": 0.15, "typ": 0.15, "high": 0.245, "low": 0.055}

# the resized unit of C2, one of its two units
C2_UNIT = "xc2a"
C2_UNITS = 2
C2_ELEMENT = "@c.xdut.xcore.xpair.xc2a.c1[capacitance]"

# The default chgtol of 10 fC exceeds the 6 fC that C moves each cycle, and the ring then
# read 12% fast at reltol 1e-3. At 3e-16 it agrees with 1e-16 to 1e-5.
OPTIONS = "reltol=1e-3 chgtol=3e-16 klu"
MAXSTEP = "0.2n"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CLOCK_PERIOD = 20e-9
# run past the last window, so that rounding never leaves it outside the record
TAIL = 0.1e-6
SUPPLY_RESISTANCE = 10

DECK = """* capmon {name} testbench
.include {header}
.include {netlist}
.include {top}
{extra}
* supplies through a small series resistance
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd {rsup}
vdrv drv 0 pwl(0 0 {ramp} {vdd})
vpad vpad 0 {vdd}

* clock and select through kit buffers
vclk clk_src 0 pulse(0 {vdd} {clk_start} 100p 100p 9.9n 20n)
xbclk clk_src 0 0 drv drv clk sky130_fd_sc_hd__buf_2
vsel sel_src 0 pwl({sel_pwl})
xbsel sel_src 0 0 drv drv sel sky130_fd_sc_hd__buf_2

* macro and pad buffer into 2 pF
xdut vdd 0 clk sel out capmon
xpad out 0 0 vpad vpad pad sky130_fd_sc_hd__buf_16
cpad pad 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save v(pad) i(vsup) {save}
{run}
wrdata {wave} v(pad) i(vsup) {save}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "cap": os.environ.get("SIGNOFF_CAP", "nom") or "nom",
    }


def mim_dw(env):
    try:
        return MIM_DW[env["cap"]]
    except KeyError:
        raise BenchError(f"unknown capacitance corner {env['cap']!r}") from None


def netlist_with_c2(env, dcc, tag):
    """Copy of the netlist under test with C2 changed by dcc, through one resized unit."""
    text = Path(env["netlist"]).read_text()
    if dcc != 0:
        text = resize_instance(text, C2_UNIT, dcc, units=C2_UNITS, dw=mim_dw(env))
    path = env["dir"] / f"cells_{tag}.spice"
    path.write_text(text)
    return path


def sel_pwl(vdd, edges):
    """PWL points for SEL: edges is a list of (time, level) with 200 ps transitions."""
    points = ["0 0"]
    level = 0.0
    for when, new in edges:
        points.append(f"{when:.6e} {level}")
        level = vdd if new else 0.0
        points.append(f"{when + 200e-12:.6e} {level}")
    return " ".join(points)


def run_ngspice(folder, name):
    """Run folder/name.sp in batch mode; any error in the log fails the bench."""
    # set the kit's ngspice behaviour, as signoff does for its own decks
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "rror" in text or "aborted" in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}):\n{tail}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"{name}: ngspice took {cpu:.1f} s CPU, {time.time() - started:.1f} s wall", flush=True)


def run_lines(tstop, maxstep, alters):
    """Control lines of one transient that changes C2 at the given times.

    Each alter (time, factor) scales the capacitance of C2's resized unit to factor times
    its netlist value, which is what the kit's model gives a unit of (1 + 2 dC/C) times the
    area. One breakpoint is set at a time, because a condition that stays true stops every step.
    """
    lines = []
    if alters:
        lines.append(f"let c2_unit = {C2_ELEMENT}")
    for index, (when, factor) in enumerate(alters):
        lines.append(f"stop when time > {when:.6e}")
        lines.append(f"tran 0.1n {tstop:.6e} 0 {maxstep}" if index == 0 else "resume")
        lines.append(f"alter {C2_ELEMENT} = c2_unit * {factor:.10f}")
        lines.append("delete all")
    lines.append("resume" if alters else f"tran 0.1n {tstop:.6e} 0 {maxstep}")
    return "\n".join(lines)


def simulate(env, name, netlist, tstop, ramp_us=1.0, clk_start_us=0.0, sel_edges=(),
             extra="", save="", maxstep=MAXSTEP, options=OPTIONS, alters=()):
    """Write and run one whole-macro transient, return its waveforms."""
    folder = env["dir"]
    wave = folder / f"{name}.dat"
    deck = folder / f"{name}.sp"
    vdd = env["vdd"]
    deck.write_text(DECK.format(
        name=name, header=env["header"], netlist=netlist, top=ROOT / "netlist" / "capmon.spice",
        extra=extra, ramp=f"{max(ramp_us, 1e-3) * 1e-6:.6e}", vdd=vdd, rsup=SUPPLY_RESISTANCE,
        clk_start=f"{clk_start_us * 1e-6:.6e}", sel_pwl=sel_pwl(vdd, sel_edges),
        options=options, save=save, run=run_lines(tstop + TAIL, maxstep, alters), wave=wave.name))
    run_ngspice(folder, name)
    return read_wrdata(wave, breakpoints=True)


CORE_DECK = """* capmon core {name} testbench
.include {header}
.include {netlist}
{extra}
* supply through a small series resistance
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd {rsup}
vdrv drv 0 pwl(0 0 {ramp} {vdd})

* clock and select through kit buffers
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xbclk clk_src 0 0 drv drv clk sky130_fd_sc_hd__buf_2
vsel sel_src 0 pwl({sel_pwl})
xbsel sel_src 0 0 drv drv sel sky130_fd_sc_hd__buf_2
xclk vdd 0 clk ph1 ph1b ph2 ph2b capmon_clkgen
xcore vdd 0 ph1 ph1b ph2 ph2b sel vbp vbn capmon_core
cw_ph1 ph1 0 8f
cw_ph1b ph1b 0 8f
cw_ph2 ph2 0 8f
cw_ph2b ph2b 0 8f

* the ring's input legs as load, and a copy of MN2 that reads the bias current
xleg_n vp_leg vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vleg_n vdd vp_leg 0.9
xleg_p vn_leg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vleg_p vn_leg 0 0.7
xcopy vcopy vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcopy vdd vcopy 0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save i(vcopy) {save}
{run}
wrdata {wave} i(vcopy) {save}
.endc
.end
"""


def simulate_core(env, name, netlist, tstop, sel_edges=(), alters=(), extra="", save=""):
    """Write and run one transient of the clock generator and core, return its waveforms.

    The bias current is i(vcopy), the drain current of a copy of MN2.
    """
    folder = env["dir"]
    wave = folder / f"{name}.dat"
    vdd = env["vdd"]
    run = run_lines(tstop, MAXSTEP, alters).replace("@c.xdut.", "@c.")
    (folder / f"{name}.sp").write_text(CORE_DECK.format(
        name=name, header=env["header"], netlist=netlist, extra=extra, ramp="1e-6", vdd=vdd,
        rsup=SUPPLY_RESISTANCE, sel_pwl=sel_pwl(vdd, sel_edges), options=OPTIONS, save=save,
        run=run, wave=wave.name))
    run_ngspice(folder, name)
    return read_wrdata(wave, breakpoints=True)


def cycle_mean(t, values, start, cycles):
    """Mean over whole clock cycles, by the trapezoid rule on the simulator's own points."""
    stop = start + cycles * CLOCK_PERIOD
    if t[0] > start or t[-1] < stop:
        raise BenchError(f"record does not cover {start:.3e} to {stop:.3e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    samples = np.concatenate([[np.interp(start, t, values)], values[inside],
                              [np.interp(stop, t, values)]])
    return float(np.trapezoid(samples, times) / (stop - start))


def threshold(env):
    return env["vdd"] / 2


def emit(name, value):
    """Print one figure for signoff."""
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"bench error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run_bench(main):
    """Run a command bench's main; every failure must end the bench non-zero."""
    try:
        main()
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")
    sys.exit(0)


def bias_windows(t, bias, ends, span, cycles):
    """Bias current over the two halves of span before each end, as (first, last) pairs."""
    return [(cycle_mean(t, bias, end - span, cycles), cycle_mean(t, bias, end - span / 2, cycles))
            for end in ends]


class Timing:
    """Run schedule at one corner, from the slowest ring frequency expected there."""

    # lowest ring frequency expected at each corner, with margin, in Hz
    F_LOW = {"tt": 7.5e6, "ss_cold": 6e6, "ff_hot": 7.5e6}
    # settling after a disturbance: ten times the 0.4 us closed-loop time constant seen at tt
    WAIT = 4e-6
    # start-up allowance after the supply ramp, ahead of the settling wait
    STARTUP = 2e-6
    # PH1 is high in the first half of the CLK period, PH2 in the second
    PH1_OFFSET = 5e-9
    PH2_OFFSET = 15e-9

    def __init__(self, env, ramp_us=1.0, clk_start_us=0.0):
        self.f_low = self.F_LOW.get(env["corner"], min(self.F_LOW.values()))
        self.wait = self.WAIT
        self.start = max(ramp_us, clk_start_us) * 1e-6
        self.first_window = self.start + self.STARTUP + self.WAIT
        self.ph1_offset = clk_start_us * 1e-6 + self.PH1_OFFSET
        self.ph2_offset = clk_start_us * 1e-6 + self.PH2_OFFSET

    def windows(self, periods, count=2):
        """Time that count windows of periods take at the lowest expected frequency, with margin."""
        return 1.1 * count * periods / self.f_low

    def first_sel(self, offset, periods=20):
        """A SEL edge on the clock grid, after two windows that follow the first settling."""
        earliest = self.first_window + self.windows(periods)
        cycles = int(earliest / CLOCK_PERIOD) + 1
        return cycles * CLOCK_PERIOD + (offset % CLOCK_PERIOD)


def timing(env, ramp_us=1.0, clk_start_us=0.0):
    return Timing(env, ramp_us, clk_start_us)


def sweep(env, name, cells, fractions, periods=20, step_wait=None, extra="", count=2,
          maxstep=MAXSTEP):
    """Ring frequency with C2 selected at each dC/C in fractions, in one transient.

    The first point settles from the supply ramp, each later one after C2's unit is
    altered. Returns, for each point, the last window's frequency and the relative
    change between its last two windows.
    """
    plan = timing(env)
    step_wait = plan.wait if step_wait is None else step_wait
    first_span = plan.windows(periods)
    span = plan.windows(periods, count)
    sel_time = 10 * CLOCK_PERIOD + plan.ph1_offset
    starts = [plan.first_window]
    alters = []
    for dcc in fractions[1:]:
        change = starts[-1] + (first_span if len(starts) == 1 else span)
        alters.append((change, 1 + C2_UNITS * dcc))
        starts.append(change + step_wait)
    tstop = starts[-1] + span
    first = 1 + C2_UNITS * fractions[0]
    if fractions[0] != 0:
        alters.insert(0, (plan.start, first))
    wave = simulate(env, name, cells, tstop, sel_edges=[(sel_time, 1)], alters=alters, extra=extra,
                    maxstep=maxstep)

    results = []
    level = threshold(env)
    for index, start in enumerate(starts):
        stop = start + (first_span if index == 0 else span)
        if index == 0 or count > 1:
            windows = measure.window_frequencies(wave["time"], wave["v(pad)"], level, start, periods,
                                                 stop=stop, fit=True)
            results.append((windows[-1], abs(windows[-1] / windows[-2] - 1)))
        else:
            frequency = measure.mean_frequency(wave["time"], wave["v(pad)"], level, start, stop,
                                               min_periods=periods, fit=True)
            results.append((frequency, 0.0))
    return results
