* bedrock-rail wake_pulse: 100 ns PD pulse while running, no load
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

* KLU solves this circuit about a sixth faster than the default solver
.options klu

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 PWL(0 0 1u 0 1.001u {vddl} 1.1u {vddl} 1.101u 0)
RPD pd_src PD 100
VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50
* RESET_N held low to 0.5 us keeps the REFSEL latch open through the
* operating point
VRST rst_src 0 PWL(0 0 0.5u 0 0.501u {vddl})
RRST rst_src RESET_N 100

* the VREF pin's mode: REFSEL and TRIM low
XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD 0 0 0 0 0 0 ldo_top

.nodeset v(xdut.xcore.xbias.nb)=1.0 v(xdut.xcore.vbp)=2.1

* LNA switched off: only its capacitance stays
CLNA OUT 0 20p
CREADY READY 0 10f

.control
save v(out) v(ready) v(vddl) v(xdut.xcore.ramp) v(vref)
* ngspice's default tolerances, as in the wake bench
tran 0.25n 9u 0 0.5n
let threshold = v(vddl)[0]/2
meas tran ramp_min min v(xdut.xcore.ramp) from=1.05u to=1.12u
meas tran vout_dip min v(out) from=1u to=9u
meas tran vout_peak max v(out) from=1.1u to=9u
meas tran vout avg v(out) from=8.5u to=9u
meas tran ready_at when v(ready)=$&threshold rise=1 from=1.1u
meas tran vout_at_ready find v(out) at=$&ready_at
let t_ready = (ready_at - 1.101u)*1e6
let vref_offset = abs(v(vref) - 1.2)*1000
meas tran vref_excursion_mv max vref_offset from=1.101u to=9u
meas tran vref_entry_mv max vref_offset from=1u to=1.101u
print t_ready
.endc
.end
