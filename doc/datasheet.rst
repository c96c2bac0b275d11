bedrock-rail datasheet
======================

bedrock-rail is a 1.5 V low-dropout regulator hard macro on SKY130 for the
LNA of a radio. It runs from the 3.3 V rail that the baseband logic shares
and keeps that rail's switching ripple off the LNA: at least 20 dB of supply
rejection at 1 MHz with 8 mA of load, with no capacitor off the chip. The
pass device is a 5 V NMOS source follower whose source is the output, in an
isolated p-well tied to OUT. A radio power controller switches the macro off
between bursts with PD, and a small sequencer raises READY once power-good
has held for 16 cycles of the 32 MHz clock.

.. image:: core_layout.png
   :alt: The drawn core: ldo_ea, ldo_buf and ldo_bias

The error amplifier, the follower and the bias reference (ldo_ea, ldo_buf,
ldo_bias) are drawn, extracted and simulated inside the schematic top level.
The pass device, the output capacitor, the divider, the clamps, the level
shifter, the power-good comparator and the sequencer are simulated from their
schematics (the sequencer as its gate netlist on the kit's transistors).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Use
   * - VDD
     - supply
     - 3.3 V
     - 3.135 to 3.465 V, shared with the logic
   * - VSS
     - supply
     -
     - ground
   * - VDDL
     - supply
     - 1.8 V
     - logic supply, 1.62 to 1.98 V; without it the macro stays powered down
   * - VREF
     - input
     - analog
     - 1.2 V reference, driven through 10 kohm
   * - OUT
     - output
     - 1.5 V
     - 0 to 8 mA into the LNA and its 20 pF
   * - PD
     - input
     - VDDL
     - power-down, active high, acts without the clock
   * - CLK
     - input
     - VDDL
     - 32 MHz
   * - RESET_N
     - input
     - VDDL
     - sequencer reset, active low
   * - READY
     - output
     - VDDL
     - high once PGOOD has held for 16 clocks after wake; cleared only by PD
       or RESET_N
   * - PGOOD
     - output
     - VDDL
     - OUT above 95 % of nominal, latched every clock

Operating conditions
--------------------

Every figure below is simulated at three corners: tt (3.3 V, 27 C), ss_cold
(slow transistors, 3.135 V, -40 C, resistors and capacitors high) and ff_hot
(fast transistors, 3.465 V, 85 C, resistors and capacitors low). The supply
feeds VDD through 1 ohm, VREF comes through 10 kohm, and the load is the LNA
as a current source with 20 pF. Four crossings of the ranges (ff at 3.135 V
and 85 C, ss at 3.465 V and -40 C, and resistors and capacitors opposite the
transistors) are in ``crossings.rst``, where every row holds.

Electrical characteristics
--------------------------

Every figure is from ``signoff run signoff/ldo.toml`` on 2026-12-25 (the
sign-off run of the release's CI), read from its ``spec/values.csv`` and
bench logs. "Extracted" marks a run with the three drawn blocks extracted,
"model" a run of the fitted Verilog-A model. The output voltage is over 10
fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Output voltage, 0 to 8 mA
     - 1.455 to 1.545 V
     - 1.4973 to 1.5011 V
     - 1.4974 to 1.5009 V
     - 1.4971 to 1.5014 V
     - extracted, ``dc``
   * - PSRR at 1 MHz, 8 mA
     - at least 20 dB
     - 33.9 dB
     - 32.7 dB
     - 35.2 dB
     - extracted, ``psrr``
   * - PSRR at 10 kHz, 8 mA (stretch)
     - at least 50 dB
     - 73.8 dB
     - 72.4 dB
     - 72.6 dB
     - extracted, ``psrr``
   * - Undershoot, 0.5 to 8 mA in 100 ns
     - at most 120 mV
     - 86.5 mV
     - 76.6 mV
     - 90.8 mV
     - extracted, ``step``
   * - Overshoot on release, 8 to 0.5 mA in 100 ns
     - none
     - 123.7 mV
     - 111.9 mV
     - 125.4 mV
     - extracted, ``step``
   * - READY after PD release, 8 mA
     - at most 10 us
     - 4.20 us
     - 4.98 us
     - 3.45 us
     - extracted, whole circuit, ``wake``
   * - OUT within 2 % after PD release, 8 mA
     - at most 10 us
     - 5.00 us
     - 5.95 us
     - 4.04 us
     - extracted, whole circuit, ``wake``
   * - Peak of OUT in a no-load wake
     - at most 1.60 V
     - 1.4956 V
     - 1.4879 V
     - 1.4992 V
     - extracted, whole circuit, ``wake_noload``
   * - Quiescent current, no load
     - at most 120 uA (tt)
     - 109.3 uA
     -
     -
     - extracted, ``iq``
   * - Power-down current
     - at most 1 uA (ff_hot)
     -
     -
     - 0.094 uA
     - extracted, ``pd``
   * - Phase margin at 0 / 0.5 / 8 mA
     - at least 45 deg
     - 57.3 / 73.7 / 76.1 deg
     - 64.6 / 77.2 / 78.8 deg
     - 51.0 / 70.1 / 73.5 deg
     - extracted, ``loop``
   * - Gain margin at 0 / 0.5 / 8 mA
     - at least 10 dB
     - 16.9 / 24.4 / 29.1 dB
     - 17.4 / 25.5 / 31.1 dB
     - 16.6 / 23.2 / 27.8 dB
     - extracted, ``loop``
   * - Crossover at 0 / 0.5 / 8 mA
     -
     - 2.51 / 2.71 / 2.71 MHz
     - 2.04 / 2.13 / 2.13 MHz
     - 3.12 / 3.47 / 3.48 MHz
     - extracted, ``loop``
   * - Output noise, 100 Hz to 1 MHz, 8 mA (stretch)
     - at most 60 uVrms
     - 36.5 uVrms
     - 34.5 uVrms
     - 37.4 uVrms
     - extracted, ``noise`` (.noise, reference excluded)
   * - OUT after VDDL ramps up in 10 us with PD low, 8 mA
     - 1.455 to 1.545 V
     - 1.4989 V
     - 1.4991 V
     - 1.4988 V
     - extracted, whole circuit, ``vddl_ramp``
   * - Bias reference after a supply ramp
     - at least 0.5 uA
     - 1.94 uA
     - 1.25 uA
     - 2.93 uA
     - extracted, ``start``
   * - OUT at which PGOOD rises, 10 mismatch samples
     - 1.40 to 1.455 V
     - 1.4159 to 1.4415 V
     -
     -
     - schematic, ``pgthresh``
   * - Model PSRR at 1 MHz against the transistors
     - within 3 dB
     - 0.93 dB
     - 1.25 dB
     - 0.83 dB
     - model and extracted, ``model``

Output noise is a .noise estimate. The comparator is clocked and ngspice has
no periodic noise analysis, so its share is not in the figure, which covers
the regulation loop with the clock held still.

Supply rejection
----------------

.. image:: psrr.png
   :alt: PSRR against frequency at each corner

The pass device's drain sees the supply, but its source is the output and
its gate is held by the loop, so supply ripple reaches OUT through the
drain conductance, the capacitances that bridge the supply to GATE, and the
bias lines. The ``model`` bench splits the rejection at 1 MHz by the supply
pin of each block (superposition, one pin's source at a time) at tt:

.. list-table::
   :header-rows: 1

   * - Path
     - OUT per volt on that pin, tt
   * - error amplifier (tail)
     - -16.3 dB
   * - follower (pull-up and VBP bypass)
     - -19.0 dB
   * - bias reference
     - -21.2 dB
   * - the three together
     - -38.9 dB
   * - pass drain (drain conductance)
     - -41.4 dB
   * - pass gate-drain capacitance
     - -51.4 dB
   * - pass wells
     - -91.3 dB
   * - level shifter
     - -85.4 dB
   * - all paths
     - -33.9 dB

The three core paths nearly cancel, because VBP follows VDD through its
4 pF bypass and the tail and pull-up see only what VBP misses. The model
carries them as two fitted supply currents, into EA_OUT and into GATE, each
measured with the bias reference running, beside the pass device's drain
conductance, Cgd and drain-side capacitance.

Stability and load steps
------------------------

.. image:: loop.png
   :alt: Loop gain and phase at each corner and load

.. image:: step.png
   :alt: Load step 0.5 to 8 mA and back at each corner

Noise
-----

.. image:: noise.png
   :alt: Output noise density at 8 mA

Wake
----

On PD release the bias reference starts within about 1 us, and the soft
start ramps the error amplifier's reference input through 1 us, so OUT rises
without running past 1.5 V. READY follows 16 clocks after PGOOD.

.. image:: wake_tt.png
   :alt: Wake from power-down at 8 mA at tt

Model
-----

``model/ldo_model.va`` is a continuous-time Verilog-A model compiled with
OpenVAF. The ``model`` bench fits it at each corner from block runs on the
same netlists (the drawn blocks extracted): the pass device's current against
Vgs and Vds with its capacitances, the error amplifier's gm, output
conductance and two poles with the follower as load, the follower and
pull-up, the supply currents into EA_OUT and GATE, the divider with its
feed-forward capacitor, the output capacitor, the soft start and the clamps.
No parameter comes from a PSRR run of the whole regulator.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model tt
     - Transistors tt
     - Model ss_cold
     - Transistors ss_cold
     - Model ff_hot
     - Transistors ff_hot
   * - PSRR at 1 MHz
     - 33.0 dB
     - 33.9 dB
     - 31.5 dB
     - 32.7 dB
     - 34.4 dB
     - 35.2 dB
   * - PSRR at 10 kHz
     - 68.1 dB
     - 73.8 dB
     - 63.6 dB
     - 72.4 dB
     - 70.9 dB
     - 72.6 dB
   * - PSRR at 10 MHz
     - 19.0 dB
     - 19.3 dB
     - 18.7 dB
     - 18.0 dB
     - 19.2 dB
     - 20.5 dB
   * - OUT at 8 mA
     - 1.4955 V
     - 1.4989 V
     - 1.4962 V
     - 1.4991 V
     - 1.4945 V
     - 1.4988 V
   * - Undershoot
     - 115.8 mV
     - 86.5 mV
     - 122.1 mV
     - 76.6 mV
     - 108.2 mV
     - 90.8 mV
   * - Phase margin, no load
     - 63.3 deg
     - 57.3 deg
     - 68.3 deg
     - 64.6 deg
     - 57.9 deg
     - 51.0 deg

The model holds for small signals near 1 MHz and for the output voltage. It
overstates the undershoot by 17 to 46 mV and reads 2 to 9 dB low at 10 kHz,
so it is not a source for either figure. Its supply currents are fitted at
1 MHz and taken as a conductance and a capacitance, which is one place the
10 kHz figure can part from the transistors; we have not traced the step's
difference. The bias reference's start-up is not modelled, so the model wakes
about 1 us sooner than the transistors.

200 us record
-------------

.. image:: record.png
   :alt: 200 us of bursty logic current on VDD with PD pulses, model at tt

The ``record`` bench runs the model fitted at tt for 200 us. A seeded script
(``scripts/make_bursts.py``, seed 1) draws 32 MHz logic current from VDD
through the same 1 ohm, one triangular pulse of 5 to 40 mA a cycle, in
bursts of 10 to 25 us. The radio's power controller asserts PD for 3 to 6 us
between bursts and releases it 8 us ahead of the next, and the sequencer's
RTL runs in the same ngspice run through d_cosim with Icarus, so READY comes
from the real logic. OUT's ripple during bursts is 28.5 mV peak to peak, its
lowest value during bursts 1.4764 V, and READY rises 4.49 to 4.51 us after
each of the six PD releases.

Sequencer
---------

ldo_seq goes through the kit's stock OpenROAD flow on sky130hd (27 cells on
a 50 by 50 um die, 32 MHz clock). The whole-circuit benches run the gate
netlist of the same synthesis on the kit's transistors. The ``seq_flow``
bench times each Liberty corner alone on the routed design with 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow (ss, 1.60 V, -40 C)
     - fast (ff, 1.95 V, 100 C)
   * - Setup slack
     - at least 0 ns
     - 21.43 ns
     - 22.54 ns
   * - Hold slack
     - at least 0 ns
     - 0.51 ns
     - 0.18 ns
   * - Routing DRC and antenna violations
     - 0
     - 0
     -

Each corner is timed with the flow's one nominal parasitic extraction, not
with the extraction corner that would go with it.
