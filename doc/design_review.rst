Design review
=============

The plan of capmon was reviewed before design work, by reading the specification and the
plan and working concrete cases through it by hand. A second review of the plan added four
cases (R2-1 to R2-4). The table keeps each finding with its failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Testbench names are
those of ``signoff/capmon.toml``, and rows are named as there. A third review, of the
first cut's runs, added DR-12 to DR-20, a fourth, of the drawn core and clock generator,
added DR-21 to DR-25, DR-31 came with the reading's noise, DR-32 with a correction of the datasheet, and B-1 to B-3 are cases met while the model, the
sequencer and the whole-circuit testbench were built. Figures up to R2-4 are from the schematic, and
later ones from the extracted core where they name it. "CI run" means the sign-off run of
``.ci/run`` on commit 3612195.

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
     - The model has a start-up dead time and a first-order lag, both fitted from the core
       alone at each corner (``model_fit``, ``make model-params``). The sequencer waits 307
       reference cycles after reset (ss_cold's dead time of 3.09 us plus 8.5 lag time
       constants of 0.357 us) and 108 cycles after each SEL change (6 time constants).
     - ``sequencer`` with each corner's parameter file: for an equal pair and for +2%,
       N2 - N1 with each count's quantisation taken out lies within one count of
       (f2 - f1) T (row ``sequencer_bench``). With the reset wait cut to one cycle on a
       scratch copy, run with the provisional parameter files that preceded the fits, the
       pair runs still passed, since the lag moves a count by under 0.3 edges, and only the
       reset test failed (9 failed checks).
   * - DR-11
     - With OUT static the ring-domain flops get no edge, and the sequencer hangs or
       reports a perfect pair.
     - moderate
     - The ring-domain flops are reset asynchronously and released by two flops clocked
       by OUT, the count crosses back by a four-phase handshake, and a timeout of 256
       reference cycles on each step of the handshake and a minimum count of
       ``gate_cycles``/16 end a measurement with ``done`` and ``error``.
     - The reset test in ``sequencer`` holds OUT still for 4 us after reset, then for good,
       counts every unknown output bit at every reference edge (row ``sequencer_reset``),
       and checks ``done`` and ``error`` within the timeout and a normal difference once OUT
       resumes. The dead-ring and slow-ring cases of the sequencer testbench do the same
       inside a measurement.
   * - R2-1
     - The linearity sweep at about 9 MHz never meets a subharmonic of the clock, so a
       lock at 10 or 12.5 MHz on another die would pass unseen.
     - serious
     - Linearity runs with the ring trimmed, in a testbench copy only, to centre on 10 and
       12.5 MHz.
     - The ``subharmonic`` testbench retunes the ring onto the nearest 50/N MHz at every
       corner (DR-14). Row ``linearity`` stays at every corner.
   * - R2-2
     - The alpha, offset and frequency rows for the extracted core sit in a configuration
       that simulates schematics, so the offset bench sees a perfect pair.
     - serious
     - ``capmon_core`` has its layout key and ``parasitics = "c"`` in
       ``signoff/capmon.toml``, so every whole-macro and core-level testbench there
       simulates the extraction of the drawn core.
     - Rows ``alpha``, ``offset`` and ``frequency`` in ``signoff/capmon.toml``, and the
       equal-pair ``offset`` row of ``signoff/capmon_core.toml``.
   * - R2-3
     - A bias stuck near the start-up leg's switch-off point reads as settled, because the
       final frequency came from the same run.
     - serious
     - The final frequency comes from a second run of the same sample in the same deck, with
       a fast ramp and the clock from time zero, and that run's last two 20-period windows
       must agree within 1% (DR-13 for the reason it is not a second macro).
     - ``startup`` at every corner, ramp and clock start.
   * - R2-4
     - A wait of seven loop time constants after the ramp leaves f1 0.18% low, which hides
       0.13% of offset.
     - moderate
     - The first window opens 2 us after the ramp (start-up) plus 4 us, ten times the
       0.4 us closed-loop time constant read from the alpha testbench's step response
       (``signoff sim`` at tt). Two
       windows must agree within 2e-5.
     - Rows ``settle_function`` and ``settle_offset``. Both are met since the ring and its
       output chain run from the filtered rail (design notes).
   * - DR-12
     - CI cannot hold its time once the subharmonic sweeps, a second configuration, 60 more
       mismatch runs and the extracted core are added, and a converged time step could
       double the cost of each run.
     - serious
     - A time-step study chose reltol 3e-4 with a 0.2 ns step for the rows judged to
       20 ppm, and alpha, the subharmonic free runs and the offset testbench run
       at reltol 1e-3 (design notes). Windows are sized from each corner's own frequency,
       sweep steps settle to 20 ppm, the start-up deck simulates one macro at a 0.5 ns
       step, and the offset testbench runs at core level. Each transient of a command
       testbench starts only while fewer ngspice processes run than there are cores, the
       whole-macro ones first. The CPU ledger in the design notes lists every testbench.
     - CPU ledger in the design notes. CI prints the CPU time of every testbench. The
       clean-clone CI run of commit 1690813 took 51 minutes on 8 cores and 22,600 CPU s
       for ``signoff/capmon.toml``, against 75 minutes and 33,300 s for 4e5fd13.
   * - DR-13
     - Start-up under mismatch against a reference macro fails good circuits, because the
       reference draws its own mismatch.
     - serious
     - The final frequency comes from a second run of the same sample (``alterparam`` and
       ``reset`` keep the draw). Holding VBN high at time zero did not make it settle from
       above at ss_cold (design notes), so the second run starts with a fast ramp instead.
     - ``make crossings`` runs 10 seeded samples at tt and at ss_cold, each at its corner's
       slowest ramp and clock case: t90 from 2.33 to 2.72 us at tt and from 2.37 to 3.13 us
       at ss_cold, every sample within 4 us (crossings record).
   * - DR-14
     - A sweep that sits between two subharmonics shows no pull, and a fix that moves the
       ring moves where it meets one.
     - serious
     - The ``subharmonic`` testbench retunes a copy of the ring's loads onto the nearest
       50/N MHz at every corner and sweeps dC/C from -1% to +1% in 0.25% steps.
     - Row ``subharmonic`` at every corner: 5.8%, 6.2% and 5.6% at tt, ss_cold and ff_hot
       (``signoff sim``) once the ring's output chain moved onto the filtered rail, after
       18.9% and 21.5% with the chain on VDD (design notes). In the CI run of commit
       2142995 it read 1.47%, 7.98% and 10.09%, with the middle point 29 ppm from 50/3 MHz
       at ff_hot, so the row is missed there and stands on the pending list.
   * - DR-15
     - The extracted core is flat, so lookups by schematic path fail on it.
     - moderate
     - C2's units, the alter target and the start-up injector are found by their nets in
       the netlist that the testbench reads.
     - ``tests/test_netlist.py`` on ``tests/cases/core_extracted_style.spice``. Every
       testbench runs on the extracted core.
   * - DR-16
     - A per-line coupling limit of 5 aF judges the wrong quantity.
     - moderate
     - One referred figure: the sum over the phase and select lines of each line's coupling
       difference to T1 and T2, weighted by its swing over the S-to-VDD swing, over C.
     - Row ``coupling`` of ``signoff/capmon_core.toml``, at most 0.05%. The drawn core
       reads 6e-5%.
   * - DR-17
     - A unit moved out of the common centroid cannot be caught, because the kit's MIM
       model has no gradient.
     - moderate
     - The planted layout fault runs T2's lead on beside the gate that PH2B drives.
     - Fault ``layout_lead_ph2b`` of ``signoff/capmon_core.toml``, caught by its ``offset``
       row (1.58% at tt on the patched copy, ``signoff sim``).
   * - DR-18
     - Sequencer counts checked within one count fail a correct counter and miss faults.
     - serious
     - The testbench records every edge of the model's OUT and the gate's actual open and
       close edges, counts the edges that the synchroniser admits, and expects N1, N2 and
       N2 - N1 exactly. The gate length is an input of 16 bits and the counters have 20
       bits, so a production gate of 15,000 cycles (300 us) fits with margin. The planted
       logic fault swaps the sign of the difference.
     - Row ``sequencer_bench`` (24 runs over the three parameter files, including a gate of
       15,000 cycles that counts 2,387 and 2,441 edges at ss_cold with C2 = C1 + 2%, CI run
       of 49a5e52). Fault ``seq_diff_sign``, 51 failed checks on the patched copy in that
       run. In the whole circuit, row ``whole_counts``
       compares the sequencer's N1 and N2 with OUT's edges in the waveform between the
       same gate edges, at every corner.
   * - DR-19
     - A function bench driven by the sequencer loses the sel_phase and settle figures.
     - moderate
     - The bench-driven function runs stay beside the sequencer-driven run.
     - ``function`` (rows ``function``, ``stability``, ``sel_phase``, ``settle_function``)
       and ``whole`` (row ``whole_counts``) both run at every corner in CI.
   * - DR-20
     - offset_mismatch was drawn at tt only. At ss_cold 8 samples on the first cut gave a
       3-sigma figure of 0.515%.
     - serious
     - The PMOS select gates are 1 um wide at 0.18 um length, so the plate reaches its
       final voltage in each phase at ss_cold and their threshold mismatch no longer reads
       as offset. The park devices are 0.5 um long, which cuts their leakage into the
       selected plate at ff_hot.
     - Row ``offset_mismatch`` with 30 samples at every corner. At ss_cold 8 samples on the
       extracted core gave -0.058% to 0.124% (``signoff sim --samples 8``).
   * - DR-21
     - The time-step row compared the testbench setting with a run at half the step and
       the same reltol 3e-4, which is the less accurate of the two (4,556 ppm).
     - serious
     - The row compares every window of f1 and f2 at tt with a third PH1 run at reltol
       1e-5 and the same step. It read 123 ppm at reltol 3e-4 and stays open with three
       attempts (design notes, "Time-step row judged against reltol 1e-5").
       ``make numerical-error`` compares the linearity, subharmonic, alpha and function
       testbenches with reltol 1e-5 at 0.2 and 0.5 ns. Its record put the function
       testbench's settle figure 8 ppm from converged at ff_hot, over a third of its
       margin, so that testbench now runs at reltol 1e-4.
     - Row ``timestep`` (``function`` at tt). The record of ``make numerical-error`` holds
       the function and alpha testbenches at every case (design notes, "Numerical error of
       the testbenches"). The linearity testbench was not run, and stands on
       ``signoff/pending``.
   * - DR-22
     - CI had no headroom against its time-out.
     - serious
     - Covered by the CPU ledger in the design notes. The round for DR-23 added the
       reference run and one crossing row and lowered the ring's frequency by 5 to 10%, so
       the clean-clone CI run of commit 2867949 took 64 minutes, over the 60-minute limit.
       The function testbench at reltol 1e-4 added about 900 CPU s, and the CI run of
       commit 658f8c6 took 64 minutes as well.
     - CI prints the time of each testbench.
   * - DR-23
     - alpha_select read 0.911 at ff, 1.98 V and -40 C on the extracted core.
     - serious
     - The pair runs at W/L 1/6 instead of 1/4, and the ring's VBN leg at l=6 instead
       of l=4, whose threshold against MN2's l=8 had cut the ring's gain at that crossing
       to 0.88. The met4 shield between the top-plate leads is gone (7.98 to 7.92 fF a
       plate). Shorter leads need the select gates moved into the array's channel, which
       was not drawn.
     - Row ``function_fast_cold`` (at least 1.0, ``function`` at ff_hot and -40 C on the
       extracted core), 1.029 in the CI run of commit 2867949. dlnI/dlnC of the extracted
       core over 30 mismatch samples there reads 1.035 to 1.158 (crossings record).
   * - DR-24
     - The crossings record predates the drawn clock generator.
     - moderate
     - Rerun on the drawn blocks and the changed circuit. Every whole-macro row is met at
       every crossing. The two settle_function misses were the windows' numerical noise at
       reltol 3e-4 and read 4.7 and 3.3 ppm at reltol 1e-4. alpha_select reads 0.939 at fs
       and 85 C, and the ring block misses its own gain and ripple budgets at five
       crossings.
     - ``make crossings`` (crossings record). The low alpha at fs and 85 C and the block's
       misses stand on ``signoff/pending``.
   * - DR-25
     - A lower bias at 0.2 uA would move the pair toward weak inversion.
     - serious
     - K stays 4 and the pair's W/L falls, so the current rose to 0.58 uA at tt on the
       extracted core (0.43 uA on the schematic) and dlnI/dlnC to 1.155 (core, CI run of
       2867949). gm1 stays near f C, and the loop's time constant reads 0.63 us at the
       crossing (function, same run).
     - Rows ``stability``, ``startup`` and ``function_fast_cold``. Start-up under mismatch
       at tt and ss_cold, 10 samples each, reads 3.13 us at worst against 4 us (crossings
       record).
   * - DR-31
     - The reading's repeatability was unknown, because every testbench is a noiseless
       transient. One reading of two 300 us gates scatters by 0.054% of C at tt, 0.060% at
       ss_cold and 0.053% at ff_hot (noise testbench on the extracted core and clock
       generator with the ring's schematic, CI run of 54433ff), nearly the same for any gate length, against capacitor
       mismatch of about 0.16% that production tracks. MN2 and MN1 (w=1 l=8) give 81% of it.
     - serious
     - A noise testbench from .noise at every corner, with a project row of 0.025% of C.
       The mirror cut by length was tried three ways. Only two l=20 devices in series meet
       the row (0.021% at ss_cold on the schematic core), and they slow the bias loop seven
       times, so the circuit is unchanged and the row stays on pending. The repeatability
       and the averaging of readings are in the datasheet. The cut needs a change of the
       core, such as chopping the mirror with the clock.
     - ``noise`` at every corner (row ``reading_noise``, on pending). Design notes, section
       "Reading noise from the NMOS mirror".
   * - DR-32
     - The datasheet and README stated OUT's high level, the SEL step response and start-up
       within 4 us for more cases than were run.
     - moderate
     - Narrowed to the cases run; step figures re-read from the CI run of 06a8cff.
     - None; documents only.
   * - B-1
     - A reset held low from time zero with no clock edge while it is low leaves the
       sequencer's start-up counter unknown in Icarus, because an asynchronous reset acts
       only on an edge there, and the gate never opens (whole circuit at tt).
     - moderate
     - Testbenches assert ``rst_n`` after time zero. In silicon the reset is a level, so
       the RTL is unchanged.
     - ``whole`` at every corner (row ``whole_counts``).
   * - B-2
     - A ``start`` that arrives while the reset synchroniser still holds the sequencer is
       lost, and nothing is measured.
     - minor
     - The port table in the README says that ``start`` counts only once the sequencer is
       idle after reset. The whole-circuit wrapper waits for the release.
     - ``whole`` at every corner.
   * - B-3
     - An ADC bridge with a band between its low and high thresholds reads X inside it,
       and each edge through the band gave the sequencer two rising edges.
     - moderate
     - The whole-circuit testbench's bridges have one threshold at VDD/2.
     - ``whole``: its gate lasts exactly 50 clock periods (``gate_us`` 1.0).
