Design notes
============

Each entry is a failure met while the first transistor cut of capmon was built, with its
cause and the fix that went into the netlists, testbenches or measurement code. Every
figure is from the schematic in ngspice. "CI run" means the sign-off run of ``.ci/run``
on commit 3612195. "Scratch run" means a deck written for the diagnosis and not kept in
the project, and ``signoff sim`` runs name their testbench.

Bias loop relaxes with the reservoir on VDD
-------------------------------------------

In a scratch run of the core at tt with pulse-source phases, with the reservoir C_S of
1.5 pF from S to VDD and only device capacitance on VBP and VBN, the bias current of the switched-capacitor beta-multiplier relaxed at about 0.6 MHz, with S
swinging between 1.40 and 1.58 V and the start-up leg firing once a cycle. Above the corner
of C_S and the switched-capacitor resistor, S is held to VDD and MP2 acts as a plain mirror,
so the loop gain becomes gm2/gm1. At the operating point MP2 always runs at a lower current
density than MP1, so gm2/gm1 is above 1 and the loop has a real right-half-plane root
whenever the poles on VBP and VBN are faster than the pole on S.

The reservoir is now split: 0.75 pF from S to VDD, 0.5 pF from S across MP2's gate and
source to VBP, which puts a zero in the loop, and 0.15 pF from VBP to VDD. A three-node
small-signal model gives a closed-loop time constant of 0.48 us with a damping of 0.83.
The function testbench shows 1.7% overshoot after a SEL step at tt and 5.2% at ff_hot
(CI run), and the alpha testbench's step response at tt gives a closed-loop time constant
of about 0.4 us (``signoff sim`` before the idle plates were parked).

Idle plate floats and leaks at ff_hot
-------------------------------------

At ff_hot the ring frequency crept upward by 250 ppm over 24 us after C2 was selected,
with the supply's series resistance in place or removed (two scratch copies of the function
testbench), and a SEL edge in PH1 or in PH2 left f2 360 ppm apart after the usual wait
(function, ``signoff sim`` at ff_hot). C1's top plate floated behind its open select
gate from power-up, and the gate's leakage from X charged it for tens of microseconds.
That leakage is charge that C does not set, and at 85 C it cost about 1% of the bias
current. Each top plate now has a minimum PMOS that parks it at VDD while it is not
selected, so the idle plate sits at X's PH1 level and its leakage is constant. The drift
went away (82 ppm peak to peak of window scatter, no trend, in the same scratch copy), the
ring ran 1% faster, and f2 now moves by 37 ppm with the SEL edge's phase at ff_hot (CI run).

Default charge tolerance hides the switched charge
--------------------------------------------------

In scratch whole-macro runs at tt, at reltol 1e-3 the ring read 11.6 MHz, and it moved by 4% when the maximum time step was
changed from 0.2 ns to 0.15 ns. ngspice's default chgtol of 1e-14 C is larger than the
6 fC that C moves each clock cycle, so the charge-based step control never acted on the
switched-capacitor nodes. With chgtol 3e-16 the frequency agrees with a run at 1e-16 to
1e-5 and the simulation is about three times faster than at reltol 1e-4 (scratch runs). Every testbench sets
``reltol=1e-3 chgtol=3e-16`` and a 0.2 ns maximum step.

Ring placed next to a subharmonic
---------------------------------

The ring block was sized for 9.5 MHz at a stand-in bias of 0.30 uA, but the bias core
delivers 0.34 uA at tt (core, CI run), and the whole macro ran at 10.24 MHz, 2.4% from
50/5 MHz (scratch run). The six ring load capacitors were widened from 4.0 to 4.3 um,
which places the ring at 8.98 MHz at tt (function, CI run), between 50/6 and 50/5 MHz. At
ss_cold it then runs at 6.24 MHz, close to 50/8 MHz, which is listed below.

Whole-macro transients too slow for the sign-off run
----------------------------------------------------

The first whole-macro transient took 27 s of CPU for each simulated microsecond (function,
``signoff sim`` at tt). The ring
had been written with every starve unit as its own instance (115 kit devices), and every
instance is evaluated at each of the roughly 10,000 time points a microsecond that the
50 MHz clock edges need. Parallel units are now multi-finger devices of the same unit
width (66 instances), and with the tolerances above a microsecond costs about 14 s
(function, CI run).
Later points of a sweep are reached by altering C2's unit during one transient instead of
restarting from the supply ramp.

Window averages wander with the clock
-------------------------------------

Two successive 20-period windows of the settled ring differed by 70 ppm at tt (function,
``signoff sim``) and differ by 25 ppm at tt and 222 ppm at ss_cold (CI run), although the
bias settles with a 0.4 us time constant. The ring runs at close to 28/5 of the clock period,
so the phase between ring edges and clock edges slides through a full cycle in about
12 us, and each ring period is pulled slightly by supply and bias ripple according to that
phase. A least-squares line through every crossing now gives each window's frequency,
which removes the fast part of the jitter. The slow part remains, so the requirement that
two windows agree to 2e-5 is not met, and it is listed as open.

Stopped transients repeat their breakpoint
------------------------------------------

A transient that is stopped to alter C2 and then resumed writes the breakpoint time twice
into its wrdata file, and the waveform reader refused the file because time did not
increase (alpha, ``signoff sim`` at tt). The function testbench failed the same way at
ss_cold and ff_hot, where two points either side of the SEL source's breakpoint printed
alike. The reader drops a row that repeats the time of the row before it only when the
caller asks for it, and it still refuses time that goes backwards.

Last window ran past the record
-------------------------------

The first linearity run at tt lost its 28 minutes of simulation at the very end, because
the last window closed at the transient's stop time and rounding put it a hair outside the
record. Every whole-macro transient now runs 0.1 us past its last window. The same run at
ss_cold then ran past the testbench's 30-minute limit beside seven other runs, so the
linearity testbench has 75 minutes.

Offset runs too costly on the whole macro
-----------------------------------------

The offset row needs 31 runs at tt, and on the whole macro each would have cost about
500 s of CPU. The offset testbench now simulates the clock generator and the core with the
ring's input legs as load, reads the bias current through a copy of MN2 and refers the
difference through the core's own dlnI/dlnC. Because the ring scales C1's and C2's current
by the same transfer, this equals (df/f)/alpha to first order, and a run costs about 120 s
(offset, CI run).

Measure results shadow node names
---------------------------------

In a scratch deck a ``meas`` result named ``vbn`` replaced the node vector ``v(vbn)``, so
the written waveform showed the measured average at every time point. Measure results
now never take a node's name.

Averaging the bias current aliased the switching spikes
-------------------------------------------------------

The core testbench first averaged the bias current by interpolating it onto a 0.2 ns grid,
which missed the nanosecond-wide switching spikes and read a ±0.1% wander (core,
``signoff sim`` at tt). It also read the current with the wrong sign. The average is
now the trapezoid rule on the simulator's own time points over whole clock cycles.

Ring block
----------

A narrow (w=0.5, l=8) leg on VBN lost gain, because its narrow-width threshold shift makes
the mirror ratio depend on current in moderate inversion. It was replaced by a w=1, l=4
leg. Cross-coupled latch inverters on the stage's own starved rails took starve current
during every transition and dropped dln f/dln I to 0.89, so the latches got rails of their
own with a fixed 2/7 share. LVT switches in the stages lowered the gain to 0.8 and were
reverted. A first ripple measurement subtracted a quiet run and read 0.33, because the
ring's phase drifts between runs. The 50 MHz line is now taken through a Hann window, which
cannot separate the ripple from a ring harmonic within about 1 MHz of 50 MHz.

Clock generator
---------------

The slowest driver edge at ss_cold was 201 ps with 1.68 um PMOS drivers, so the driver
PMOS was widened to 2.0 um (167 ps). Making the delay stages long on one edge only sped up
each stage, because it now drove minimum-length gates, and the non-overlap at ff_hot fell to
0.54 ns. The long devices went from 0.8 to 1.1 um, which restored 0.75 ns at ff_hot. A
relative include of the netlist from a scratch folder silently picked up an old copy,
because ngspice searches the working folder first, so corner copies use absolute paths.

Drawn clock generator
---------------------

``layout/capmon_clkgen.tcl`` draws the clock generator in one NMOS and one PMOS row with the
PH1 and PH2 halves mirrored about the input inverter. Its estimated 1 fF wire loads were
removed from the schematic, because LVS refuses ideal elements, and that alone moved the
schematic's non-overlap at tt from 1.01 to 0.82 ns (clkgen, ``signoff sim``). The
extraction carries 3 to 6 fF on each inner net and about 8 fF on PH1B and PH2B, which
roughly doubled the delay through the long devices: with L = 1.1 um the extracted block
gave 1.69, 2.71 and 1.25 ns of largest non-overlap at tt, ss_cold and ff_hot, against
2 ns, and its slowest output edge was 268 ps at ss_cold. The ratio of the ss_cold
non-overlap to the ff_hot one stayed near 2.35 for every length tried (0.5, 0.55, 0.56 and
0.7 um), so equal margins to 0.5 and 2 ns fall near 0.75 and 1.75 ns. The delay devices
are now 0.56 um long, which gives 1.06 to 1.08 ns at tt, 1.77 ns at ss_cold and 0.75 to
0.79 ns at ff_hot, and the output stages grew from 0.84/2 um to 1.26/3.5 um, for a
slowest edge of 185 ps (clkgen, ``signoff sim`` at each corner on the extraction). A wider
pre-driver PMOS slowed the rise, and a 0.64 um pre-driver NMOS made the fall the slowest
edge, so both stayed at their sizes, and PHB now leads PH by about 100 ps at tt. The
block draws 35.8 uW at tt against 33.0 uW before. Magic moved port labels that sat on via
positions onto the via layer, so PH1B and PH2B are labelled mid-track. ``signoff sim``
simulates whatever layout is built and does not run LVS, so a size change is proven only
by ``signoff run signoff/capmon_clkgen.toml``. The short-delay fault now patches the
netlist and the layout script together, and it is caught at ff_hot only, at 0.39 ns
(its patched copy, ``signoff run signoff/capmon_clkgen.toml``).

Ring pulled by the eighth subharmonic at ss_cold
------------------------------------------------

At ss_cold the ring runs at 6.24 MHz, 0.2% below 50/8 MHz, and the linearity sweep from
-2% to +2% crosses 6.25 MHz. The two step alphas on either side of that point read 1.125
and 1.344 against 1.20 to 1.24 elsewhere, so the ring is pulled toward the subharmonic and
the spread is 17.9% (linearity, CI sign-off run). At tt (8.98 MHz) the spread is 6.7%. The
filtered mirror legs hold the bias ripple on the starve current near 1e-4, so the pull
must also come through the shared supply or the ring's own gate lines. It is not fixed in
this cut, and the row is open.

Attempts on rows still open
---------------------------

The rows below are still missed and stand on ``signoff/pending``. Each attempt is listed
with the run that measured it.

``settle_function`` (two 20-period windows within 20 ppm):

1. Windows from the two end crossings, first window 8 us after the ramp: 70.6 ppm at tt
   (function, signoff sim).
2. Least-squares line through every crossing of each window, same data: 73 ppm at tt,
   which showed that the difference is a slow wander and not edge jitter.
3. Idle plates parked at VDD, which removed a real drift at ff_hot: 54.7 ppm at ff_hot
   (function, signoff sim). The remaining wander follows the ring's phase against the
   clock, so the next step is to reduce the coupling of the clock into the ring, or to
   average over a whole beat cycle.
4. Ring and output chain on the filtered rail ("Ring pulled by the clock through VDD"
   below): 3.7, 6.7 and 9.1 ppm at tt, ss_cold and ff_hot (function, ``signoff sim`` at
   each corner). The row is met, and sel_phase reads 1.7, 3.5 and 1.8 ppm in the same runs.
   The wander was the clock's pull through VDD.

``linearity`` (spread of the step alphas at most 10%): 3.5% at tt before the idle plates
were parked (linearity, signoff sim), 6.7% at tt and 17.9% at ss_cold after (linearity, CI
sign-off run). Only one design attempt touched this row, and the cause at ss_cold is the
pull toward 50/8 MHz described above.

