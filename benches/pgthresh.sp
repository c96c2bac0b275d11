* bedrock-rail pgthresh: power-good threshold of OUT through the divider, clocked
.param vdd=3.3 vddl=1.8

* KLU solves this circuit about a sixth faster than the default solver
.options klu

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k
VPDHV PD_HV 0 0
VPDBHV PDB_HV 0 {vdd}

VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50

* OUT ramps slowly through the power-good level
VOUT out_src 0 PWL(0 1.35 1u 1.35 16u 1.50)
ROUT out_src OUT 2
XDIV OUT PGTAP FB 0 ldo_div
XPG VDDL 0 CLK PGTAP VREF PGOOD ldo_pgcomp
CPG PGOOD 0 20f

* VREF and FB carry the error amplifier's inputs as in a running
* regulator, with the soft-start ramp finished, and the top level's wires
XBIAS VDD 0 PD_HV PDB_HV VBP ldo_bias
XEA VDD 0 VBP VREF VDD FB EA_OUT ldo_ea
XBUF VDD 0 VBP EA_OUT GATE ldo_buf
CWVREF VREF 0 40f
CWFB FB 0 40f
CWPG PGTAP 0 30f

.nodeset v(xbias.nb)=1.0 v(vbp)=2.1

.control
save v(out) v(pgood) v(vddl) v(vref)
* The comparator regenerates in well under a nanosecond, and with the
* default tolerances ngspice steps over the decision and latches the wrong
* side (at ff_hot even with a 0.25 ns step). Tighter tolerances give the
* same threshold as a 0.05 ns step.
option reltol=1e-4 trtol=1
tran 0.25n 16u 0 0.5n
let threshold = v(vddl)[0]/2

* PGOOD with OUT 75 mV under the power-good level, then the level itself.
* A PGOOD already high at 1 us counts as rising there, so a comparator
* with its inputs swapped reads 1.35 V instead of failing to measure.
meas tran pg_low find v(pgood) at=1u
let good = (v(pgood) gt threshold)*(time ge 1u)
meas tran good_at when good=0.5 rise=1
meas tran pg_threshold find v(out) at=$&good_at

* VREF over one clock period with PGOOD settled low, then high
let kick = abs(v(vref) - 1.2)*1000
meas tran kick_low max kick from=2u to=2.03125u
meas tran kick_high max kick from=15.5u to=15.53125u
let vref_kick_mv = max(kick_low, kick_high)
print vref_kick_mv
.endc
.end
