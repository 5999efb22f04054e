.. written by scripts/datasheet.py from build/signoff (CI run of commit 54433ff)

.. |model_sweep| replace:: commit 74e77b2
.. |model_params| replace:: at commit 817b794
.. |slow_corner| replace:: ss_cold
.. |slow_frequency| replace:: 7.43 MHz
.. |slow_alpha| replace:: 1.11
.. |example_gate| replace:: 15,000
.. |example_time| replace:: 300 us
.. |example_counts| replace:: 2,228
.. |example_resolution| replace:: 0.040%
.. |core_size| replace:: 88.1 um by 73.8 um
.. |clkgen_size| replace:: 44.1 um by 12.5 um
.. |linearity_run| replace:: CI run of commit 54433ff
.. |alpha_run| replace:: CI run of commit 54433ff
.. |alpha_model_run| replace:: CI run of commit 54433ff
.. |startup_run| replace:: CI run of commit 54433ff
.. |step_run| replace:: CI run of commit 54433ff
.. |model_run| replace:: CI run of commit 54433ff

Every figure in these tables is from the CI run of commit 54433ff. Min and Max are the smallest and largest value over the three corners, and Typ gives every value at tt. The sequencer and flow rows come from one run each. The Source column says what the testbench simulates, and the Status column judges the row against its limit in the specification or the project's own rows.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 22 8 10 8 5 10 11 17 9

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Status
     - Source
     - Testbench
   * - Sensitivity through SEL, C2 = C1 + 2% (``function``)
     - 1.01
     - 1.108
     - 1.122
     - none
     - at least 0.9
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Sensitivity through SEL at ff, 1.98 V and -40 C (``function_fast_cold``)
     - 1.028
     - not at tt
     - 1.028
     - none
     - at least 1
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Sensitivity at dC/C of +1% and -1% (``alpha``)
     - 1.002
     - 1.095 to 1.108
     - 1.13
     - none
     - at least 0.9, stretch 1.2 at tt
     - met, stretch missed
     - extracted core and clock generator, schematic ring
     - alpha
   * - Spread of the step sensitivity, dC/C from -2% to +2% (``linearity``)
     - 0.7285
     - 1.487
     - 1.522
     - %
     - at most 10
     - met
     - extracted core and clock generator, schematic ring
     - linearity
   * - Spread of the step sensitivity on 50/N MHz, dC/C from -1% to +1% (``subharmonic``)
     - 0.7846
     - 0.7846
     - 2.995
     - %
     - at most 10
     - met
     - extracted core and clock generator, schematic ring
     - linearity
   * - Equal-pair offset referred to C, no mismatch (``offset``)
     - tt only
     - 0.004877
     - tt only
     - %
     - at most 0.3, stretch 0.1 at tt
     - met, stretch met
     - extracted core and clock generator
     - offset
   * - Offset from transistor mismatch, mean - 3 sigma to mean + 3 sigma (``offset_mismatch``)
     - -0.1375
     - -0.0627 to 0.06333
     - 0.1493
     - %
     - -0.5 to 0.5
     - met
     - extracted core and clock generator
     - offset
   * - One reading's noise, two gates of 300 us, estimate from .noise (``reading_noise``)
     - 0.05264
     - 0.05409
     - 0.05968
     - %
     - at most 0.025
     - missed at tt, ss_cold, ff_hot
     - extracted core and clock generator, schematic ring
     - noise
   * - Ring frequency, dC/C from -1% to +1% (``frequency``)
     - 7.427
     - 10.66 to 10.9
     - 13.99
     - MHz
     - 3 to 30
     - met
     - extracted core and clock generator, schematic ring
     - alpha
   * - Start-up to within 10% of the final frequency (``startup``)
     - 0
     - 0 to 2.499
     - 2.946
     - us
     - at most 4
     - met
     - extracted core and clock generator, schematic ring
     - startup
   * - Overshoot after a SEL step (``stability``)
     - 0.06416
     - 0.09117
     - 0.1527
     - %
     - at most 20
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Time to 63% of the step after SEL (``function.loop_tau_us``)
     - 0.5329
     - 0.6401
     - 0.721
     - us
     - none
     - no limit
     - extracted core and clock generator, schematic ring
     - function
   * - Change of f2 with the SEL edge in PH2 instead of PH1 (``sel_phase``)
     - 1.186
     - 1.733
     - 3.641
     - ppm
     - at most 100
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Change between the last two 20-period windows (``settle_function``)
     - 1.117
     - 1.117
     - 3.41
     - ppm
     - at most 20
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Supply power at 1.8 V and 27 C (``power``)
     - 61.95
     - 63.34
     - 65.89
     - uW
     - at most 150
     - met
     - extracted core and clock generator, schematic ring
     - power
   * - Bias current with C1 selected (``core.bias_ua``)
     - 0.4907
     - 0.5764
     - 0.592
     - uA
     - none
     - no limit
     - extracted core and clock generator
     - core
   * - Model alpha against the transistors (``model_agreement``)
     - 1.122
     - 1.389
     - 1.501
     - %
     - at most 10
     - met
     - model against extracted core and clock generator, schematic ring
     - model

