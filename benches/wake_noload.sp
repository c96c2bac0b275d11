* bedrock-rail wake_noload: whole circuit from power-down with no load
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

* KLU solves this circuit about a sixth faster than the default solver
.options klu

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 PWL(0 {vddl} 0.5u {vddl} 0.501u 0)
RPD pd_src PD 100
VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50
VRST rst_src 0 {vddl}
RRST rst_src RESET_N 100

* the VREF pin's mode: REFSEL and TRIM low
XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD 0 0 0 0 0 0 ldo_top

* LNA switched off: only its capacitance stays
CLNA OUT 0 20p
CREADY READY 0 10f

.control
save v(out) v(ready) v(vddl) v(xdut.xcore.pgtap) v(vref)
* The comparator's threshold needs ngspice's tight tolerances (pgthresh),
* but a wake does not: at tt and ff_hot, READY, OUT and their times came out
* the same with the default tolerances as with reltol 1e-4 and trtol 1, in
* a third of the time, so the whole-circuit wakes keep the defaults.
tran 0.25n 8u 0 0.5n
let t_release = 0.5u
let threshold = v(vddl)[0]/2
meas tran vout_peak max v(out) from=0.5u to=8u
meas tran pgtap_peak max v(xdut.xcore.pgtap) from=0.5u to=8u
meas tran ready_at when v(ready)=$&threshold rise=1 from=0.5u
let t_ready = (ready_at - t_release)*1e6
meas tran vout_at_ready find v(out) at=$&ready_at
meas tran vout avg v(out) from=7.5u to=8u
let vref_offset = abs(v(vref) - 1.2)*1000
meas tran vref_excursion_mv max vref_offset from=0.5u to=8u
print t_ready
.endc
.end
