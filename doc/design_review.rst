Design review
=============

The plan was read by reviewers who took no part in it and had only the
requirements and the plan. They worked concrete cases through it at the
worst corner and reported faults that they could show. Every finding below
changed the first circuit, and each names the bench row or run that keeps it
covered. Rows prefixed with ``ldo:spec:`` are in ``signoff/ldo.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot with no load the pass device runs at the divider current in
       weak inversion (gm near 0.6 mS), so with 20 pF of MIM the output pole
       lands near 2.4 MHz, on top of a 2 MHz crossover. Phase margin falls
       well under 45 degrees.
     - binding row
     - Output MIM cut to 5 pF, divider brought to about 24 kohm so that it
       carries 62 uA (71 uA at ff_hot), and a feed-forward capacitor across
       the upper divider section.
     - ``loop`` bench at 0, 0.5 and 8 mA at every corner (rows
       phase_margin and gain_margin)
   * - R2
     - The power-good tap trips 75 mV under nominal while a legal load step
       may undershoot by 120 mV. Clearing READY after two low samples would
       tell the radio that its supply failed during a normal transient.
     - mode change
     - READY is cleared only by PD or RESET_N. PGOOD stays on its own pin.
     - ``wake`` bench cycles the load 8 to 0.5 to 8 mA after READY (row
       ready_falls, zero); ``seq_tb`` drops PGOOD after READY
   * - R3
     - The load step moves the pass Vgs by 150 to 200 mV. A 2 MHz loop leaves
       about 115 mV at ff_hot, and an 8 uA weak-inversion pair slews EA_OUT
       at about 1.4 V/us where the ramp needs 2 V/us.
     - binding row
     - Crossover of at least 2.5 MHz at every load, input pair in moderate
       inversion with a 12 uA tail and about 3 pF of compensation, for a
       slew rate near 4 V/us.
     - ``step`` bench at every corner (row undershoot)
   * - R4
     - In power-down the bias lines are pulled to their rails, the start-up
       branch sees a dead reference and keeps injecting through the kill
       switches, tens of microamps at ff_hot.
     - binding row
     - The start-up branch has its own series switch opened by PD_HV, and
       its detect node is held where it restarts the reference on release.
     - ``pd`` bench at ff_hot (row pd_current) and ``start`` bench (row
       bias_start)
   * - R5
     - With only GATE clamped, EA_OUT can rest near VDD in power-down. On
       release the buffer lifts GATE before the loop has bias and OUT can run
       towards 2.9 V, putting about 2.45 V on the comparator's inputs.
     - mode change
     - PD_HV also clamps EA_OUT to VSS. The comparator's input pair uses
       5 V devices.
     - ``wake_noload`` bench (rows wake_vout_peak and wake_pgtap_peak)
   * - R6
     - With VDD up and VDDL at 0 V the level shifter's cross-coupled pair
       has no input and may settle either way, so the regulator could start
       with no power-down control.
     - mode change
     - The level shifter defaults to power-down: a weak pull-up holds its
       PD_HV side high, and its pull-downs are driven only from VDDL.
     - ``pd`` bench, second case (row pd_current_novddl, 1 uA)
   * - R7
     - The NMOS mirror runs at a higher gm/Id than the pair, so its mismatch
       referred to the input is 1.6 times larger. With 40 um2 devices the
       output offset is 12 mV at 3 sigma.
     - margin
     - Pair and mirror devices of at least 200 um2 each, mirror at long L.
       Budget 5 mV at 3 sigma.
     - ``dc`` bench with 10 fixed-seed mismatch samples at every corner (row
       vout)
   * - R8
     - The width-specific res_high_po cells are written with voltage
       dependent expressions, which ngspice makes silent in .noise, and the
       bench's 10 kohm VREF resistor adds about 16 uVrms that the
       requirement excludes.
     - stretch row
     - Every resistor is the generic res_high_po with w and l. The noise
       bench makes the 10 kohm source noiseless and prints the divider's
       share.
     - ``noise`` bench (stretch row noise)
   * - R9
     - The long transients carry the clocked comparator and the sequencer's
       cells on transistors at three corners, estimated at 8 to 20 minutes
       each, against a 30 minute CI.
     - schedule
     - Only the wake benches run the clock, every transient saves only the
       nodes it measures, and the planted faults aim at the dc bench and the
       sequencer's bench. One wake run at ss_cold was timed first.
     - CI wall time, reported with each landing; wake timing in
       design_notes.rst

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If the comparator's inputs or latch outputs were swapped, PGOOD would
       be high with OUT low and READY would rise after 19 clocks, before OUT
       is up. No row looked at OUT when READY rises, and the sequencer bench
       drives PGOOD itself, so a threshold far below 95 % would pass too.
     - mode change
     - Both wake benches print OUT at READY's rising edge, held to 1.40 V
       (the 1.425 V power-good level less its tolerance). A clocked bench
       measures the power-good threshold of OUT through the divider and the
       10 kohm reference source, with mismatch.
     - rows ready_output and ready_output_noload; ``pgthresh`` bench (rows
       pg_threshold with 10 samples and pg_vref_kickback); planted fault
       pg_inputs_swapped, which must fail ready_output_noload
   * - S2
     - The only configuration is of kind models, so output voltage, PSRR and
       undershoot, which the requirements hold to extracted transistors,
       would be judged on schematics even once the core is drawn. A wiring
       error or extra capacitance in the drawn error amplifier would go
       unseen.
     - binding rows
     - signoff/ldo.toml names the layouts of the drawn ldo_ea, ldo_buf and
       ldo_bias, so every bench there runs their extracted netlists inside
       the schematic top level against the same limits. signoff/ldo_analog.toml,
       of kind analog, holds their DRC and LVS and one row on each block
       alone. The model comparison comes with the model.
     - every row of ``ldo:spec:`` on the extracted core; ``ldo_analog``
       DRC, LVS and rows ea_dc_gain, ea_unity, buf_slew_rise and bias_unit;
       planted fault pair_unit_crossed, which must fail the LVS of ldo_ea

