# Whole-macro testbench harness

import fcntl
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from capmon import measure  # noqa: E402
from capmon.netlist import c2_element, resize_instance  # noqa: E402
from capmon.wave import read_wrdata  # noqa: E402

# MIM dw of the kit's model at each capacitance corner, in um
MIM_DW = {"nom": 0.15, "typ": 0.15, "high": 0.245, "low": 0.055}

# C2's units, found by their top-plate net T2, and the core's instance in each testbench
C2_UNITS = 2
MACRO_CORE = "xdut.xcore"
BENCH_CORE = "xcore"

# The default chgtol of 10 fC exceeds the 6 fC that C moves each cycle, and the ring then
# read 12% fast. At reltol 3e-4 a smaller maximum step than 0.2 ns adds error instead of
# removing it (design notes, time-step study).
OPTIONS = "reltol=3e-4 chgtol=3e-16 klu"
# The function testbench's settle figure is the difference of two 20-period windows, and at
# reltol 3e-4 it read 10.5 ppm at ff_hot where reltol 1e-5 reads 2.4 to 3.3 ppm. reltol 1e-4
# reads 3.4 ppm there, for about 1.4 times the CPU.
SETTLE_OPTIONS = "reltol=1e-4 chgtol=3e-16 klu"
# Figures with limits far above the 40 to 130 ppm of window noise that reltol 1e-3 leaves
# (alpha, the offset testbench) run at it, for 0.6 times the CPU; at tt it moved f by
# 10 ppm and alpha by 0.4%.
FAST_OPTIONS = "reltol=1e-3 chgtol=3e-16 klu"
MAXSTEP = "0.2n"
# Accuracy is judged against reltol 1e-5, which agrees with itself from 0.2 to 0.5 ns within
# 81 ppm in f and 0.006% in alpha at tt; a smaller step at reltol 3e-4 adds error instead
# (design notes, numerical error of the testbenches).
REFERENCE_OPTIONS = "reltol=1e-5 chgtol=3e-16 klu"
# The numerical-error record (make numerical-error) runs copies of the testbenches at another
# setting: CAPMON_SETTING="OPTIONS@MAXSTEP" replaces both option sets and the maximum step.
SETTING = os.environ.get("CAPMON_SETTING", "")
if SETTING:
    try:
        OPTIONS, MAXSTEP = (part.strip() for part in SETTING.split("@"))
    except ValueError:
        raise SystemExit(f"CAPMON_SETTING {SETTING!r} is not OPTIONS@MAXSTEP") from None
    if not OPTIONS or not MAXSTEP.endswith("n"):
        raise SystemExit(f"CAPMON_SETTING {SETTING!r} is not OPTIONS@MAXSTEP with MAXSTEP in ns")
    FAST_OPTIONS = SETTLE_OPTIONS = OPTIONS
# Without the ring there is no slow edge to time, and a 1 ns step moved the core's current
# by under 5 ppm at reltol 3e-4, at 0.84 times the CPU of 0.2 ns.
CORE_MAXSTEP = "1n"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CLOCK_PERIOD = 20e-9
# The sensitivity record (make sensitivities) moves the clock: CAPMON_CLOCK_HZ sets the
# frequency of the harness's clock sources and CLOCK_PERIOD together. The deck testbenches
# (power, startup, clkgen, ring) keep their own 50 MHz source.
CLOCK_HZ = os.environ.get("CAPMON_CLOCK_HZ", "")
if CLOCK_HZ:
    try:
        CLOCK_PERIOD = 1 / float(CLOCK_HZ)
    except (ValueError, ZeroDivisionError):
        raise SystemExit(f"CAPMON_CLOCK_HZ {CLOCK_HZ!r} is not a frequency in Hz") from None
    # Keep the clock near 50 MHz, since the run schedule's lowest frequencies assume it.
    if not 45e6 <= 1 / CLOCK_PERIOD <= 55e6:
        raise SystemExit(f"CAPMON_CLOCK_HZ {CLOCK_HZ!r} is outside 45 to 55 MHz")
