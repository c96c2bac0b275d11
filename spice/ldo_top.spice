* bedrock-rail top level (hand-written)

.include ../build/seq/ldo_seq.spice

* Analog core. FB leaves the divider as FB and enters the error amplifier
* as FB_EA, so that the loop bench can break the loop at that one wire;
* ldo_top joins the two.
.subckt ldo_core VDD VSS VDDL VREF OUT PD CLK PGOOD FB FB_EA

* power-down level shift and bias
xls VDDL VDD VSS PD PD_HV PDB_HV ldo_ls
xbias VDD VSS PD_HV PDB_HV VBP ldo_bias

* regulation loop
xss VDD VSS VBP PD_HV RAMP ldo_softstart
xea VDD VSS VBP VREF RAMP FB_EA EA_OUT ldo_ea
xbuf VDD VSS VBP EA_OUT GATE ldo_buf
xpass VDD GATE OUT VSS ldo_pass
xdiv OUT PGTAP FB VSS ldo_div
xcout OUT VSS ldo_cout
xclamp PD_HV GATE EA_OUT OUT VSS ldo_clamp

* power-good
xpg VDDL VSS CLK PGTAP VREF PGOOD ldo_pgcomp

* Wire loads between the blocks, the routing's share of each net in the
* macro's capacitance extraction (macro net less its leaves' ports). They are
* named cw_ so that the macro's LVS reference can leave them out.
cw_gate GATE VSS 15f
cw_ea EA_OUT VSS 13f
cw_fb FB VSS 9f
cw_fbea FB_EA VSS 8f
cw_pgtap PGTAP VSS 3f
cw_vbp VBP VSS 45f
cw_vref VREF VSS 50f
cw_ramp RAMP VSS 20f
cw_pdhv PD_HV VSS 37f
cw_pdbhv PDB_HV VSS 9f
.ends ldo_core

.subckt ldo_top VDD VSS VDDL VREF OUT PD CLK RESET_N READY PGOOD
xcore VDD VSS VDDL VREF OUT PD CLK PGOOD FB FB ldo_core
xseq VDDL VSS CLK RESET_N PD PGOOD READY ldo_seq
cw_pgood PGOOD VSS 49f
cw_ready READY VSS 4f
.ends ldo_top
