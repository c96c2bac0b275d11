Corner crossings
================

Written by scripts/crossings.sh (``make crossings``) on 2026-12-25 from
``signoff sim crossings/ldo_crossings.toml BENCH --corner CORNER``. Each block below
is the table that signoff wrote for one bench at one corner, misses included.
The corners are ff at 3.135 V and 85 C (ff_lowv_hot), ss at 3.465 V and -40 C
(ss_highv_cold), ss with resistors and capacitors low (ss_rc_low) and ff with
resistors and capacitors high (ff_rc_high).

Cells simulated from their extracted layout: ldo_ea, ldo_buf, ldo_bias, ldo_pass, ldo_cout. signoff writes
"on the schematic" whenever any cell of a run is a schematic, as the other
blocks are.

dc at ff_lowv_hot
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.497 | V | ff_lowv_hot sample 2 | 1.497 | 1.501 | met on the schematic |


dc at ss_highv_cold
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4972 | V | ss_highv_cold sample 2 | 1.4972 | 1.5009 | met on the schematic |


dc at ss_rc_low
---------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4974 | V | ss_rc_low sample 2 | 1.4974 | 1.501 | met on the schematic |


dc at ff_rc_high
----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4967 | V | ff_rc_high sample 2 | 1.4967 | 1.5007 | met on the schematic |


psrr at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 31.414 | dB | ff_lowv_hot | 31.414 | 31.414 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 69.566 | dB | ff_lowv_hot | 69.566 | 69.566 | met on the schematic (stretch) |


psrr at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 30.573 | dB | ss_highv_cold | 30.573 | 30.573 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 71.861 | dB | ss_highv_cold | 71.861 | 71.861 | met on the schematic (stretch) |


psrr at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 31.906 | dB | ss_rc_low | 31.906 | 31.906 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 72.074 | dB | ss_rc_low | 72.074 | 72.074 | met on the schematic (stretch) |


psrr at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 29.862 | dB | ff_rc_high | 29.862 | 29.862 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 70.141 | dB | ff_rc_high | 70.141 | 70.141 | met on the schematic (stretch) |


step at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 92.053 | mV | ff_lowv_hot | 92.053 | 92.053 | met on the schematic |


step at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 75.25 | mV | ss_highv_cold | 75.25 | 75.25 | met on the schematic |


step at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 62.497 | mV | ss_rc_low | 62.497 | 62.497 | met on the schematic |


step at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 111.04 | mV | ff_rc_high | 111.04 | 111.04 | met on the schematic |


loop at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 51.174 | deg | ff_lowv_hot | 51.174 | 51.174 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.206 | dB | ff_lowv_hot | 17.206 | 17.206 | met on the schematic |


loop at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 64.061 | deg | ss_highv_cold | 64.061 | 64.061 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 18.232 | dB | ss_highv_cold | 18.232 | 18.232 | met on the schematic |


loop at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 58.991 | deg | ss_rc_low | 58.991 | 58.991 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 18.413 | dB | ss_rc_low | 18.413 | 18.413 | met on the schematic |


loop at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 56.573 | deg | ff_rc_high | 56.573 | 56.573 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.217 | dB | ff_rc_high | 17.217 | 17.217 | met on the schematic |


pd at ff_lowv_hot
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.086226 | uA | ff_lowv_hot | 0.086226 | 0.086226 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.086126 | uA | ff_lowv_hot | 0.086126 | 0.086126 | met on the schematic |


pd at ss_highv_cold
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.00053923 | uA | ss_highv_cold | 0.00053923 | 0.00053923 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.00053926 | uA | ss_highv_cold | 0.00053926 | 0.00053926 | met on the schematic |


pd at ss_rc_low
---------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.00048563 | uA | ss_rc_low | 0.00048563 | 0.00048563 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.0004856 | uA | ss_rc_low | 0.0004856 | 0.0004856 | met on the schematic |


pd at ff_rc_high
----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.095132 | uA | ff_rc_high | 0.095132 | 0.095132 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.09502 | uA | ff_rc_high | 0.09502 | 0.09502 | met on the schematic |


start at ff_lowv_hot
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 2.8585 | uA | ff_lowv_hot | 2.8585 | 2.8585 | met on the schematic |