# Give the pulse times in ns, which writes exactly "9.9n 20n" at 50 MHz.
CLOCK_PULSE = f"{(CLOCK_PERIOD / 2 - 100e-12) * 1e9:.10g}n {CLOCK_PERIOD * 1e9:.10g}n"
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
vclk clk_src 0 pulse(0 {vdd} {clk_start} 100p 100p {clock_pulse})
xbclk clk_src 0 0 drv drv clk sky130_fd_sc_hd__buf_2
{sel_source}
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
{before}
{run}
wrdata {wave} v(pad) i(vsup) {save}
.endc
.end
"""


# ngspice CPU seconds of each run of this process, by run name
CPU_SECONDS = {}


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
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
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
        unit, _ = c2_element(text, MACRO_CORE, units=C2_UNITS)
        text = resize_instance(text, unit.name, dcc, units=C2_UNITS, dw=mim_dw(env),
                               subckt=unit.subckt)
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


# A run waits until fewer ngspice processes run on the machine than it has cores, because
# runs that share a core each take up to twice the CPU. The count is taken and the run
# started under one lock, so that two waiting runs never both take the last free core.
CORES = len(os.sched_getaffinity(0))
GATE = ROOT / "build" / "ngspice.gate"


def ngspice_count():
    """Number of ngspice processes running on the machine."""
    count = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice":
                count += 1
        except OSError:
            continue
    return count


def start_gated(arguments, pause, **options):
    """Start a process once a core is free; return it and the seconds spent waiting."""
    GATE.parent.mkdir(parents=True, exist_ok=True)
    waited = 0.0
    while True:
        with open(GATE, "a") as gate:
            fcntl.flock(gate, fcntl.LOCK_EX)
            if ngspice_count() < CORES:
                return subprocess.Popen(arguments, **options), waited
        time.sleep(pause)
        waited += pause


# Whole-macro transients ask for a free core more often than the short core-level ones, so
# that the long chains of the sweeps start first and do not set the end of the run.
MACRO_PAUSE = 0.2
CORE_PAUSE = 1.0


def run_ngspice(folder, name, pause=MACRO_PAUSE):
    """Run folder/name.sp in batch mode; any error in the log fails the bench."""
    # Set the kit's ngspice behaviour, as signoff does for its own decks. Runs side by side
    # share the folder, so the file is replaced whole, never truncated while another reads it.
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        scratch = folder / f".spiceinit.{name}"
        scratch.write_text(SPICEINIT)
        os.replace(scratch, init)
    log = folder / f"{name}.log"

    # take this child's own CPU time, since study runs share the process
    with open(log, "w") as handle:
        process, waited = start_gated(["ngspice", "-b", f"{name}.sp"], pause, cwd=folder,
                                      stdout=handle, stderr=subprocess.STDOUT)
        started = time.time()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or "rror" in text or "aborted" in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {process.returncode}):\n{tail}")
    cpu = usage.ru_utime
    CPU_SECONDS[name] = cpu
    print(f"{name}: ngspice took {cpu:.1f} s CPU, {time.time() - started:.1f} s wall, after "
          f"{waited:.0f} s waiting for a free core", flush=True)
    return cpu


def c2_alter_target(netlist, core):
    """ngspice path of the capacitance of C2's resized unit, with the core at instance path core."""
    return c2_element(Path(netlist).read_text(), core, units=C2_UNITS)[1]


def run_lines(tstop, maxstep, alters, element=""):
    """Control lines of one transient that changes C2 at the given times.

    Each alter (time, factor) scales the capacitance of C2's resized unit to factor times
    its netlist value, which is what the kit's model gives a unit of (1 + 2 dC/C) times the
    area. One breakpoint is set at a time, because a condition that stays true stops every step.
    """
    lines = []
    if alters:
        lines.append(f"let c2_unit = {element}")
    for index, (when, factor) in enumerate(alters):
        lines.append(f"stop when time > {when:.6e}")
        lines.append(f"tran 0.1n {tstop:.6e} 0 {maxstep}" if index == 0 else "resume")
        lines.append(f"alter {element} = c2_unit * {factor:.10f}")
        lines.append("delete all")
    lines.append("resume" if alters else f"tran 0.1n {tstop:.6e} 0 {maxstep}")
    return "\n".join(lines)