``timestep`` (nominal point within 20 ppm at half the maximum step): 170 ppm between
0.2 ns and 0.15 ns in scratch runs at reltol 1e-3 and chgtol 1e-16, 90 ppm at reltol 1e-4,
and 92 ppm with the testbench settings (timestep, signoff sim at tt), then set by the same
slow wander. With the ring and its output chain on the filtered rail the wander is gone
(17 ppm rms per period), but 0.1 ns gives 11.7063 MHz against 11.6584 MHz at 0.2 ns, 4421
ppm apart (timestep, ``signoff sim`` at tt). The cause is not traced yet; a 0.05 ns run
would tell which of the two is off. How far alpha and offset move at 0.1 ns was not run.
That comparison was itself wrong, and the row is now judged against reltol 1e-5 ("Time-step
row judged against reltol 1e-5" below), with its own attempts.

``ring_gain`` (0.9 budget): 0.855 at ff_hot in the first ring cut, 0.881 after the load
capacitors were widened to 4.3 um, 0.892 with 4.33 um loads and the filtered rail, 0.895
with the output chain on the rail as well (ring, signoff sim at ff_hot).

``ring_ripple`` (1e-4 budget): 1.2e-3 at ss_cold in the first cut with the ring's own
harmonic inside the measurement, 2.6e-4 at ss_cold and 1.9e-4 at ff_hot after the load
change (ring, signoff sim). Only one design attempt was made on this row.

Both ring rows are met since the ring's VBN leg runs at l=6 and the block's stand-in bias
was raised from 0.3 uA to 0.475 uA, just under the extracted core's 0.49 to 0.59 uA, which
puts the block at 9.07, 7.35 and 11.50 MHz at tt, ss_cold and ff_hot, clear of 50/N MHz.
ring_gain reads 0.940, 0.957 and 0.908, and ring_ripple 3.7e-5, 4.3e-5 and 4.7e-5 (ring,
``signoff sim`` at each corner on commit 817b794's circuit, the ring's schematic; the CI
run of 2867949 read the same). At 0.37 uA the block ran at
7.18 MHz at tt, within 0.5% of 50/7 MHz, and ring_ripple read 2.1e-3 there, which is the
harmonic that the ripple's window cannot separate, as before at ss_cold.

Simulator settings do not converge on the ring frequency
--------------------------------------------------------

A time-step study (``CAPMON_TIMESTEP_STUDY=1 CAPMON_JOBS=3 signoff sim signoff/capmon.toml
timestep --corner tt,ss_cold``, the first cut's circuit) ran one settled whole-macro record
with C2 selected for each setting, changing one knob at a time from the first cut's
reltol 1e-3, chgtol 3e-16 and 0.2 ns maximum step, and compared it with a tight reference
(reltol 1e-4, chgtol 1e-16, 0.05 ns). Three more settings ran as copies of the same deck
(reltol 1e-4 with chgtol 1e-16 at 0.2 ns at both corners, reltol 3e-5 at 0.05 ns at tt).
Each record holds five 20-period windows at tt and four at ss_cold after 7 us. CPU time
is per simulated microsecond, measured while seven to eleven runs shared the 8 cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU s/us tt
     - Period scatter tt, ppm rms
     - 20-period wander tt, ppm
     - Mean against reference tt, ppm
     - Period scatter ss_cold, ppm rms
     - Mean against reference ss_cold, ppm
   * - first cut
     - 15.2
     - 223
     - 86
     - +80
     - 184
     - -506
   * - chgtol 1e-16
     - 16.7
     - 217
     - 60
     - +41
     - 271
     - -482
   * - reltol 3e-4
     - 25.7
     - 50
     - 89
     - -24
     - 140
     - -329
   * - reltol 1e-4
     - 37.5
     - 48
     - 95
     - -44
     - 111
     - -607
   * - reltol 1e-4, chgtol 1e-16
     - 52.2
     - 48
     - 98
     - -46
     - 109
     - -638
   * - step 0.1 ns
     - 21.1
     - 64
     - 129
     - -49
     - 148
     - -579
   * - step 0.05 ns
     - 29.6
     - 1100
     - 591
     - +3031
     - 409
     - +367
   * - method gear
     - 23.9
     - 86
     - 71
     - +154
     - 267
     - +2902
   * - trtol 1
     - 32.7
     - 73
     - 71
     - +522
     - 552
     - +2972
   * - reference
     - 63.2
     - 61
     - 66
     - 0
     - 198
     - 0
   * - reference at 0.025 ns
     - 80.9
     - 267
     - 248
     - +1477
     - not run
     - not run
   * - reltol 3e-5 at 0.05 ns
     - 80.1
     - 46
     - 91
     - -144
     - not run
     - not run

The mean is the least-squares frequency over every crossing of the settled record. With
reltol 1e-3, any finer step control (a smaller maximum step, gear, trtol 1) moves the
frequency by 500 to 3000 ppm, so the error comes from each step's tolerance and grows with
the number of steps. At tt the settings with reltol of 3e-4 or tighter lie within
-144 to +0 ppm of each other, except the 0.025 ns reference at +1477 ppm, and none agrees
with the next tighter one within 20 ppm. Every record, the references too, wanders by 60 to
130 ppm between 20-period windows at tt and by 250 to 920 ppm at ss_cold, where the ring ran
0.13 to 0.2% under 50/8 MHz, so a 20-period mean cannot be compared to 20 ppm while the
clock pulls the ring.

The testbenches use reltol 3e-4 with chgtol 3e-16 and a 0.2 ns step. It is the cheapest
setting that brings the per-period scatter from 223 to 50 ppm rms at tt, which sets the
noise of each 0.25% step of the linearity and subharmonic sweeps, and it lies closest to
the reference there (-24 ppm). It costs 1.7 times the first cut's CPU. The core-level
testbenches, which time no ring edge, use a 1 ns step at the same reltol. In copies of the
core testbench at tt, reltol 1e-3 left successive 50-cycle means of the bias current 41 to
74 ppm apart, and reltol 3e-4 within 4 ppm at 0.2 ns and at 1 ns, at 184 s of CPU against
218 s and 135 s for the first cut's setting. The ``timestep`` row stays open, as
recorded below.

Drawn top-plate leads diluted alpha
-----------------------------------

The first drawn core ran each top-plate lead down a channel between the unit columns, with
VSS shields on both sides, and joined the two units of each capacitor by a met4 bar below
the array. Its extraction gave T1 and T2 14.6 fF each (11.2 fF of it to VSS), against the
1 fF that the schematic had estimated and the 6 fF that the architecture allows on the
switched node. The switched-capacitor resistor counts all of it, so on the extracted core
the ring ran 37% faster than on the schematic (13.6, 9.1 and 18.3 MHz at tt, ss_cold and
ff_hot) and alpha_select fell to 0.882 at ff_hot against 0.9 (function, ``signoff sim`` at
each corner). Each unit carries about 2.0 fF of its own in the array even with no lead
(an extraction of the array with the leads removed), so 4.1 fF per capacitor cannot be
drawn away.

The revised layout spreads the unit columns and runs one 0.3 um met4 lead per capacitor
down the centre channel, with a VSS shield between the two leads. Each lead changes layer
once where it passes under the other capacitor's strap, and the two crossings are mirror
images, so T1 and T2 balance without a detour. The switch tracks were reordered so that
no VDD or X line runs beside T. T1 and T2 now extract to 7.98 fF each (5.27 fF to VSS,
0.97 fF to each other), the select lines' coupling to the two plates differs by 1.1 aF
instead of 15 aF, and X carries 4.3 fF instead of 5.6 fF (``signoff run
signoff/capmon_core.toml --only drc,lvs,pex``). On this extraction alpha_select reads
1.10 at tt, 1.12 at ss_cold and 0.966 at ff_hot, and the ring runs at 11.6, 7.9 and
15.4 MHz (function, ``signoff sim`` at each corner, before the ring's loads were widened
from 4.3 to 4.33 um). T1 and T2 are still above the 6 fF budget. With shielded leads the
units' own 4.1 fF leaves under 2 fF for the lead, which was not reached.

The met4 shield between the leads has since been taken out, and the met3 sill under them stays.
T1 and T2 now extract to 7.92 fF each (5.10 fF to VSS, 1.09 fF to each other) and the
select lines' coupling is unchanged (``signoff run signoff/capmon_core.toml``). Removing the
sill as well gave 7.87 fF but moved the select lines' coupling to the two plates apart by
5 aF, so it was kept. An extraction with each lead cut into labelled pieces shows where the
rest lies. Each unit holds 1.58 fF to VSS and 0.14 fF to the other capacitor's unit beside
it with no lead at all. The leads' met4 takes 80 to 120 aF per um, mostly fringe to the
substrate, which the kit's rules give about equally on every metal, so a higher layer, a
farther shield or a shifted lead gained under 0.1 fF in each trial. The switch area (the T
track, its stubs and the select gates' own metal) holds 2.3 fF of each plate, of which
0.6 fF is to VDD through the select row's well. Cutting the plates much further needs
shorter leads, for example the select gates placed in the channel between the inner
columns beside the bottom row of dummies.

Corner frequencies at subharmonic ratios
----------------------------------------

The ring's frequency at ss_cold, tt and ff_hot stands in the ratios 0.68 to 1 to 1.33,
which are also the ratios of 50/6, 50/4 and 50/3 MHz. With the first drawn core all three
corners sat 9% from a subharmonic. The revised layout lowered the current by about 15%, and
its frequencies of 7.9, 11.6 and 15.4 MHz left ss_cold 4.9% under 50/6 MHz. Widening the
ring's six load capacitors from 4.3 to 4.33 um moves the ring by about -1.5%, which puts
every corner at least 6% from its nearest 50/N MHz.

Start-up reference drew its own mismatch
----------------------------------------

The start-up testbench took the final frequency from a second macro in the same deck,
started above its operating point. Under transistor mismatch that reference draws its own
sample, and two macros differ by several percent in bias current, so about one good sample
in four would have left the 10% band. The testbench now reruns the same sample in the same
ngspice session (``alterparam`` and ``reset`` keep its mismatch) with a 10 ns ramp and the
clock from time zero, and takes the final frequency from that run's last 20 periods of a
10 us record. The run fails if its last two 20-period windows differ by more than 1%, so a
bias that creeps instead of settling cannot pass as final.

A rerun with the supply up and VBN held at 0.9 V at time zero, the reference macro's old
start, was tried first. At ss_cold VBN fell to 0.60 V within 1 us of its release, below its
operating point of 0.76 V, and the ring stopped until the start-up leg restarted it near
5 us, so it did not settle from above and its 8 us record held too few edges (``signoff
sim`` of a copy of the deck saving VBN and VBP). The deck now simulates one macro instead of
two, at a 0.5 ns step, which a 10% band allows: at tt with a 10 us ramp and the clock at
5 us, 0.2 ns and 0.5 ns gave final frequencies 0.13% apart. At ss_cold the four ramp and
clock cases read t90 from 1.68 to 2.42 us, the worst with a 1 us ramp and the clock from
time zero (startup, ``signoff sim`` at ss_cold).

Ring pulled by the clock through VDD
------------------------------------

The subharmonic testbench retunes a copy of the ring onto the nearest 50/N MHz and sweeps
dC/C from -1% to +1%. On the first drawn core at tt, retuned onto 50/4 MHz, the step alphas
spread by 27.3% (subharmonic, ``signoff sim`` at tt), against 4.4% at 50/5 MHz on the
schematic core earlier. A copy of the macro whose ring ran from an ideal 1.8 V source of its
own, with everything else unchanged, spread by 1.8% (same testbench and corner), so the
pull comes through the shared VDD, which the clock generator's edges bounce through the
10 Ohm supply resistance.

The ring then ran from a filtered rail inside ``capmon_ring``: 5 kOhm of high-resistance
poly in series and 4.2 pF of MOS decap, a 21 ns time constant. The VBP input leg stayed on
VDD, because the core references VBP to VDD, and so did the output inverter chain. The
attempts and diagnostic copies that followed, each ``signoff sim`` of the subharmonic
testbench at tt on the extracted core, retuned onto 50/4 MHz:

1. Filtered rail with 4.2 pF: 18.9%. alpha_select at tt rose from 1.10 to 1.14 and the
   ring ran at 11.65 MHz there (function, ``signoff sim``).
2. Filtered rail with five times the decap, 21 pF, a 105 ns time constant: 21.5%, no
   better. The ring's own rail was therefore no longer the path.
3. Diagnostic copies, five points from -0.5% to +0.5% at the load scale of run 2, each with
   one part moved onto an ideal 1.8 V source of its own: the VBP leg, 17.8%; the output
   inverter chain, 2.2%. The pull entered through the output chain. The route inside it was not
   traced; a likely one is VDD's bounce moving the threshold of the chain's first
   inverter, whose input is the starved buffer's output, whose starve devices share their
   gate lines with the ring's.

The fix puts the output chain on the filtered rail as well, so that only the VBP leg draws
from VDD directly. OUT's high level is VDDR, about 45 mV under VDD at tt by the ring block's 8.6 uA through
5 kOhm (ring, ``signoff sim``, schematic); the pad buffer reads it as a one. The decap stays at
4.2 pF, since run 2 showed that more buys nothing. Whether the filtered rail is still
needed once the chain is off VDD was not run. After the fix the step alphas spread by
5.8% at tt (50/4 MHz), 6.2% at ss_cold (50/6 MHz) and 5.6% at ff_hot (50/3 MHz), and
settle_function reads 3.7, 6.7 and 9.1 ppm (subharmonic and function, ``signoff sim`` at
each corner). Both rows are met.

Pulls of the clock at the crossings
-----------------------------------

The crossings record shows settle_function missed at two crossings where the ring meets a
ratio of the clock that the locked corners do not: 56 ppm at fs and 85 C, where the ring
runs at 19.97 MHz, two fifths of 50 MHz, and 45 ppm at ff, 1.98 V and 85 C with the
passives high, 1.7% under 50/3 MHz (function, ``make crossings``). The output chain's move
onto the filtered rail cut the pull at 50/N MHz to a 6% spread, but a pull remains near
these ratios. Not mended yet: the next candidates are the VBP leg, the last part of the ring
on VDD, and a second RC section for the rail.

Runs side by side read a truncated .spiceinit
---------------------------------------------

In the clean-clone CI run of commit ea1c5aa the linearity testbench at tt failed: the
subharmonic sweep's trial run logged "No compatibility mode selected", and the kit's
nfet model then failed ngspice's parameter check (Pclm negative), so the run stopped. Four
ngspice runs of one testbench share its folder, and each rewrote the folder's .spiceinit
before it started, so one of them read the file while another had just truncated it. The
harness now writes the file once, through a scratch file that replaces it whole. The same
run took 59 minutes on 8 cores, with the subharmonic sweep at tt not run because of this.

CPU ledger
----------

The table below estimates the CPU time of one CI run from single testbench runs at tt on
the extracted core (``signoff sim`` of each testbench, with six to nine runs sharing the 8
cores), scaled by the number of runs that the sign-off makes. Deck testbenches report no
ngspice CPU time, so their wall time stands in. Runs marked "before" used the ring windows
sized for 7.5 MHz, which are about 30% longer than the windows sized from each corner's own
frequency that the testbenches use now, so those figures are upper bounds.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs in CI
     - CPU s a run
     - CPU s in CI
   * - ``offset`` (nominal and 30 samples, three corners; core and drawn-core configurations, fault)
     - 95
     - 94 to 100
     - 9300
   * - ``linearity`` (two halves side by side)
     - 6
     - 1010 (before)
     - 6100
   * - ``subharmonic`` (two free runs, then one sweep)
     - 9
     - 200 and 990
     - 4200
   * - ``function`` (SEL edge in PH1 and in PH2)
     - 6
     - 370 to 430 (before)
     - 2400
   * - ``startup`` (two ramps, two clock starts)
     - 12
     - 160 to 200 wall
     - 2200
   * - ``alpha``
     - 3
     - 580 (before)
     - 1700
   * - ``timestep`` (0.2 ns against 0.1 ns)
     - 2
     - about 400
     - 800
   * - ``core``, ``power``, ``clkgen``, ``ring``, ``coupling``, clock-generator fault
     - 16
     - 10 to 110
     - 1000
   * - Total
     -
     -
     - 27700

At 8 cores that is 58 minutes of full load, before the shorter windows, which take an
estimated 2500 s off the ring testbenches. The CI run's own table of CPU time per
testbench, printed after each configuration, is the measured figure. The path to the
30-minute aim, without dropping a row, corner or sample, is:

1. Offset samples from a core that starts at its operating point. The record now spends
   5.5 of its 13.7 us on the core's start-up, and 93 such runs are a third of the total.
2. One free run instead of two in the subharmonic testbench, with the load step made
   inside the same transient, and its sweep split in two halves like linearity.
3. The linearity and subharmonic sweeps waiting for a 20 ppm remainder after each 0.25%
   step instead of 5 ppm, which a 10% spread of 2500 ppm steps allows. That saves about
   0.4 us a step.
4. Start-up runs ending 5 us after the later of the ramp and the clock start instead of
   7 us, since the worst t90 is 2.4 us.

Measured in a clean-clone CI run of commit f48a05f (``.ci/run`` in an empty HOME, stopped
after 75 minutes, while two subharmonic testbench copies ran beside it), the estimate above
was too low:

- the 91 offset runs of ``signoff/capmon.toml`` took 13,900 CPU s, 153 s a run instead of
  94 to 100, because CPU seconds a run grow by about half when every core is busy;
- the six linearity halves took 8,700 CPU s, 1,230 to 1,700 s each, and at ss_cold the two
  halves ran 46 minutes side by side;
- the three alpha runs and the function run at ss_cold hit their 20-minute time-outs.
  signoff starts one run on each of the 8 cores, and function, linearity and the
  subharmonic free runs each start two ngspice processes, so up to 16 processes shared the
  cores and wall times reached twice the CPU times.

Scaled the same way, the whole CI run needs about 46,000 CPU s, some 95 minutes on 8 cores,
and the 60-minute bound is not met. The time-outs are now about twice the longest wall time
seen. The four steps above take an estimated 11,000 CPU s off; the offset runs' start-up
(step 1) is the largest single share, about 5,500 CPU s over the 91 offset runs. None of the four steps was built in this issue.

The last CI run, of commit c4883e2 (clean clone, empty HOME; ``make crossings`` shared the
machine for its first 90 minutes), printed these ngspice CPU seconds per testbench for
``signoff/capmon.toml``: offset 15,096 (91 runs), linearity 10,342, subharmonic 6,116,
function 4,168, alpha 2,838, timestep 941, core 476; the plain decks took start-up 3,241,
power 445, ring 293 and clkgen 12 wall seconds. ``signoff/capmon_core.toml`` added 150 CPU
seconds of offset. That is about 43,700 s in all, and the run took about 145 minutes.


Two of the four steps above were built, together with three more, after single runs at tt
(``signoff sim`` of each testbench, seven or eight runs sharing the 8 cores) had measured
what each saves:

.. list-table::
   :header-rows: 1

   * - Change
     - Testbench
     - Before, CPU s a run
     - After, CPU s a run
     - Figures at tt, before and after
   * - reltol 1e-3, and the gain step settled to 1e-4 instead of 5 ppm
     - ``offset``
     - 144
     - 76
     - offset 0.0029% and 0.0061%, gain 1.1167 and 1.1156, settle 0.93 and 6.0 ppm
   * - reltol 1e-3
     - ``alpha``
     - 946 in CI
     - 473
     - alpha 1.134 and 1.139
   * - sweep steps settled to 20 ppm instead of 5 ppm
     - ``linearity``, each half
     - 1,720 in CI
     - 1,160 to 1,180 at tt in CI (ea1c5aa)
     - spread 1.81% and 2.00% (CI run of 2142995)
   * - reltol 1e-3 for the two free runs, sweep in two halves side by side, steps
       settled to 20 ppm
     - ``subharmonic``
     - 200 and 990 in CI
     - 170 and 713
     - spread 5.83% and 1.47%, the centre 690 ppm above 50/4 MHz
   * - records 6 us after the later of ramp and clock instead of 7 us, final run 10 us
       instead of 12 us
     - ``startup``
     - 160 to 200 wall
     -
     - t90 2.90 us in both

The function testbench stays at reltol 3e-4: at reltol 1e-3 its two runs took 324 s
instead of 545 s and alpha_select moved from 1.1417 to 1.1390, but the 20-period windows of
the alpha and linearity runs at reltol 1e-3 disagreed by 11 to 36 ppm at tt, against the
20 ppm of settle_function. The linearity testbench was tried at reltol 1e-3 and kept at
3e-4: each half took 745 s at tt, against 1,230 to 1,700 s in the CI run of f48a05f, but
the spread rose from 1.81%
to 3.27% at tt, and with the 20 ppm steps as well it read 4.73% at tt, 5.64% at ff_hot and
13.9% at ss_cold, where its first windows disagreed by 132 ppm (linearity, ``signoff sim``
at each corner). That spread is window noise, not the circuit. The subharmonic sweep keeps
reltol 3e-4 for the same reason, and because its spread holds the pull that it measures.

Splitting the
subharmonic sweep shortens its longest chain from about 56 us of simulated time at tt to
about 32 us.

The clean-clone CI run of commit 2142995 (``.ci/run`` in an empty HOME, two ``signoff
sim`` runs of the linearity and function testbenches at tt sharing the machine for its last
25 minutes) took 78 minutes, and ``signoff/capmon.toml`` printed these CPU seconds per
testbench: linearity 7,418 (3 runs), subharmonic 6,109, offset 6,784 (91 runs), function
3,252, alpha 1,382, timestep 988, core 418; the plain decks took start-up 2,627, power 360,
ring 291 and clkgen 17 wall seconds. That is 28,500 s in all against 43,700 s in the run of
c4883e2. The linearity spread read 2.0%, 1.2% and 2.6%, and offset_mismatch -0.030 to
0.025%, -0.141 to 0.132% and -0.025 to 0.023% at tt, ss_cold and ff_hot.

In the same run, signoff started the testbenches in the order
of the rows that use them, the locked rows first: alpha, function and linearity at once,
then offset, startup and power, and only then the testbenches of the project's own rows
(core, subharmonic, timestep, clkgen, ring), read from the start times of their run
folders. The subharmonic testbench, whose free runs and sweep make the longest chain of
runs, thus began 46 minutes into the run and set its end. Its sweep now runs inside the
linearity testbench, beside the linearity halves, and the time-step row is read from the
function testbench at tt, which runs its PH1 transient a third time at half the maximum
step and compares every 20-period window of f1 and f2. The separate time-step testbench
remains for the time-step study only, in the crossings configuration.

At 28,500 CPU s the run needs at least 60 minutes of full load on 8 cores, so the 60-minute
bound is still not met. The steps that remain, each without dropping a row, corner or
sample, are:

1. Later transients of a testbench started from the settled node voltages of its first
   transient, as the architecture allows. The 7 us start-up is about 30% of each
   whole-macro record, and the linearity halves and the subharmonic runs could share one.
2. Offset samples that start the core at its operating point, with about 5 of each run's
   13 us spent on start-up.
3. Windows sized from the frequency measured in the same transient instead of 7% under the
   corner's nominal and 10% margin, which takes about 15% off every window.

Pull at 50/3 MHz at ff_hot
--------------------------

With its free runs at reltol 1e-3, the subharmonic testbench placed the retuned ring's
middle point 29 ppm above 50/3 MHz at ff_hot (CI run of commit 2142995). There the ring is
pulled: the half of the sweep that reaches the middle point from below reads it 169 ppm
lower than the half that starts on it, and the step alphas on either side read 0.954 and
1.057, a spread of 10.09% against 10%. At ss_cold the middle point sat 0.08% from 50/6 MHz
and the spread read 7.98%, and at tt, 690 ppm from 50/4 MHz, 1.47%. The 5.6% at ff_hot in
the earlier runs came from a sweep whose middle point was not recorded, and that lay
further from the ratio than 29 ppm is likely. The row stands on the pending list. The
pull is the one that the crossings record shows at ff with the passives high, and the
candidates for it are the same: the VBP leg, the last part of the ring on VDD, and a second
RC section for the rail. None was tried.

Offset runs started at the operating point, then removed
--------------------------------------------------------

Each offset run spends 5.5 of its 13.9 us on the core's start-up from the supply ramp. For
commit 4e5fd13 the testbench started at the three locked corners with the supplies at VDD,
with a current source that stood in for the switched capacitor only while ngspice solved
the operating point, a nodeset from the nominal run, a table of operating points and tail
time constants for each corner, and a fall-back to the ramp for runs that drifted. Copies
of the deck on two cores had shown 52 to 57 CPU s a run at tt instead of 61, and an
estimated 1,100 CPU s saved in CI. On the way, ``.ic`` at the nominal values proved unfit,
because transistor mismatch moves the samples' bias current by -12% to +7%, and without
the nodeset one sample at tt settled on a 6 uA solution with VBN at 1.25 V.

The CI run of 4e5fd13 then took 6,263 CPU s for the 91 offset runs against 6,317 before,
because the early microseconds of a ramp run, at low supply, are cheap. A table of
per-corner constants, a stand-in source and a second code path were not worth 54 s, so
the testbench starts from the ramp again.

Offset settling after SEL with the drawn clock generator
--------------------------------------------------------

The CI run of commit 4e5fd13 read settle_offset at 26.4 ppm at tt against 20, a row met
before. The same run started from the supply ramp gave 30.1 ppm (offset, ``signoff sim
--samples 0`` with the operating-point start disabled in a copy), so the start was not the
cause. With the drawn clock generator's sharper phases, the equal pair's SEL edge kicks
the bias current by about 0.4%, and its tail halves only every 0.5 us, so the wait sized
for a 2% step of f left the two halves of the C2 window apart. Waiting 1 us longer left
21.7 ppm and 2 us longer 11.4 ppm, and the testbench now waits the 2 us. With the
operating-point start, ``signoff sim signoff/capmon.toml offset`` at each corner read
offset_mismatch from -0.074 to 0.064% at tt, -0.145 to 0.126% at ss_cold and -0.023 to
0.023% at ff_hot, and the nominal runs' settle 11.4, 26.3 and 20.2 ppm (the row binds at
tt only). Back on the ramp start, the nominal run at tt reads 4.8 ppm and 0.00093% of
offset (``signoff sim --samples 0``); the samples were not rerun on it.

Step response after SEL
-----------------------

The datasheet gave the waits' assumed step response (0.3 us of dead time, 88% of the step
by 1 us, a tail of 0.26 us) as measured, for a step of either sign. The PH1 waveforms of the
function testbench (SEL from C1 to C2 = C1 + 2%) and the nominal offset waveform at tt in the
CI run of 06a8cff (extracted core and clock generator, schematic ring) were read with a
scratch script: per-period frequency from ``capmon.measure.period_frequency``, a mean of
three periods, the tail fitted from 1 to 2 us after the edge, and the offset testbench's bias
current in cycle means against its 25 cycles before the edge. No simulation was added.

=======  ========  ============  ========  ========  ===============
Corner   5% at     left at 1 us  88% at    tail      settle_function
=======  ========  ============  ========  ========  ===============
tt       0.24 us   12.4%         1.06 us   0.20 us   1.1 ppm
ss_cold  0.25 us   16.7%         1.17 us   0.25 us   3.1 ppm
ff_hot   0.19 us   7.3%          0.91 us   0.12 us   3.4 ppm
=======  ========  ============  ========  ========  ===============

At ss_cold more of the step is left at 1 us than the 12% that the waits assume, and the
shorter tail makes up for it, as settle_function shows. With the equal pair at tt the bias
current's kick peaks at 0.42% 0.2 us after the edge, reads 0.31% at 0.5 us and 0.10% at
1 us, and halves about every 0.3 us from there, against 0.5 us in the run of 4e5fd13 (section
above). It helps the step to the larger capacitor and opposes a step to the smaller one. The
datasheet, the README and the harness now give these figures.

The ring is pulled by the simulator's time steps
------------------------------------------------

Copies of the subharmonic testbench at ff_hot (the testbench's own code driven by a scratch
script with signoff's header and netlist for that corner, clock generator still the
schematic) tested the candidate paths one at a time, each retuned onto 50/3 MHz like the
testbench itself:

1. The ring's filtered rail fed from an ideal source of its own, the VBP leg on VDD:
   spread 9.51%, middle point 155 ppm apart between the halves.
2. Both bias lines to the ring's legs through two ideal RC sections of 0.2 us, buffered, so
   that the core's ripple reaches the legs some 4000 times weaker: spread 9.70%, halves
   14 ppm apart.

Neither moved the spread from the 10.09% of the CI run, so the per-period frequency of
long records was examined instead. With C2 at -1%, the ring 1% under 50/3 MHz, the mean of
every 0.25 us of the record swings by about 70 ppm with a period of 1 us, half the beat of
the ring's third harmonic with the clock. The same swing, 50 ppm, remains with the ring
wholly cut off from the clock: rail from an ideal source, VBP leg on that source, both
bias lines through the ideal filters. At reltol 1e-4 it stays the same.

Decks of the ring alone (ideal supply, bias lines held by ideal sources at the means of the
macro at ff_hot, 0.680 V and 0.559 V below VDD, pad buffer into 2 pF, 12 us) then showed
where it comes from. The 20-period means below are least-squares fits over every crossing
after 4 us, and the line is the largest component of the per-period frequency, at twice
the beat.

.. list-table::
   :header-rows: 1

   * - Deck and setting
     - f, MHz
     - Per-period scatter, ppm rms
     - Line at twice the beat, ppm
   * - ring alone, reltol 3e-4, trapezoidal, 0.2 ns
     - 16.50487
     - 17
     - none
   * - the same with a 50 MHz sine source on a resistor beside it
     - 16.50487
     - 17
     - none
   * - the same with a 50 MHz pulse source (100 ps edges) on a resistor beside it
     - 16.51113
     - 160
     - 187
   * - pulse source, reltol 1e-4
     - 16.50759
     - 61
     - 63
   * - pulse source, gear
     - 16.50911
     - 176
     - 199
   * - the extracted clock generator beside it, driven through the kit buffer by a smooth 50 MHz source
     - 16.50389
     - 57
     - 67
   * - clock generator, reltol 1e-4
     - 16.50349
     - 58
     - 71
   * - clock generator, chgtol 1e-17 or 1e-18
     - 16.50345, 16.50344
     - 56, 59
     - 68, 71
   * - clock generator, gear, 0.2 ns
     - 16.50233
     - 110
     - 101
   * - clock generator, gear, 0.1 ns
     - 16.51049
     - 159
     - 182
   * - clock generator, gear, 0.05 ns
     - 16.66683, on 50/3 MHz
     - 39
     - none, locked
   * - ring alone, 0.1 ns
     - 16.52130
     - 366
     - none
   * - ring alone, 0.05 ns
     - 16.79133
     - 3965
     - none
   * - ring alone, gear, 0.1 ns
     - 16.51409
     - 1
     - none
   * - ring alone, gear, 0.05 ns
     - 16.71517
     - 26
     - none

The ring shares no node with the pulse source or the clock generator except the ideal
ground, so any swing at the beat is the simulator's: the edges beside the ring cut the
time steps of the whole circuit, and the error of each ring period depends on where those
cuts fall in it. With gear at 0.05 ns an electrically separate clock generator locks the
ring onto 50/3 MHz. No setting in the table is free of the effect, and none has converged:
from 0.2 to 0.05 ns the ring alone moves by 1.3% with gear and 1.7% with the trapezoidal
rule, which agrees with the time-step trace below. In the whole macro a smooth bench clock
in place of the pulse source left the swing at 80 ppm (83 ppm with the pulse), because the
clock generator's own edges cut the steps.

So the subharmonic miss at ff_hot, and the window noise of every ring figure, are set by
the simulator at about 70 ppm, not by a coupling in the circuit that a filter could remove.
The circuit's own coupling was not separated from it: the whole macro swings by 70 to
83 ppm and the ring cut off from the clock by 50 ppm.

With the drawn clock generator's extraction in the macro, the same testbench code on the
same header and netlist as signoff gives a spread of 3.02% at tt (50/4 MHz, halves 36 ppm
apart), 9.41% at ss_cold (50/6 MHz, 148 ppm apart) and 9.58% at ff_hot (50/3 MHz, 125 ppm
apart), so the row reads as met at every corner, and it left the pending list. The CI
run of commit 4e5fd13 read the same three figures. The step
alphas beside the middle point still differ by about 10%, and the halves still disagree
by more than 100 ppm, so the margin at ss_cold and ff_hot lies within the simulated swing,
and a setting that converges on the ring (the time-step trace below) is still needed
before a real pull can be read.

Time-step dependence traced to the ring
---------------------------------------

Records of the ring block (stand-in bias, no clock, ``signoff sim`` run folder copied and
rerun) and of the whole macro at tt, one change at a time, settled the question of the
filtered rail:

.. list-table::
   :header-rows: 1

   * - Record
     - 0.2 ns
     - 0.1 ns
     - 0.05 ns
     - 0.025 ns
   * - ring block, as drawn, MHz
     - 7.96179
     - +574 ppm
     - +9,260 ppm
     - +9,630 ppm
   * - ring block, gear
     -
     -
     - +8,490 ppm
     -
   * - ring block, rail replaced by an ideal source at the same 1.7547 V
     - 7.96399
     - +579 ppm
     - +6,120 ppm
     -
   * - macro, as drawn, MHz
     - 11.65870
     - +4,435 ppm
     - +9,532 ppm
     -
   * - macro, rail replaced by an ideal source at 1.7373 V
     - 11.66399
     - -192 ppm
     -
     -

In the macro, ideal copies of the rail's resistor (5,448 Ohm, the kit resistor's value at
tt), of its decap (4.2 pF) or of both kept the jump at 0.1 ns (11.7070 to 11.7116 MHz), and
the mean rail voltage moved by under 0.5 mV, which the ring's supply sensitivity of -0.38
turns into under 100 ppm. bypass=0 changed nothing. So neither the kit's poly resistor nor
the decap's gate charge is the cause. The frequency rises as the step shrinks, and at
0.05 and 0.025 ns the ring block's records agree to 370 to 1,130 ppm, so the figures at
0.2 ns read about 1% low. Between breakpoints the ring block's step is held at the maximum
the whole time, so the truncation control never acts on whatever fast event inside the
ring the 0.2 ns step does not resolve. That event has not been found. The ratio rows
(alpha, linearity, offset) are not known to move by the same 1%, because no ratio was run
at 0.05 ns.