.. list-table:: Blocks, layout and simulator
   :header-rows: 1
   :widths: 22 8 10 8 5 10 11 17 9

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Status
     - Source
     - Testbench
   * - Smallest non-overlap of PH1 and PH2 (``nonoverlap_min``)
     - 0.7531
     - 1.057
     - 1.768
     - ns
     - at least 0.5
     - met
     - extracted clock generator
     - clkgen
   * - Largest non-overlap of PH1 and PH2 (``nonoverlap_max``)
     - 0.7874
     - 1.083
     - 1.774
     - ns
     - at most 2
     - met
     - extracted clock generator
     - clkgen
   * - Ring transfer dln f/dln I (``ring_gain``)
     - 0.9082
     - 0.9402
     - 0.9567
     - none
     - at least 0.9
     - met
     - schematic ring
     - ring
   * - 50 MHz ripple on the starve current (``ring_ripple``)
     - 3.716e-5
     - 3.716e-5
     - 4.676e-5
     - none
     - at most 0.0001
     - met
     - schematic ring
     - ring
   * - Start-up leg current left over, share of the bias (``startup_leg``)
     - 0.0003232
     - 0.1639
     - 12.53
     - ppm
     - at most 1000
     - met
     - extracted core and clock generator
     - core
   * - Change of f from reltol 1e-5 at the same maximum step (``timestep``)
     - tt only
     - 56.08
     - tt only
     - ppm
     - at most 20
     - missed at tt
     - extracted core and clock generator, schematic ring
     - function
   * - Equal-pair offset, drawn core configuration (``offset`` of capmon_core)
     - tt only
     - 0.0175
     - tt only
     - %
     - at most 0.3
     - met
     - extracted core and clock generator
     - offset
   * - Coupling of phase and select lines to the top plates, referred to C (``coupling`` of capmon_core)
     - tt only
     - 6e-5
     - tt only
     - %
     - at most 0.05
     - met
     - extracted core
     - coupling
   * - Model alpha from the block fits (``model_fit_alpha``)
     - 0.9857
     - 1.088 to 1.091
     - 1.116
     - none
     - at least 0.9
     - met
     - model fitted to extracted core and clock generator, schematic ring
     - model_fit

.. list-table:: Sequencer
   :header-rows: 1
   :widths: 22 8 10 8 5 10 11 17 9

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Status
     - Source
     - Testbench
   * - Failed checks of the self-checking testbench (``sequencer_bench``)
     - one run
     - 0
     - one run
     - none
     - at most 0
     - met
     - model, sequencer RTL in Icarus
     - sequencer
   * - Unknown output bits after reset (``sequencer_reset``)
     - one run
     - 0
     - one run
     - none
     - at most 0
     - met
     - model, sequencer RTL in Icarus
     - sequencer
   * - N1 and N2 against the OUT edges, whole circuit (``whole_counts``)
     - 0
     - 0
     - 0
     - none
     - at most 0
     - met
     - extracted core and clock generator, schematic ring, sequencer RTL
     - whole
   * - Violations after routing (``flow_routed``)
     - one run
     - 0
     - one run
     - none
     - at most 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Setup slack, slow corner, 5% derate (``flow_setup_slow``)
     - one run
     - 8.201
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Hold slack, slow corner, 5% derate (``flow_hold_slow``)
     - one run
     - 0.1566
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Setup slack, fast corner, 5% derate (``flow_setup_fast``)
     - one run
     - 9.484
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Hold slack, fast corner, 5% derate (``flow_hold_fast``)
     - one run
     - 0.1038
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow

Rows not met:

- reading_noise (capmon) is missed at tt, ss_cold, ff_hot
- timestep (capmon) is missed at tt
