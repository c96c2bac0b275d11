bedrock-rail datasheet
======================

bedrock-rail is a 1.5 V low-dropout regulator hard macro on SKY130 for the
LNA of a radio. It runs from the 3.3 V rail that the baseband logic shares
and keeps that rail's switching ripple off the LNA: at least 20 dB of supply
rejection at 1 MHz with 8 mA of load, with no capacitor off the chip. The
pass device is a 5 V NMOS source follower whose source is the output, in an
isolated p-well tied to OUT. A radio power controller switches the macro off
between bursts with PD, and a small sequencer raises READY once power-good
has held for 16 cycles of the 32 MHz clock. With REFSEL high the regulator
follows its own trimmed bandgap instead of the VREF pin.

.. image:: macro_layout.png
   :alt: The macro: every drawn cell and the routed sequencer

Every analog cell is drawn, and the macro (754.3 by 275.7 um) is assembled
from them and the sequencer's routed layout, with every pin on its bottom
edge. The whole-circuit benches simulate every cell's extracted netlist
inside the hand-written top level, with the routed sequencer's own netlist
on the kit's transistors.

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
     - 1.2 V reference, driven through 10 kohm; loaded by gates only, through
       a thin-oxide switch, and unused with REFSEL high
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
     - sequencer reset, active low. Hold it low, or PD high, until VDDL is
       within its range. The sequencer has no power-on reset, so READY and
       the REFSEL latch power up undefined otherwise.
   * - READY
     - output
     - VDDL
     - high once PGOOD has held for 16 clocks after wake (with REFSEL high,
       16 clocks after the reference's bypass window); cleared only by PD or
       RESET_N
   * - PGOOD
     - output
     - VDDL
     - OUT above 95 % of nominal, latched every clock
   * - REFSEL
     - input
     - VDDL
     - low: the VREF pin (the specification's configuration); high: the
       on-chip reference. Taken while PD is high or RESET_N is low, and held
       while the regulator runs
   * - TRIM0 to TRIM4
     - input
     - VDDL
     - the on-chip reference's trim code, TRIM0 the least significant bit;
       static, read only with REFSEL high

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

Every figure is from ``signoff run signoff/ldo.toml`` in the clean-clone
CI run of commit 7126007 (2026-12-25, SIGNOFF PASS), the last before the
on-chip reference was added, read from its ``spec/values.csv`` and bench
logs, except the model's PSRR agreement, which is from the clean-clone CI
run of commit 72b3437 (2026-12-25, SIGNOFF OPEN), as in the README. The
README's results give that later run's figures for the rows it shares with
this table. "Extracted" marks a run with every drawn cell then in the
circuit extracted, "model" a run of the fitted Verilog-A model. The output
voltage is over 10 fixed-seed mismatch samples at each corner.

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
     - 1.4958 to 1.5030 V
     - 1.4959 to 1.5030 V
     - 1.4958 to 1.5031 V
     - extracted, ``dc``
   * - PSRR at 1 MHz, 8 mA
     - at least 20 dB
     - 31.1 dB
     - 30.1 dB
     - 32.3 dB
     - extracted, ``psrr``
   * - PSRR at 10 kHz, 8 mA (stretch)
     - at least 50 dB
     - 71.9 dB
     - 71.1 dB
     - 70.8 dB
     - extracted, ``psrr``
   * - Undershoot, 0.5 to 8 mA in 100 ns
     - at most 120 mV
     - 86.9 mV
     - 76.6 mV
     - 91.9 mV
     - extracted, ``step``
   * - Overshoot on release, 8 to 0.5 mA in 100 ns
     - none
     - 124.8 mV
     - 112.7 mV
     - 127.1 mV
     - extracted, ``step``
   * - READY after PD release, 8 mA
     - at most 10 us
     - 3.89 us
     - 5.39 us
     - 2.79 us
     - extracted, whole circuit, ``wake``
   * - OUT within 2 % after PD release, 8 mA
     - at most 10 us
     - 3.43 us
     - 4.99 us
     - 2.29 us
     - extracted, whole circuit, ``wake``
   * - Peak of OUT in a no-load wake
     - at most 1.60 V
     - 1.5000 V
     - 1.4999 V
     - 1.5005 V
     - extracted, whole circuit, ``wake_noload``
   * - OUT when READY rises, 8 mA / no load
     - at least 1.47 V (project)
     - 1.4989 / 1.4998 V
     - 1.4970 / 1.4982 V
     - 1.4992 / 1.5005 V
     - extracted, whole circuit, ``wake``, ``wake_noload``
   * - VREF pin's largest move during a wake, 8 mA / no load
     - at most 5 mV (project)
     - 2.55 / 2.99 mV
     - 2.00 / 2.46 mV
     - 3.00 / 4.01 mV
     - all drawn, lumped top-level wiring, whole circuit, ``wake``,
       ``wake_noload``
   * - Quiescent current, no load
     - at most 120 uA (tt)
     - 109.1 uA
     -
     -
     - extracted, ``iq``
   * - Power-down current
     - at most 1 uA (ff_hot)
     -
     -
     - 0.095 uA
     - extracted, ``pd``
   * - Phase margin at 0 / 0.5 / 8 mA
     - at least 45 deg
     - 57.5 / 73.4 / 75.6 deg
     - 64.8 / 77.1 / 78.6 deg
     - 51.0 / 69.5 / 72.7 deg
     - extracted, ``loop``
   * - Gain margin at 0 / 0.5 / 8 mA
     - at least 10 dB
     - 17.2 / 25.7 / 29.7 dB
     - 18.7 / 26.8 / 31.1 dB
     - 17.0 / 24.5 / 28.3 dB
     - extracted, ``loop``
   * - Crossover at 0 / 0.5 / 8 mA
     -
     - 2.47 / 2.66 / 2.66 MHz
     - 2.01 / 2.10 / 2.10 MHz
     - 3.05 / 3.38 / 3.38 MHz
     - extracted, ``loop``
   * - Output noise, 100 Hz to 1 MHz, 8 mA (stretch)
     - at most 60 uVrms
     - 32.9 uVrms
     - 31.8 uVrms
     - 32.9 uVrms
     - extracted, ``noise`` (.noise, reference excluded)
   * - OUT after VDDL ramps up in 10 us with PD and RESET_N low, 8 mA
     - 1.455 to 1.545 V
     - 1.4990 V
     - 1.4992 V
     - 1.4989 V
     - extracted, whole circuit, ``vddl_ramp``
   * - Bias reference after a supply ramp
     - at least 0.5 uA
     - 1.94 uA
     - 1.25 uA
     - 2.93 uA
     - extracted, ``start``
   * - OUT at which PGOOD rises, 10 mismatch samples
     - 1.40 to 1.455 V
     - 1.4194 to 1.4410 V
     -
     -
     - extracted, ``pgthresh``
   * - Model PSRR at 1 MHz against the transistors
     - within 3 dB
     - 2.55 dB
     - 2.46 dB
     - 3.02 dB (missed, pending)
     - model and extracted, ``model``

Output noise is a .noise estimate. The comparator is clocked and ngspice has
no periodic noise analysis, so its share is not in the figure, which covers
the regulation loop with the clock held still.

The VREF pin's moves come from the hand-written top level, whose wire loads
go to ground. On the assembled macro's extraction, the clock (directly and
through PGOOD) and PDB_HV couple onto the VREF pin, which then fails both
the 5 mV row above and the project's 2 mV row for a move within one clock
period, in brief kicks at each clock edge and at PD release.

Regulation
----------

The regulation figures are DC sweeps of the whole regulator at each corner.
Dropout is taken at the VDD pin, 8 mV under the bench's source across its
1 ohm, as the lowest supply that holds OUT within 1 % of its value at the
corner's supply. It is set by the pull-up's headroom over GATE, which sits a
Vgs above OUT, so it is largest at ss_cold, where Vgs at 8 mA is 1.02 V.
The pass device's metal drops about 1.5 mV on each side at 8 mA, and the
macro's straps 2.2 mV more between each pin and the pass device, which the
capacitance-only extraction leaves out. The source side lies inside the
loop, because the divider senses OUT at the OUT pin, and the drain side
adds to the dropout.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - Figure
     - Limit (project)
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Lowest VDD pin voltage holding OUT within 1 %, 8 mA
     - at most 3.0 V
     - 2.416 V
     - 2.524 V
     - 2.315 V
     - extracted, ``dropout``
   * - Dropout (that VDD less OUT)
     -
     - 0.93 V
     - 1.04 V
     - 0.83 V
     - extracted, ``dropout``
   * - Line regulation, 3.135 to 3.465 V, 8 mA
     - at most 4.5 mV over the range
     - 0.057 mV (0.17 mV/V)
     - 0.050 mV (0.15 mV/V)
     - 0.083 mV (0.25 mV/V)
     - extracted, ``linereg``
   * - Load regulation, 0 to 8 mA
     - at most 4.5 mV
     - 0.90 mV (0.11 ohm)
     - 0.66 mV (0.08 ohm)
     - 1.23 mV (0.15 ohm)
     - extracted, ``loadreg``

The project's 3.0 V dropout limit keeps OUT within 1 % through a sag of the
shared rail well under its 3.135 V floor, and the line and load limits hold
each effect to a tenth of the output window's half-width.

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
   * - error amplifier (tail, and the pair's well)
     - -15.2 dB
   * - follower (pull-up and VBP bypass)
     - -17.8 dB
   * - bias reference
     - -20.7 dB
   * - the three together
     - -34.7 dB
   * - pass drain (drain conductance)
     - -41.4 dB
   * - pass gate-drain capacitance
     - -49.9 dB
   * - pass wells
     - -66.3 dB
   * - soft start
     - -59.6 dB
   * - level shifter
     - -87.3 dB
   * - all paths
     - -31.1 dB

The three core paths nearly cancel, because VBP follows VDD through its
4 pF bypass and the tail and pull-up see only what VBP misses. The pair's
well now sits on VDD, so that the VREF device draws no gate charge at wake,
and that adds a body-effect path to the error amplifier's share. The model
carries the core paths as two fitted supply currents, into EA_OUT and into
GATE, each measured with the bias reference running, beside the pass
device's drain conductance, Cgd and drain-side capacitance.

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

On PD release the bias reference starts within about 1 us. The soft start
then charges 3.2 pF from one bias unit, so its ramp rises linearly at about
0.64 V/us at tt (0.39 V/us at ss_cold, 1.0 V/us at ff_hot) and enters the
error amplifier through a second input beside the VREF device: the lower of
the two leads, and the VREF pin drives gates only. OUT follows the ramp
without running past 1.5 V and settles as the ramp passes VREF. PGOOD
cannot rise before the ramp is within about 6 % of VREF, and READY follows
16 clocks after PGOOD, so OUT is within 2 % when READY rises. Any PD pulse,
however short, empties OUT and restarts the ramp, and READY waits for the
whole wake again.

.. image:: wake_tt.png
   :alt: Wake from power-down at 8 mA at tt

At each PD entry the output discharge pulls FB and the pair's TAIL down
within about 50 ns, and the VREF pin dips by up to 84 to 119 mV for some
10 ns (``wake_pulse``, no row). A load step moves it by 6 to 8 mV through
the same pair. Both come from the VREF device's gate charge behind the
bench's 10 kohm source.

On-chip reference
-----------------

With REFSEL high the regulator follows ldo_ref, a bandgap on the kit's
vertical PNPs, instead of the VREF pin. Its core is a Kuijk cell: Q1 (one
unit) and Q2 (eight units) in a 3 by 3 common centroid with a ring of
dummies, a PMOS amplifier (8 + 8 units of 10/4 um in one common-centroid
row) that forces its two branches equal, and a follower that drives VBG.
The kit's PNPs put the zero-temperature-coefficient point near 1.23 V, so a
divider takes VTAP = 1.2 V off VBG. Five binary segments at the foot of the
PTAT branch, each shorted by a 5 V switch, set the code; a higher code
raises the output by about 2.4 mV (1.8 mV at ss_cold, 2.9 mV at ff_hot).
VTAP reaches VREF_INT through a 16.4 Mohm res_high_po and about 100 pF of
thin-oxide gate capacitance, a pole near 97 Hz, because the PNPs' flicker
noise would otherwise dominate from 100 Hz up. Thin-oxide PMOS switches,
driven from VDDL, connect VREF_SEL to either the VREF pin or VREF_INT.

The reference is powered down whenever PD is high or REFSEL is low, so the
specification's configuration carries none of its current. Its filter
capacitor is isolated while it is off and keeps its charge through a short
power-down. After each PD release the sequencer opens a bypass window from
2.0 to 4.0 us, in which a second divider of the same ratio at 1.6 kohm
charges the capacitor, and READY counts its 16 PGOOD samples only after the
window has closed, so power-good never judges OUT against a reference that
is still rising. A 20 nA injection into Q1 removes the core's zero-current
state, and a kick driven by a level detector on VBG speeds its start.

The trim code is found at 27 C on each part, as a production trim would
(``trim`` bench: a successive-approximation search in one ngspice run of
the analog core). It aims 2.8 mV over 1.2 V, because a part trimmed to
1.2 V reads about 3 mV low at both ends of the temperature range, and so
centres the bandgap's curvature. The search reads the reference's own node,
which the macro does not bring out; a tester would search on OUT, which is
1.25 times the reference plus the loop's own offset (OUT spreads 1.4958 to
1.5031 V over mismatch on the VREF pin), so a trim on OUT carries that
offset into the reference.

.. image:: reference.png
   :alt: The reference against temperature at each corner, trimmed and untrimmed, and the codes found

ldo_ref alone, on its extraction (``signoff run signoff/ldo_analog.toml``
benches ``ref_out``, ``ref_settle`` and ``ref_noise``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - VREF_INT at code 16, untrimmed
     - 1.176 to 1.224 V
     - 1.1998 V
     - 1.1979 V
     - 1.1967 V
   * - VREF_INT at code 0 / code 31
     -
     - 1.1644 / 1.2385 V
     - 1.1706 / 1.2279 V
     - 1.1543 / 1.2430 V
   * - Step per code
     -
     - 2.39 mV
     - 1.85 mV
     - 2.86 mV
   * - Supply current, on / off (PD high)
     -
     - 11.9 uA / 35 pA
     - 8.4 uA / 27 pA
     - 15.7 uA / 0.23 nA
   * - Filter capacitor's error at the window's end, cold start
     - at most 0.5 %
     - 0.075 %
     - 0.050 %
     - 0.077 %
   * - Largest move of the capacitor through a 100 ns PD pulse
     - at most 5 mV
     - 1.80 mV
     - 2.43 mV
     - 1.98 mV
   * - Noise at VREF_SEL, 100 Hz to 1 MHz
     - at most 35 uVrms
     - 22.1 uVrms
     - 21.9 uVrms
     - 23.2 uVrms
   * - Supply rejection at VREF_SEL, 1 MHz / 1 kHz
     - at least 50 dB at 1 MHz
     - 72.0 / 67.7 dB
     - 70.5 / 67.4 dB
     - 74.0 / 67.1 dB

The whole regulator on the reference (``signoff run signoff/ldo.toml``,
project rows; 10 mismatch samples, each trimmed at 27 C and judged at -40
and 85 C):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed reference
     - 1.194 to 1.206 V
     - 1.1949 to 1.2046 V
     - 1.1948 to 1.2052 V
     - 1.1949 to 1.2041 V
   * - Untrimmed reference, code 16, 27 C (printed)
     - 1.176 to 1.224 V
     - 1.1769 to 1.2100 V
     - 1.1768 to 1.2114 V
     - 1.1768 to 1.2092 V
   * - Trim codes found
     - 1 to 30
     - 13 to 26
     - 13 to 26
     - 14 to 26
   * - OUT at 0 and 8 mA, trimmed
     - 1.485 to 1.515 V
     - 1.4937 to 1.5075 V
     - 1.4935 to 1.5082 V
     - 1.4933 to 1.5070 V
   * - PSRR at 1 MHz, 8 mA
     - at least 20 dB
     - 33.1 dB
     - 30.6 dB
     - 34.9 dB
   * - Output noise, 100 Hz to 1 MHz, reference included
     - at most 60 uVrms
     - 42.7 uVrms
     - 41.7 uVrms
     - 72.8 uVrms (missed)
   * - READY after PD release, cold start / after a 100 ns pulse
     - at most 10 us
     - 4.54 / 4.53 us
     - 5.39 / 5.25 us
     - 4.76 / 4.41 us
   * - OUT within 2 %, cold start / after the pulse
     - at most 10 us
     - 3.41 / 3.36 us
     - 4.98 / 4.85 us
     - 2.78 / 2.26 us
   * - Quiescent current, no load
     - at most 130 uA (tt)
     - 120.9 uA
     -
     -
   * - Power-down current
     - at most 1 uA
     - 0.0021 uA
     - 0.0006 uA
     - 0.101 uA

On the reference READY comes about 0.65 us later than on the VREF pin at
tt, because it waits for the bypass window, which ends 4.0 us after PD
release, and OUT settles within 2 % at about the same time as on the pin,
because the soft start leads the wake either way. At 10 kHz the rejection
on the reference is 53 to 54 dB, against about 70 dB on the pin; where the
ripple enters at 10 kHz has not been traced yet. The noise rises from about 34 to 42 uVrms at tt and ss_cold. At ff_hot
ngspice reads the selector's two fully-on pfet_01v8 switches (gds
0.62 mS, no drain current) at 40 and 38 uV at OUT, about six times the
thermal noise of their on-resistance, while at tt they read 6.8 uV each,
close to it; the row stays open in ``signoff/pending`` until the selector
sits inside the filter, where the capacitor would take its noise. The
reference adds 11.9 uA at tt.

The model (``model/ldo_model.va``) takes the VREF pin only: with REFSEL
high it has no reference block of its own, and the reference's output,
noise and start are judged on transistors alone.

Model
-----

``model/ldo_model.va`` is a continuous-time Verilog-A model compiled with
OpenVAF. The ``model`` bench fits it at each corner, at the corner's
temperature, from block runs on the same netlists (the drawn cells
extracted): the pass device's current against Vgs and Vds with its
capacitances, the error amplifier's gm, output conductance and two poles
with the follower as load, the follower at the pull-up's own current, the
supply currents into EA_OUT and GATE, the divider with its feed-forward
capacitor, the output capacitor, the soft start's current and capacitance
and the clamps. Its VREF input carries only the gates' capacitance. No
parameter comes from a PSRR or loop run of the whole regulator.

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
     - 32.6 dB
     - 31.1 dB
     - 30.8 dB
     - 30.1 dB
     - 34.3 dB
     - 32.3 dB
   * - PSRR at 10 kHz
     - 52.9 dB
     - 71.9 dB
     - 48.8 dB
     - 71.1 dB
     - 61.1 dB
     - 70.8 dB
   * - PSRR at 10 MHz
     - 15.0 dB
     - 15.6 dB
     - 14.1 dB
     - 15.1 dB
     - 15.9 dB
     - 15.9 dB
   * - OUT at 8 mA
     - 1.4934 V
     - 1.4990 V
     - 1.4949 V
     - 1.4992 V
     - 1.4911 V
     - 1.4989 V
   * - Undershoot
     - 116.0 mV
     - 86.9 mV
     - 102.1 mV
     - 76.6 mV
     - 122.7 mV
     - 91.9 mV
   * - Phase margin, no load (the worst load)
     - 56.5 deg
     - 57.5 deg
     - 64.4 deg
     - 64.8 deg
     - 49.6 deg
     - 51.0 deg

The table is from the same run as the electrical table (commit 7126007,
before the on-chip reference was added). In the later run of commit
72b3437 the transistors' PSRR at 1 MHz fell with the on-chip reference's
parts in the circuit, which the model does not take, so near 1 MHz the
model is within its 3 dB row at tt and ss_cold only (electrical table;
ff_hot in ``signoff/pending``).

The model's phase margin is within 1.5 degrees of the transistors' (project
row, 3 degrees), and with the output MIM array at ten times its count (the
planted model fault) it falls to 33.7 degrees at ff_hot, under the project
row's 45 degrees. The model holds for the loop and for the output voltage.
It overstates the undershoot by 25 to 31 mV and reads 10 to 22 dB low at
10 kHz, so it is not a source for either figure. Its supply currents are
fitted at 1 MHz and taken as a conductance and a capacitance, which is one
place the 10 kHz figure can part from the transistors; we have not traced
the step's difference. The bias reference's start-up is not modelled, so
the model wakes about 1.4 us sooner than the transistors.

200 us record
-------------

.. image:: record.png
   :alt: 200 us of bursty logic current on VDD with PD pulses, model at tt

The ``record`` bench runs the model fitted at tt for 200 us at 27 C. A
seeded script (``scripts/make_bursts.py``, seed 1) draws 32 MHz logic
current from VDD through the same 1 ohm, one triangular pulse of 5 to 40 mA
a cycle, in bursts of 10 to 25 us. The radio's power controller asserts PD
for 3 to 6 us between bursts and releases it 8 us ahead of the next, and the
sequencer's RTL runs in the same ngspice run through d_cosim with Icarus, so
READY comes from the real logic. OUT's ripple during bursts is 28.5 mV peak
to peak, its lowest value while READY is high and PD low 1.4742 V, and READY
rises 2.43 to 2.45 us after each of the six PD releases.

Drawn cells
-----------

Each drawn cell is judged alone in ``signoff run signoff/ldo_analog.toml``
(2026-12-25): zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match, and one row on its extracted netlist. Rows with
mismatch samples run at tt.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Area
   * - ldo_ea
     - gain at 100 Hz / unity-gain frequency
     - at least 40 dB / 2.5 MHz
     - 52.4 dB / 3.30 MHz
     - 53.3 dB / 2.62 MHz
     - 51.0 dB / 4.19 MHz
     - 4281 um2
   * - ldo_buf
     - GATE slew, rising
     - at least 2.2 V/us
     - 34.2 V/us
     - 22.9 V/us
     - 49.1 V/us
     - 3863 um2
   * - ldo_bias
     - current of one bias unit
     - 1.0 to 3.5 uA
     - 1.99 uA
     - 1.33 uA
     - 2.98 uA
     - 2163 um2
   * - ldo_pass
     - Vgs at 8 mA less the kit device's
     - -10 to 10 mV
     - 0.00 mV
     - 0.60 mV
     - -0.59 mV
     - 3278 um2
   * - ldo_cout
     - capacitance at 1 MHz
     - 4.3 to 6.1 pF
     - 5.30 pF
     - 5.92 pF
     - 4.71 pF
     - 3523 um2
   * - ldo_div
     - FB / PG ratio, 10 mismatch samples
     - 0.7984 to 0.8016 / 0.8404 to 0.8438
     - 0.79987 to 0.80059 / 0.84194 to 0.84275
     -
     -
     - 12210 um2
   * - ldo_pgcomp
     - input offset at 32 MHz, 10 mismatch samples
     - -19.5 to 24 mV
     - -8.3 to 12.5 mV
     -
     -
     - 4249 um2
   * - ldo_softstart
     - ramp time to 1.2 V (10 mismatch samples at tt)
     - 1.2 to 4.0 us
     - 1.90 us (1.75 to 2.18 us)
     - 2.00 us
     - 1.68 us
     - 1840 um2
   * - ldo_clamp
     - OUT discharge resistance / GATE with 40 uA in
     - 600 to 2000 ohm / at most 300 mV
     - 1004 ohm / 226 mV
     - 1045 ohm / 208 mV
     - 947 ohm / 234 mV
     - 161 um2
   * - ldo_ls
     - PD to PD_HV delay at VDDL 1.62 V (10 mismatch samples at tt)
     - at most 5 ns
     - 3.32 ns (3.30 to 3.36 ns)
     - 3.53 ns
     - 3.06 ns
     - 483 um2

Every MIM's extraction includes the metal4-over-metal3 overlap inside its
plates, which Magic counts on top of the MIM device (203.6 fF in ldo_cout,
110.3 fF in ldo_ea, 157.0 fF in ldo_buf, about 400 fF across the divider's
feed-forward MIM, 128 fF in the soft start and 39 fF in each of the
comparator's two filter MIMs, about 4 % of each). Without it the no-load
phase margin at ff_hot is 50.3 degrees instead of 51.4 and PSRR at 1 MHz at
ss_cold 29.9 dB on both (``make plates``, run before the last five cells
were drawn), and the soft start's ramp would be about 4 % shorter. Each
MIM is sized on its real capacitance: the divider's four 35 um units give
9.87 pF at tt, the soft start's two 28 um units 3.18 pF and the
comparator's 22 um units 0.98 pF each.

The macro
---------

``signoff run signoff/ldo_macro.toml`` judges the assembled macro
(2026-12-25): DRC in both decks, LVS against ldo_top with every leaf and the
routed sequencer's own netlist (its tap and fill cells included, the wire
loads left out), the LEF abstract, and OUT on the extracted macro at 0 and
8 mA (1.4990 to 1.4999 V at tt, 1.4992 to 1.4998 V at ss_cold and 1.4989
to 1.5001 V at ff_hot, limit 1.455 to 1.545 V). The macro is 754.3 by
275.7 um (207,960 um2, aspect 2.74), with every pin on its bottom edge. The
regulator's rows take the left 316.7 um; the on-chip reference's column,
its seven level shifters and ldo_ref (372.9 by 231.7 um, about 38 % of it
the 97 Hz filter), takes the rest. A filter capacitor stacked in MIM over
the MOS capacitor, or the reference placed above the rows, would bring the
aspect nearer one; neither is drawn yet.

Sequencer
---------

ldo_seq goes through the kit's stock OpenROAD flow on sky130hd (a 50 by
50 um die, 32 MHz clock) with single-drive cells only. It has twelve flops
and one latch: two synchronise the release of PD and RESET_N, one samples
PGOOD, one holds READY, and one 8-bit counter first times the reference's
bypass window (its bit 6 is REF_FAST, from 64 to 128 clocks after the
release, and bit 7 ends the window) and then counts PGOOD samples in its
low four bits. With REFSEL low the window is skipped and READY comes
exactly as before, 16 samples after the synchroniser. The latch holds
REFSEL while the flops run and is open while PD is high or RESET_N is
low. The clock pin drives the flops with no tree, the clear reaches them
through two x1 buffers, and the outputs leave unbuffered; the removal
checks of PD and RESET_N are waived, because every flop but the
synchroniser's first already holds its reset value when the clear lets go.
The whole-circuit benches and the macro's LVS use the routed block's own
netlist, tap and fill cells included. The ``seq_flow`` bench times each
Liberty corner alone on the routed design with 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow (ss, 1.60 V, -40 C)
     - fast (ff, 1.95 V, 100 C)
   * - Setup slack
     - at least 0 ns
     - 20.43 ns
     - 22.10 ns
   * - Hold slack
     - at least 0 ns
     - 0.68 ns
     - 0.18 ns
   * - Routing DRC and antenna violations
     - 0
     - 0
     -

Each corner is timed with the flow's one nominal parasitic extraction, not
with the extraction corner that would go with it.