The clean-clone CI run of commit b7e1464, with the subharmonic sweep inside the linearity
testbench and the time-step comparison inside the function testbench, took 3,690 s
(61.5 minutes) on 8 cores and printed these CPU seconds for ``signoff/capmon.toml``:
linearity with the subharmonic sweep 13,155 (3 runs), offset 6,317 (91 runs), function
3,847, alpha 1,399, core 359; the plain decks took start-up 2,219, power 313, ring 148 and
clkgen 8 wall seconds, 28,060 s in all. ``signoff/capmon_core.toml`` added 62 s. The
60-minute bound is missed by 1.5 minutes, and the three steps above remain.

The clean-clone CI run of commit 4e5fd13, the first with the clock generator's extraction
in every whole-macro testbench and the offset runs started at their operating point, took
75 minutes and printed these CPU seconds for ``signoff/capmon.toml``: linearity with the
subharmonic sweep 15,967 (3 runs), offset 6,263 (91 runs), function 5,155, alpha 1,905,
core 479; the plain decks took start-up 2,881, power 452, ring 201 and clkgen 10 wall
seconds, 33,717 s in all. The extraction adds 95 wiring capacitors and raised the CPU of
the whole-macro testbenches by 20 to 35%, and the operating-point start took the offset
runs from 6,317 to only 6,263 s, so it was removed again (below). The 2 us that the offset
runs now wait after SEL (below) add an estimated 900 CPU s. The steps that remain are the restarts from a settled record and the windows sized
from the measured frequency, and the simulator setting that converges on the ring will
change every figure of this ledger.

