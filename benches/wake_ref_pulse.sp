* bedrock-rail wake_ref_pulse: 100 ns PD pulse while running on the on-chip reference, 8 mA
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8 trim=16

.options klu

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* RESET_N held low to 0.2 us keeps the REFSEL latch open through the
* operating point; PD pulses high from 0.5 to 0.6 us
VPD pd_src 0 PWL(0 0 0.5u 0 0.501u {vddl} 0.6u {vddl} 0.601u 0)
RPD pd_src PD 100
VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50
VRST rst_src 0 PWL(0 0 0.2u 0 0.201u {vddl})
RRST rst_src RESET_N 100

VSEL sel_src 0 {vddl}
RSEL sel_src REFSEL 100
VTRIM0 TRIM0 0 {vddl*(trim - 2*floor(trim/2))}
VTRIM1 TRIM1 0 {vddl*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 TRIM2 0 {vddl*(floor(trim/4) - 2*floor(trim/8))}
VTRIM3 TRIM3 0 {vddl*(floor(trim/8) - 2*floor(trim/16))}
VTRIM4 TRIM4 0 {vddl*(floor(trim/16) - 2*floor(trim/32))}

XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD REFSEL TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 ldo_top

.nodeset v(xdut.xcore.xbias.nb)=1.0 v(xdut.xcore.vbp)=2.1

CLNA OUT 0 20p
BLNA OUT 0 I = 8m*tanh(v(out)/0.15)
CREADY READY 0 10f

.control
save v(out) v(ready) v(vddl) v(xdut.xcore.vref_int)
* ngspice's default tolerances, as in the wake bench
tran 0.25n 7.1u 0 0.5n
let t_release = 0.601u
let threshold = v(vddl)[0]/2

* final value and the unsettled case as in wake_ref
meas tran vref_before find v(xdut.xcore.vref_int) at=0.5u
meas tran ready_at when v(ready)=$&threshold rise=1 from=0.6u
let t_ready = (ready_at - t_release)*1e6
meas tran vout avg v(out) from=6.6u to=7.1u
let outside = abs(v(out) - vout) gt 0.02*vout
let late = vecmax(outside*time)
let t_settle = (late - t_release)*1e6
if late gt 6.6u
  let t_settle = 99
end
meas tran vout_at_ready find v(out) at=$&ready_at

* the filter capacitor holds its charge through the pulse
let vref_move = abs(v(xdut.xcore.vref_int) - vref_before)*1000
meas tran vref_int_move_mv max vref_move from=0.5u to=7.1u

print t_ready
print t_settle
.endc
.end
