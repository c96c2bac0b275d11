Corner crossings
================

Written by scripts/crossings.sh (``make crossings``) on 2026-12-25 from
``signoff sim crossings/ldo_crossings.toml BENCH --corner CORNER``. Each block below
is the table that signoff wrote for one bench at one corner, misses included.
The corners are ff at 3.135 V and 85 C (ff_lowv_hot), ss at 3.465 V and -40 C
(ss_highv_cold), ss with resistors and capacitors low (ss_rc_low) and ff with
resistors and capacitors high (ff_rc_high).

Cells simulated from their extracted layout: ldo_ea, ldo_buf, ldo_bias, ldo_pass, ldo_cout, ldo_div, ldo_softstart, ldo_clamp, ldo_pgcomp, ldo_ls. signoff writes
"on the schematic" whenever any cell of a run is a schematic, as the other
blocks are.

dc at ff_lowv_hot
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4957 | V | ff_lowv_hot sample 2 | 1.4957 | 1.5031 | met on the schematic |


dc at ss_highv_cold
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.496 | V | ss_highv_cold sample 2 | 1.496 | 1.503 | met on the schematic |


dc at ss_rc_low
---------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4961 | V | ss_rc_low sample 2 | 1.4961 | 1.5031 | met on the schematic |


dc at ff_rc_high
----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4954 | V | ff_rc_high sample 2 | 1.4954 | 1.5028 | met on the schematic |


psrr at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 31.666 | dB | ff_lowv_hot | 31.666 | 31.666 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 69.574 | dB | ff_lowv_hot | 69.574 | 69.574 | met on the schematic (stretch) |


psrr at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 30.806 | dB | ss_highv_cold | 30.806 | 30.806 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 71.883 | dB | ss_highv_cold | 71.883 | 71.883 | met on the schematic (stretch) |


psrr at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 32.186 | dB | ss_rc_low | 32.186 | 32.186 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 72.091 | dB | ss_rc_low | 72.091 | 72.091 | met on the schematic (stretch) |


psrr at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 30.065 | dB | ff_rc_high | 30.065 | 30.065 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 70.155 | dB | ff_rc_high | 70.155 | 70.155 | met on the schematic (stretch) |


step at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 92.091 | mV | ff_lowv_hot | 92.091 | 92.091 | met on the schematic |


step at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 75.301 | mV | ss_highv_cold | 75.301 | 75.301 | met on the schematic |


step at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 62.525 | mV | ss_rc_low | 62.525 | 62.525 | met on the schematic |


step at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 111.11 | mV | ff_rc_high | 111.11 | 111.11 | met on the schematic |


loop at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 51.357 | deg | ff_lowv_hot | 51.357 | 51.357 | met |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.198 | dB | ff_lowv_hot | 17.198 | 17.198 | met |


loop at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 64.257 | deg | ss_highv_cold | 64.257 | 64.257 | met |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 18.241 | dB | ss_highv_cold | 18.241 | 18.241 | met |


loop at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 59.09 | deg | ss_rc_low | 59.09 | 59.09 | met |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 18.401 | dB | ss_rc_low | 18.401 | 18.401 | met |


loop at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 56.861 | deg | ff_rc_high | 56.861 | 56.861 | met |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.225 | dB | ff_rc_high | 17.225 | 17.225 | met |


pd at ff_lowv_hot
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.086227 | uA | ff_lowv_hot | 0.086227 | 0.086227 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.086067 | uA | ff_lowv_hot | 0.086067 | 0.086067 | met on the schematic |


pd at ss_highv_cold
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.00053937 | uA | ss_highv_cold | 0.00053937 | 0.00053937 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.00053932 | uA | ss_highv_cold | 0.00053932 | 0.00053932 | met on the schematic |


pd at ss_rc_low
---------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.00048555 | uA | ss_rc_low | 0.00048555 | 0.00048555 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.00048557 | uA | ss_rc_low | 0.00048557 | 0.00048557 | met on the schematic |


pd at ff_rc_high
----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.095134 | uA | ff_rc_high | 0.095134 | 0.095134 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.094956 | uA | ff_rc_high | 0.094956 | 0.094956 | met on the schematic |


start at ff_lowv_hot
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 2.8585 | uA | ff_lowv_hot | 2.8585 | 2.8585 | met |


start at ss_highv_cold
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.3223 | uA | ss_highv_cold | 1.3223 | 1.3223 | met |


start at ss_rc_low
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.8639 | uA | ss_rc_low | 1.8639 | 1.8639 | met |


start at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.9327 | uA | ff_rc_high | 1.9327 | 1.9327 | met |


restart at ff_lowv_hot
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 2.8585 | uA | ff_lowv_hot | 2.8585 | 2.8585 | met |


restart at ss_highv_cold
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.3232 | uA | ss_highv_cold | 1.3232 | 1.3232 | met |


