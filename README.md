# capmon

capmon is a MIM capacitor-mismatch monitor for SKY130, a hard macro for an optical-link
receiver chip. It turns the mismatch between two 50 fF `cap_mim_m3_1` capacitors into a
shift of a ring-oscillator frequency, so that production test can track the matching of
the receiver's capacitor DACs. A switched-capacitor beta-multiplier sets a bias current of
about 0.58 uA at tt (core testbench, CI run below) from the selected capacitor, switched at 50 MHz, and a current-starved ring
oscillator runs at a frequency set by that current. With SEL low the bias runs on C1, with
SEL high on C2, and the fractional frequency difference divided by the sensitivity alpha
reads dC/C.

```
            CLK (50 MHz)
               |
        +--------------+ PH1 PH1B PH2 PH2B +--------------------------------------+
        | capmon_clkgen|------------------>| capmon_core                          |
        +--------------+                   |  capmon_pair: SEL latch (PH1), C1,   |
SEL -------------------------------------->|   C2, select gates, phase switches   |
                                           |  capmon_bias: beta-multiplier,       |
                                           |   K = 4 pair, split reservoir,       |
                                           |   switched start-up leg              |
                                           +------------------+-------------------+
                                                              | VBP VBN
                                           +------------------v-------------------+
                                           | capmon_ring: filtered mirror legs,   |--> OUT
                                           |  3-stage pseudo-differential starved |
                                           |  ring, current-limited buffer        |
                                           +--------------------------------------+
```

The core (`capmon_bias` and `capmon_pair`) is drawn by `layout/capmon_core.tcl`, a Magic
batch script that uses the PDK's device generators, and `make layout` writes
`build/layout/capmon_core.gds`. C1 and C2 are each two 3.39 um units in a C1 C2 / C2 C1
cross-quad inside a ring of twelve dummy units. One met4 lead per capacitor runs down the
centre channel, and the two leads cross in mirror image, so T1 and T2 each extract to
7.92 fF (capacitance extraction of `signoff run signoff/capmon_core.toml` in the CI run of
commit 2867949). Every whole-macro testbench simulates the extracted core, with
capacitance only. The clock generator is drawn the same way by `layout/capmon_clkgen.tcl`
(`build/layout/capmon_clkgen.gds`), in one NMOS and one PMOS row with the PH1 and PH2
halves mirrored about the input inverter. Every testbench of `signoff/capmon.toml` simulates its extraction, and
`signoff/capmon_clkgen.toml` judges DRC, LVS and the non-overlap on the extracted clock
generator alone. The ring is still a schematic with estimated
wire loads. The ring and its output inverters run from a rail of their own behind 5 kOhm of poly and
4.2 pF of MOS decap, which keeps the clock's bounce on VDD from pulling the ring onto
50/N MHz; only the VBP mirror leg draws from VDD directly.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), tells you how to use the macro and
its sequencer and gives the electrical table and curves over corners.

