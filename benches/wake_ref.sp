* bedrock-rail wake_ref: cold wake on the on-chip reference at 8 mA, then a REFSEL change while running
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8 trim=16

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

* REFSEL high, dropped for 0.3 us at 7.6 us while running; TRIM from trim
VSEL sel_src 0 PWL(0 {vddl} 7.6u {vddl} 7.601u 0 7.9u 0 7.901u {vddl})
RSEL sel_src REFSEL 100
VTRIM0 TRIM0 0 {vddl*(trim - 2*floor(trim/2))}
VTRIM1 TRIM1 0 {vddl*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 TRIM2 0 {vddl*(floor(trim/4) - 2*floor(trim/8))}
VTRIM3 TRIM3 0 {vddl*(floor(trim/8) - 2*floor(trim/16))}
VTRIM4 TRIM4 0 {vddl*(floor(trim/16) - 2*floor(trim/32))}

XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD REFSEL TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 ldo_top

* cold: the reference's filter capacitor starts empty
.ic v(xdut.xcore.vref_int)=0

CLNA OUT 0 20p
BLNA OUT 0 I = 8m*tanh(v(out)/0.15)
CREADY READY 0 10f

.control
save v(out) v(ready) v(vddl) v(xdut.xcore.vref_int)
* ngspice's default tolerances, as in the wake bench
tran 0.25n 8.2u 0 0.5n
let t_release = 0.5u
let threshold = v(vddl)[0]/2

* The final value is the mean 6.5 to 7 us after release. An output that is
* outside the 2 % band around it at any time in that half microsecond has
* not settled, and reads 99 us.
meas tran ready_at when v(ready)=$&threshold rise=1 from=0.5u
let t_ready = (ready_at - t_release)*1e6
meas tran vout avg v(out) from=7u to=7.5u
let outside = abs(v(out) - vout) gt 0.02*vout
let late = vecmax(outside*(time lt 7.5u)*time)
let t_settle = (late - t_release)*1e6
if late gt 7u
  let t_settle = 99
end
meas tran vout_at_ready find v(out) at=$&ready_at
meas tran vref_int find v(xdut.xcore.vref_int) at=7.5u

* REFSEL low from 7.6 to 7.9 us: OUT and READY must not see it
let move = abs(v(out) - vout)*1000
meas tran refsel_move_mv max move from=7.6u to=8.2u
let high = v(ready) gt threshold
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let stamp = time[1,points-1]
let refsel_ready_falls = mean(before*(1 - after)*(stamp gt 7.6u))*(points - 1)

print t_ready
print t_settle
print refsel_ready_falls
.endc
.end
