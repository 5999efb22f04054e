capmon datasheet
================

capmon is a hard macro for SKY130 that turns the mismatch between two 50 fF
``cap_mim_m3_1`` capacitors, C1 and C2, into a shift of a ring-oscillator frequency. You
use it to track the matching of the receiver's capacitor DACs in production test. A
switched-capacitor beta-multiplier, switched by a 50 MHz clock, sets a bias current from
the selected capacitor, and a current-starved ring oscillator runs at a frequency set by
that current. With SEL low the bias runs on C1, with SEL high on C2. The fractional
frequency difference divided by the sensitivity alpha = (df/f)/(dC/C) reads dC/C.

::

             CLK (50 MHz)
                |
         +--------------+ PH1 PH1B PH2 PH2B +------------------------------+
         | capmon_clkgen|------------------>| capmon_core                  |
         +--------------+                   |  capmon_pair: SEL latch,     |
   SEL ------------------------------------>|   C1, C2, select gates       |
                                            |  capmon_bias: beta-multiplier|
                                            +--------------+---------------+
                                                           | VBP VBN
                                            +--------------v---------------+
                                            | capmon_ring: starved ring,   |--> OUT
                                            |  current-limited buffer      |
                                            +------------------------------+

The clock generator and the core are drawn and extracted. The ring is still a schematic
with estimated wire loads. The measurement sequencer ``capmon_seq`` is logic on
``sky130_fd_sc_hd`` that you place beside the macro. It drives SEL, counts OUT over a gate
of reference cycles with each capacitor selected, and gives you the signed difference.

Macro ports
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V, 1.8 V devices only
   * - VSS
     - ground
     - substrate and ground
   * - CLK
     - input
     - 50 MHz reference, full swing, from a clock buffer
   * - SEL
     - input
     - 0 selects C1, 1 selects C2, taken in while PH1 is high
   * - OUT
     - output
     - ring frequency, a square wave from VSS to the ring's filtered rail, which sits under
       VDD by the ring's current through the 5 kOhm rail resistor (ring netlist, schematic)

Using the macro
---------------

Drive CLK with a steady 50 MHz full-swing clock. The clock generator splits it into PH1,
which is high in the first half of the CLK period, and PH2 in the second half, with a gap
of 0.5 to 2 ns between them. The switched capacitor acts as a resistor of 1/(f_clk C), so
the clock frequency enters the bias current in the same way as C. The sequencer counts its
gate in clock cycles, which to first order leaves a change of the clock between the two
gates in the difference only as (alpha - 1) times its fractional change.

SEL can change at any time. A latch in the core takes it in while PH1 is high, so an edge
that arrives in PH2 acts at the next PH1. The select gates therefore change only while the
switched node is held at VDD, never while a capacitor shares its charge with the bias, and
the settled frequency hardly depends on the phase of the SEL edge (row ``sel_phase``).
At tt, ss_cold and ff_hot, for a step to the larger capacitor (SEL from C1 to C2 = C1 +
2%), the frequency starts to move about 0.2 us after the SEL edge, has made 88% of its step
by 1.06, 1.17 and 0.91 us, and then settles with a time constant of 0.12 to 0.25 us
(function testbench on the extracted core and clock generator with the schematic ring, CI
run of 06a8cff; design notes, "Step response after SEL"), as the step response below
shows at tt. Every SEL edge also kicks the bias current up, whatever the sign of the step:
with an equal pair at tt the kick peaks at 0.42% 0.2 us after the edge and then halves
about every 0.3 us (offset testbench on the extracted core and clock generator, same run).
The kick helps a step to the larger capacitor and opposes a step to the smaller one, which
therefore first moves the wrong way and is slower than the figures above. The sequencer
waits 2.0 us after each change of SEL before its gate opens.

