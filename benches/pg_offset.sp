* bedrock-rail pg_offset: power-good comparator input offset, clocked, on the cell alone
.param vdd=3.3 vddl=1.8

VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50

* PGTAP rises 0.2 mV per clock from 30 mV under VREF. The 2.9 kohm is the
* divider's source resistance at PGTAP (15 units in parallel with 80).
VTAP tap_src 0 PWL(0 1.17 0.5u 1.17 9.875u 1.23)
RTAP tap_src PGTAP 2.9k
XPG VDDL 0 CLK PGTAP VREF PGOOD ldo_pgcomp
CPG PGOOD 0 20f

.control
set num_threads=1
save v(pgtap) v(pgood) v(vddl)
* Same tolerances as the pgthresh bench, for the same reason: with the
* defaults ngspice steps over the latch decision.
option reltol=1e-4 trtol=1
tran 0.25n 9.875u 0 0.5n
let threshold = v(vddl)[0]/2

* A PGOOD already high at 0.5 us counts as rising there, so a comparator
* whose inputs are swapped reads -30 mV instead of failing to measure.
let good = (v(pgood) gt threshold)*(time ge 0.5u)
meas tran good_at when good=0.5 rise=1
meas tran pgtap_at_rise find v(pgtap) at=$&good_at
let offset_mv = (pgtap_at_rise - 1.2)*1000
print offset_mv
.endc
.end
