# ldo_seq to sky130_fd_sc_hd, run from the project root as
# TMPDIR=/tmp yosys -c scripts/synth_seq.tcl
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep abc on plain logic cells. The lpflow isolation and retention cells and
# the fill-like probe cells are meant for power-gated flows.
set dont_use {*lpflow* *probe* *sdlclkp* *clkdlybuf* *dlygate* *dlymetal*}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

read_liberty -lib $liberty
read_verilog -sv rtl/ldo_seq.sv
hierarchy -check -top ldo_seq
synth -flatten -top ldo_seq

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean
hierarchy -check -top ldo_seq
check -assert
stat -liberty $liberty

file mkdir build/seq
write_verilog -noattr -noexpr -nohex -nodec build/seq/ldo_seq.v
write_json build/seq/ldo_seq.json