![capmon_core layout](doc/layout_core.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, 1.8 V devices only |
| VSS | ground | substrate and ground |
| CLK | input | 50 MHz reference, full swing |
| SEL | input | 0 selects C1, 1 selects C2, taken in while PH1 is high |
| OUT | output | ring frequency, square wave from VSS to the ring's filtered rail, which sits under VDD by the ring's current through the 5 kOhm rail resistor (ring netlist, schematic), for a pad buffer |

## Results

Every figure below is from the CI sign-off run of commit 54433ff (`.ci/run` in a clean
clone with an empty HOME, which runs `signoff run` on the three configurations), from
ngspice with the kit's models unless its Source says otherwise. The circuit is that of
commit 2867949. Every figure repeats that of the CI run of 658f8c6, and the row
reading_noise is new. `scripts/results_table.py` typed the tables out from that run's
`values.csv` of each configuration. Each cell is the worst value at that corner (the range,
for a row with two bounds), and each row names its testbench in the configuration. The
Source column says what the testbench simulates: the whole-macro testbenches read the
extractions of the drawn core and clock generator, with capacitance only, and the
schematics of the ring and the kit's logic cells. offset_mismatch is the mean and 3 sigma
of 30 seeded samples at each corner. Rows after power up to flow_hold_fast are the
specification's model and logic rows, and the rows after them are the project's own:
function_fast_cold, alpha_select at ff, 1.98 V and -40 C (shown under ff_hot), whole_counts for the whole circuit with its sequencer, model_fit_alpha, which the
planted select-gate fault moves, and the budgets. The sequencer and flow rows come from one run
each, shown under tt.

`signoff/capmon.toml`:

| Row | tt | ss_cold | ff_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| function_typ | 1.108 |  |  | at least 0.9 |  | extracted capmon_core, capmon_clkgen, other cells schematic |
| function | 1.108 | 1.122 | 1.01 | at least 0.9 |  | extracted capmon_core, capmon_clkgen, other cells schematic |
| alpha | 1.095 | 1.11 | 1.002 | at least 0.9 |  | extracted capmon_core, capmon_clkgen, other cells schematic |
| alpha_stretch (stretch) | 1.095 |  |  | at least 1.2 |  | extracted capmon_core, capmon_clkgen, other cells schematic |
| linearity | 1.487 | 0.7285 | 1.522 | at most 10 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| offset | 0.004877 |  |  | at most 0.3 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| offset_stretch (stretch) | 0.004877 |  |  | at most 0.1 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| offset_mismatch | -0.0627 to 0.06333 | -0.1375 to 0.1493 | -0.02755 to 0.03328 | -0.5 to 0.5 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| frequency | 10.66 to 10.9 | 7.427 to 7.595 | 13.71 to 13.99 | 3 to 30 | MHz | extracted capmon_core, capmon_clkgen, other cells schematic |
| startup | 2.499 | 2.946 | 1.279 | at most 4 | us | extracted capmon_clkgen, capmon_core, other cells schematic |
| stability | 0.09117 | 0.06416 | 0.1527 | at most 20 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| power | 63.34 | 65.89 | 61.95 | at most 150 | uW | extracted capmon_clkgen, capmon_core, other cells schematic |
| model_agreement | 1.389 | 1.122 | 1.501 | at most 10 | % | extracted capmon_core, capmon_clkgen, other cells schematic, and the real-number model in Icarus |
| sequencer_bench | 0 |  |  | at most 0 |  | RTL and the model in Icarus |
| sequencer_reset | 0 |  |  | at most 0 |  | RTL and the model in Icarus |
| flow_routed | 0 |  |  | at most 0 |  | RTL through the stock flow |
| flow_setup_slow | 8.201 |  |  | at least 0 | ns | RTL through the stock flow |
| flow_hold_slow | 0.1566 |  |  | at least 0 | ns | RTL through the stock flow |
| flow_setup_fast | 9.484 |  |  | at least 0 | ns | RTL through the stock flow |
| flow_hold_fast | 0.1038 |  |  | at least 0 | ns | RTL through the stock flow |
| function_fast_cold |  |  | 1.028 | at least 1.0 |  | extracted capmon_core, capmon_clkgen, other cells schematic |
| whole_counts | 0 | 0 | 0 | at most 0 |  | extracted capmon_core, capmon_clkgen, other cells schematic |
| model_fit_alpha | 1.088 | 1.115 | 0.9857 | at least 0.9 |  | extracted capmon_core, capmon_clkgen, other cells schematic, and the real-number model in Icarus |
| startup_leg | 0.1639 | 0.0003232 | 12.53 | at most 1000 | ppm | extracted capmon_core, capmon_clkgen, other cells schematic |
| subharmonic | 0.7846 | 1.787 | 2.995 | at most 10 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| sel_phase | 1.733 | 3.641 | 1.186 | at most 100 | ppm | extracted capmon_core, capmon_clkgen, other cells schematic |
| timestep | 56.08 |  |  | at most 20 | ppm | extracted capmon_core, capmon_clkgen, other cells schematic |
| settle_function | 1.117 | 3.057 | 3.41 | at most 20 | ppm | extracted capmon_core, capmon_clkgen, other cells schematic |
| settle_offset | 5.458 |  |  | at most 20 | ppm | extracted capmon_core, capmon_clkgen, other cells schematic |
| nonoverlap_min | 1.057 | 1.768 | 0.7531 | at least 0.5 | ns | extracted capmon_clkgen, other cells schematic |
| nonoverlap_max | 1.083 | 1.774 | 0.7874 | at most 2 | ns | extracted capmon_clkgen, other cells schematic |
| ring_gain | 0.9402 | 0.9567 | 0.9082 | at least 0.9 |  | schematic |
| ring_ripple | 3.716e-05 | 4.275e-05 | 4.676e-05 | at most 0.0001 |  | schematic |
| reading_noise | 0.05409 | 0.05968 | 0.05264 | at most 0.025 | % | extracted capmon_core, capmon_clkgen, other cells schematic |

`signoff/capmon_core.toml` (the drawn core alone):

| Row | tt | ss_cold | ff_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| offset | 0.0175 |  |  | at most 0.3 | % | extracted capmon_core, capmon_clkgen, other cells schematic |
| coupling | 6e-05 |  |  | at most 0.05 | % | extracted capmon_core |

`signoff/capmon_clkgen.toml` (the drawn clock generator alone):

| Row | tt | ss_cold | ff_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| nonoverlap_min | 1.057 | 1.768 | 0.753 | at least 0.5 | ns | extracted capmon_clkgen, other cells schematic |
| nonoverlap_max | 1.083 | 1.774 | 0.7876 | at most 2 | ns | extracted capmon_clkgen, other cells schematic |

Two rows are missed, and each stands on `signoff/pending` with its reason and attempts.
At tt the function testbench's setting reads f up to 56 ppm from reltol 1e-5 at the same
step (row timestep, 123 ppm at reltol 3e-4 before), and alpha_select 0.016% from it. One
reading of two 300 us gates scatters by 0.054% to 0.060% of C (row reading_noise, an
estimate from .noise on the extracted core and clock generator with the ring's schematic) against the project's 0.025%, mostly from the flicker of the core's
NMOS mirror. The three cuts of that mirror that were tried either miss the row or slow the
bias loop seven times (design notes, section "Reading noise from the NMOS mirror"). The
datasheet gives the repeatability of a reading at each corner and its drift with supply,
temperature and clock (`make sensitivities`, outside CI). The list also names two records made outside CI on
this circuit. The crossings record (`make crossings`, 2026-12-26) meets every whole-macro
row at every crossing on the extracted core and clock generator, with alpha_select lowest
at fs and 85 C (0.939), and lists the ring
block's own misses of its gain and ripple budgets there (its schematic). The numerical-error record holds
the function and alpha testbenches, each within a third of its row's margin of reltol
1e-5 once the function testbench moved to reltol 1e-4, and not yet the linearity
testbench. The extracted core's dlnI/dlnC over 30 mismatch samples at ff, 1.98 V and
-40 C reads 1.035 to 1.158 (offset testbench, crossings record).

The run took 65 minutes on 8 cores (3,878 s from the Python tests to the datasheet check),
over the limit of 60 and far from the aim of 30. Its testbenches of `signoff/capmon.toml`
took 23,097 ngspice CPU s and about 2,700 s of plain decks and logic runs, and the three
planted faults of that configuration 165 s. The new noise testbench took 79 CPU s at the
three corners. The CPU ledger in the design notes gives the measured cost of each
testbench and the steps that would bring it down further.

## Testbenches

Every whole-macro testbench drives CLK and SEL through `sky130_fd_sc_hd__buf_2` from sources
with 100 ps and 200 ps edges, feeds VDD through 10 Ohm, and loads OUT with
`sky130_fd_sc_hd__buf_16` on its own supply, driving 2 pF. Frequency is the slope of a
least-squares line through the rising crossings of the pad output over 20 ring periods,
after the supply ramp plus 3 us of start-up and 3 us of settling. After each SEL edge or
step of C2 the testbench waits until the step's remainder is under 5 ppm of f (20 ppm in
the sweeps). The waits take 12% of the step left 1 us after a SEL edge and a tail of 0.26 us
from there. The function testbench's step to the larger capacitor (SEL from C1 to
C2 = C1 + 2%) left 12%, 17% and 7% at 1 us at tt, ss_cold and ff_hot, with tails of 0.20,
0.25 and 0.12 us, and settle_function read 1.1 to 3.4 ppm (CI run of 06a8cff, extracted
core and clock generator, schematic ring; design notes, "Step response after SEL"). Every
SEL edge also kicks the bias current up, by 0.42% at its peak with an equal pair at tt (offset testbench, same run), so
a step to the smaller capacitor through SEL first moves the wrong way and is slower. dC/C is applied to one of C2's two units, either by
resizing it in the netlist with the kit's dw or by altering its capacitance to the value
that the kit's model gives the resized unit.