Runs that shared the cores doubled their CPU
--------------------------------------------

In the clean-clone CI run of commit 4e5fd13 the alpha testbench took 1,905 CPU s for its
three runs, while the same run at tt alone took 313 s (``signoff sim`` of alpha at tt on a
quiet machine, commit fbdaf79, extracted core and clock generator). signoff starts one run on each core, and the function,
linearity and subharmonic runs each started two to four ngspice processes beside it, so
up to 22 processes shared the 8 cores in the first half of the CI run. A copy of the
alpha testbench's deck at tt cut to the first 1.5 us (reltol 3e-4, 0.2 ns, extracted core
and clock generator, scratch runs) measured what that costs, each copy in its own folder:

.. list-table::
   :header-rows: 1

   * - Copies running at once
     - CPU s a copy
   * - 1
     - 20.2
   * - 8
     - 22.3
   * - 16
     - 27.1

The processes do not share a core's time without cost: each copy loses its caches to the
others, and the 8 virtual cores of the machine may be threads of fewer physical ones. The
harness now starts an ngspice run only while fewer ngspice processes run on the machine
than it has cores, counted under a lock in ``build/ngspice.gate``, and whole-macro
transients ask for a free core five times as often as the core-level offset and core
runs, so the long sweeps start first. The plain decks (start-up, power, ring, clock
generator) are started by signoff itself and do not wait, and they count against the
gate. No figure changes, since every run sees the same deck and settings as before.

