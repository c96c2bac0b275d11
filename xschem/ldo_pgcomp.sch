v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=PGTAP}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=PGOOD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=XP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=PGTAP}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {input pair, 5 V oxide for PGTAP at VDD in a fault, 4 um2 gate for offset} 140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=XN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {input pair, matched to M1, same 5 V oxide} 540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ON}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=XP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=OP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {latch nmos, regeneration speed at ss_cold} 940 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=OP}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l14 lab=XN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=ON}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
T {latch nmos, matched to M3} 1340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l17 lab=ON}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l18 lab=VDDL}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l19 lab=OP}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=VDDL}
T {latch pmos, restores the high side} 1740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l21 lab=OP}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l22 lab=VDDL}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l23 lab=ON}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=VDDL}
T {latch pmos, matched to M5} 2140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l25 lab=ON}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l26 lab=VDDL}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l27 lab=CLK}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l28 lab=VDDL}
T {output reset, small to limit clock load} 2540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l29 lab=OP}
C {devices/lab_pin.sym} 220 270 0 1 {name=l30 lab=VDDL}
C {devices/lab_pin.sym} 180 300 0 0 {name=l31 lab=CLK}
C {devices/lab_pin.sym} 220 300 0 1 {name=l32 lab=VDDL}
T {output reset} 140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l33 lab=XP}
C {devices/lab_pin.sym} 620 270 0 1 {name=l34 lab=VDDL}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=CLK}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=VDDL}
T {input pair drain reset, clears memory} 540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l38 lab=VDDL}
C {devices/lab_pin.sym} 980 300 0 0 {name=l39 lab=CLK}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=VDDL}
T {input pair drain reset} 940 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M11 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l44 lab=VSS}
T {clocked tail, sized for 10 ns at ss_cold} 1340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l45 lab=ONB}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l46 lab=VDDL}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 lab=ON}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l48 lab=VDDL}
T {buffer, equal load on ON and OP in either latch state} 1740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l49 lab=ONB}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l51 lab=ON}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l52 lab=VSS}
T {buffer, minimum load} 2140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l53 lab=OPB}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l54 lab=VDDL}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l55 lab=OP}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l56 lab=VDDL}
T {buffer, matched to M12} 2540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l57 lab=OPB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l59 lab=OP}
C {devices/lab_pin.sym} 220 600 0 1 {name=l60 lab=VSS}
T {buffer, matched to M13} 140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l61 lab=SETB}
C {devices/lab_pin.sym} 620 570 0 1 {name=l62 lab=VDDL}
C {devices/lab_pin.sym} 580 600 0 0 {name=l63 lab=ONB}
C {devices/lab_pin.sym} 620 600 0 1 {name=l64 lab=VDDL}
T {buffer, restores active-low set} 540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l65 lab=SETB}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 0 {name=l67 lab=ONB}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l68 lab=VSS}
T {buffer} 940 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l69 lab=RSTB}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l70 lab=VDDL}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l71 lab=OPB}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l72 lab=VDDL}
T {buffer, restores active-low reset} 1340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l73 lab=RSTB}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l75 lab=OPB}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l76 lab=VSS}
T {buffer} 1740 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l78 lab=VDDL}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l79 lab=SETB}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l80 lab=VDDL}
T {set NAND} 2140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l82 lab=VDDL}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l83 lab=QB}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l84 lab=VDDL}
T {set NAND} 2540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 220 930 0 1 {name=l86 lab=QMID}
C {devices/lab_pin.sym} 180 900 0 0 {name=l87 lab=SETB}
C {devices/lab_pin.sym} 220 900 0 1 {name=l88 lab=VSS}
T {set NAND, SETB on top keeps QMID from undershooting VSS} 140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l89 lab=QMID}
C {devices/lab_pin.sym} 620 930 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 580 900 0 0 {name=l91 lab=QB}
C {devices/lab_pin.sym} 620 900 0 1 {name=l92 lab=VSS}
T {set NAND, series pair} 540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l94 lab=VDDL}
C {devices/lab_pin.sym} 980 900 0 0 {name=l95 lab=RSTB}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l96 lab=VDDL}
T {reset NAND} 940 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l98 lab=VDDL}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l99 lab=Q}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l100 lab=VDDL}
T {reset NAND} 1340 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l102 lab=QBMID}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l103 lab=RSTB}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l104 lab=VSS}
T {reset NAND, RSTB on top keeps QBMID from undershooting VSS} 1740 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l105 lab=QBMID}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l108 lab=VSS}
T {reset NAND, series pair} 2140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l109 lab=PGOOD}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l110 lab=VDDL}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l111 lab=QB}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l112 lab=VDDL}
T {output inverter, drives the sequencer input and wiring} 2540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l113 lab=PGOOD}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l115 lab=QB}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l116 lab=VSS}
T {output inverter} 140 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=C1 W=18.7 L=18.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l117 lab=PGTAP}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l118 lab=VSS}
T {about 0.7 pF, so PGTAP carries the same total capacitance as VREF with its 0.3 pF EA load and the kickback stays common mode} 140 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C2 W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l119 lab=VREF}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l120 lab=VSS}
T {about 0.5 pF, absorbs the input-pair kickback charge so the VREF ripple stays small} 540 1560 0 0 0.15 0.15 {}
T {StrongARM latch and NAND SR latch on VDDL, evaluates while CLK is high} -400 -520 0 0 0.3 0.3 {}
