* bedrock-rail record: 200 us of bursty logic current on the supply, regulator model
* Runs in its own folder beside the fitted card ldo_model.lib, the compiled
* ldo_model.osdi, bursts.inc (scripts/make_bursts.py) and ldo_seq_cosim.vvp
* (model/ldo_seq_cosim.sv with rtl/ldo_seq.sv); model/record.py puts them there.
.param vdd=3.3 vddl=1.8
.temp 27
.include ldo_model.lib
.include bursts.inc

* supply shared with the logic
VSUP vsup 0 {vdd}
RSUP vsup VDD 1
XLOGIC VDD 0 logic_current
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

* power controller, clock and reset
XSCHEDULE pd_schedule 0 power_down
XWINDOW burst_window 0 burst_window
BPD pd_src 0 V = {vddl}*v(pd_schedule)
RPD pd_src PD 100
VCLK clk_src 0 PULSE(0 {vddl} 10n 1n 1n 14.625n 31.25n)
RCLK clk_src CLK 50
VRST rst_src 0 PWL(0 0 0.5u 0 0.501u {vddl})
RRST rst_src RESET_N 100

Nldo VDD 0 VREF OUT OUT PD PGOOD ldo_fit

* LNA at 8 mA; its current falls away as OUT collapses in power-down
CLNA OUT 0 20p
BLNA OUT 0 I = 8m*tanh(v(out)/0.15)

* sequencer RTL through Icarus
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["ldo_seq_cosim.vvp"]
AIN [CLK RESET_N PD PGOOD] [clk_d reset_n_d pd_d pgood_d] logic_in
ASEQ [clk_d reset_n_d pd_d pgood_d] [ready_d] sequencer
AOUT [ready_d] [READY] logic_out
CREADY READY 0 10f

.control
pre_osdi ldo_model.osdi
set num_threads=1
save v(vdd) v(out) v(pd) v(ready) v(burst_window) v(vddl)
* The ripple is below the default voltage tolerance at 1.5 V (1.5 mV), so
* reltol is tightened tenfold.
option reltol=1e-4
tran 10n 200u
let threshold = v(vddl)[0]/2

* an aborted transient still leaves vectors to measure
let points = length(time)
if time[points - 1] < 199.9u
  echo "error: the transient stopped early"
  quit 1
end

* ripple while the logic runs and READY is high
let window = (v(burst_window) gt 0.5)*(v(ready) gt threshold)
if vecmax(window) < 0.5
  echo "error: READY is never high during a burst"
  quit 1
end
let out_high = vecmax(v(out)*window - 10*(1 - window))
let out_low = vecmin(v(out)*window + 10*(1 - window))
let ripple_mv = (out_high - out_low)*1e3

* lowest OUT while READY is high and PD low
* READY is cleared by PD a few nanoseconds after the clamps pull OUT down,
* so the LNA's supply counts only while the regulator is commanded on.
let ready_high = (v(ready) gt threshold)*(v(pd) lt threshold)
let vout_min = vecmin(v(out)*ready_high + 10*(1 - ready_high))
echo "ripple_mv = $&ripple_mv"
echo "vout_min = $&vout_min"

* One wake per PD release. A failed meas keeps its old value, so each one
* starts from -1 and a wake without a READY rise before the next PD
* assertion stops the run.
let pd_high = v(pd) gt threshold
let releases = mean(pd_high[0,points-2]*(1 - pd_high[1,points-1]))*(points - 1) + 0.5
let wake = 1
while wake < releases
  let released_at = -1
  let asserted_at = -1
  let ready_at = -1
  meas tran released_at when v(pd)=$&threshold fall=$&wake > /dev/null
  meas tran asserted_at when v(pd)=$&threshold rise=$&wake > /dev/null
  meas tran ready_at when v(ready)=$&threshold rise=1 from=$&released_at > /dev/null
  if released_at < 0 | asserted_at < released_at | ready_at < released_at | ready_at > asserted_at
    echo "error: wake $&wake has no READY rise before PD is asserted again"
    quit 1
  end
  let ready_time = (ready_at - released_at)*1e6
  echo "ready_$&wake = $&ready_time"
  let wake = wake + 1
end
if wake < 2
  echo "error: no PD release in the record"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata record.csv v(vdd) v(out) v(pd) v(ready)
quit 0
.endc
.end