Review of the layout stage
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - VBP, which biases the tail and the 30 uA pull-up, had capacitance to
       VSS only, so at 1 MHz it did not follow VDD and the pull-up's current
       moved with the supply. The first circuit gave 29.9 dB (tt) and
       28.2 dB (ss_cold), and 0.2 pF of drawn wiring to VSS would have given
       24.2 and 22.4 dB.
     - binding row
     - A 4 pF MIM from VBP to VDD in ldo_buf, sized on the ``psrr`` bench,
       and short VBP wiring in the drawn core. The extracted VBP capacitance
       to each rail is read from the extracted netlists.
     - ``psrr`` bench on the extracted core at every corner (row
       psrr_1mhz); the ``model`` bench splits the transistors' PSRR at
       1 MHz by the supply pin of each block, with the pass device's Cgd
       and wells apart, and prints each share beside psrr_error (row
       model_psrr). The three paths within 10 dB of the largest (the error
       amplifier's, the follower's and the bias reference's supply pins,
       -16.3, -19.0 and -21.2 dB at tt) nearly cancel, and the model
       carries them as two fitted supply currents into EA_OUT and GATE,
       measured with the bias reference running
   * - L2
     - A model fault planted in a drawn cell would change only the LVS
       reference, and a fit that reads Cc with both rails at AC ground
       would not follow the circuit.
     - fault
     - The model fault is the output MIM array at ten times its count in
       ldo_cout, a cell that stays schematic and that the fit reads. A
       project row holds the model's own phase margin to 45 degrees.
     - planted fault cout_array_tenfold, which must fail row model_pm
       (41.8 degrees at ff_hot with the slip, 57.9 without)
   * - L3
     - A soft start that limits EA_OUT's slew after wake would also slow the
       load step and push the undershoot towards its row.
     - binding row
     - ldo_softstart ramps only the error amplifier's reference input
       (50 kohm into 20 pF) after PD is released and is reset by PD_HV, so
       it carries no current once the output is up. It was signed off on the
       schematic before ldo_ea was drawn.
     - ``wake_noload`` at every corner (rows wake_vout_peak and
       wake_pgtap_peak), ``step`` at every corner (row undershoot),
       ``noise`` (stretch row noise), and ``wake_pulse``, a wake after a
       100 ns PD pulse (rows pulse_vrefss_reset and pulse_vout_peak)

Review of the built specification
---------------------------------

