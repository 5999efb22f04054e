Crossings record
================

The locked corners keep the process, supply and temperature ends together: tt at 1.8 V and
27 C, ss at 1.62 V and -40 C, ff at 1.98 V and 85 C. This record runs the blocks at the
crossings of those ends that the specification's ranges allow, and the start-up testbench
under transistor mismatch. CI does not run it; ``make crossings`` does, once, on three
cores.

What the target runs
--------------------

``make crossings`` validates ``crossings/capmon_crossings.toml``, which includes
``signoff/capmon.toml`` and adds the crossings as corners and one sampled start-up row,
then runs ``scripts/crossings_run.py`` and ``scripts/crossings_table.py``:

- at each crossing, the shortest testbench of each block (``clkgen``, ``ring``, ``core``)
  and the whole-macro ``function`` testbench, each by ``signoff sim`` with ``--corner``,
  and the function testbench with ``--at`` naming the crossing's temperature, so that no
  second point is run at the -40 C of row ``function_fast_cold``;
- at tt and at ss_cold, the start-up testbench at its four ramp and clock-start cases
  without mismatch, then 10 fixed-seed samples of transistor mismatch at the case that
  was slowest. Each sample takes its final frequency from a second run of the same sample
  in the same ngspice session (the design notes, "Start-up reference drew its own
  mismatch").

The tables below were typed out by ``scripts/crossings_table.py`` from the runs' own
``values.csv`` files and logs, and the last table gives each run's command, start time and
exit status. A cell reads "missed" where the figure misses the row's limit in
``signoff/capmon.limits.toml`` or ``signoff/capmon.toml``, and "no figure" where the run
gave none. The whole-macro rows are judged on the extracted core, as in CI; the block
testbenches simulate the blocks' schematics.

The record below is from commit 98797d6's circuit, with the function testbench at reltol
1e-4 (commit f0781ae), made on 2026-12-26 between 08:57 and 11:25 UTC while the
numerical-error record shared the machine. It took three invocations, and the last table
gives each run's command and start time. ``make crossings`` at 08:57 UTC ran the four
nominal start-up cases at tt. It was stopped to name each crossing's temperature, and
``scripts/crossings_run.py --cores 3 function_ startup_mismatch startup_ss_cold blocks_``
then ran the start-up mismatch samples at tt and the nominal cases at ss_cold. It was
stopped at 10:04 UTC, when the function testbench moved from reltol 3e-4 to 1e-4, and
``scripts/crossings_run.py --cores 5 function_ startup_mismatch_ss_cold blocks_`` ran the
rest. The four function runs that the second invocation had made at reltol 3e-4 were
replaced. The start-up and block testbenches do not use the function testbench's setting.
Start-up t90 counts from the later of the supply ramp's end and the clock's start, so it
reads 0 where the ring was within 10% of its final frequency before that moment.

Every function run exits 1, because ``signoff sim`` with ``--at`` judges every row of the
testbench at the crossing, including ``timestep``, which is bound to tt and reads "not
measured" there. A block run exits 1 where a row misses.

Core gain under mismatch at ff, 1.98 V, -40 C
---------------------------------------------

``python3 scripts/crossings_run.py --cores 8 offset_mismatch`` ran the offset testbench
with 30 fixed-seed samples of transistor mismatch at ff_cold_high_vdd (``signoff sim
crossings/capmon_crossings.toml offset --corner ff_cold_high_vdd --samples 30``) on
2026-12-26 at 04:20 UTC, on commit f464888's circuit, and ``scripts/crossings_table.py``
typed out the table from its logs. Since then only comments of the netlists changed, so it
is the circuit of the record below, and it was not rerun. The offset testbench's ``offset_gain`` is the extracted
core's dlnI/dlnC at C2 + 1% with C2 selected.

=======================  =======  =======  ========  =======  ======
Figure                   Samples  Lowest   Mean      Highest  Sigma
=======================  =======  =======  ========  =======  ======
dlnI/dlnC (offset_gain)  30       1.035    1.089     1.158    0.0294
offset_signed_pct        30       -0.0545  0.000849  0.0291
=======================  =======  =======  ========  =======  ======

The spread is 2.7% (one sigma) about the mean. The whole macro reads alpha_select 1.029 at
this crossing without mismatch (row ``function_fast_cold``, CI run of commit 2867949), so
the ring passes on 0.945 of the core's gain there, and the lowest sample's core gain would
read about 0.98 through the ring, above the specification's 0.9. The 3-sigma figure of
offset_mismatch there is -0.053% to 0.055%, against 0.5%.

Findings
--------

- Whole macro: every row is met at every crossing. alpha_select is lowest at fs and 85 C
  (0.939, the ring at 17.6 MHz), then at ff, 1.98 V, -40 C (1.027, row
  ``function_fast_cold``). The aim of 1.0 at every crossing is missed at fs and 85 C, where
  the ring block reads a gain of 0.785 from its stand-in bias and the core's schematic
  1.13. With the 2.7% sigma of the core's gain under mismatch measured at ff, 1.98 V,
  -40 C (above), a die at -3 sigma there would read about 0.86 (an estimate that scales
  alpha_select by the core's spread alone), under the specification's 0.9. The mismatch spread at fs and 85 C was not run. This stands on ``signoff/pending``.
- settle_function reads 13.6 ppm at most (sf, -40 C), against 20 ppm. At reltol 3e-4 the
  second invocation read 22.8 ppm at ff, 1.62 V, 85 C, where reltol 1e-4 reads 3.5 ppm, and
  the earlier record's misses at fs, 85 C (56 ppm) and at ff, 1.98 V, 85 C with the
  passives high (45 ppm) now read 4.7 and 3.3 ppm. Those misses were the windows'
  numerical noise at reltol 3e-4 (design notes, "Numerical error of the testbenches").
- Ring block (its stand-in bias, no clock): ring_gain misses at fs, -40 C (0.884), fs,
  85 C (0.785) and ff, 1.98 V, 85 C with the passives high (0.892), against the 0.9
  budget, and ring_ripple misses at ss, 1.62 V, 85 C (3.8e-4) and ss, -40 C with the
  passives low (2.0e-3), against 1e-4. The whole macro meets its rows at all five, so the
  misses stand on ``signoff/pending`` as budgets of the block, not of the specification.
- Clock generator and core: every row is met at every crossing. The narrowest
  non-overlap is 0.708 ns at ff, 1.98 V, -40 C, against 0.5 ns.
- Start-up under mismatch: every one of the 10 samples at tt and at ss_cold starts within
  the 4 us limit at its corner's slowest case (1 us ramp, clock from 5 us at both), 2.72 us
  at worst at tt and 3.13 us at ss_cold.

Tables
------

Crossings
~~~~~~~~~

====================  =======  =======  ===============  ========================
Crossing              Process  VDD (V)  Temperature (C)  Resistors and capacitors
====================  =======  =======  ===============  ========================
ff_hot_low_vdd        ff       1.62     85               low
ss_hot_low_vdd        ss       1.62     85               high
ff_cold_high_vdd      ff       1.98     -40              low
sf_cold               sf       1.8      -40              typical
sf_hot                sf       1.8      85               typical
fs_cold               fs       1.8      -40              typical
fs_hot                fs       1.8      85               typical
ss_cold_passives_low  ss       1.62     -40              low
ff_hot_passives_high  ff       1.98     85               high
====================  =======  =======  ===============  ========================

Clock generator
~~~~~~~~~~~~~~~

====================  ==============  ==============
Crossing              nonoverlap_min  nonoverlap_max
====================  ==============  ==============
limit                 >= 0.5 ns       <= 2 ns
ff_hot_low_vdd        1.086           1.133
ss_hot_low_vdd        1.643           1.668
ff_cold_high_vdd      0.7077          0.7319
sf_cold               1.107           1.136
sf_hot                1.07            1.112
fs_cold               1.029           1.037
fs_hot                1.071           1.099
ss_cold_passives_low  1.768           1.774
ff_hot_passives_high  0.7531          0.7874
====================  ==============  ==============

Ring
~~~~

====================  =============  ================  ==========
Crossing              ring_gain      ring_ripple       ring_f_mhz
====================  =============  ================  ==========
limit                 >= 0.9         <= 0.0001
ff_hot_low_vdd        0.9053         6.589e-05         12.81
ss_hot_low_vdd        0.9038         0.0003808 missed  8.56
ff_cold_high_vdd      0.9615         3.15e-05          9.422
sf_cold               0.9778         4.517e-05         7.748
sf_hot                0.9373         2.995e-05         8.983
fs_cold               0.884 missed   4.651e-05         9.393
fs_hot                0.7848 missed  1.992e-05         11.87
ss_cold_passives_low  0.9599         0.001991 missed   9.963
ff_hot_passives_high  0.8919 missed  5.635e-05         8.597
====================  =============  ================  ==========

Core
~~~~

====================  ===========  =======
Crossing              startup_leg  bias_ua
====================  ===========  =======
limit                 <= 1000 ppm
ff_hot_low_vdd        5.781        0.5741
ss_hot_low_vdd        1.728        0.7911
ff_cold_high_vdd      0.002985     0.4013
sf_cold               0.004166     0.3793
sf_hot                11.31        0.6069
fs_cold               0.0001207    0.537
fs_hot                1.058        0.7874
ss_cold_passives_low  0.0004823    0.3353
ff_hot_passives_high  6.174        0.8684
====================  ===========  =======

Whole macro
~~~~~~~~~~~

====================  ========  =========  ==========  ===============  ======  ======
Crossing              function  stability  sel_phase   settle_function  f1_mhz  f2_mhz
====================  ========  =========  ==========  ===============  ======  ======
limit                 >= 0.9    <= 20 %    <= 100 ppm  <= 20 ppm
ff_hot_low_vdd        1.022     0.1933     1.027       3.5              15.11   15.42
ss_hot_low_vdd        1.035     0.2243     1.798       6.222            13.48   13.76
ff_cold_high_vdd      1.027     0.1651     0.6446      3.084            7.928   8.091
sf_cold               1.103     0.185      6.904       13.58            6.151   6.287
sf_hot                1.147     0.108      1.922       1.841            11.26   11.51
fs_cold               1.037     0.308      0.6905      0.1319           10.39   10.61
fs_hot                0.939     0.4979     0.3957      4.698            17.62   17.95
ss_cold_passives_low  1.045     0.09302    5.875       7.089            7.061   7.209
ff_hot_passives_high  1.114     0.2423     3.238       3.291            14.71   15.04
====================  ========  =========  ==========  ===============  ======  ======

Start-up, nominal
~~~~~~~~~~~~~~~~~

=======  =======  ============  ======  ===========
Corner   ramp_us  clk_start_us  t90_us  f_final_mhz
=======  =======  ============  ======  ===========
tt       1        0             1.47    10.77
tt       1        5             2.499   10.77
tt       10       0             0       10.77
tt       10       5             0       10.77
ss_cold  1        0             2.169   7.526
ss_cold  1        5             2.946   7.526
ss_cold  10       0             1.231   7.526
ss_cold  10       5             1.231   7.526
=======  =======  ============  ======  ===========

Start-up under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

Cases: tt at ramp_us = 1, clk_start_us = 5 (nominal t90_us 2.499); ss_cold at ramp_us = 1, clk_start_us = 5 (nominal t90_us 2.946).

======  =====  =======
Sample  tt     ss_cold
======  =====  =======
1       2.381  2.868
2       2.405  2.877
3       2.508  3.129
4       2.332  3.068
5       2.719  3.092
6       2.576  2.91
7       2.419  2.374
8       2.512  3.108
9       2.664  2.87
10      2.426  3.048
======  =====  =======

Runs
~~~~

=============================  =====================================================================================================================================================================================  ====================  ====
Run                            Command                                                                                                                                                                                Started               Exit
=============================  =====================================================================================================================================================================================  ====================  ====
function_ff_hot_low_vdd        signoff sim crossings/capmon_crossings.toml function --corner ff_hot_low_vdd --at temp=85 -j 1 --out build/signoff/crossings_function_ff_hot_low_vdd                                   2026-12-26 10:04 UTC  1
function_ss_hot_low_vdd        signoff sim crossings/capmon_crossings.toml function --corner ss_hot_low_vdd --at temp=85 -j 1 --out build/signoff/crossings_function_ss_hot_low_vdd                                   2026-12-26 10:04 UTC  1
startup_tt_ramp_1_clk_0        signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=1 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_tt_ramp_1_clk_0              2026-12-26 08:57 UTC  0
startup_tt_ramp_1_clk_5        signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_tt_ramp_1_clk_5              2026-12-26 08:59 UTC  0
startup_tt_ramp_10_clk_0       signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=10 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_tt_ramp_10_clk_0            2026-12-26 09:01 UTC  0
startup_tt_ramp_10_clk_5       signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=10 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_tt_ramp_10_clk_5            2026-12-26 09:04 UTC  0
startup_mismatch_tt            signoff sim crossings/capmon_crossings.toml startup_mismatch --corner tt --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_mismatch_tt                     2026-12-26 09:23 UTC  0
function_ff_cold_high_vdd      signoff sim crossings/capmon_crossings.toml function --corner ff_cold_high_vdd --at temp=-40 -j 1 --out build/signoff/crossings_function_ff_cold_high_vdd                              2026-12-26 10:28 UTC  1
function_sf_cold               signoff sim crossings/capmon_crossings.toml function --corner sf_cold --at temp=-40 -j 1 --out build/signoff/crossings_function_sf_cold                                                2026-12-26 10:28 UTC  1
function_sf_hot                signoff sim crossings/capmon_crossings.toml function --corner sf_hot --at temp=85 -j 1 --out build/signoff/crossings_function_sf_hot                                                   2026-12-26 10:42 UTC  1
startup_ss_cold_ramp_1_clk_0   signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=1 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_1_clk_0    2026-12-26 09:45 UTC  0
startup_ss_cold_ramp_1_clk_5   signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_1_clk_5    2026-12-26 09:47 UTC  0
startup_ss_cold_ramp_10_clk_0  signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=10 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_10_clk_0  2026-12-26 09:49 UTC  0
startup_ss_cold_ramp_10_clk_5  signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=10 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_10_clk_5  2026-12-26 09:52 UTC  0
startup_mismatch_ss_cold       signoff sim crossings/capmon_crossings.toml startup_mismatch --corner ss_cold --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_mismatch_ss_cold           2026-12-26 10:04 UTC  0
function_fs_cold               signoff sim crossings/capmon_crossings.toml function --corner fs_cold --at temp=-40 -j 1 --out build/signoff/crossings_function_fs_cold                                                2026-12-26 10:42 UTC  1
function_fs_hot                signoff sim crossings/capmon_crossings.toml function --corner fs_hot --at temp=85 -j 1 --out build/signoff/crossings_function_fs_hot                                                   2026-12-26 10:55 UTC  1
function_ss_cold_passives_low  signoff sim crossings/capmon_crossings.toml function --corner ss_cold_passives_low --at temp=-40 -j 1 --out build/signoff/crossings_function_ss_cold_passives_low                      2026-12-26 10:55 UTC  1
function_ff_hot_passives_high  signoff sim crossings/capmon_crossings.toml function --corner ff_hot_passives_high --at temp=85 -j 1 --out build/signoff/crossings_function_ff_hot_passives_high                       2026-12-26 11:07 UTC  1
blocks_ff_hot_low_vdd          signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ff_hot_low_vdd -j 1 --out build/signoff/crossings_blocks_ff_hot_low_vdd                                          2026-12-26 10:26 UTC  0
blocks_ss_hot_low_vdd          signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ss_hot_low_vdd -j 1 --out build/signoff/crossings_blocks_ss_hot_low_vdd                                          2026-12-26 10:28 UTC  1
blocks_ff_cold_high_vdd        signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ff_cold_high_vdd -j 1 --out build/signoff/crossings_blocks_ff_cold_high_vdd                                      2026-12-26 10:42 UTC  0
blocks_sf_cold                 signoff sim crossings/capmon_crossings.toml clkgen ring core --corner sf_cold -j 1 --out build/signoff/crossings_blocks_sf_cold                                                        2026-12-26 10:47 UTC  0
blocks_sf_hot                  signoff sim crossings/capmon_crossings.toml clkgen ring core --corner sf_hot -j 1 --out build/signoff/crossings_blocks_sf_hot                                                          2026-12-26 10:50 UTC  0
blocks_fs_cold                 signoff sim crossings/capmon_crossings.toml clkgen ring core --corner fs_cold -j 1 --out build/signoff/crossings_blocks_fs_cold                                                        2026-12-26 10:52 UTC  1
blocks_fs_hot                  signoff sim crossings/capmon_crossings.toml clkgen ring core --corner fs_hot -j 1 --out build/signoff/crossings_blocks_fs_hot                                                          2026-12-26 10:55 UTC  1
blocks_ss_cold_passives_low    signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ss_cold_passives_low -j 1 --out build/signoff/crossings_blocks_ss_cold_passives_low                              2026-12-26 10:57 UTC  1
blocks_ff_hot_passives_high    signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ff_hot_passives_high -j 1 --out build/signoff/crossings_blocks_ff_hot_passives_high                              2026-12-26 11:00 UTC  1
=============================  =====================================================================================================================================================================================  ====================  ====
