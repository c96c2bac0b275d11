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
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 31.422 | dB | ff_lowv_hot | 31.422 | 31.422 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 69.566 | dB | ff_lowv_hot | 69.566 | 69.566 | met on the schematic (stretch) |


psrr at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 30.56 | dB | ss_highv_cold | 30.56 | 30.56 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 71.86 | dB | ss_highv_cold | 71.86 | 71.86 | met on the schematic (stretch) |


psrr at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 31.924 | dB | ss_rc_low | 31.924 | 31.924 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 72.073 | dB | ss_rc_low | 72.073 | 72.073 | met on the schematic (stretch) |


psrr at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 29.836 | dB | ff_rc_high | 29.836 | 29.836 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 70.14 | dB | ff_rc_high | 70.14 | 70.14 | met on the schematic (stretch) |


step at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 92.056 | mV | ff_lowv_hot | 92.056 | 92.056 | met on the schematic |


step at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 75.282 | mV | ss_highv_cold | 75.282 | 75.282 | met on the schematic |


step at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 62.516 | mV | ss_rc_low | 62.516 | 62.516 | met on the schematic |


step at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 111.06 | mV | ff_rc_high | 111.06 | 111.06 | met on the schematic |


loop at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 51.715 | deg | ff_lowv_hot | 51.715 | 51.715 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.17 | dB | ff_lowv_hot | 17.17 | 17.17 | met on the schematic |


loop at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 64.55 | deg | ss_highv_cold | 64.55 | 64.55 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 19.228 | dB | ss_highv_cold | 19.228 | 19.228 | met on the schematic |


loop at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 59.424 | deg | ss_rc_low | 59.424 | 59.424 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 18.362 | dB | ss_rc_low | 18.362 | 18.362 | met on the schematic |


loop at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 57.179 | deg | ff_rc_high | 57.179 | 57.179 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.187 | dB | ff_rc_high | 17.187 | 17.187 | met on the schematic |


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
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.00048561 | uA | ss_rc_low | 0.00048561 | 0.00048561 | met on the schematic |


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
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 33.092 | uV | ff_lowv_hot | 33.092 | 33.092 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 10.022 | uV | ff_lowv_hot | 10.022 | 10.022 | met on the schematic |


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
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 28.004 | uV | ss_rc_low | 28.004 | 28.004 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 7.8858 | uV | ss_rc_low | 7.8858 | 7.8858 | met on the schematic |


noise at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 37.169 | uV | ff_rc_high | 37.169 | 37.169 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 11.246 | uV | ff_rc_high | 11.246 | 11.246 | met on the schematic |


wake_pulse at ff_lowv_hot
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.5005 | V | ff_lowv_hot | 1.5005 | 1.5005 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.7321 | mV | ff_lowv_hot | 2.7321 | 2.7321 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.0075145 | V | ff_lowv_hot | -0.0075145 | -0.0075145 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5005 | V | ff_lowv_hot | 1.5005 | 1.5005 | met on the schematic |


wake_pulse at ss_highv_cold
---------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT when READY rises after a 100 ns PD pulse, no load: within 2 % of nominal | at least 1.47 | 1.4991 | V | ss_highv_cold | 1.4991 | 1.4991 | met on the schematic |
   | Largest move of the VREF pin behind its 10 kohm source after a 100 ns PD pulse, no load | at most 5 | 2.5454 | mV | ss_highv_cold | 2.5454 | 2.5454 | met on the schematic |
   | Soft-start ramp at the end of a 100 ns PD pulse: it restarts from the bottom | at least -0.1, at most 0.1 | -0.006155 | V | ss_highv_cold | -0.006155 | -0.006155 | met on the schematic |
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
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.414 | V | ff_lowv_hot sample 1 | 1.414 | 1.4394 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.76358 | mV | ff_lowv_hot | 0.76358 | 0.76358 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 5.7581e-05 | V | ff_lowv_hot | 5.7581e-05 | 5.7581e-05 | met on the schematic |


pgthresh at ss_highv_cold
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4409 | V | ss_highv_cold sample 2 | 1.4163 | 1.4409 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.40582 | mV | ss_highv_cold | 0.40582 | 0.40582 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | -7.5115e-08 | V | ss_highv_cold | -7.5115e-08 | -7.5115e-08 | met on the schematic |


pgthresh at ss_rc_low
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.44 | V | ss_rc_low sample 2 | 1.4162 | 1.44 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.59737 | mV | ss_rc_low | 0.59737 | 0.59737 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 9.8386e-07 | V | ss_rc_low | 9.8386e-07 | 9.8386e-07 | met on the schematic |


pgthresh at ff_rc_high
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4459 | V | ff_rc_high sample 5 | 1.4103 | 1.4459 | met on the schematic |
   | Largest move of the VREF pin within one clock period, PGOOD settled low and high | at most 2 | 0.5107 | mV | ff_rc_high | 0.5107 | 0.5107 | met on the schematic |
   | PGOOD with OUT at 1.35 V, 75 mV under the power-good level | at most 0.2 | 0.0001011 | V | ff_rc_high | 0.0001011 | 0.0001011 | met on the schematic |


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