The signed-off circuit, benches, drawn core, model and logic were read
again once every row held. Each finding below changed the design, a bench
or the documents and names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - READY rose 16 clocks after PGOOD while the soft start's RC was still
       climbing, with OUT at 1.4414, 1.4378 and 1.4452 V (tt, ss_cold,
       ff_hot), under the 1.455 V floor. The project's row asked for
       1.40 V only.
     - mode change
     - The ramp is now linear, from one bias unit into 3.2 pF, so it has a
       defined end: it passes VREF 1.9 us after the bias starts at tt and
       3.4 us at ss_cold. PGOOD cannot rise before the ramp is within about
       6 % of VREF, and the 16 clocks that READY waits after PGOOD are
       longer than the rest of the slowest ramp (0.19 us) plus the loop's
       settling. Ten mismatch samples at ss_cold, run once outside CI, gave
       1.4951 to 1.4997 V at READY.
     - rows ready_output, ready_output_noload and ready_output_pulse
       (1.47 V); the record's lowest OUT while READY is high and PD low
       (row record_vout_min)
   * - B2
     - The soft start charged 20 pF from the VREF pin through 50 kohm, so
       the pin fell to 1.013 V at every wake.
     - mode change
     - The ramp enters the error amplifier through a second, small PMOS
       (MR) beside the VREF device, so the lower of the two leads and the
       VREF pin drives only gates. The pair's well moved from TAIL to VDD,
       because with the well at TAIL the VREF device's gate charge followed
       TAIL's jump at bias start (49 mV on the pin at ff_hot). The model's
       VREF port carries only a capacitance.
     - rows vref_excursion, vref_excursion_noload and vref_excursion_pulse
       (5 mV, behind the 10 kohm source)
   * - B3
     - pg_vref_kickback averaged VREF over the window, which equals the
       source exactly, so the row read 0.000 mV whatever the comparator
       injected.
     - row that cannot fail
     - The row now takes VREF's largest move within one clock period,
       once with PGOOD settled low and once high. Measured so, the
       comparator kicked the pin by 6.8 mV at tt, so both comparator inputs
       now sit behind matched 50 kohm resistors with their local MIMs.
     - row pg_vref_kickback (2 mV) in ``pgthresh``
   * - B4
     - seq_tb.failures counted the RTL alone, and the gate netlist that the
       whole-circuit benches run printed its count beside it.
     - row that cannot fail
     - failures is the sum of the RTL's and the gate netlist's counts,
       reset tests included; both are printed as well.
     - row seq_bench; planted fault ready_count_early (10 failures, 5 in
       each)
   * - B5
     - The model decks ran at 27 C at every corner.
     - model
     - Every model deck and the record run at the corner's temperature, and
       the model and record benches fail when an ngspice log reports
       another one.
     - ``model`` and ``record`` benches; tests/test_model_temperature.py
   * - B6
     - The follower was fitted with GATE held at its 8 mA value, so it ran at
       about 430 uA instead of the pull-up's 29 uA, and the model's phase
       margin read 6 to 7 degrees above the transistors'.
     - model
     - GATE is free at DC and held only at AC, and the fit fails if the
       holder carries more than 1 % of the pull-up current. The bench
       prints the model's and the transistors' phase margins at the
       transistors' worst load.
     - row model_pm_error (3 deg); planted fault cout_array_tenfold (row
       model_pm)
   * - B7
     - Magic counts metal4 over metal3 inside each MIM as wiring on top of
       the MIM device: 110 fF on EA_OUT and 157 fF from VBP to VDD, both on
       the optimistic side.
     - margin
     - scripts/mim_plates.py writes a copy of an extracted netlist without
       the in-plate overlap, and ``make plates`` reruns loop at ff_hot and
       psrr at ss_cold on it. The compensation MIM stays at 26 um, sized on
       the real capacitance.
     - ``make plates`` (outside CI), tests/test_mim_plates.py; results in
       design_notes.rst
   * - B8
     - The noise post-script dropped a nan contributor silently; pgthresh
       loaded VREF and FB unlike the circuit; the clamp's comments gave
       900 and 60 ohm; the layout fault was a special case in the script;
       the metal over the input pair's units differed by side.
     - smaller
     - The noise post-script fails on any nan, negative or unreadable
       contributor unless it is named with its reason (the level shifter's
       fully-on output NMOS); pgthresh carries the error amplifier, bias and
       follower; the clamp's comments give 740 and 280 ohm; the layout
       fault is one token of the pair's unit table; every pair unit has the
       same metal1 (7.86 %) and metal3 (20 %) over its gate.
     - tests/test_noise_share.py; ``pgthresh``; planted fault
       pair_unit_crossed (LVS of ldo_ea)
   * - P1
     - A reference powered down behind a filter with its pole under 1 kHz
       needs hundreds of microseconds to settle, and power-good, judging OUT
       against that same rising reference, would raise READY early.
     - mode change
     - The filter's capacitor is isolated whenever the reference is off,
       so it holds its charge through a power-down. The sequencer drives a
       bypass window from 2.0 to 4.0 us after PD release (64 clocks, then
       64 more), during which a second, 1.6 kohm divider of the same ratio
       charges the capacitor, and with REFSEL latched high READY counts its
       16 PGOOD samples only after the window.
     - rows ldo:spec:ref_wake_ready, ref_wake_settle, ref_wake_output
       (cold start, ``wake_ref``), ref_pulse_ready, ref_pulse_settle,
       ref_pulse_output and ref_hold (100 ns PD pulse, ``wake_ref_pulse``);
       ldo_ref's own rows ref_window_error and ref_pulse_move
       (``ref_settle``); ``seq_tb``
   * - P2
     - Left running whenever PD is low, the reference would add about
       12 uA to the specification's configuration and break its quiescent
       row.
     - binding row
     - ldo_ref is off whenever PD_HV is high or its select is low. REFSEL
       is latched while PD is high or RESET_N is low, and a change while
       running waits for the next power-down.
     - the specification's rows iq and pd with REFSEL low; rows
       ldo:spec:iq_ref, pd_ref (REFSEL high), refsel_running_out and
       refsel_running_ready (``wake_ref``); ``seq_tb``
   * - P3
     - Drawing the remaining cells would leave ideal capacitors in an LVS
       reference and faults that patch a schematic only.
     - fault
     - ldo_pass lost its two ideal junction capacitors, and ``make
       junctions`` reruns psrr with the kit's full zero-bias junctions added
       to the extraction. The output MIM fault and the comparator's swapped
       inputs are each one slip in both the schematic and the cell's
       script, rebuilt by ``make netlists layout``. The macro's LVS
       reference is ldo_top with its leaves and the routed sequencer, and
       make leaves out the wire loads (named cw\_), which the drawn top
       level replaces. The whole-circuit benches keep them, sized from the
       macro's extraction.
     - ``make junctions`` (outside CI); planted faults cout_array_tenfold
       (row model_pm), pg_inputs_swapped (row pg_low) and sense_on_fb (LVS
       of ldo_top); LVS of every cell and of ldo_top in ``signoff run``
   * - P5
     - About half of the CI time went to the planted faults, and a macro
       configuration would add its DRC, LVS, extraction and row.
     - schedule
     - pg_inputs_swapped fails row pg_low of ``pgthresh`` (divider,
       comparator, amplifier and bias only); cout_array_tenfold stays on
       the ``model`` bench. The macro's row is an operating point
       (``macro_dc``), and the macro's configuration was timed before it
       went into CI. The routed sequencer's clock tree, which nearly
       doubled the whole-circuit transients, was taken out. For the on-chip
       reference, the trim search runs its codes in one ngspice run of the
       analog core (a successive approximation, 7 operating points, about
       4 s an invocation at tt) rather than one process per code or the
       whole top level with the sequencer (3 s an operating point); the
       sequencer was cut back from 17 flops to 12; the mode's wakes are
       8.2 and 7.1 us long; and the whole-circuit wakes run on ngspice's
       default tolerances, which gave the same figures at a third of the
       time. The reference's extraction (381 devices) still makes each
       whole-circuit transient about two thirds longer.
     - CI wall time in the README; timings in the design notes, Hard macro
       and On-chip reference
   * - D1
     - Powered up with RESET_N high, READY and the REFSEL latch are
       undefined; the VREF pin's moves are from lumped wiring; the
       datasheet's model agreement predated the reference.
     - documents
     - Ports tables, row conditions and figures corrected.
     - README, datasheet