| Testbench | What it runs | Figures |
|---|---|---|
| `function` | whole macro, 1 us ramp, SEL low then high with C2 = C1 + 2%, once with the SEL edge in PH1 and once in PH2, and at tt the PH1 run again at reltol 1e-5 for the time-step row | `alpha_select`, `overshoot_pct`, `f1_mhz`, `f2_mhz`, `settle_ppm`, `sel_phase_ppm`, `timestep_ppm` (tt) |
| `alpha` | whole macro, C2 selected at 0, +1% and -1% in one transient | `alpha` (twice), `f_mhz` (three times) |
| `linearity` | whole macro, C2 from -2% to +2% in 0.25% steps in two halves; beside them the subharmonic sweep, in which the ring's loads are altered in the testbench copy so that dC/C = 0 falls on the nearest 50/N MHz, and C2 goes from -1% to +1% in 0.25% steps | `alpha_spread_pct` of the 16 step alphas ln(f_k+1/f_k)/ln(C_k+1/C_k), `subharmonic_spread_pct` of the 8 step alphas across 50/N MHz, `subharmonic_divisor` |
| `offset` | clock generator and core with the ring's input legs as load, equal pair, SEL low then high, then C2 + 1% | `offset_pct`, `offset_signed_pct` |
| `startup` | whole macro with a 1 or 10 us ramp and the clock starting at 0 or 5 us, then the same sample again with a fast ramp for the final frequency | `t90_us`, `f_final_mhz` |
| `power` | whole macro, settled, 1.8 V and 27 C | `power_uw` |
| `core` | clock generator and core | `dlni_dlnc`, `leg_ppm`, `bias_ua` |
| `noise` | a transient of the clock generator and core for the switched capacitor's current and voltage, then .noise of the core with both phases off, a noiseless resistor in place of the switched capacitor, and the ring's bias chain into its six starve devices | `reading_pct` (one reading of two 300 us gates, an estimate from .noise), `current_ppm`, `current_ppm_rthz_1k`, `dlni_dlnc` |
| `coupling` (`signoff/capmon_core.toml`) | reads the extracted core | `coupling_pct`, each line's coupling difference in aF |
| `clkgen`, `ring` | each block alone with a stand-in driver or bias | non-overlap, ring gain and 50 MHz ripple |
| `model_fit` | the core alone with C2 at five values from -10% to +10%, the ring alone at three bias currents, then the fitted model in Icarus at C2 of +1% and -1% | the model's `alpha` (twice), `f_mhz` and its fitted parameters |
| `model` | the same fit, and the whole macro at C2 of +1% and -1% | `alpha_model`, `alpha_macro`, `alpha_error_pct` |
| `whole` | whole macro with `capmon_seq` in Icarus through ngspice's `d_cosim`, driving SEL and counting OUT over two gates of 50 cycles, C2 = C1 + 2% | `count_error` for N1 and N2 against OUT's rising edges in the waveform between the same gate edges, `n1`, `n2`, `diff` |
| `sequencer` | `capmon_seq` around the model in Icarus with each corner's parameter file: dC/C of -2%, -1%, 0, +1%, +2%, a production gate of 15,000 cycles, a dead ring, a slow ring, an empty gate, a reset inside a measurement, and the reset test | `failures`, `reset_unknowns` |
| `flow` | the stock OpenROAD flow for `capmon_seq` on sky130hd, then OpenSTA at each corner alone | `route_violations`, setup and hold slack at slow and fast |