The clean-clone CI run of commit 1690813 (``.ci/run`` in an empty HOME, nothing else on the
machine) took 3,063 s, 51 minutes, on 8 cores, and read every figure of the run of 4e5fd13
again to the printed digit, but for the offset rows, whose testbench had changed since. It
printed these CPU seconds for ``signoff/capmon.toml``, against the run of 4e5fd13:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU s, 4e5fd13
     - CPU s, 1690813
     - CPU s, 89c2795
   * - ``linearity`` with the subharmonic sweep
     - 3
     - 15,967
     - 9,633
     - 9,904
   * - ``offset``
     - 91
     - 6,263
     - 6,463
     - 6,560
   * - ``function``
     - 3
     - 5,155
     - 2,770
     - 2,943
   * - ``alpha``
     - 3
     - 1,905
     - 1,016
     - 1,089
   * - ``core``
     - 3
     - 479
     - 307
     - 357
   * - ``startup`` (plain deck, wall s)
     - 12
     - 2,881
     - 1,953
     - 2,262
   * - ``power`` (plain deck, wall s)
     - 3
     - 452
     - 286
     - 357
   * - ``ring`` (plain deck, wall s)
     - 3
     - 201
     - 115
     - 145
   * - ``clkgen`` (plain deck, wall s)
     - 3
     - 10
     - 9
     - 10
   * - Total
     -
     - 33,313
     - 22,552
     - 23,627

The offset runs gained 200 s, since each waits 2 us longer after SEL than in 4e5fd13 and
they had run one process a core before as well. The transients that waited longest were the
subharmonic sweep's free runs at tt and ss_cold, 321 to 440 s, behind the function and alpha
runs. ``signoff/capmon_clkgen.toml`` and ``signoff/capmon_core.toml`` added 8 and 63 s. The
clean-clone CI run of commit 89c2795, which changed comments and documents only, took 3,250 s,
54 minutes, read every figure of 1690813 again, and spent 3 to 26% more time per testbench, the
spread from one quiet machine to the next.

At 22,600 to 23,600 CPU s the run needs 47 to 49 minutes of full load, so the 30-minute aim needs 8,000 to 9,000
CPU s less. The steps left, each without dropping a row, corner or sample, are:

1. Sweeps and the function testbench's PH1 and PH2 runs going on from one settled record,
   restarted through ``.ic`` from its node voltages in a deck at the corner's temperature,
   since ``snload`` cannot serve (below). The saved-record linearity testbench at tt took
   2,257 CPU s against about 3,200 s estimated for the runs from the ramp, so the sweeps would save about
   2,800 s and the function testbench about 700 s.
2. Sweep windows sized from the frequency measured in that record instead of 7% under the
   corner's nominal with 10% margin, about 8% of each step, some 700 s.
3. The offset runs, 71 s each, spend 5.5 of their 15.9 us on the core's start-up. A restart
   from the nominal run's node voltages cannot serve the samples, whose mismatch moves the
   bias current by -12% to +7%, so this share stays.

Steps 1 and 2 bring the run to about 40 minutes. The rest of the way needs fewer simulated
microseconds per figure, which the simulator setting that converges on the ring will decide.

Continuing the sweeps from a saved record, tried and dropped
------------------------------------------------------------

Every whole-macro transient spends about 7 us on the supply ramp, the start-up and the
first settling, which is a quarter to a half of each sweep half. ngspice can save a
transient's state (``snsave``) and reload it in another process (``snload``) to go on
from there, so the linearity testbench was rebuilt to settle once and run both halves
and the subharmonic sweep from the saved record, stepping outward from dC/C = 0, with the
windows sized from the frequency measured in the record. At tt it read a spread of 1.78%
and a subharmonic spread of 1.74% on the extracted core and clock generator (CI run of
4e5fd13: 2.03% and 3.02%) for 2,257 ngspice
CPU s, about 30% less than the two free runs and four sweeps from the ramp, which simulate
about 160 us at some 20 CPU s a microsecond (``signoff
sim`` at tt). Two faults of ``snload`` in ngspice 45, and what the solver they force did to
a 20 ppm row, stopped it:

- A state saved under KLU crashes the reload (segmentation fault at ``resume``), and the
  reloaded circuit always takes the Sparse 1.3 solver, so every run of a shared record
  must use Sparse. Sparse costs the same CPU (20.5 s against 20.2 s on the cut deck above).
- ``snload`` computes the devices' temperature parameters before it reads the saved
  temperature, so the reloaded circuit runs at 27 C while ngspice reports the corner's
  temperature. At ss_cold a record reloaded and run on with no change at all restarted at
  5.1 MHz and climbed toward 9.3 MHz, where the saved record had settled at 7.88 MHz
  (scratch copy of the linearity testbench's saved record at ss_cold, extracted core and
  clock generator). tt alone sits at 27 C, which
  is why the tt runs looked right.
- The function testbench rebuilt the same way read settle_ppm of 20.9 at tt against the
  row's 20 (``signoff sim`` at tt of the rebuilt testbench, Sparse, extracted core and clock
  generator, windows of f1 that the saved record held), where the same record under
  KLU from the ramp reads 5.2 ppm. The 20-period windows of f1 wander by 10 to 20 ppm with
  either solver, so the row sits at the level of the simulator's noise and a change of
  solver alone moves it across the limit. The KLU figure is that of the CI runs of 4e5fd13
  and 1690813.

The testbenches therefore still start every transient from the supply ramp. A restart
from the saved node voltages through ``.ic``, in a deck of its own at the corner's
temperature, would avoid all three, and it is the largest saving left (step 1 above).

Model testbench timed one instance three times
----------------------------------------------

The model's frequency testbench first timed its three instances (C2 at nominal, +1% and
-1%) from one automatic task that waited on ``out[k]``. Icarus evaluated the bit select
once, so all three timings read the nominal instance and every alpha came out 0. Each
instance now times its own output in its generate block, and at tt with the provisional
parameters (n 1.35, Cp 8 fF, g 0.95) the testbench read alpha 1.1064 and 1.1048 at +1% and
-1%, against 1.1056 from the equations.

Model testbench hung on a dead ring
-----------------------------------

The first test of the model's Icarus run with f0 = 0 never ended, because the testbench
waited for an OUT edge that a dead ring never gives, and pytest hung with it. The
testbench now ends 400 us after its settling wait, long past 400 periods of any ring above
1 MHz, with a line that the reader does not take as a frequency, so the run fails, and the
reader also stops vvp after 300 s.

Sequencer counters as ripple chains
-----------------------------------

With ABC inside the stock flow's synthesis, the sequencer's timer decrement became a chain
of half adders, and the worst slack at the slow corner fell to 8.55 ns on clk and 32.5 ns
on the ring clock, against 10.6 and 39.6 ns inside each domain with ``SYNTH_ARGS = -noabc``
(flow runs while the flow script was written, before the sequencer's waits were set from
the fits). The flow keeps ``-noabc``.

Bias fit over a narrow span of C
--------------------------------

Over dC/C of -10% to +10% the curvature of ln I against ln C is small, so the fit trades n
against Cp: at tt it gave n 1.71 and Cp 26.7 fF (``signoff sim`` of ``model``), where the
extracted top plate holds 7.98 fF. Only the slope n C0/(C0 + Cp) at C0 matters for the
model's alpha, and it agreed with the macro's to 0.56% at tt, 0.42% at ss_cold and 1.0%
at ff_hot (``signoff sim`` of ``model`` at each corner), and to 0.15%, 0.73% and 0.74% in
the CI run of 49a5e52, after the macro's second point was cut to one window. Cp stands for every charge that
does not scale with C, not for a drawn capacitance.

Whole circuit with the sequencer in d_cosim
-------------------------------------------

The first runs of the ``whole`` testbench, which runs ``capmon_seq`` in Icarus inside
ngspice, met four faults, each in the testbench or its wrapper. None changed the RTL.

- The ADC bridge between OUT or CLK and the sequencer had a band from 0.45 to 0.55 VDD in
  which it reads X, and an edge that left a time point inside the band gave the sequencer
  two rising edges, 0 to X and X to 1. The gate then opened after 4.96 us instead of 6.28
  us and lasted 91 clock cycles instead of 100, in a scratch deck with ideal sources. The
  bridge now has one threshold at VDD/2.
- The wrapper's reset started low with no edge, and the kit buffer's clock was still
  below threshold while it was low. Icarus applies an asynchronous reset only on an edge,
  so the start-up counter stayed X and the gate never opened (14.9 us of tt, ``signoff sim``
  of ``whole``). The wrapper now asserts reset 1 ns after time zero.
- The first start pulse came while the reset synchroniser still held the sequencer, and
  was lost. The wrapper now waits for the synchroniser's release and two clock edges.
- ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device,
  and the macro then cost 26 CPU s per simulated microsecond against 12 to 14 s in the
  other whole-macro testbenches. ``set xtrtol=7`` keeps the usual setting. With it, and with the
  transient stopped once the sequencer raises done, the run at tt fell from 343 to 154
  CPU s, and its counts still matched the waveform (N1 12 and then 11, since the changed
  steps moved the ring's phase at the gate edges).

CPU of the model, logic and whole-circuit testbenches
-----------------------------------------------------

Before they went into CI, the new testbenches were timed one corner at a time with
``signoff sim``, beside other runs on the 8 cores. The clean-clone CI run of commit
a533b30, the last one, then measured them (the run of 49a5e52, with the same figures, gave
1,001, 344, 494, 12 and 274 s and 183 s for the faults):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - ``signoff sim``, CPU s a run
     - CI run of a533b30, CPU s
   * - ``model`` (core fit, three ring points, the macro at +1% and -1%)
     - 3
     - 289 to 393
     - 924
   * - ``model_fit`` (core fit, three ring points, Icarus)
     - 3
     - 103 to 135
     - 318
   * - ``whole`` (macro with the sequencer in d_cosim)
     - 3
     - 154 to 176
     - 453
   * - ``sequencer`` (24 Icarus runs)
     - 1
     - 15
     - 10 s wall
   * - ``flow`` (stock flow, two OpenSTA sessions)
     - 1
     - 269 CPU s, 191 s wall, on 2 cores
     - 248 s wall
   * - planted faults of ``signoff/capmon.toml`` (clock generator, select gates, sequencer)
     - 3
     -
     - 173 s wall

The whole run took 3,477 s (58 minutes), against 3,250 s for commit 89c2795, which had
none of these testbenches. The other testbenches read within 10% of their CPU in that run
(offset 6,101 against 6,560 s, linearity 9,780 against 9,904 s, function 2,734 against
2,943 s). The model testbench's macro runs its second point with one window and a 20 ppm
remainder, which the 10% agreement allows, and the fit's core runs at reltol 1e-3 with one
window a point. The 30-minute aim still needs the steps listed under "CPU ledger".

Planted faults of the model and the sequencer
---------------------------------------------

The circuit fault that moves a figure of the model draws the PMOS halves of the select
gates 10 um wide instead of 1 um, in a patched copy of the layout script. In the CI run of
49a5e52 the ``model_fit`` testbench on that copy read the model's alpha at 0.71 to 0.78
over the three corners, against 1.01 to 1.13 on the product, with the fitted Cp at 38 to
58 fF against 17 to 27 fF, so row ``model_fit_alpha`` (at least 0.9) fails at every corner.
The bias current rose too (0.97 uA against 0.46 uA at ff_hot), and the ring there ran at
33 MHz. The first width tried was the one kept. The logic fault swaps the sign of the
difference. The sequencer testbench failed 51 checks on it in the same run, and only the
runs whose two counts are equal pass it.

Time-step row judged against reltol 1e-5
----------------------------------------

The time-step row used to compare the testbench setting with a run at half the maximum
step and the same reltol 3e-4. At that reltol every step adds error, so the finer run was
the less accurate one and the row chased the reference's own error (4,556 ppm). The row now
compares every 20-period window of f1 and f2 at tt with the same window of a third PH1
run at reltol 1e-5 and the same 0.2 ns step. reltol 1e-5 agrees with itself within 81 ppm
in f and 0.006% in alpha between 0.2 and 0.5 ns (the time-step notes of the tool facts),
so it stands as the converged record.

``signoff sim signoff/capmon.toml function --corner tt`` on commit ef19d75 read:

.. list-table::
   :header-rows: 1

   * - Setting of the PH1 record
     - f1, last window
     - alpha_select
     - largest window difference from reltol 1e-5
     - ngspice CPU s
   * - reltol 3e-4, 0.2 ns (the testbenches)
     - 11.6564 MHz
     - 1.14246
     - 299 ppm
     - 359
   * - reltol 1e-5, 0.2 ns (reference)
     - 11.6531 MHz
     - 1.14183
     -
     - 1,039

The absolute frequency therefore reads about 300 ppm high at the testbench setting, and
alpha_select 0.055% high. The datasheet states that error, since no row needs the absolute
frequency to better than 1%.

Three other settings were run as copies of that run's PH1 deck with the option line or
the step changed, and each was compared with the same reference window by window. All
three ran beside seven other ngspice processes, so the CPU is a guide only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest window difference
     - ngspice CPU s
   * - reltol 1e-4, 0.2 ns
     - 199 ppm
     - 538
   * - reltol 3e-4, 0.5 ns
     - 734 ppm
     - 333
   * - reltol 3e-5, 0.2 ns
     - 59 ppm
     - 763

None meets 20 ppm. The error falls from 299 ppm at reltol 3e-4 to 59 ppm at 3e-5, so
20 ppm needs a setting close to the reference itself, at about three times the CPU of every
whole-macro testbench, which CI cannot pay. The row stays on ``signoff/pending`` with these attempts.

On the changed circuit (the pair at W/L 1/6, the ring's VBN leg at l=6 and 60 fF loads)
the CI run of commit 2867949 reads 123 ppm, f1 10.7836 MHz against 10.7823 MHz and
alpha_select 1.10793 against 1.10801. The reference run took 1,068 CPU s against 372 s
for the PH1 run at the testbench setting.

Since commit f0781ae the function testbench runs at reltol 1e-4 (section "Numerical error
of the testbenches"), and the CI run of commit 658f8c6 reads 56 ppm, with alpha_select
1.10819 against 1.10801. The row stays open.

Bias pair moved toward strong inversion
---------------------------------------

On the extracted core the pair's dlnI/dlnC was 1.11 at tt and 1.07 at ff_hot, and
alpha_select read 0.911 at ff, 1.98 V and -40 C (function, ``signoff sim --corner ff_hot
--at temp=-40`` on commit ef19d75). Dies there would read under 0.9 with the 4% spread of
dlnI/dlnC that the mismatch samples show. With R = 1/(f C) fixed and K = 4 kept, a lower
W/L of MP1 and MP2 raises the current and the overdrive, and the exponent of I in C moves
from 1 toward 2. The core testbench on the schematics compared four sizes of the five
pair devices (``signoff sim signoff/capmon.toml core --schematic`` at each point):

.. list-table::
   :header-rows: 1

   * - MP1 and MP2 units
     - Bias at tt
     - dlnI/dlnC at tt
     - dlnI/dlnC at ss_cold
     - dlnI/dlnC at ff_hot
     - dlnI/dlnC at ff, 1.98 V, -40 C
   * - w=1 l=4 (first cut)
     - 0.336 uA
     - 1.31
     - 1.32
     - 1.28 to 1.31
     - 1.25
   * - w=1 l=6
     - 0.416 uA
     - 1.39
     - 1.43
     - 1.36 to 1.38
     - 1.34 to 1.38
   * - w=1 l=8
     - 0.495 uA
     - 1.43
     - 1.48
     - 1.39
     - 1.38
   * - w=0.5 l=4
     - 0.506 uA
     - 1.39
     - 1.44
     - 1.36
     - 1.35
   * - w=0.66 l=4 (kept)
     - 0.433 uA
     - 1.38
     -
     -
     -

gm1 stays near 2.5 uS, about f C, at every size, so the loop's speed does not change. The
pair row of the drawn core has a 6.6 um pitch that takes no device longer than about
4.5 um, so the kept size reaches the W/L of l=6 by width instead. On the extracted core
it gives 0.58 uA at tt, 0.49 uA at ss_cold and 0.59 uA at ff_hot, and dlnI/dlnC of 1.155,
1.176 and 1.097 (core, ``signoff sim`` at each corner in the work tree of commit ef19d75
with the new pair), against 1.113, 1.123 and 1.067 in the CI run of a533b30. The extracted current is a third above the schematic's because the top plates'
8 fF adds to C. It lies above the plan's range of 0.2 to 0.4 uA, which the schematic's 0.43 uA
already tops, and the ring's current and power rise with it. The gain is smaller than on the schematic, so the narrower width costs
little, and w=0.5 gave the same alpha at tt and ff_hot in the whole macro. The ring's VBP
leg, the core testbench's load and the stand-ins of the ring and model testbenches copy MP1
and changed with it. MP2 keeps 0.75 V across it at ss_cold (0.79 V before), and start-up
at ss_cold stays within 2.5 us at every ramp and clock case on the schematic.

Ring gain set by the VBN leg's length
-------------------------------------

With the new pair and the ring's loads widened to keep its frequency, the whole macro read
alpha 1.17 at tt and 1.04 at ff_hot but only 0.962 at ff, 1.98 V and -40 C. The core's
dlnI/dlnC there is 1.09, so the ring passed on only 0.88 of each change of the current,
against 1.01 at tt. The ring's VBN leg mirrors MN2 (l=8) at l=4. Their thresholds differ,
so the leg sits at another inversion level than MN2, and its gain d ln I_leg / d ln I_MN2
differs from 1 by an amount that moves with process and temperature. Every other mirror
of the ring pairs equal lengths. Drawn at w=2 l=8, the leg mirrors MN2 exactly, and the
macro read 1.063 at tt, 0.977 at ff_hot and 1.049 at the crossing. That is the ring's own
gain, 0.92, 0.89 and 0.96 of the core's exponent. So the short leg had lifted tt and
ff_hot by about 10% and cut the crossing by 8%.

A leg of w=1.5 l=6 sits between the two and was kept:

.. list-table::
   :header-rows: 1

   * - VBN leg, ring loads
     - alpha at tt
     - alpha at ss_cold
     - alpha at ff_hot
     - alpha_select at ff, 1.98 V, -40 C
   * - w=1 l=4, 4.95 um
     - 1.166
     - 1.14 to 1.17
     - 1.034 to 1.039
     - 0.962
   * - w=2 l=8, 5.2 um
     - 1.063
     - 1.09
     - 0.977
     - 1.049
   * - w=0.5 l=4 beside w=1 l=8, 5.08 um
     - 1.120
     - 1.11 to 1.13
     - 0.998 to 1.001
     - 1.006
   * - w=1.5 l=6, 5.08 um
     - 1.100 to 1.108
     - 1.11 to 1.13
     - 1.013 to 1.014
     - 1.036

The alpha columns are the alpha testbench and the last column the function testbench, each
by ``signoff sim`` in a copy of the work tree of commit ef19d75 with the pair at w=0.66 l=4,
on the extracted core and clock generator and the schematic ring. A leg of l=6
leaves the crossing at 8.66 MHz against 8.23 MHz at ss_cold, too close together for both to
clear 50/6 MHz from the same side, so the loads were widened to 5.32 um, which puts both
under 8.33 MHz.

The ring block's own gain row does not follow the whole macro here. Its figure moved by up
to 0.1 between leg widths of 0.7, 1.0 and 1.4 um with no trend (0.85, 0.96 and 0.89 at tt),
and the block runs at ngspice's default tolerances with no maximum step. Its settings were
not compared with reltol 1e-5.

Numerical error of the testbenches
----------------------------------

``make numerical-error`` runs ``scripts/numerical_error.py``. It runs the linearity (with
the subharmonic sweep inside it), alpha and function testbenches at tt, ss_cold, ff_hot
and ff, 1.98 V, -40 C, each three times by ``signoff sim``: at the testbenches' own
setting, and with ``CAPMON_SETTING`` set to reltol 1e-5 at a maximum step of 0.2 ns and of
0.5 ns. For every figure that a row judges it writes the numerical error (the testbench
setting minus the 0.5 ns reference), the two references' disagreement and a third of the
row's margin to ``doc/numerical_error.csv``, and prints the table. A reference whose two
steps disagree by more than that third is reported as not converged. The runs go through a
generated configuration with ``patience = 3``, because the references take 2 to 4.4 times
the CPU and the linearity testbench would pass its time-out. ``--benches``, ``--cases``
and ``--settings`` choose a part, and a part that has finished on the same sources is not
run again.

The record below covers the function and alpha testbenches at all four cases, on commit
98797d6's circuit and testbenches (function still at reltol 3e-4; the extracted core and
clock generator with the ring's schematic, as in CI), made on 2026-12-26
between 08:57 and 11:42 UTC in a clone of that commit, beside the crossings record. Four
invocations of the script made it: the function testbench at ff_hot and at ff, 1.98 V,
-40 C first, since ``function_fast_cold`` has the least margin, then alpha and function
at the other cases side by side, and last ``scripts/numerical_error.py --benches
function,alpha --cases tt,ss_cold,ff_hot,ff_hot_temp_-40``, which ran only the alpha
testbench at ff, 1.98 V, -40 C, typed out the table and wrote ``doc/numerical_error.csv``.
The first invocations took signoff's exit of 1 as failed runs (testbench problems, below),
and the mended script read the same runs without running them again. A line
reads "no row" where no row judges the figure at that point, and "row not met" for the
stretch row, which the testbench misses.

======================  =================  =========  ===========  ===========  =================  ========  ==============================  ========  ======  ================================
Figure                  Case               Testbench  Ref. 0.2 ns  Ref. 0.5 ns  Ref. 0.2 - 0.5 ns  Error     Row                             Margin    Third   Verdict
======================  =================  =========  ===========  ===========  =================  ========  ==============================  ========  ======  ================================
function.alpha_select   tt                 1.10793    1.10801      1.10806      -5e-05             -0.00013  function_typ >= 0.9             0.208     0.069   holds
function.alpha_select   tt                 1.10793    1.10801      1.10806      -5e-05             -0.00013  function >= 0.9                 0.208     0.069   holds
function.settle_ppm     tt                 3.12683    1.27437      0.921391     +0.35              +2.2      settle_function <= 20           16.9 ppm  5.6     holds
function.overshoot_pct  tt                 0.148718   0.087277     0.159791     -0.073             -0.011    stability <= 20                 19.9 %    6.6     holds
function.sel_phase_ppm  tt                 2.29665    0.284566     0.452062     -0.17              +1.8      sel_phase <= 100                97.7 ppm  33      holds
function.f1_mhz         tt                 10.7836    10.7823      10.7826      -28 ppm            +93 ppm   none                            none      none    no row
function.alpha_select   ss_cold            1.12329    1.12373      1.12371      +2e-05             -0.00042  function >= 0.9                 0.223     0.074   holds
function.settle_ppm     ss_cold            6.54896    2.64514      5.23876      -2.6               +1.3      settle_function <= 20           13.5 ppm  4.5     holds
function.overshoot_pct  ss_cold            0.240938   0.0288412    0.0842192    -0.055             +0.16     stability <= 20                 19.8 %    6.6     holds
function.sel_phase_ppm  ss_cold            13.8268    0.0750113    0.486566     -0.41              +13       sel_phase <= 100                86.2 ppm  29      holds
function.f1_mhz         ss_cold            7.50965    7.50914      7.51062      -197 ppm           -129 ppm  none                            none      none    no row
function.alpha_select   ff_hot             1.01061    1.01001      1.0101       -9e-05             +0.00051  function >= 0.9                 0.111     0.037   holds
function.settle_ppm     ff_hot             10.474     3.34384      2.35615      +0.99              +8.1      settle_function <= 20           9.53 ppm  3.2     error over a third of the margin
function.overshoot_pct  ff_hot             0.191698   0.142515     0.197971     -0.055             -0.0063   stability <= 20                 19.8 %    6.6     holds
function.sel_phase_ppm  ff_hot             4.11831    1.86078      0.550947     +1.3               +3.6      sel_phase <= 100                95.9 ppm  32      holds
function.f1_mhz         ff_hot             13.8508    13.8496      13.8501      -36 ppm            +51 ppm   none                            none      none    no row
function.alpha_select   ff, 1.98 V, -40 C  1.0293     1.02799      1.02789      +0.0001            +0.0014   function_fast_cold >= 1         0.0293    0.0098  holds
function.settle_ppm     ff, 1.98 V, -40 C  9.91425    0.693473     0.628645     +0.065             +9.3      none                            none      none    no row
function.overshoot_pct  ff, 1.98 V, -40 C  0.256665   0.189653     0.229417     -0.04              +0.027    none                            none      none    no row
function.f1_mhz         ff, 1.98 V, -40 C  7.92887    7.92736      7.92812      -96 ppm            +95 ppm   none                            none      none    no row
alpha.alpha (dC/C +1%)  tt                 1.10782    1.1042       1.10411      +9e-05             +0.0037   alpha >= 0.9                    0.208     0.069   holds
alpha.alpha (dC/C +1%)  tt                 1.10782    1.1042       1.10411      +9e-05             +0.0037   alpha_stretch >= 1.2 (stretch)  -0.0922   -0.031  row not met
alpha.alpha (dC/C -1%)  tt                 1.09458    1.09956      1.09949      +7e-05             -0.0049   alpha >= 0.9                    0.195     0.065   holds
alpha.alpha (dC/C -1%)  tt                 1.09458    1.09956      1.09949      +7e-05             -0.0049   alpha_stretch >= 1.2 (stretch)  -0.105    -0.035  row not met
alpha.f_mhz (dC/C 0)    tt                 10.7817    10.7826      10.7829      -28 ppm            -111 ppm  frequency 3 to 30               7.78 MHz  2.6     holds
alpha.f_mhz (dC/C +1%)  tt                 10.9011    10.9016      10.9019      -28 ppm            -73 ppm   frequency 3 to 30               7.9 MHz   2.6     holds
alpha.f_mhz (dC/C -1%)  tt                 10.6637    10.664       10.6643      -28 ppm            -56 ppm   frequency 3 to 30               7.66 MHz  2.6     holds
alpha.alpha (dC/C +1%)  ss_cold            1.10962    1.12159      1.12142      +0.00017           -0.012    alpha >= 0.9                    0.21      0.07    holds
alpha.alpha (dC/C -1%)  ss_cold            1.1298     1.11892      1.11911      -0.00019           +0.011    alpha >= 0.9                    0.23      0.077   holds
alpha.f_mhz (dC/C 0)    ss_cold            7.5119     7.50932      7.51078      -194 ppm           +149 ppm  frequency 3 to 30               4.51 MHz  1.5     holds
alpha.f_mhz (dC/C +1%)  ss_cold            7.59526    7.59355      7.595        -191 ppm           +34 ppm   frequency 3 to 30               4.6 MHz   1.5     holds
alpha.f_mhz (dC/C -1%)  ss_cold            7.42704    7.4253       7.42672      -191 ppm           +43 ppm   frequency 3 to 30               4.43 MHz  1.5     holds
alpha.alpha (dC/C +1%)  ff_hot             1.00182    1.00619      1.00644      -0.00025           -0.0046   alpha >= 0.9                    0.102     0.034   holds
alpha.alpha (dC/C -1%)  ff_hot             1.01486    1.0033       1.00306      +0.00024           +0.012    alpha >= 0.9                    0.115     0.038   holds
alpha.f_mhz (dC/C 0)    ff_hot             13.8544    13.8502      13.8507      -36 ppm            +267 ppm  frequency 3 to 30               10.9 MHz  3.6     holds
alpha.f_mhz (dC/C +1%)  ff_hot             13.9932    13.9895      13.9901      -43 ppm            +222 ppm  frequency 3 to 30               11 MHz    3.7     holds
alpha.f_mhz (dC/C -1%)  ff_hot             13.7138    13.7112      13.7118      -44 ppm            +146 ppm  frequency 3 to 30               10.7 MHz  3.6     holds
alpha.alpha (dC/C +1%)  ff, 1.98 V, -40 C  1.02671    1.02571      1.02541      +0.0003            +0.0013   none                            none      none    no row
alpha.alpha (dC/C -1%)  ff, 1.98 V, -40 C  1.00964    1.02126      1.02125      +1e-05             -0.012    none                            none      none    no row
alpha.f_mhz (dC/C 0)    ff, 1.98 V, -40 C  7.92761    7.92738      7.92815      -97 ppm            -68 ppm   none                            none      none    no row
alpha.f_mhz (dC/C +1%)  ff, 1.98 V, -40 C  8.009      8.00869      8.00945      -95 ppm            -56 ppm   none                            none      none    no row
alpha.f_mhz (dC/C -1%)  ff, 1.98 V, -40 C  7.84757    7.84642      7.84719      -98 ppm            +48 ppm   none                            none      none    no row
======================  =================  =========  ===========  ===========  =================  ========  ==============================  ========  ======  ================================

Every alpha and alpha_select figure holds its error to a third of its margin. The least
margin, ``function_fast_cold``, reads 1.0293 against 1.0279 converged, an error of 0.0014
against 0.0098. The alpha testbench's two alphas at reltol 1e-3 carry up to 1.2% of error
each, in opposite directions, well inside their thirds of 0.065 to 0.077.

The settle figure of the function testbench did not hold at ff_hot. At reltol 3e-4 it read
10.5 ppm where the references read 2.4 and 3.3 ppm, an error of 8.1 ppm against a third
of its margin of 3.2 ppm, and at ff, 1.98 V, -40 C it read 9.9 ppm against 0.6 to 0.7 ppm.
The figure is the difference of two 20-period windows, so it holds the windows' numerical
noise as well as the bias loop's tail. The function testbench now runs at reltol 1e-4 with
the same 0.2 ns step (``SETTLE_OPTIONS`` in the harness). The settings tried, as copies of
the testbench through ``CAPMON_SETTING`` on the same sources, against the same references:

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - settle_ppm
     - sel_phase_ppm
     - overshoot_pct
     - alpha_select
     - f1, MHz
     - CPU s, PH1 and PH2
   * - ff_hot, reltol 3e-4, 0.2 ns (before)
     - 10.47
     - 4.12
     - 0.192
     - 1.0106
     - 13.851
     - 312, 311
   * - ff_hot, reltol 1e-4, 0.2 ns (now)
     - 3.41
     - 1.19
     - 0.153
     - 1.0104
     - 13.851
     - 425, 425
   * - ff_hot, reltol 1e-4, 0.5 ns
     - 2.61
     - 5.17
     - 0.343
     - 1.0105
     - 13.853
     - 471, 443
   * - ff_hot, reltol 1e-5, 0.2 and 0.5 ns
     - 3.34, 2.36
     - 1.86, 0.55
     - 0.143, 0.198
     - 1.0100, 1.0101
     - 13.850, 13.850
     - 862 to 871
   * - tt, reltol 3e-4, 0.2 ns (before)
     - 3.13
     - 2.30
     - 0.149
     - 1.1079
     - 10.784
     - 372, 364
   * - tt, reltol 1e-4, 0.2 ns (now)
     - 1.12
     - 1.73
     - 0.091
     - 1.1082
     - 10.783
     - 526, 526
   * - tt, reltol 1e-5, 0.2 and 0.5 ns
     - 1.27, 0.92
     - 0.28, 0.45
     - 0.087, 0.160
     - 1.1080, 1.1081
     - 10.782, 10.783
     - 967 to 1,006
   * - ss_cold, reltol 3e-4, 0.2 ns (before)
     - 6.55
     - 13.83
     - 0.241
     - 1.1233
     - 7.5096
     - 428, 428
   * - ss_cold, reltol 1e-4, 0.2 ns (now)
     - 3.06
     - 3.64
     - 0.064
     - 1.1225
     - 7.5094
     - 606, 613
   * - ss_cold, reltol 1e-5, 0.2 and 0.5 ns
     - 2.65, 5.24
     - 0.08, 0.49
     - 0.029, 0.084
     - 1.1237, 1.1237
     - 7.5091, 7.5106
     - 1,130 to 1,152

At reltol 1e-4 every figure of the table lies within a third of its row's margin of both
references. The CPU seconds are ngspice's own for each transient, with six to nine runs
sharing the 8 cores, so they are a guide only.

At ff, 1.98 V, -40 C the crossings record's function run at reltol 1e-4 reads
alpha_select 1.0274 against 1.0279 and 1.0280 converged, and settle 3.08 ppm against 0.63
and 0.69 ppm.

reltol 1e-4 at 0.5 ns settles as well but reads the frequency about 200 ppm high and sel_phase
4.6 ppm from converged, and took no less CPU, so 0.2 ns was kept. The new setting costs
about 1.4 times the CPU of the function testbench's transients (526 s against 372 s at tt,
both under full load), some 1,000 CPU s a CI run.

A single window for the later points of the alpha testbench, whose second windows feed no
row, was tried and dropped. At tt it saved 41 of 302 CPU s, and the two alphas moved by
+0.004 and -0.007 (1.1116 and 1.0880 against 1.1078 and 1.0946), about twice their error
before (``signoff sim`` at tt in the work tree).

The linearity testbench was not run: its references take about three times the 1,100 to
1,700 CPU s of each half, some 10 CPU hours for the three locked corners, more than this
machine had beside the crossings record. Its rows have the widest margins, linearity at
1.5% and subharmonic at 3.0% against 10% (CI run of commit 2867949), and it stands on
``signoff/pending``.

Sequencer waits from the refitted model
---------------------------------------

The pair and ring changes moved the fitted start-up at ss_cold from 3.09 to 3.35 us and the
loop's lag from 0.357 to 0.331 us (``make model-params`` on commit 817b794). The
sequencer's reset wait follows as 3.35 + 8.5 x 0.331 = 6.16 us, 309 clock cycles, and its
select wait as 6 x 0.331 = 1.99 us, 100 cycles (307 and 108 before). The testbenches read
both from the RTL.

Stretch alpha at tt
-------------------

Row ``alpha_stretch`` asks 1.2 at tt on the extracted core. The alpha testbench reads
1.095 to 1.108 there in the CI run of commit 2867949, on the extracted core and clock
generator, against 1.17 with the new pair and the old VBN leg (alpha, ``signoff sim`` at tt
in the work tree). Reaching 1.2 would take about 8% more, from
three places, none of which was drawn:

- Shorter top-plate leads, with the select gates moved into the array's channel. The
  plates' 7.9 fF dilute dlnI/dlnC by 50/58, and cutting the leads' 2.2 fF would return
  about 3%.
- A pair row that takes longer devices, so that the pair reaches W/L 1/8 by length. On the
  schematics l=8 gave 1.43 at tt against 1.38 at W/L 1/6 by width.
- A ring whose N and P chains give a gain of 1 at every corner. The short VBN leg gave
  1.17 at tt but 0.96 at the crossing. The same balance at every corner needs the two
  chains built from equal device types, which is a change of the ring's architecture.

CPU after the changes for alpha
-------------------------------

The clean-clone CI run of commit 2867949 took 3,842 s (64 minutes) on 8 cores, against
3,477 s for a533b30, and printed these ngspice CPU seconds for ``signoff/capmon.toml``
(wall seconds for the plain decks and the logic):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU s, a533b30
     - CPU s, 2867949
   * - ``linearity`` (with the subharmonic sweep)
     - 3
     - 9,780
     - 10,041
   * - ``offset``
     - 91
     - 6,101
     - 6,234
   * - ``function`` (with the reference run at tt and the run at ff, 1.98 V, -40 C)
     - 4
     - 2,734
     - 3,834
   * - ``alpha``
     - 3
     - 1,030
     - 1,032
   * - ``model``, ``model_fit``, ``whole``, ``core``
     - 12
     - 1,989
     - 2,036
   * - plain decks and logic (start-up, power, ring, clock generator, sequencer, flow)
     - 23
     - 2,639
     - 2,813

The reference run at reltol 1e-5 took 1,068 CPU s against 419 s for the half-step run it
replaced, and the row at -40 C adds one PH1 run of about 450 s. signoff starts the runs of
project rows last, in their order in the configuration. The first CI run of this circuit
(commit f464888) had the new row among the later project rows, and its run at -40 C ran
alone for its last 6 minutes, so the row now comes first among them, which brought its end
within about 2 minutes of the other runs. That first run also failed its datasheet check,
because the datasheet script read every row's figure at tt, and a row judged at one
crossing has none. The 60-minute limit is missed by 4 minutes.

The numerical-error record of the function and alpha testbenches paid for nothing in this
round. One window a point in the alpha testbench saved 41 CPU s a run and doubled its
alphas' numerical error, so it was dropped. The record asked for the opposite in the
function testbench, whose move to reltol 1e-4 adds about 1.4 times the CPU of its seven
transients at the testbench setting, some 1,000 CPU s a CI run. Shorter waits were not
tried, since the settle figure at reltol 3e-4 was mostly numerical noise and could not show
what a shorter wait leaves. The steps that remain are the three listed earlier in this
ledger: later transients of a testbench from the settled state of its first, offset samples
from the operating point, and windows sized from the run's own ring frequency.

The clean-clone CI run of commit 658f8c6, with the function testbench at reltol 1e-4, took
3,854 s (64 minutes) against 3,842 s for 2867949, and printed these ngspice CPU seconds
for ``signoff/capmon.toml``: linearity 9,451, offset 5,810, function 4,751, alpha 988,
model 905, whole 452, model_fit 302 and core 286, 22,945 in all against 23,177, and 2,621
wall seconds of plain decks and logic. The function testbench rose by 917 s, and the
linearity and offset testbenches, with the same decks, read 1,014 s less than in the run of
2867949, which is the spread between two runs of the same work. The 60-minute limit is
still missed by 4 minutes.

The noise testbench added 79 ngspice CPU s at the three corners (CI run of 54433ff). The
clean-clone CI run of commit e505209, the same circuit and testbenches, took 3,805 s (63
minutes) and printed these ngspice CPU seconds for ``signoff/capmon.toml``: linearity 9,407,
offset 5,640, function 4,718, alpha 963, model 912, whole 439, model_fit 306, core 293 and
noise 80, 22,758 in all, and 2,681 wall seconds of plain decks and logic. The 60-minute
limit is missed by 3 minutes. The step tried in this round, offset runs seeded at the core's
operating point, was dropped (section "Offset runs seeded at the core's operating point,
tried and dropped").

The clean-clone CI run of commit 06a8cff, which changed documents only, took 6,996 s
(117 minutes) on a machine about twice as slow per core, and printed these ngspice CPU
seconds for ``signoff/capmon.toml``: linearity 16,893, offset 11,237, function 8,117,
alpha 1,639, model 1,617, whole 803, model_fit 586, core 534 and noise 149, 41,575 in all,
and 4,900 wall seconds of plain decks and logic. Every testbench took 1.7 to 2 times its
CPU in the run of e505209, and the run's figures were the same as that of 54433ff. One
nominal offset run at tt alone on that machine afterwards took 120.7 CPU s, against 62 s a
run in e505209's CI. The 120-minute bound held by 3 minutes there.

Testbench problems met while changing the circuit
-------------------------------------------------

- At the old 0.37 uA stand-in the ring block ran under 6 MHz at ss_cold, so its 21st rising
  edge fell after the 5 us record and every measure of the block failed there (ring,
  ``signoff sim`` at ss_cold). The stand-in of 0.475 uA puts it at 7.35 MHz.
- The function testbench stops with "record too short" on the schematics at tt, because the
  timing table holds the extracted macro's frequencies (10.6 MHz then), and the schematic
  ring runs at 8.8 MHz. Schematic runs of it were made with ``--at temp=27.001``, which
  falls back to the 5 MHz entry. The table is not changed for the schematic, since every
  row judges the extracted core.
- A row with an ``at`` key makes ``signoff sim BENCH --corner C`` run that point beside the
  corner's own. So ``make sim`` and ``make numerical-error`` now name the temperature of each
  case, and the record judges a case only by the rows of its own temperature. Before that,
  the record would have found two function logs at ff_hot and would have judged the 85 C
  alpha_select against the 1.0 of row ``function_fast_cold``. Neither command had been run
  on a function case, and both were mended by reading the change.
- Editing a netlist in the work tree while a ``signoff sim`` was starting let the run read
  the edited file, so two ring runs meant to compare leg sizes read the same netlist.
  Every later comparison ran in its own copy of the work tree.
- ``signoff sim`` with ``--at`` judges every row of the testbench at the named point, so a
  row bound to another corner (``timestep`` at tt) reads "not measured" there and the run
  exits 1 with every figure printed. The numerical-error record took that exit as a failed
  run at ff_hot and at ff, 1.98 V, -40 C, and wrote no record from six finished runs
  (``make numerical-error`` on commit 98797d6). It now accepts the exit where only rows
  that the sign-off does not judge at that case, or on figures that the record does not
  read, went unmeasured (two pytest cases on the ff_hot log).
- signoff takes a figure far under its limit for one printed in the wrong unit and leaves
  its row "not measured". The reference run at reltol 1e-5 read sel_phase 0.075 ppm at
  ss_cold, against 100 ppm, and the row went unmeasured (``make numerical-error`` on commit
  98797d6). A converged sel_phase can read that low in CI as well, so the function
  testbench now declares ``sel_phase_ppm`` as printed, and the record reads a figure that
  signoff refused this way (pytest case on the ss_cold log).
- A crossing that names no temperature made ``signoff sim`` run the function testbench a
  second time at the -40 C of row ``function_fast_cold``, two more transients at each of
  the nine crossings that no table reads (``make crossings``, first run of this round).
  The crossings script now names each crossing's temperature.

Reading noise from the NMOS mirror
----------------------------------

The noise testbench (``signoff sim signoff/capmon.toml noise`` at each corner on the circuit of
commit f173d9c, extracted core and clock generator with the ring's schematic, and the same in
the CI runs of 54433ff and e505209) estimates one reading's scatter, two consecutive gates of 300 us, at 0.054% of
C at tt, 0.060% at ss_cold and 0.053% at ff_hot, against the project's 0.025%. It is an estimate
from .noise, because ngspice's devices are silent in transient. The drawn core runs with both
phases off and a noiseless resistor from VDD to S that carries the bias current of a transient
of the same core (297 kOhm and 0.576 uA at tt), and the ring's bias chain drives its six starve
devices with their drains held at mid-supply. Flicker is 95% of the variance. MN2 gives 49%,
MN1 32%, the ring's NMOS filter, copy and diode 13% and MP1 3%. The equivalent's dlnI/dlnC,
which refers the noise to C, reads 1.143, 1.226 and 1.074 at tt, ss_cold and ff_hot, within 4%
of the core testbench's 1.155, 1.175 and 1.097 (CI run of commit 658f8c6).

At a given current the kit's flicker model makes the drain current's relative noise fall with
L squared and barely with W (w=2 l=20 read the same as w=1 l=20). Three cuts were tried on the
schematic core with the noise testbench's decks (``--schematic``, the same resistor at each
corner), and the core's settling in the core testbench's deck at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reading noise, tt / ss_cold / ff_hot
     - Core current within 0.1%
     - Small-signal time constant
   * - Schematic as built (MN1, MN2 w=1 l=8)
     - 0.050% / 0.056% / 0.048%
     - 3.5 us
     - 0.27 us
   * - 1: MN1, MN2 w=1 l=20, ring's NMOS filter and copy l=20
     - 0.026% / 0.029% / 0.026%
     - 5.5 us
     - 0.8 us
   * - 2: MN1, MN2 each two w=1 l=20 in series, the VBN leg likewise, filter and copy l=20
     - 0.019% / 0.021% / 0.018%
     - 9 us
     - 2 us
   * - 3: as 2 with w=0.42, a third of the gate area on VBN
     - 0.019% at tt, no operating point at ss_cold
     - 8 us
     - 1.5 us

Only the series mirror meets the row, and it makes the bias loop seven times slower. Its
mirror row was drawn as well, upright devices between dummies in a row 19 um taller, in a
copy of the layout script that was not kept (core 88.1 by 93.1 um, DRC and LVS clean). On
that extraction the core configuration's offset testbench read 5.66% against 0.3%, because the
core's current was still 0.1% short of its value at 13 us where the testbench's windows assume
it settled by 6.5 us. The
whole-macro testbenches wait out the loop after every step of C (a tail of 0.26 us today), so
their transients and CI's time would grow several times, and the loop's stability and start-up
would need a new review. The lower gm and larger gate capacitance on VBN are inherent to a
longer mirror at the same current, so gate area alone cannot reach 0.025% without slowing the
loop. The circuit is unchanged and the row stays on pending. The next step is a change of the
core with its own review, such as swapping MN1 and MN2 with the clock so that their flicker is
moved up to the clock's frequency, or a higher current in the mirror. The ring's NMOS filter and
copy at l=20 remove 9% of the variance without touching the core's loop, and are best set when
the ring is drawn.

Problems met while the noise testbench was built:

- ``wrdata ... all`` in plot noise1 writes the frequency scale twice and names each device's
  parts NAME.1overf, NAME.id and so on, so the project's wrdata reader refused the file
  (noise testbench at tt, first run). The testbench reads that file with its own reader and
  takes a device's total as the vector that no other vector extends.
- At l=24 and l=40 ngspice stops with "could not find a valid modelname": the kit's
  nfet_01v8 bins end at l=20. Longer mirrors were tried as two l=20 devices in series.
- The ring's bias chain is cut from the ring's netlist by its nets, and a stacked leg's middle
  net belonged to none of them, so the chain lost the leg and vn_ring fell to 0.14 V (attempt
  2, first run). The chain now takes in every net whose elements touch only the chain, except
  a starve device's drain, with a pytest case on a stacked leg.
- Point samples of the copy's current in a transient read 0.14 uA where the cycle mean was
  0.42 uA, because the copy's drain follows VDD's ripple and a long device's drain capacitance
  carries it. Every current in these notes is a mean over whole clock cycles.

Drift of a reading with supply, temperature and clock
-----------------------------------------------------

``make sensitivities`` runs the alpha testbench at tt at 1.8 V plus and minus 20 mV, at 27 C
plus and minus 10 C and with the clock at 50 MHz plus and minus 1%, and writes
doc/sensitivities.csv (commit 0b0b515, 20.7 minutes, 36 CPU minutes, extracted core and clock
generator with the ring's schematic). A quantity that moves
between the two gates of a reading moves it by (df/f per unit) / alpha:

.. list-table::
   :header-rows: 1

   * - Quantity
     - df/f at the two points
     - f per unit
     - One reading per unit
   * - VDD
     - +3,460 and -2,857 ppm
     - -158 ppm per mV
     - -0.0143% of C per mV
   * - Temperature
     - -43,982 and +45,475 ppm
     - +4,473 ppm per degree
     - +0.406% of C per degree
   * - Clock
     - -14,914 and +14,979 ppm
     - +14,947 ppm per percent
     - +1.357% of C per percent

The smallest df/f is 22 times the alpha testbench's window noise of at most 130 ppm at
reltol 1e-3, so every point ran at the testbench's own setting. The clock moves f by 1.49
times its own change, more than alpha, because the parasitic charge on the top plate moves
with the clock as C does. The temperature figure is the ring's and the bias's together, and
it sets how steady the die must be over the 600 us of a reading: 0.06 C moves it by the
project's 0.025% of C.

Offset runs seeded at the core's operating point, tried and dropped
-------------------------------------------------------------------

The offset runs spend 6.5 of their 15.9 us on the supply ramp and the core's start-up. A
copy of the offset testbench first solved the core's operating point with both phases off and
a resistor of 1 / (f_clk 1.34 C2) in place of the switched capacitor (the noise testbench's
equivalent), then started the transient there with the supply on and the C1 window at 3 us.
The core's current was within 3 ppm of its final value by 2.5 us, but the C2 window after the
SEL edge read about 50 ppm higher than after a full start-up, so the offset at tt moved from
0.0049% to 0.0122% and settle_offset read 25 ppm against 20 (``signoff sim`` offset at tt,
with only the bias nodes seeded, and 23 ppm with every node of the core seeded). The idle C2
plate still drifts when it is selected, and that drift depends on how long it was parked, so
the runs keep the full start-up.
