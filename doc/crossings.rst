Corner crossings
================

Written by scripts/crossings.sh (``make crossings``) on 2026-12-25 from
``signoff sim crossings/ldo_crossings.toml BENCH --corner CORNER``. Each block below
is the table that signoff wrote for one bench at one corner, misses included.
The corners are ff at 3.135 V and 85 C (ff_lowv_hot), ss at 3.465 V and -40 C
(ss_highv_cold), ss with resistors and capacitors low (ss_rc_low) and ff with
resistors and capacitors high (ff_rc_high).

Cells simulated from their extracted layout: ldo_ea, ldo_buf, ldo_bias. signoff writes
"on the schematic" whenever any cell of a run is a schematic, as the other
blocks are.

dc at ff_lowv_hot
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4971 | V | ff_lowv_hot sample 6 | 1.4971 | 1.5013 | met on the schematic |


dc at ss_highv_cold
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4975 | V | ss_highv_cold sample 6 | 1.4975 | 1.501 | met on the schematic |


dc at ss_rc_low
---------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4976 | V | ss_rc_low sample 6 | 1.4976 | 1.5012 | met on the schematic |


dc at ff_rc_high
----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output voltage, untrimmed with mismatch, 0 to 8 mA | at least 1.455, at most 1.545 | 1.4968 | V | ff_rc_high sample 6 | 1.4968 | 1.5009 | met on the schematic |


psrr at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 34.6 | dB | ff_lowv_hot | 34.6 | 34.6 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 71.7 | dB | ff_lowv_hot | 71.7 | 71.7 | met on the schematic (stretch) |


psrr at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 33.442 | dB | ss_highv_cold | 33.442 | 33.442 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 72.854 | dB | ss_highv_cold | 72.854 | 72.854 | met on the schematic (stretch) |


psrr at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 35.557 | dB | ss_rc_low | 35.557 | 35.557 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 73.775 | dB | ss_rc_low | 73.775 | 73.775 | met on the schematic (stretch) |


psrr at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | PSRR from the supply pin at 1 MHz, 8 mA | at least 20 | 32.36 | dB | ff_rc_high | 32.36 | 32.36 | met on the schematic |
   | PSRR at 10 kHz, 8 mA | at least 50 | 71.844 | dB | ff_rc_high | 71.844 | 71.844 | met on the schematic (stretch) |


step at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 91.237 | mV | ff_lowv_hot | 91.237 | 91.237 | met on the schematic |


step at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 75.113 | mV | ss_highv_cold | 75.113 | 75.113 | met on the schematic |


step at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 62.112 | mV | ss_rc_low | 62.112 | 62.112 | met on the schematic |


step at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Undershoot for a 0.5 to 8 mA load step with 100 ns edges | at most 120 | 110.99 | mV | ff_rc_high | 110.99 | 110.99 | met on the schematic |


loop at ff_lowv_hot
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 51.429 | deg | ff_lowv_hot | 51.429 | 51.429 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 15.8 | dB | ff_lowv_hot | 15.8 | 15.8 | met on the schematic |


loop at ss_highv_cold
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 63.939 | deg | ss_highv_cold | 63.939 | 63.939 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.989 | dB | ss_highv_cold | 17.989 | 17.989 | met on the schematic |


loop at ss_rc_low
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 59.386 | deg | ss_rc_low | 59.386 | 59.386 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 16.821 | dB | ss_rc_low | 16.821 | 16.821 | met on the schematic |


loop at ff_rc_high
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Regulation loop phase margin at 0, 0.5 and 8 mA | at least 45 | 56.466 | deg | ff_rc_high | 56.466 | 56.466 | met on the schematic |
   | Regulation loop gain margin at 0, 0.5 and 8 mA | at least 10 | 17.22 | dB | ff_rc_high | 17.22 | 17.22 | met on the schematic |


pd at ff_lowv_hot
-----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.085059 | uA | ff_lowv_hot | 0.085059 | 0.085059 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.084959 | uA | ff_lowv_hot | 0.084959 | 0.084959 | met on the schematic |


pd at ss_highv_cold
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.00013181 | uA | ss_highv_cold | 0.00013181 | 0.00013181 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.0001318 | uA | ss_highv_cold | 0.0001318 | 0.0001318 | met on the schematic |


pd at ss_rc_low
---------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.00011871 | uA | ss_rc_low | 0.00011871 | 0.00011871 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.00011868 | uA | ss_rc_low | 0.00011868 | 0.00011868 | met on the schematic |


pd at ff_rc_high
----------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-down current from the 3.3 V pin | at most 1 | 0.093845 | uA | ff_rc_high | 0.093845 | 0.093845 | met on the schematic |
   | VDD current with the logic supply at 0 V and PD low | at most 1 | 0.093733 | uA | ff_rc_high | 0.093733 | 0.093733 | met on the schematic |


start at ff_lowv_hot
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 2.8584 | uA | ff_lowv_hot | 2.8584 | 2.8584 | met on the schematic |


