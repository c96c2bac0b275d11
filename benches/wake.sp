* bedrock-rail wake: whole circuit from power-down at 8 mA, then load cycling
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

* KLU solves this circuit about a sixth faster than the default solver
.options klu

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* PD released at 0.5 us; 32 MHz clock
VPD pd_src 0 PWL(0 {vddl} 0.5u {vddl} 0.501u 0)
RPD pd_src PD 100
VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50
VRST rst_src 0 {vddl}
RRST rst_src RESET_N 100

* the VREF pin's mode: REFSEL and TRIM low
XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD 0 0 0 0 0 0 ldo_top

* LNA at 8 mA, cycled 8 to 0.5 to 8 mA once the settling check is over. The
* LNA runs from OUT, so its current falls away as OUT collapses in
* power-down; a plain current source would drag OUT below ground.
CLNA OUT 0 20p
VSET lna_ma 0 PWL(0 8 11u 8 11.1u 0.5 12u 0.5 12.1u 8 13u 8 13.1u 0.5 14u 0.5 14.1u 8)
BLNA OUT 0 I = v(lna_ma)*1m*tanh(v(out)/0.15)
CREADY READY 0 10f

.control
save v(out) v(ready) v(pgood) v(vddl) v(xdut.xcore.gate) v(vref)
* The comparator's threshold needs ngspice's tight tolerances (pgthresh),
* but a wake does not: at tt and ff_hot, READY, OUT and their times came out
* the same with the default tolerances as with reltol 1e-4 and trtol 1, in
* a third of the time, so the whole-circuit wakes keep the defaults.
tran 0.25n 15u 0 0.5n
let t_release = 0.5u
let threshold = v(vddl)[0]/2

* wake
meas tran ready_at when v(ready)=$&threshold rise=1 from=0.5u
let t_ready = (ready_at - t_release)*1e6
* The final value is taken 9.5 to 10 us after release, and the band is
* checked for 0.5 us more, so an output that never settles reads past 10 us.
meas tran vout avg v(out) from=10u to=10.5u
let outside = abs(v(out) - vout) gt 0.02*vout
let late = vecmax(outside*(time lt 11u)*time)
let t_settle = (late - t_release)*1e6
meas tran vout_at_ready find v(out) at=$&ready_at

* The VREF pin behind its 10 kohm source, from PD release until the load
* cycling starts. A load step moves TAIL, and the VREF device's gate charge
* with it, so the cycling is left out.
let vref_offset = abs(v(vref) - 1.2)*1000
meas tran vref_excursion_mv max vref_offset from=0.5u to=11u
meas tran vref_cycling_mv max vref_offset from=11u to=15u

* load cycling after READY
let high = v(ready) gt threshold
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let stamp = time[1,points-1]
let ready_falls = mean(before*(1 - after)*(stamp gt ready_at))*(points - 1)
meas tran vout_cycling_min min v(out) from=11u to=15u

print t_ready
print t_settle
print ready_falls
linearize v(out) v(xdut.xcore.gate) v(ready)
wrdata wake.csv v(out) v(xdut.xcore.gate) v(ready)
.endc
.end