The offset testbench reads the bias current through a copy of MN2 instead of the ring
frequency. The ring scales C1's and C2's current by the same transfer, so the current
difference referred through the core's own dlnI/dlnC equals (df/f)/alpha, and each of its
93 runs costs a quarter of a whole-macro run. Its C2 window waits 2 us more than a 2% step
of f needs, because the equal pair's SEL edge kicks the bias current by about 0.4%. The start-up testbench takes its final
frequency from a second run of the same mismatch sample with a fast ramp, so a bias that
sticks low after one start-up sequence fails instead of reading as settled.

The simulator settings are `reltol=3e-4 chgtol=3e-16` with a 0.2 ns maximum step for the
linearity testbench and the subharmonic sweep, whose rows need 20-period windows that
repeat to some 20 ppm, chosen by the time-step study in the design notes (section
"Simulator settings do not converge on the ring frequency"), which also hold the CPU
ledger. The function testbench runs at `reltol=1e-4` with the same step, because its settle
figure at reltol 3e-4 read 8 ppm of numerical error at ff_hot against reltol 1e-5, more
than a third of its margin (design notes, section "Numerical error of the testbenches").
The alpha testbench, the subharmonic sweep's two free runs and the offset
testbench run at `reltol=1e-3`, because their limits lie far above the 10 to 130 ppm of
window noise that it leaves, and the core-level testbenches at a 1 ns step. The start-up deck runs at
`reltol=1e-3` and 0.5 ns, which a 10% band allows.