def simulate(env, name, netlist, tstop, ramp_us=1.0, clk_start_us=0.0, sel_edges=(),
             extra="", save="", maxstep=MAXSTEP, options=OPTIONS, alters=(), before="",
             sel_source=None):
    """Write and run one whole-macro transient, return its waveforms.

    before holds control lines that run ahead of the transient, such as alters of a bench copy.
    sel_source, where given, replaces the SEL source with lines that drive node sel_src.
    """
    folder = env["dir"]
    wave = folder / f"{name}.dat"
    deck = folder / f"{name}.sp"
    vdd = env["vdd"]
    deck.write_text(DECK.format(
        name=name, header=env["header"], netlist=netlist, top=ROOT / "netlist" / "capmon.spice",
        extra=extra, ramp=f"{max(ramp_us, 1e-3) * 1e-6:.6e}", vdd=vdd, rsup=SUPPLY_RESISTANCE,
        clk_start=f"{clk_start_us * 1e-6:.6e}",
        clock_pulse=CLOCK_PULSE,
        sel_source=sel_source or f"vsel sel_src 0 pwl({sel_pwl(vdd, sel_edges)})",
        options=options, save=save, before=before,
        run=run_lines(tstop + TAIL, maxstep, alters, c2_alter_target(netlist, MACRO_CORE) if alters else ""),
        wave=wave.name))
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
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {clock_pulse})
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
xleg_n vp_leg vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
vleg_n vdd vp_leg 0.9
xleg_p vn_leg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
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


