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
  and the whole-macro ``function`` testbench, each by ``signoff sim`` with ``--corner``;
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

The record below is from ``make crossings`` started at 20:25 UTC on 2026-12-24 on commit
c4883e2's circuit (the ring's output chain on the filtered rail). It ran until 22:47 UTC,
2 h 20 min, because testbench runs and the CI run of that commit shared the machine. Start-up t90 counts from the later of the
supply ramp's end and the clock's start, so it reads 0 where the ring was within 10% of
its final frequency before that moment.

The tables under "Findings" predate both the drawn clock generator and the changes of
the bias pair, the ring's VBN leg and its loads (commit 817b794), and were not rerun on the
changed circuit. The core's gain under mismatch below is from the changed circuit.

Core gain under mismatch at ff, 1.98 V, -40 C
---------------------------------------------

``python3 scripts/crossings_run.py --cores 8 offset_mismatch`` ran the offset testbench
with 30 fixed-seed samples of transistor mismatch at ff_cold_high_vdd (``signoff sim
crossings/capmon_crossings.toml offset --corner ff_cold_high_vdd --samples 30``) on
2026-12-26 at 04:20 UTC, on commit f464888's circuit, and ``scripts/crossings_table.py``
typed out the table from its logs. The offset testbench's ``offset_gain`` is the extracted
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

- Whole macro: alpha_select holds at every crossing, lowest at ff, 1.98 V and -40 C
  (0.906, against 0.9), where the ring runs at 9.35 MHz. That is the thinnest margin in
  the record. It is not a project row yet.
- settle_function misses at two crossings: fs at 85 C (56 ppm, against 20 ppm), where the
  ring runs at 19.97 MHz, two fifths of the clock, and ff at 1.98 V and 85 C with the
  passives high (45 ppm), where it runs at 16.39 MHz, 1.7% under 50/3 MHz. Both are pulls
  of the clock at ratios that the locked corners do not reach; the subharmonic testbench
  retunes onto 50/N MHz only. They stand on ``signoff/pending`` under ``crossings`` and
  were not mended in this issue.
- Ring block (its stand-in bias, no clock): ring_gain misses at ff, 1.98 V, -40 C (0.879),
  at sf, 85 C (0.855) and at ff, 85 C with the passives high (0.886), against the 0.9
  budget; ring_ripple misses at sf, -40 C (4.5e-3), sf, 85 C (1.8e-4) and ss, -40 C with
  the passives low (1.5e-4). Both rows already stand on ``signoff/pending`` for the locked
  corners. The whole macro's alpha_select stays at 0.906 or more at every crossing,
  including the three where the ring block misses its gain budget.
- Clock generator and core: every row is met at every crossing. The narrowest
  non-overlap is 0.672 ns at ff, 1.98 V, -40 C, against 0.5 ns.
- Start-up under mismatch: every one of the 10 samples at tt and at ss_cold starts within
  the 4 us limit at its corner's slowest case, 3.15 us at worst (tt, 1 us ramp, clock from
  5 us).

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
ff_hot_low_vdd        1.109           1.124
ss_hot_low_vdd        1.591           1.603
ff_cold_high_vdd      0.6719          0.6739
sf_cold               1.029           1.04
sf_hot                1.067           1.077
fs_cold               0.9282          0.9321
fs_hot                1.026           1.047
ss_cold_passives_low  1.561           1.579
ff_hot_passives_high  0.7516          0.761
====================  ==============  ==============

Ring
~~~~

====================  =============  ================  ==========
Crossing              ring_gain      ring_ripple       ring_f_mhz
====================  =============  ================  ==========
limit                 >= 0.9         <= 0.0001
ff_hot_low_vdd        1.029          2.547e-05         11.85
ss_hot_low_vdd        0.9831         2.603e-05         7.711
ff_cold_high_vdd      0.8787 missed  4.945e-05         8.834
sf_cold               0.9051         0.00448 missed    7.131
sf_hot                0.8552 missed  0.0001784 missed  8.551
fs_cold               1.004          2.219e-05         7.936
fs_hot                0.9765         2.998e-05         10.76
ss_cold_passives_low  1.009          0.000152 missed   8.693
ff_hot_passives_high  0.8861 missed  3.683e-05         7.911
====================  =============  ================  ==========

Core
~~~~

