* bedrock-rail pgthresh: power-good threshold of OUT through the divider, clocked
.param vdd=3.3 vddl=1.8

VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
* error amplifier input and the VREF wire
CEAIN VREF 0 0.34p

VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50

* OUT ramps slowly through the power-good level
VOUT out_src 0 PWL(0 1.35 1u 1.35 16u 1.50)
ROUT out_src OUT 2
XDIV OUT PGTAP FB 0 ldo_div
CWFB FB 0 40f
CWPG PGTAP 0 30f
XPG VDDL 0 CLK PGTAP VREF PGOOD ldo_pgcomp
CPG PGOOD 0 20f

.control
save v(out) v(pgood) v(vddl) v(vref)
* The comparator regenerates in well under a nanosecond, and with the
* default tolerances ngspice steps over the decision and latches the wrong
* side (at ff_hot even with a 0.25 ns step). Tighter tolerances give the
* same threshold as a 0.05 ns step.
option reltol=1e-4 trtol=1
tran 0.25n 16u 0 0.5n
let threshold = v(vddl)[0]/2
meas tran good_at when v(pgood)=$&threshold rise=1 from=1u
meas tran pg_threshold find v(out) at=$&good_at
meas tran vref_mean avg v(vref) from=1u to=16u
let vref_shift_mv = (vref_mean - 1.2)*1000
print vref_shift_mv
.endc
.end
