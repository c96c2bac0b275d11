* bedrock-rail wake_pulse: 100 ns PD pulse while running, no load, clock held still
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 PWL(0 0 1u 0 1.001u {vddl} 1.1u {vddl} 1.101u 0)
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50
VRST rst_src 0 {vddl}
RRST rst_src RESET_N 100

XDUT VDD 0 VDDL VREF OUT PD CLK RESET_N READY PGOOD ldo_top

.nodeset v(xdut.xcore.xbias.nb)=1.0 v(xdut.xcore.vbp)=2.1

* LNA switched off: only its capacitance stays
CLNA OUT 0 20p

.control
save v(out) v(xdut.xcore.vref_ss)
tran 1n 16u
meas tran vrefss_min min v(xdut.xcore.vref_ss) from=1.05u to=1.12u
meas tran vout_dip min v(out) from=1u to=16u
meas tran vout_peak max v(out) from=1.1u to=16u
meas tran vout avg v(out) from=15.5u to=16u
let lower = 0.98*vout
meas tran last_out when v(out)=$&lower rise=last from=1.1u
let t_settle = (last_out - 1.101u)*1e6
print t_settle
.endc
.end