====================  ===========  =======
Crossing              startup_leg  bias_ua
====================  ===========  =======
limit                 <= 1000 ppm
ff_hot_low_vdd        7.966        0.4425
ss_hot_low_vdd        2.459        0.5835
ff_cold_high_vdd      0.004742     0.3192
sf_cold               0.005407     0.3074
sf_hot                16.47        0.4642
fs_cold               0.0001684    0.4114
fs_hot                1.574        0.5933
ss_cold_passives_low  0.0006259    0.2659
ff_hot_passives_high  10           0.6686
====================  ===========  =======

Whole macro
~~~~~~~~~~~

====================  ========  =========  ==========  ===============  ======  ======
Crossing              function  stability  sel_phase   settle_function  f1_mhz  f2_mhz
====================  ========  =========  ==========  ===============  ======  ======
limit                 >= 0.9    <= 20 %    <= 100 ppm  <= 20 ppm
ff_hot_low_vdd        1.106     0.4677     2.888       5.251            17.4    17.79
ss_hot_low_vdd        1.137     0.2316     3.13        1.987            14.74   15.08
ff_cold_high_vdd      0.9064    0.3971     21.81       17.36            9.35    9.519
sf_cold               0.9594    0.1757     1.138       1.21             7.226   7.365
sf_hot                1.07      0.3016     0.3804      7.704            12.62   12.89
fs_cold               1.153     0.349      1.016       1.868            10.76   11.01
fs_hot                1.044     0.4546     1.041       56.08 missed     19.97   20.39
ss_cold_passives_low  1.019     0.1472     7.986       7.573            7.619   7.774
ff_hot_passives_high  1.154     0.4741     1.327       45.43 missed     16.39   16.77
====================  ========  =========  ==========  ===============  ======  ======

Start-up, nominal
~~~~~~~~~~~~~~~~~

=======  =======  ============  ======  ===========
Corner   ramp_us  clk_start_us  t90_us  f_final_mhz
=======  =======  ============  ======  ===========
tt       1        0             1.724   11.68
tt       1        5             2.9     11.68
tt       10       0             0       11.68
tt       10       5             0       11.68
ss_cold  1        0             2.419   7.891
ss_cold  1        5             2.229   7.891
ss_cold  10       0             1.678   7.891
ss_cold  10       5             1.678   7.891
=======  =======  ============  ======  ===========

Start-up under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

Cases: tt at ramp_us = 1, clk_start_us = 5 (nominal t90_us 2.9); ss_cold at ramp_us = 1, clk_start_us = 0 (nominal t90_us 2.419).

======  =====  =======
Sample  tt     ss_cold
======  =====  =======
1       3.149  2.578
2       2.82   2.367
3       2.833  2.366
4       3.078  2.47
5       2.951  2.384
6       2.932  2.434
7       2.791  2.243
8       3.019  2.632
9       2.784  2.473
10      2.819  2.528
======  =====  =======

Runs
~~~~