start at ss_highv_cold
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.3233 | uA | ss_highv_cold | 1.3233 | 1.3233 | met on the schematic |


start at ss_rc_low
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.8641 | uA | ss_rc_low | 1.8641 | 1.8641 | met on the schematic |


start at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference current after a supply ramp | at least 0.5 | 1.9329 | uA | ff_rc_high | 1.9329 | 1.9329 | met on the schematic |


restart at ff_lowv_hot
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 2.8584 | uA | ff_lowv_hot | 2.8584 | 2.8584 | met on the schematic |


restart at ss_highv_cold
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.3233 | uA | ss_highv_cold | 1.3233 | 1.3233 | met on the schematic |


restart at ss_rc_low
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.8641 | uA | ss_rc_low | 1.8641 | 1.8641 | met on the schematic |


restart at ff_rc_high
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Bias reference after VDD dips to 0.5 V for 4.5 us and recovers in 5 us, PD low (same bound as bias_start) | at least 0.5 | 1.9329 | uA | ff_rc_high | 1.9329 | 1.9329 | met on the schematic |


noise at ff_lowv_hot
--------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 37.617 | uV | ff_lowv_hot | 37.617 | 37.617 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 10.005 | uV | ff_lowv_hot | 10.005 | 10.005 | met on the schematic |


noise at ss_highv_cold
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 33.932 | uV | ss_highv_cold | 33.932 | 33.932 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 8.8251 | uV | ss_highv_cold | 8.8251 | 8.8251 | met on the schematic |


noise at ss_rc_low
------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 31.522 | uV | ss_rc_low | 31.522 | 31.522 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 7.8757 | uV | ss_rc_low | 7.8757 | 7.8757 | met on the schematic |


noise at ff_rc_high
-------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Output noise 100 Hz to 1 MHz, reference excluded | at most 60 | 40.766 | uV | ff_rc_high | 40.766 | 40.766 | met on the schematic (stretch) |
   | Divider share of the output noise, which shows that the poly resistors make noise | at least 1 | 11.21 | uV | ff_rc_high | 11.21 | 11.21 | met on the schematic |


wake_pulse at ff_lowv_hot
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Soft-start node at the end of a 100 ns PD pulse: the ramp restarts from the bottom | at least -0.1, at most 0.1 | -0.00037997 | V | ff_lowv_hot | -0.00037997 | -0.00037997 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5001 | V | ff_lowv_hot | 1.5001 | 1.5001 | met on the schematic |


wake_pulse at ss_highv_cold
---------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Soft-start node at the end of a 100 ns PD pulse: the ramp restarts from the bottom | at least -0.1, at most 0.1 | -0.00045174 | V | ss_highv_cold | -0.00045174 | -0.00045174 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.4998 | V | ss_highv_cold | 1.4998 | 1.4998 | met on the schematic |


wake_pulse at ss_rc_low
-----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Soft-start node at the end of a 100 ns PD pulse: the ramp restarts from the bottom | at least -0.1, at most 0.1 | -0.00023775 | V | ss_rc_low | -0.00023775 | -0.00023775 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.5 | V | ss_rc_low | 1.5 | 1.5 | met on the schematic |


wake_pulse at ff_rc_high
------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Soft-start node at the end of a 100 ns PD pulse: the ramp restarts from the bottom | at least -0.1, at most 0.1 | -0.00055838 | V | ff_rc_high | -0.00055838 | -0.00055838 | met on the schematic |
   | Peak of OUT after a 100 ns PD pulse, no load | at most 1.6 | 1.4995 | V | ff_rc_high | 1.4995 | 1.4995 | met on the schematic |


pgthresh at ff_lowv_hot
-----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.415 | V | ff_lowv_hot sample 1 | 1.415 | 1.44 | met on the schematic |
   | Average shift of VREF from the comparator's kickback | at least -0.5, at most 0.5 | 0 | mV | ff_lowv_hot | 0 | 0 | met on the schematic |


pgthresh at ss_highv_cold
-------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4409 | V | ss_highv_cold sample 2 | 1.4163 | 1.4409 | met on the schematic |
   | Average shift of VREF from the comparator's kickback | at least -0.5, at most 0.5 | 0 | mV | ss_highv_cold | 0 | 0 | met on the schematic |


pgthresh at ss_rc_low
---------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4403 | V | ss_rc_low sample 2 | 1.4162 | 1.4403 | met on the schematic |
   | Average shift of VREF from the comparator's kickback | at least -0.5, at most 0.5 | 0 | mV | ss_rc_low | 0 | 0 | met on the schematic |


pgthresh at ff_rc_high
----------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | OUT at which PGOOD rises, clocked, through the divider and the 10 kohm reference source | at least 1.4, at most 1.455 | 1.4466 | V | ff_rc_high sample 5 | 1.4109 | 1.4466 | met on the schematic |
   | Average shift of VREF from the comparator's kickback | at least -0.5, at most 0.5 | 0 | mV | ff_rc_high | 0 | 0 | met on the schematic |

