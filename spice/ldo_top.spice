* bedrock-rail top level (hand-written)

.include ../build/seq/ldo_seq.spice

* Analog core. FB leaves the divider as FB and enters the error amplifier
* as FB_EA, so that the loop bench can break the loop at that one wire;
* ldo_top joins the two.
.subckt ldo_core VDD VSS VDDL VREF OUT PD CLK PGOOD FB FB_EA REF_SEL REF_FAST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* power-down level shift and bias
xls VDDL VDD VSS PD PD_HV PDB_HV ldo_ls
xbias VDD VSS PD_HV PDB_HV VBP ldo_bias

* on-chip reference and the selector between it and the VREF pin; its
* controls come from the VDDL domain through level shifters of their own
xlssel VDDL VDD VSS REF_SEL SEL_HV SELB_HV ldo_ls
xlsfast VDDL VDD VSS REF_FAST FAST_HV FASTB_HV ldo_ls
xlstrim0 VDDL VDD VSS TRIM0 T0_HV T0B_HV ldo_ls
xlstrim1 VDDL VDD VSS TRIM1 T1_HV T1B_HV ldo_ls
xlstrim2 VDDL VDD VSS TRIM2 T2_HV T2B_HV ldo_ls
xlstrim3 VDDL VDD VSS TRIM3 T3_HV T3B_HV ldo_ls
xlstrim4 VDDL VDD VSS TRIM4 T4_HV T4B_HV ldo_ls
xref VDD VDDL VSS PD_HV PDB_HV REF_SEL SEL_HV SELB_HV FAST_HV FASTB_HV
+ T0_HV T0B_HV T1_HV T1B_HV T2_HV T2B_HV T3_HV T3B_HV T4_HV T4B_HV
+ VREF VREF_INT VREF_SEL ldo_ref

* regulation loop
xss VDD VSS VBP PD_HV RAMP ldo_softstart
xea VDD VSS VBP VREF_SEL RAMP FB_EA EA_OUT ldo_ea
xbuf VDD VSS VBP EA_OUT GATE ldo_buf
xpass VDD GATE OUT VSS ldo_pass
xdiv OUT PGTAP FB VSS ldo_div
xcout OUT VSS ldo_cout
xclamp PD_HV GATE EA_OUT OUT VSS ldo_clamp

* power-good
xpg VDDL VSS CLK PGTAP VREF_SEL PGOOD ldo_pgcomp

* Wire loads between the blocks, the routing's share of each net in the
* macro's capacitance extraction (macro net less its leaves' ports). They are
* named cw_ so that the macro's LVS reference can leave them out.
cw_gate GATE VSS 15f
cw_ea EA_OUT VSS 13f
cw_fb FB VSS 9f
cw_fbea FB_EA VSS 8f
cw_pgtap PGTAP VSS 3f
cw_vbp VBP VSS 45f
cw_vref VREF VSS 124f
cw_vrefsel VREF_SEL VSS 144f
cw_ramp RAMP VSS 20f
cw_pdhv PD_HV VSS 150f
cw_pdbhv PDB_HV VSS 69f
.ends ldo_core

.subckt ldo_top VDD VSS VDDL VREF OUT PD CLK RESET_N READY PGOOD REFSEL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VDD VSS VDDL VREF OUT PD CLK PGOOD FB FB REF_SEL REF_FAST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ldo_core
xseq VDDL VSS CLK RESET_N PD PGOOD REFSEL READY REF_SEL REF_FAST ldo_seq
cw_pgood PGOOD VSS 54f
cw_ready READY VSS 4f
.ends ldo_top