def simulate_core(env, name, netlist, tstop, sel_edges=(), alters=(), extra="", save="",
                  options=OPTIONS):
    """Write and run one transient of the clock generator and core, return its waveforms.

    The bias current is i(vcopy), the drain current of a copy of MN2.
    """
    folder = env["dir"]
    wave = folder / f"{name}.dat"
    vdd = env["vdd"]
    element = c2_alter_target(netlist, BENCH_CORE) if alters else ""
    run = run_lines(tstop, CORE_MAXSTEP, alters, element)
    (folder / f"{name}.sp").write_text(CORE_DECK.format(
        name=name, header=env["header"], netlist=netlist, extra=extra, ramp="1e-6", vdd=vdd,
        rsup=SUPPLY_RESISTANCE, clock_pulse=CLOCK_PULSE, sel_pwl=sel_pwl(vdd, sel_edges),
        options=options, save=save,
        run=run, wave=wave.name))
    run_ngspice(folder, name, pause=CORE_PAUSE)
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
    """Run schedule at one corner, from the ring frequency and loop settling measured there."""

    # lowest ring frequency expected at each corner, supply and temperature, 7% under its
    # nominal, in Hz
    # Any other point, as at the crossings, gets F_OTHER.
    F_LOW = {("tt", 1.8, 27): 10.0e6, ("ss_cold", 1.62, -40): 7.0e6, ("ff_hot", 1.98, 85): 12.9e6,
             ("ff_hot", 1.98, -40): 7.35e6}
    # The sensitivity record (make sensitivities) moves tt by 20 mV or 10 C, and those
    # points keep tt's schedule, so that every run of the record has its windows at the same times.
    F_LOW |= {("tt", 1.78, 27): 10.0e6, ("tt", 1.82, 27): 10.0e6, ("tt", 1.8, 17): 10.0e6,
              ("tt", 1.8, 37): 10.0e6}
    F_OTHER = 5e6
    # Step response assumed by the waits: 12% of the step left 1.0 us after a SEL edge, and
    # from there an exponential tail of 0.26 us. The function testbench's step to the larger
    # capacitor (C2 = C1 + 2%) left 12%, 17% and 7% at 1 us at tt, ss_cold and ff_hot, with
    # tails of 0.20, 0.25 and 0.12 us, and settled to 1.1 to 3.4 ppm (CI run of 06a8cff;
    # design notes, "Step response after SEL"). Every SEL edge also kicks the bias current
    # up, by 0.42% at its peak at tt, so a step to the smaller capacitor is slower.
    TAIL_START = 1.0e-6
    TAIL_LEFT = 0.12
    TAIL_TAU = {"tt": 0.26e-6, "ss_cold": 0.26e-6, "ff_hot": 0.26e-6}
    # settle until the step's remainder is this share of f
    RESIDUAL = 5e-6
    # A sweep step of 0.25% moves f by about 3000 ppm, so 20 ppm left over moves its step
    # alpha by under 1%, and in the same direction on every step.
    SWEEP_RESIDUAL = 20e-6
    # start-up to within 10% of the final frequency, at most 2.95 us at tt, ss_cold and
    # ff_hot (row startup, CI run of 06a8cff)
    STARTUP = 3e-6
    # the core alone, without the ring's filters, is within 2 ppm of its current by then
    CORE_SETTLED = 5.5e-6
    # PH1 is high in the first half of the CLK period, PH2 in the second
    PH1_OFFSET = CLOCK_PERIOD / 4
    PH2_OFFSET = 3 * CLOCK_PERIOD / 4

    def __init__(self, env, ramp_us=1.0, clk_start_us=0.0):
        corner = env["corner"]
        self.f_low = self.F_OTHER
        for (name, vdd, temp), f_low in self.F_LOW.items():
            if name == corner and abs(env["vdd"] - vdd) < 1e-6 and abs(env.get("temp", temp) - temp) < 1e-6:
                self.f_low = f_low
        self.tail_tau = self.TAIL_TAU.get(corner, max(self.TAIL_TAU.values()))
        self.wait = self.settle(0.02)
        self.start = max(ramp_us, clk_start_us) * 1e-6
        self.first_window = self.start + self.STARTUP + self.settle(0.1)
        self.core_first_window = self.start + self.CORE_SETTLED
        self.ph1_offset = clk_start_us * 1e-6 + self.PH1_OFFSET
        self.ph2_offset = clk_start_us * 1e-6 + self.PH2_OFFSET

    def settle(self, step, residual=None):
        """Wait after a change of f by the share step, until its remainder is residual."""
        residual = self.RESIDUAL if residual is None else residual
        return self.TAIL_START + self.tail_tau * math.log(max(self.TAIL_LEFT * step / residual, 1.0))

    def windows(self, periods, count=2):
        """Time that count windows of periods take at the lowest expected frequency, with margin."""
        return 1.1 * count * periods / self.f_low

    def first_sel(self, offset, periods=20):
        """A SEL edge on the clock grid, after two windows that follow the first settling."""
        earliest = self.first_window + self.windows(periods)
        cycles = int(earliest / CLOCK_PERIOD) + 1
        return cycles * CLOCK_PERIOD + (offset % CLOCK_PERIOD)


# supply and temperature of each locked corner
CORNER_POINTS = {"tt": (1.8, 27), "ss_cold": (1.62, -40), "ff_hot": (1.98, 85)}


def moved_corner(env):
    """True where signoff runs a locked corner at another supply or temperature (its at key)."""
    point = CORNER_POINTS.get(env["corner"])
    if point is None:
        return False
    vdd, temp = point
    return abs(env["vdd"] - vdd) > 1e-6 or abs(env["temp"] - temp) > 1e-6


def timing(env, ramp_us=1.0, clk_start_us=0.0):
    return Timing(env, ramp_us, clk_start_us)


def sweep(env, name, cells, fractions, periods=20, step_wait=None, extra="", count=2,
          maxstep=MAXSTEP, before="", options=OPTIONS):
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
                    maxstep=maxstep, before=before, options=options)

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