restart at ss_rc_low
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.864 | uA | ss_rc_low | 1.864 | 1.864 | met |


restart at ff_rc_high
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.933 | uA | ff_rc_high | 1.933 | 1.933 | met |


noise at ff_lowv_hot
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 33.103 | uV | ff_lowv_hot | 33.103 | 33.103 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 10.017 | uV | ff_lowv_hot | 10.017 | 10.017 | met on the schematic |


noise at ss_highv_cold
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 |  | uV |  |  |  | not measured (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 |  | uV |  |  |  | not measured |


noise at ss_rc_low
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 28.013 | uV | ss_rc_low | 28.013 | 28.013 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 7.8819 | uV | ss_rc_low | 7.8819 | 7.8819 | met on the schematic |


noise at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 37.155 | uV | ff_rc_high | 37.155 | 37.155 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 11.233 | uV | ff_rc_high | 11.233 | 11.233 | met on the schematic |


wake_pulse at ff_lowv_hot
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.5004 | V | ff_lowv_hot | 1.5004 | 1.5004 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.7279 | mV | ff_lowv_hot | 2.7279 | 2.7279 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.007709 | V | ff_lowv_hot | -0.007709 | -0.007709 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5004 | V | ff_lowv_hot | 1.5004 | 1.5004 | met on the schematic |


wake_pulse at ss_highv_cold
---------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.4988 | V | ss_highv_cold | 1.4988 | 1.4988 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.5668 | mV | ss_highv_cold | 2.5668 | 2.5668 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0063915 | V | ss_highv_cold | -0.0063915 | -0.0063915 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.4999 | V | ss_highv_cold | 1.4999 | 1.4999 | met on the schematic |


wake_pulse at ss_rc_low
-----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.5001 | V | ss_rc_low | 1.5001 | 1.5001 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.2934 | mV | ss_rc_low | 2.2934 | 2.2934 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0070336 | V | ss_rc_low | -0.0070336 | -0.0070336 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5001 | V | ss_rc_low | 1.5001 | 1.5001 | met on the schematic |


wake_pulse at ff_rc_high
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.4991 | V | ff_rc_high | 1.4991 | 1.4991 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.2404 | mV | ff_rc_high | 2.2404 | 2.2404 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0069672 | V | ff_rc_high | -0.0069672 | -0.0069672 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.4999 | V | ff_rc_high | 1.4999 | 1.4999 | met on the schematic |


pgthresh at ff_lowv_hot
-----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4447 | V | ff_lowv_hot sample 2 | 1.4191 | 1.4447 | met |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.77176 | mV | ff_lowv_hot | 0.77176 | 0.77176 | met |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 3.2772e-05 | V | ff_lowv_hot | 3.2772e-05 | 3.2772e-05 | met |


pgthresh at ss_highv_cold
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4382 | V | ss_highv_cold sample 2 | 1.4194 | 1.4382 | met |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.4609 | mV | ss_highv_cold | 0.4609 | 0.4609 | met |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 1.5541e-07 | V | ss_highv_cold | 1.5541e-07 | 1.5541e-07 | met |


pgthresh at ss_rc_low
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4391 | V | ss_rc_low sample 2 | 1.4194 | 1.4391 | met |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.65097 | mV | ss_rc_low | 0.65097 | 0.65097 | met |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 1.8657e-07 | V | ss_rc_low | 1.8657e-07 | 1.8657e-07 | met |


pgthresh at ff_rc_high
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4422 | V | ff_rc_high sample 2 | 1.4188 | 1.4422 | met |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.52415 | mV | ff_rc_high | 0.52415 | 0.52415 | met |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 4.5694e-05 | V | ff_rc_high | 4.5694e-05 | 4.5694e-05 | met |


dropout at ff_lowv_hot
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Lowest VDD pin voltage that holds OUT within 1 % at 8 mA, under the shared rail's 3.135 V floor | at most 3 | 2.3153 | V | ff_lowv_hot | 2.3153 | 2.3153 | met on the schematic |


dropout at ss_highv_cold
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Lowest VDD pin voltage that holds OUT within 1 % at 8 mA, under the shared rail's 3.135 V floor | at most 3 | 2.5242 | V | ss_highv_cold | 2.5242 | 2.5242 | met on the schematic |


dropout at ss_rc_low
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Lowest VDD pin voltage that holds OUT within 1 % at 8 mA, under the shared rail's 3.135 V floor | at most 3 | 2.5245 | V | ss_rc_low | 2.5245 | 2.5245 | met on the schematic |


dropout at ff_rc_high
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Lowest VDD pin voltage that holds OUT within 1 % at 8 mA, under the shared rail's 3.135 V floor | at most 3 | 2.3148 | V | ff_rc_high | 2.3148 | 2.3148 | met on the schematic |

