.. written by scripts/datasheet.py from build/signoff (CI run of commit a533b30)

.. |model_sweep| replace:: commit 4074a74
.. |model_params| replace:: at commit d0be69f with local changes
.. |slow_corner| replace:: ss_cold
.. |slow_frequency| replace:: 7.80 MHz
.. |slow_alpha| replace:: 1.12
.. |example_gate| replace:: 15,000
.. |example_time| replace:: 300 us
.. |example_counts| replace:: 2,339
.. |example_resolution| replace:: 0.038%
.. |core_size| replace:: 88.1 um by 74.1 um
.. |clkgen_size| replace:: 44.1 um by 12.5 um
.. |linearity_run| replace:: CI run of commit a533b30
.. |alpha_run| replace:: CI run of commit a533b30
.. |alpha_model_run| replace:: CI run of commit a533b30
.. |startup_run| replace:: CI run of commit a533b30
.. |step_run| replace:: CI run of commit a533b30
.. |model_run| replace:: CI run of commit a533b30

Every figure in these tables is from the CI run of commit a533b30. Min and Max are the smallest and largest value over the three corners, and Typ gives every value at tt. The sequencer and flow rows come from one run each. The Source column says what the testbench simulates, and the Status column judges the row against its limit in the specification or the project's own rows.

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
     - 1.012
     - 1.142
     - 1.142
     - none
     - at least 0.9
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Sensitivity at dC/C of +1% and -1% (``alpha``)
     - 1.001
     - 1.128 to 1.136
     - 1.142
     - none
     - at least 0.9, stretch 1.2 at tt
     - met, stretch missed
     - extracted core and clock generator, schematic ring
     - alpha
   * - Spread of the step sensitivity, dC/C from -2% to +2% (``linearity``)
     - 1.174
     - 2.031
     - 2.488
     - %
     - at most 10
     - met
     - extracted core and clock generator, schematic ring
     - linearity
   * - Spread of the step sensitivity on 50/N MHz, dC/C from -1% to +1% (``subharmonic``)
     - 3.02
     - 3.02
     - 9.581
     - %
     - at most 10
     - met
     - extracted core and clock generator, schematic ring
     - linearity
   * - Equal-pair offset referred to C, no mismatch (``offset``)
     - tt only
     - 0.0009314
     - tt only
     - %
     - at most 0.3, stretch 0.1 at tt
     - met, stretch met
     - extracted core and clock generator
     - offset
   * - Offset from transistor mismatch, mean - 3 sigma to mean + 3 sigma (``offset_mismatch``)
     - -0.1456
     - -0.1026 to 0.08922
     - 0.1241
     - %
     - -0.5 to 0.5
     - met
     - extracted core and clock generator
     - offset
   * - Ring frequency, dC/C from -1% to +1% (``frequency``)
     - 7.796
     - 11.52 to 11.79
     - 15.56
     - MHz
     - 3 to 30
     - met
     - extracted core and clock generator, schematic ring
     - alpha
   * - Start-up to within 10% of the final frequency (``startup``)
     - 0
     - 0 to 2.808
     - 2.808
     - us
     - at most 4
     - met
     - extracted core and clock generator, schematic ring
     - startup
   * - Overshoot after a SEL step (``stability``)
     - 0.2075
     - 0.2075
     - 0.2814
     - %
     - at most 20
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Time to 63% of the step after SEL (``function.loop_tau_us``)
     - 0.588
     - 0.6563
     - 0.6982
     - us
     - none
     - no limit
     - extracted core and clock generator, schematic ring
     - function
   * - Change of f2 with the SEL edge in PH2 instead of PH1 (``sel_phase``)
     - 1.01
     - 1.01
     - 12.95
     - ppm
     - at most 100
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Change between the last two 20-period windows (``settle_function``)
     - 5.076
     - 5.229
     - 13.32
     - ppm
     - at most 20
     - met
     - extracted core and clock generator, schematic ring
     - function
   * - Supply power at 1.8 V and 27 C (``power``)
     - 56.69
     - 56.98
     - 58.2
     - uW
     - at most 150
     - met
     - extracted core and clock generator, schematic ring
     - power
   * - Bias current with C1 selected (``core.bias_ua``)
     - 0.3803
     - 0.4435
     - 0.4585
     - uA
     - none
     - no limit
     - extracted core and clock generator
     - core
   * - Model alpha against the transistors (``model_agreement``)
     - 0.1466
     - 0.1466
     - 0.7365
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
     - 0.8945
     - 0.9684
     - 1
     - none
     - at least 0.9
     - missed at ff_hot
     - schematic ring
     - ring
   * - 50 MHz ripple on the starve current (``ring_ripple``)
     - 2.46e-5
     - 2.46e-5
     - 0.002599
     - none
     - at most 0.0001
     - missed at ss_cold
     - schematic ring
     - ring
   * - Start-up leg current left over, share of the bias (``startup_leg``)
     - 0.0004311
     - 0.2327
     - 22.35
     - ppm
     - at most 1000
     - met
     - extracted core and clock generator
     - core
   * - Change of f when the maximum time step is halved (``timestep``)
     - tt only
     - 4556
     - tt only
     - ppm
     - at most 20
     - missed at tt
     - extracted core and clock generator, schematic ring
     - function
   * - Equal-pair offset, drawn core configuration (``offset`` of capmon_core)
     - tt only
     - 0.005024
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
     - 1.014
     - 1.13 to 1.134
     - 1.134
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
     - 8.204
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Hold slack, slow corner, 5% derate (``flow_hold_slow``)
     - one run
     - 0.1314
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Setup slack, fast corner, 5% derate (``flow_setup_fast``)
     - one run
     - 9.483
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow
   * - Hold slack, fast corner, 5% derate (``flow_hold_fast``)
     - one run
     - 0.0893
     - one run
     - ns
     - at least 0
     - met
     - sequencer layout from OpenROAD
     - flow

Rows not met:

- ring_gain (capmon) is missed at ff_hot
- ring_ripple (capmon) is missed at ss_cold
- timestep (capmon) is missed at tt