signoff starts one testbench run on each core, and the command testbenches run two to four
transients side by side. Each transient starts only while fewer ngspice processes run on the
machine than it has cores, counted under a lock in `build/ngspice.gate`, because runs that
share a core each took up to twice the CPU (alpha at tt took 313 CPU s alone, `signoff sim`,
and the three alpha runs 1,905 s in the CI run of 4e5fd13). Whole-macro transients ask for a free core five
times as often as the core-level offset and core runs, so the long sweeps start first. The
plain decks are started by signoff itself and do not wait. A command testbench prints, for
each transient, its CPU time and how long it waited for a core.

## Measurement sequencer

`rtl/capmon_seq.sv` measures the pair on the 50 MHz reference. On `start` it selects C1,
waits, opens a gate of `gate_cycles` reference cycles, and counts the rising edges of OUT in
a counter clocked by OUT itself, behind a two-flop synchroniser of the gate. It then selects
C2, waits again, counts again, and gives N1, N2 and N2 - N1. The ring-domain flops are reset
asynchronously and released through two flops clocked by OUT, and each count crosses back
by a four-phase handshake. A handshake that does not finish within 256 reference cycles (a
dead ring), a count below `gate_cycles`/16 (a ring under 3.125 MHz), a saturated count or a
gate of zero cycles ends the measurement with `done` and `error`.

The waits come from the worst corner of the model's fits (ss_cold, the `model_fit`
testbench on the extracted core and clock generator and the schematic ring, through
`make model-params` on commit 817b794, as `model/params/ss_cold.svh` says): 309 cycles
after reset, the bias loop's start-up dead time of 3.35 us plus 8.5 lag time constants of
0.331 us, and 100 cycles (6 time constants) after each SEL change. A gate of
15,000 cycles (300 us) counts about 2,275 edges at ss_cold (the sequencer testbench around
the model, CI run of 2867949), so one count there is 0.04% of C at an alpha of 1.12, within
the 0.05% that a production gate must resolve.

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | input | 1 | 50 MHz reference, the macro's CLK |
| `rst_n` | input | 1 | active-low reset, asserted asynchronously, released in step with `clk` |
| `start` | input | 1 | starts a measurement when high at a `clk` edge while idle, from the third `clk` edge after `rst_n` rises |
| `gate_cycles` | input | 16 | gate length in `clk` cycles, taken at `start` |
| `ring` | input | 1 | OUT of the macro, behind its pad buffer |
| `sel` | output | 1 | the macro's SEL, 0 for C1 and 1 for C2 |
| `n1` | output | 20 | rising edges of `ring` in the gate with C1 |
| `n2` | output | 20 | rising edges of `ring` in the gate with C2 |
| `diff` | output | 21 | N2 - N1, signed, 0 after an error |
| `done` | output | 1 | the measurement has ended, held until the next `start` |
| `error` | output | 1 | with `done`, the measurement failed |
| `busy` | output | 1 | a measurement is running |

`flow/run.sh` takes the sequencer through the stock OpenROAD flow on sky130hd (slow corner
`ss_n40C_1v60`, fast corner `ff_n40C_1v95`, clk at 20 ns and the ring at 45 ns, 22.2 MHz,
above its highest frequency over corners and crossings, 20.4 MHz at fs and 85 C in the
function testbench on the extracted core, in the crossings record made on commit c4883e2,
before the changes to the bias pair and the ring lowered the ring's frequency at the locked
corners by 5 to 10%).
The slacks are in the results table above. The two
clocks meet only at the synchronisers and the handshake, and each crossing is bounded to
10 ns. The `flow` testbench runs it from source and times the routed result at each corner
alone with a 5% derate.