start at ss_highv_cold
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.3226 | uA | ss_highv_cold | 1.3226 | 1.3226 | met on the schematic |


start at ss_rc_low
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.864 | uA | ss_rc_low | 1.864 | 1.864 | met on the schematic |


start at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.9328 | uA | ff_rc_high | 1.9328 | 1.9328 | met on the schematic |


restart at ff_lowv_hot
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 2.8585 | uA | ff_lowv_hot | 2.8585 | 2.8585 | met on the schematic |


restart at ss_highv_cold
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.3232 | uA | ss_highv_cold | 1.3232 | 1.3232 | met on the schematic |


restart at ss_rc_low
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.864 | uA | ss_rc_low | 1.864 | 1.864 | met on the schematic |


restart at ff_rc_high
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.933 | uA | ff_rc_high | 1.933 | 1.933 | met on the schematic |


noise at ff_lowv_hot
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 33.018 | uV | ff_lowv_hot | 33.018 | 33.018 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 10.014 | uV | ff_lowv_hot | 10.014 | 10.014 | met on the schematic |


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
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 27.947 | uV | ss_rc_low | 27.947 | 27.947 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 7.8793 | uV | ss_rc_low | 7.8793 | 7.8793 | met on the schematic |


noise at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 37.001 | uV | ff_rc_high | 37.001 | 37.001 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 11.228 | uV | ff_rc_high | 11.228 | 11.228 | met on the schematic |


wake_pulse at ff_lowv_hot
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.5005 | V | ff_lowv_hot | 1.5005 | 1.5005 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 3.3371 | mV | ff_lowv_hot | 3.3371 | 3.3371 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0075146 | V | ff_lowv_hot | -0.0075146 | -0.0075146 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5005 | V | ff_lowv_hot | 1.5005 | 1.5005 | met on the schematic |


wake_pulse at ss_highv_cold
---------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.4986 | V | ss_highv_cold | 1.4986 | 1.4986 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.8965 | mV | ss_highv_cold | 2.8965 | 2.8965 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0061559 | V | ss_highv_cold | -0.0061559 | -0.0061559 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.4999 | V | ss_highv_cold | 1.4999 | 1.4999 | met on the schematic |


wake_pulse at ss_rc_low
-----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.5001 | V | ss_rc_low | 1.5001 | 1.5001 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.3444 | mV | ss_rc_low | 2.3444 | 2.3444 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0068056 | V | ss_rc_low | -0.0068056 | -0.0068056 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5001 | V | ss_rc_low | 1.5001 | 1.5001 | met on the schematic |


wake_pulse at ff_rc_high
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.4993 | V | ff_rc_high | 1.4993 | 1.4993 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.2679 | mV | ff_rc_high | 2.2679 | 2.2679 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0067505 | V | ff_rc_high | -0.0067505 | -0.0067505 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.4999 | V | ff_rc_high | 1.4999 | 1.4999 | met on the schematic |


pgthresh at ff_lowv_hot
-----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4144 | V | ff_lowv_hot sample 1 | 1.4144 | 1.4394 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 1.4008 | mV | ff_lowv_hot | 1.4008 | 1.4008 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 5.7556e-05 | V | ff_lowv_hot | 5.7556e-05 | 5.7556e-05 | met on the schematic |


pgthresh at ss_highv_cold
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4406 | V | ss_highv_cold sample 2 | 1.4159 | 1.4406 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.74058 | mV | ss_highv_cold | 0.74058 | 0.74058 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | -7.1232e-08 | V | ss_highv_cold | -7.1232e-08 | -7.1232e-08 | met on the schematic |


pgthresh at ss_rc_low
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.44 | V | ss_rc_low sample 2 | 1.4162 | 1.44 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 1.0941 | mV | ss_rc_low | 1.0941 | 1.0941 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 9.7138e-07 | V | ss_rc_low | 9.7138e-07 | 9.7138e-07 | met on the schematic |


pgthresh at ff_rc_high
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4459 | V | ff_rc_high sample 5 | 1.41 | 1.4459 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.93292 | mV | ff_rc_high | 0.93292 | 0.93292 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 0.00010113 | V | ff_rc_high | 0.00010113 | 0.00010113 | met on the schematic |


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