At tt, ss_cold and ff_hot the ring reaches 90% of its final frequency within 4 us of the
later of the supply ramp's end and the clock's start (row ``startup``, the start-up
testbench's corners). A run outside this project's testbenches found that with the clock
started late at ss, 1.62 V and -40 C with the passives low, a crossing where the start-up
testbench does not run, it takes longer than 4 us; that run was not repeated here. The testbenches take their first window about 6 us after the later of the two, when
the bias has settled to within 5 ppm.

Connect OUT to a pad buffer for the tester and to the ring input of the sequencer. Every
testbench loads OUT with ``sky130_fd_sc_hd__buf_16`` on its own supply, driving 2 pF, and
the whole-circuit testbench feeds the sequencer from that buffer.

Read the mismatch from the two frequencies or counts as

    dC/C = (f2 - f1) / (f1 alpha) = diff / (n1 alpha)

with alpha from the table at the nearest corner. Alpha changes with the corner, so a
reading scaled by the typical alpha carries the ratio of the two alphas as a gain error.
The offset from transistor mismatch (row ``offset_mismatch``) adds to every reading and is
not trimmed.

Measurement sequencer
---------------------

``capmon_seq`` runs on the same 50 MHz reference as CLK. Pulse ``start`` for one cycle
with ``gate_cycles`` set. The sequencer then selects C1 (``sel`` low), waits
SETTLE_SELECT_CYCLES, and counts the rising edges of ``ring`` while a gate of
``gate_cycles`` reference cycles is open. The count crosses from the ring's clock domain
by a four-phase handshake into ``n1``. It then selects C2, waits again, counts into
``n2``, and sets ``diff`` to n2 - n1 and ``done`` high. ``busy`` is high from the start to
``done``. After reset the first gate also waits until SETTLE_RESET_CYCLES have passed, to
cover the ring's start-up at the slowest corner. Note that while ``start`` is held high a
new measurement begins as soon as one ends, and ``done`` is then high for one cycle only.

``done`` rises together with ``error`` when ``gate_cycles`` is zero, when a count is below
``gate_cycles``/16 (a ring slower than 3.125 MHz), when a count saturates at 2^20 - 1, or
when a step of the handshake takes longer than TIMEOUT_CYCLES (a dead ring). ``n1``,
``n2`` and ``diff`` are cleared when a measurement starts.

.. list-table:: Ports of capmon_seq
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 50 MHz reference, the same clock as CLK
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flops
   * - start
     - input
     - starts a measurement when high at a ``clk`` edge in the idle state, from the third
       ``clk`` edge after ``rst_n`` rises
   * - gate_cycles[15:0]
     - input
     - gate length in reference cycles, taken in at the start
   * - ring
     - input
     - OUT of the macro, counted on its rising edges
   * - sel
     - output
     - to SEL of the macro, 0 while C1 is counted, 1 while C2 is counted
   * - n1[19:0]
     - output
     - ring cycles counted with C1 selected
   * - n2[19:0]
     - output
     - ring cycles counted with C2 selected
   * - diff[20:0]
     - output
     - n2 - n1, signed
   * - done
     - output
     - high once a measurement has ended, until the next start
   * - error
     - output
     - high with ``done`` when the measurement failed
   * - busy
     - output
     - high while a measurement runs

.. list-table:: Parameters of capmon_seq
   :header-rows: 1
   :widths: 26 10 64

   * - Parameter
     - Default
     - Meaning
   * - SETTLE_RESET_CYCLES
     - 309
     - wait after reset, 6.18 us: the bias's start-up dead time of 3.35 us at ss_cold plus
       8.5 loop time constants of 0.331 us, both fitted by the model_fit testbench on the
       extracted core (``model/params/ss_cold.svh``)
   * - SETTLE_SELECT_CYCLES
     - 100
     - wait after each change of ``sel``, 2.0 us or 6 loop time constants
   * - TIMEOUT_CYCLES
     - 256
     - longest wait for each step of the handshake, 5.12 us

Choosing the gate
~~~~~~~~~~~~~~~~~

One count of ``diff`` stands for 1/(n1 alpha) of C, with n1 = f_ring ``gate_cycles`` / 50
MHz. Choose the gate at the slowest corner, |slow_corner|, where the ring runs at
|slow_frequency| with alpha of |slow_alpha|. A gate of |example_gate| cycles
(|example_time|) counts about |example_counts| ring cycles there, so one count is
|example_resolution| of C and the gate resolves mismatch better than 0.05% of C. Each
count is quantized to whole ring cycles, so ``diff`` is off by less than two counts, and
by 0.41 count rms when the gate edges fall at random against the ring. A whole measurement
takes a little over twice ``gate_cycles`` plus 2 x 100 cycles. The longest gate of 65,535
cycles (1.31 ms) stays far below the 20-bit count at the fastest corner.

Repeatability
~~~~~~~~~~~~~

Two readings of the same die differ by the noise of the bias mirrors and by the counts'
quantization. The noise is an estimate from .noise, because ngspice's devices are silent in
transient and it has no periodic noise analysis. The noise testbench runs the drawn core with
both phases off and its switched capacitor replaced by a noiseless resistor that carries the
bias current of a transient of the same core, and the ring's bias chain into its six starve
devices. It integrates the mean starve current's spectrum through the difference of two
consecutive gate means and refers the result to C through the equivalent's own dlnI/dlnC. The
table gives one reading for the production gate at each corner, with the quantization of two
counts whose gate edges fall at random against the ring.

.. include:: datasheet_repeatability.rst

Flicker noise of the core's NMOS mirror (MN1 and MN2) makes up most of the noise, and flicker
does not average down with a longer gate: the scatter of the difference of two gate means is
the same for every gate length. A longer gate only shrinks the quantization. Readings taken
back to back do average down, because each one is a C1 gate followed by a C2 gate and the
slow part of the flicker cancels between them. For a 1/f spectrum integrated through the
transfer of M such readings averaged, the noise falls by 2.3 for four readings and by 10 for
sixty-four, a little faster than the square root of M. To track a die's mismatch to better
than the table's figure, average several readings of the production gate rather than
lengthen the gate.

The second table gives the drift of the ring frequency and of one reading with the supply,
the die temperature and the clock frequency. A quantity that changes between the two gates
of a reading moves the reading by its last column per unit, so divide the error you can
accept by that column to find how steady each must stay over the 600 us of the two gates.
Temperature matters most, because the ring's frequency moves by close to half a percent per
degree (second table). The clock enters through the switched capacitor's current, so its
frequency must hold as steady as a crystal reference holds it. Slow drifts that act on both
gates alike cancel in the reading.

Electrical characteristics
--------------------------

The testbenches drive CLK and SEL through ``sky130_fd_sc_hd__buf_2`` from sources with 100
ps and 200 ps edges and feed VDD through 10 Ohm. Frequency is the slope of a least-squares
line through the rising crossings of the pad output over 20 ring periods, once the bias
has settled. The corners are tt at 1.8 V and 27 C, ss_cold at ss, 1.62 V and -40 C with
the passives high, and ff_hot at ff, 1.98 V and 85 C with the passives low. The
whole-macro testbenches simulate the extracted core and clock generator, with capacitance
only, and the schematic ring. The block rows of the ring simulate its schematic. The power
row is taken at 1.8 V and 27 C in each process corner.

.. include:: datasheet_tables.rst

Where the specification is not met
----------------------------------

The list at the end of the tables names every row that the run misses, and
``signoff/pending`` gives the reason and the attempts for each. Two rows of the tables are
missed:

- ``timestep``. At the function testbench's simulator setting (reltol 1e-4, 0.2 ns maximum
  step) the ring frequency at tt reads up to 56 ppm from a converged record at reltol 1e-5,
  against 20 ppm, and alpha_select 0.016% from it (function testbench on the extracted core
  and clock generator, CI run of commit 658f8c6) (design notes, section "Time-step row
  judged against reltol 1e-5"). The alpha testbench, at reltol 1e-3, reads the absolute
  frequency up to 267 ppm from converged (design notes, section "Numerical error of the
  testbenches"). No row needs the absolute frequency to better than 1%.

- ``reading_noise``. One reading of two 300 us gates scatters by 0.054% of C at tt, 0.060% at
  ss_cold and 0.053% at ff_hot (noise testbench, estimate from .noise on the extracted core and
  the ring's schematic, CI run of commit 54433ff), against the project's 0.025%. A mirror long enough to meet it slows
  the bias loop seven times (design notes, section "Reading noise from the NMOS mirror").

``signoff/pending`` also lists two records. The crossings of the process, supply and
temperature ends meet every whole-macro row on the extracted core and clock generator,
but alpha_select reads 0.939 at fs and 85 C,
where a die at the low end of the core's mismatch spread could read under 0.9, and the
ring block's schematic misses its own gain and ripple budgets at five crossings (crossings record,
``make crossings`` on 2026-12-26). The record of every ratio figure's numerical error against
reltol 1e-5 holds the function and alpha testbenches at every corner and at ff, 1.98 V,
-40 C, each within a third of its row's margin once the function testbench moved to
reltol 1e-4, and the linearity testbench is not in it yet (design notes, section
"Numerical error of the testbenches").

Plots
-----

.. figure:: datasheet_linearity.png

   Ring frequency and step sensitivity against dC/C at each corner. The lines are the
   real-number model (``make model-sweep`` at |model_sweep|, with the parameters fitted
   by the model_fit testbench |model_params|). The points are the
   linearity testbench, which steps C2 from -2% to +2% in 0.25% steps in two transients
   with the extracted core and clock generator and the schematic ring, in the
   |linearity_run|.

.. figure:: datasheet_alpha.png

   Alpha at each corner against the specification's 0.9. The alpha testbench reads it at
   dC/C of +1% and -1% and the function testbench through SEL with C2 = C1 + 2%, both
   with the extracted core and clock generator and the schematic ring, in the
   |alpha_run|. The model points are the real-number model of the model testbench, in the
   |alpha_model_run|.

.. figure:: datasheet_startup.png

   Per-period frequency at start-up, at tt and ss_cold, for each supply ramp and clock
   start of the startup testbench, with the extracted core and clock generator and the
   schematic ring, in the |startup_run|. Time runs from the later of the ramp's end and the
   clock's start, and the band marks 10% of the final frequency.

.. figure:: datasheet_step.png

   Per-period frequency around the SEL edge at tt, from the function testbench with the
   edge in PH1 and C2 = C1 + 2%, with the extracted core and clock generator and the
   schematic ring, in the |step_run|.

.. figure:: datasheet_model.png

   Alpha of the real-number model, fitted from the core and ring blocks at each corner,
   against the whole macro's alpha with the extracted core and clock generator and the
   schematic ring, from the model testbench in the |model_run|. The error bars mark the
   10% agreement that the specification asks for.

Layout
------

The core (``capmon_bias`` and ``capmon_pair``) is drawn by a Magic script with the PDK's
device generators and measures |core_size|. C1 and C2 are each two 3.39 um units in a C1
C2 / C2 C1 cross-quad inside a ring of twelve dummy units. One met4 lead per
capacitor runs down the centre channel, and the two leads cross in mirror image, so the
two top-plate nets extract alike. The SEL latch, the select gates and the phase switches
sit on the axis of symmetry below the capacitors. Below them the K-ratio PMOS pair and the
NMOS mirror each share a row with dummies, and the start-up leg sits at the bottom. The
bias reservoir is split into the two large MIM capacitors at the left, from S to VDD and
from S to VBP, and the small one at the right, from VBP to VDD. The clock generator is
drawn in one NMOS and one PMOS row and measures |clkgen_size|. The ring is not drawn yet,
so the macro's outline is not fixed.

.. figure:: layout_core.png
   :width: 60%

   Drawn core ``capmon_core`` of commit f464888, drawn by ``make layout-png``
   (``scripts/layout_png.py``) with the kit's layer colours.