## Real-number model

`model/capmon_model.sv` models the macro for logic simulation. The selected capacitor C sets
the bias current I = I0 ((C + Cp)/(C0 + Cp))^n, which follows its target through a dead
time after power-up and then a first-order lag, and the ring runs at f = f0 (I/I0)^g. SEL is
taken in while CLK is high, as the SEL latch of `capmon_pair` does. OUT toggles at f, each
edge placed inside a 1 ns step of the model's own time, so edges never fall on the
clock's grid. The model's parameters at each corner are in `model/params/CORNER.svh`,
written by `make model-params` from the `model_fit` testbench: the core alone gives I at
five values of C2 from -10% to +10% (I0, n, Cp), the lag of its first step and its start-up,
and the ring alone on a stand-in bias gives f at three currents (f0, g). The `model`
testbench repeats the fit, runs the model in Icarus at C2 of +1% and -1%, simulates the
whole macro on transistors at the same two points, and prints the difference of the two
alphas as `alpha_error_pct`. `make model-sweep` runs the model over dC/C from -10% to +10%
at each corner and writes `doc/model_sweep.csv`.

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and
is not part of this repository, together with ngspice (with its `d_cosim` code model and the
Icarus interface `ivlng`), Magic, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`
with Yosys and OpenROAD, Python 3 and the sky130A PDK under `PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` counts as signed off. While
any row or part is on `signoff/pending`, the run ends `SIGNOFF OPEN`.

On a fresh machine these two commands install what the project needs and run its tests and
the whole sign-off:

```
python3 -m pip install -e ".[test,plot]"
make ci
```

`.ci/run` does the same, and installs `make` first where it is missing. `make sim` runs the
function testbench at tt and prints f1, f2 and alpha_select. `make test` runs the Python
tests of the measurement package alone, and `make gmid` writes the kit's gm/ID tables to
`build/gmid`. `make model-params` reruns the `model_fit` testbench at each corner and
rewrites `model/params/`, and `make model-sweep` writes the model's record over dC/C from
-10% to +10%. `make datasheet LABEL="CI run of commit ..."` types the datasheet's tables and
draws its plots into `doc/` from the sign-off run in `build/signoff`, and `make ci` ends by
doing the same into `build/datasheet`, so that a run the script cannot read fails. `make crossings`, outside CI, runs the blocks and the function testbench at
the crossings of the process, supply and temperature ends, and the start-up testbench
under mismatch, and types out the tables that the crossings record in `doc/` quotes; it exits
non-zero while any figure there misses or is missing. `make numerical-error`, outside CI,
runs the linearity, alpha and function testbenches again at reltol 1e-5 with maximum steps
of 0.2 and 0.5 ns, and records each figure's numerical error against a third of its row's
margin in `doc/numerical_error.csv`; `NUMERICAL_ERROR="--benches alpha --cases tt"` runs a
part of it.
`make sensitivities`, outside CI, runs the alpha testbench at tt at the nominal point, at
1.78 and 1.82 V, at 17 and 37 C and with the clock at 49.5 and 50.5 MHz (`CAPMON_CLOCK_HZ`),
and writes to `doc/sensitivities.csv` how far each moves f, and the reading's error in % of C
per mV, per degree and per percent of clock that moves between two gates.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit per block, and the top level `capmon` |
| `layout/` | Magic scripts that draw `capmon_core` and `capmon_clkgen` |
| `benches/` | ngspice decks and the command testbenches with their harness |
| `capmon/` | Python package that reads wrdata files and measures frequency, alpha, overshoot, start-up time and offset |
| `model/` | the real-number model, its frequency testbench and one parameter file per corner |
| `rtl/` | the measurement sequencer `capmon_seq` and its Icarus testbenches |
| `flow/` | the OpenROAD flow script, its configuration and constraints for `capmon_seq` |
| `scripts/` | gm/ID sweep of the kit's devices, testbench timing report, results tables, model parameter files, model sweep, datasheet plots and tables |
| `signoff/` | `capmon.toml` for the macro, `capmon_core.toml` for the drawn core, `capmon_clkgen.toml` for the drawn clock generator, the copies of the locked limits, and `pending` |
| `tests/` | pytest suite, its generated inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and generated tables, design review table, design notes, the crossings record, the model's sweep record, the sensitivity record and the layout picture |
