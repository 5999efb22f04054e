Design review
=============

The plan of capmon was reviewed before design work, by reading the specification and the
plan and working concrete cases through it by hand. A second review of the plan added four
cases (R2-1 to R2-4). The table keeps each finding with its failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Testbench names are
those of ``signoff/capmon.toml``, and rows are named as there. Figures are from the
schematic. "CI run" means the sign-off run of ``.ci/run`` on commit 3612195.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With the 50 MHz filter inside the bias loop, holding the ripple to 1e-4 needs so
       much loop capacitance that the loop time constant reaches 1.3 to 3 us, and a 1 us
       ramp then misses the 4 us start-up row.
     - serious
     - The ring's starve gates are fed by mirror legs with their own two-pole filters
       outside the loop, estimated at about 0.2 us from the operating point at tt and not yet
       simulated as a step. The loop keeps only small capacitors.
     - ``startup`` at every corner, both ramps and both clock starts. ``ring`` prints
       ``ring_ripple`` at every corner (row ``ring_ripple``).
   * - DR-2
     - A large C_S with capacitance on VBP and VBN gives a right-half-plane pole pair,
       and the bias oscillates near 130 kHz.
     - serious
     - Stability is a row. The transistor cut showed the same fault with 1.5 pF on VDD
       alone (see the design notes), so the reservoir is split across MP2's gate and
       source.
     - Row ``stability`` (``function.overshoot_pct``) at every corner.
   * - DR-3
     - A passive diode start-up leg stalls at ss_cold and carries half the bias current at
       ff_hot. A late clock leaves the bias at zero current.
     - serious
     - A sense device on VBN turns the injector off once the bias passes about 10% of its
       value.
     - ``startup`` with ``clk_start_us`` of 0 and 5 at every corner. Row ``startup_leg``
       (``core.leg_ppm``, at most 1000 ppm) at every corner.
   * - DR-4
     - With K = 4 at 0.2 uA the pair sits in moderate inversion, and alpha comes out near
       1.1 at tt and under 1 at ff_hot.
     - serious
     - MP1 runs at gm/ID of about 7.5 with 0.27 V overdrive at 0.34 uA (scratch core run
       at tt), MP2's body is on VDD, the switches are near minimum. dlnI/dlnC reads 1.29
       at tt (core, CI run).
     - ``core`` prints ``dlni_dlnc`` at +1% and -1% at every corner. Rows ``alpha`` and
       ``function`` at every corner.
   * - DR-5
     - With a 10 us ramp the ring reaches 90% before the ramp ends, and a figure taken
       from the ramp's end is negative.
     - serious
     - t90 runs from the later of the ramp's end and the clock's start and is 0 if the ring
       settled first.
     - ``tests/test_measure.py`` (chirps settled before the end, 3 us after it, with
       overshoot). ``startup`` at both ramps.
   * - DR-6
     - A SEL edge in PH2 drains 86 fC from S and leaves f2 0.15% off after the usual wait.
     - moderate
     - The SEL latch in ``capmon_pair`` is transparent only in PH1. The transistor cut
       also showed the idle plate floating and leaking at ff_hot (design notes), so each
       idle plate is parked at VDD.
     - ``function`` runs the SEL edge in PH1 and in PH2. Row ``sel_phase``
       (``function.sel_phase_ppm``, at most 100 ppm). The offset testbench runs the edge
       in PH1 only.
   * - DR-7
     - Coupling of 20 aF from one top-plate lead to PH2B gives 0.5% offset while both nets
       show equal total capacitance.
     - moderate
     - Mirrored, shielded leads, with coupling to each phase line equal within 5 aF.
     - Not built yet: the core layout, its coupling report and the layout fault are on
       the pending list.
   * - DR-8
     - Step alpha in the linear form reads a 3.76% spread for an exact power law.
     - moderate
     - Step alpha is ln(f_k+1/f_k)/ln(C_k+1/C_k) on the capacitances applied.
     - ``tests/test_measure.py`` (power law under 0.05%, locked plateau large, both
       orders). The rerun of the nominal point at half the time step is row ``timestep``,
       which is open.
   * - DR-9
     - About 160 transients would take 26 to 60 minutes on 8 cores.
     - moderate
     - Later points of a sweep alter C2's unit inside one transient. Planted faults aim
       at the clock generator's block testbench, which runs in seconds.
     - CI prints the time of each testbench and of the whole run.
   * - DR-10
     - The sequencer's waits checked against a model that settles at once.
     - moderate
     - The model gets a start-up delay and a fitted lag.
     - Not built yet (model and sequencer are on the pending list).
   * - DR-11
     - With OUT static the ring-domain flops get no edge, and the sequencer hangs or
       reports a perfect pair.
     - moderate
     - Asynchronous reset, handshake, timeout and minimum count.
     - Not built yet (sequencer is on the pending list).
   * - R2-1
     - The linearity sweep at about 9 MHz never meets a subharmonic of the clock, so a
       lock at 10 or 12.5 MHz on another die would pass unseen.
     - serious
     - Linearity runs with the ring trimmed, in a testbench copy only, to centre on 10 and
       12.5 MHz.
     - Not built yet, on the pending list as ``linearity_subharmonic``. The case held
       without a trim: at ss_cold the ring sits 0.2% below 50/8 MHz and the plain
       linearity sweep reads a 17.9% spread (CI run), so row ``linearity`` is open.
   * - R2-2
     - The alpha, offset and frequency rows for the extracted core sit in a configuration
       that simulates schematics, so the offset bench sees a perfect pair.
     - serious
     - These rows run on the whole macro with the extracted core put in place of
       ``capmon_core`` in ``signoff/capmon.toml`` (layout key and ``parasitics = "c"``).
     - Not built yet. The rows stay on the pending list until the core is drawn.
   * - R2-3
     - A bias stuck near the start-up leg's switch-off point reads as settled, because the
       final frequency came from the same run.
     - serious
     - The start-up testbench simulates a reference macro started above its operating
       point. Its settled frequency is the final value, and a run that never reaches it
       reports the whole record as its t90.
     - ``startup`` at every corner, ramp and clock start.
   * - R2-4
     - A wait of seven loop time constants after the ramp leaves f1 0.18% low, which hides
       0.13% of offset.
     - moderate
     - The first window opens 2 us after the ramp (start-up) plus 4 us, ten times the
       0.4 us closed-loop time constant read from the alpha testbench's step response
       (``signoff sim`` at tt). Two
       windows must agree within 2e-5.
     - Rows ``settle_function`` and ``settle_offset``. The offset testbench's current
       windows agree within 20 ppm. The ring's windows do not, because of a slow beat with
       the clock (design notes), so ``settle_function`` is open.