=============================  =====================================================================================================================================================================================  ====================  ====
Run                            Command                                                                                                                                                                                Started               Exit
=============================  =====================================================================================================================================================================================  ====================  ====
function_ff_hot_low_vdd        signoff sim crossings/capmon_crossings.toml function --corner ff_hot_low_vdd -j 1 --out build/signoff/crossings_function_ff_hot_low_vdd                                                2026-12-24 20:25 UTC  0
function_ss_hot_low_vdd        signoff sim crossings/capmon_crossings.toml function --corner ss_hot_low_vdd -j 1 --out build/signoff/crossings_function_ss_hot_low_vdd                                                2026-12-24 20:38 UTC  0
function_ff_cold_high_vdd      signoff sim crossings/capmon_crossings.toml function --corner ff_cold_high_vdd -j 1 --out build/signoff/crossings_function_ff_cold_high_vdd                                            2026-12-24 20:50 UTC  0
function_sf_cold               signoff sim crossings/capmon_crossings.toml function --corner sf_cold -j 1 --out build/signoff/crossings_function_sf_cold                                                              2026-12-24 21:05 UTC  0
function_sf_hot                signoff sim crossings/capmon_crossings.toml function --corner sf_hot -j 1 --out build/signoff/crossings_function_sf_hot                                                                2026-12-24 21:21 UTC  0
function_fs_cold               signoff sim crossings/capmon_crossings.toml function --corner fs_cold -j 1 --out build/signoff/crossings_function_fs_cold                                                              2026-12-24 21:35 UTC  0
function_fs_hot                signoff sim crossings/capmon_crossings.toml function --corner fs_hot -j 1 --out build/signoff/crossings_function_fs_hot                                                                2026-12-24 21:49 UTC  1
function_ss_cold_passives_low  signoff sim crossings/capmon_crossings.toml function --corner ss_cold_passives_low -j 1 --out build/signoff/crossings_function_ss_cold_passives_low                                    2026-12-24 22:04 UTC  0
function_ff_hot_passives_high  signoff sim crossings/capmon_crossings.toml function --corner ff_hot_passives_high -j 1 --out build/signoff/crossings_function_ff_hot_passives_high                                    2026-12-24 22:18 UTC  1
startup_tt_ramp_1_clk_0        signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=1 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_tt_ramp_1_clk_0              2026-12-24 20:25 UTC  0
startup_tt_ramp_1_clk_5        signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_tt_ramp_1_clk_5              2026-12-24 20:29 UTC  0
startup_tt_ramp_10_clk_0       signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=10 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_tt_ramp_10_clk_0            2026-12-24 20:33 UTC  0
startup_tt_ramp_10_clk_5       signoff sim crossings/capmon_crossings.toml startup --corner tt --samples 0 --at ramp_us=10 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_tt_ramp_10_clk_5            2026-12-24 20:38 UTC  0
startup_mismatch_tt            signoff sim crossings/capmon_crossings.toml startup_mismatch --corner tt --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_mismatch_tt                     2026-12-24 20:43 UTC  0
startup_ss_cold_ramp_1_clk_0   signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=1 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_1_clk_0    2026-12-24 21:25 UTC  0
startup_ss_cold_ramp_1_clk_5   signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=1 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_1_clk_5    2026-12-24 21:29 UTC  0
startup_ss_cold_ramp_10_clk_0  signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=10 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_10_clk_0  2026-12-24 21:33 UTC  0
startup_ss_cold_ramp_10_clk_5  signoff sim crossings/capmon_crossings.toml startup --corner ss_cold --samples 0 --at ramp_us=10 --at clk_start_us=5 -j 1 --out build/signoff/crossings_startup_ss_cold_ramp_10_clk_5  2026-12-24 21:38 UTC  0
startup_mismatch_ss_cold       signoff sim crossings/capmon_crossings.toml startup_mismatch --corner ss_cold --at ramp_us=1 --at clk_start_us=0 -j 1 --out build/signoff/crossings_startup_mismatch_ss_cold           2026-12-24 21:43 UTC  0
blocks_ff_hot_low_vdd          signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ff_hot_low_vdd -j 1 --out build/signoff/crossings_blocks_ff_hot_low_vdd                                          2026-12-24 22:24 UTC  0
blocks_ss_hot_low_vdd          signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ss_hot_low_vdd -j 1 --out build/signoff/crossings_blocks_ss_hot_low_vdd                                          2026-12-24 22:28 UTC  0
blocks_ff_cold_high_vdd        signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ff_cold_high_vdd -j 1 --out build/signoff/crossings_blocks_ff_cold_high_vdd                                      2026-12-24 22:32 UTC  1
blocks_sf_cold                 signoff sim crossings/capmon_crossings.toml clkgen ring core --corner sf_cold -j 1 --out build/signoff/crossings_blocks_sf_cold                                                        2026-12-24 22:33 UTC  1
blocks_sf_hot                  signoff sim crossings/capmon_crossings.toml clkgen ring core --corner sf_hot -j 1 --out build/signoff/crossings_blocks_sf_hot                                                          2026-12-24 22:33 UTC  1
blocks_fs_cold                 signoff sim crossings/capmon_crossings.toml clkgen ring core --corner fs_cold -j 1 --out build/signoff/crossings_blocks_fs_cold                                                        2026-12-24 22:37 UTC  0
blocks_fs_hot                  signoff sim crossings/capmon_crossings.toml clkgen ring core --corner fs_hot -j 1 --out build/signoff/crossings_blocks_fs_hot                                                          2026-12-24 22:37 UTC  0
blocks_ss_cold_passives_low    signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ss_cold_passives_low -j 1 --out build/signoff/crossings_blocks_ss_cold_passives_low                              2026-12-24 22:38 UTC  1
blocks_ff_hot_passives_high    signoff sim crossings/capmon_crossings.toml clkgen ring core --corner ff_hot_passives_high -j 1 --out build/signoff/crossings_blocks_ff_hot_passives_high                              2026-12-24 22:41 UTC  1
=============================  =====================================================================================================================================================================================  ====================  ====
