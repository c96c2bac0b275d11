v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 -340 0 0 {name=p4 lab=PGTAP}
C {devices/ipin.sym} 0 -320 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} 0 -300 0 0 {name=p6 lab=PGOOD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=XP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=PGTAP_IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {input pair, 5 V oxide for PGTAP at VDD in a fault, 4 um2 gate for offset} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=XN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VREF_IN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {input pair, matched to M1, same 5 V oxide} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ON}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=OP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=XP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {latch nmos, regeneration speed at ss_cold} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=OP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=ON}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=XN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VSS}
T {latch nmos, matched to M3} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l17 lab=ON}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 lab=OP}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 lab=VDDL}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=VDDL}
T {latch pmos, restores the high side} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l21 lab=OP}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l22 lab=ON}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l23 lab=VDDL}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=VDDL}
T {latch pmos, matched to M5} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 lab=ON}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 lab=VDDL}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=VDDL}
T {output reset, small to limit clock load} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=OP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 620 170 0 1 {name=l31 lab=VDDL}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=VDDL}
T {output reset} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l33 lab=XP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l35 lab=VDDL}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l36 lab=VDDL}
T {input pair drain reset, clears memory} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l39 lab=VDDL}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l40 lab=VDDL}
T {input pair drain reset} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M11 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l44 lab=VSS}
T {clocked tail, sized for 10 ns at ss_cold} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l45 lab=ONB}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l46 lab=ON}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l47 lab=VDDL}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l48 lab=VDDL}
T {buffer, equal load on ON and OP in either latch state} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l49 lab=ONB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=ON}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 lab=VSS}
T {buffer, minimum load} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l53 lab=OPB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=OP}
C {devices/lab_pin.sym} 620 370 0 1 {name=l55 lab=VDDL}
C {devices/lab_pin.sym} 620 400 0 1 {name=l56 lab=VDDL}
T {buffer, matched to M12} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l57 lab=OPB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 lab=OP}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l60 lab=VSS}
T {buffer, matched to M13} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l61 lab=SETB}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l62 lab=ONB}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l63 lab=VDDL}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l64 lab=VDDL}
T {buffer, restores active-low set} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l65 lab=SETB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l66 lab=ONB}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l68 lab=VSS}
T {buffer} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l69 lab=RSTB}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l70 lab=OPB}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l71 lab=VDDL}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l72 lab=VDDL}
T {buffer, restores active-low reset} 2260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l73 lab=RSTB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=OPB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l76 lab=VSS}
T {buffer} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=SETB}
C {devices/lab_pin.sym} 620 570 0 1 {name=l79 lab=VDDL}
C {devices/lab_pin.sym} 620 600 0 1 {name=l80 lab=VDDL}
T {set NAND} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 980 600 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l83 lab=VDDL}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l84 lab=VDDL}
T {set NAND} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l86 lab=SETB}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l87 lab=QMID}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l88 lab=VSS}
T {set NAND, SETB on top keeps QMID from undershooting VSS} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l89 lab=QMID}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l92 lab=VSS}
T {set NAND, series pair} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l94 lab=RSTB}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l95 lab=VDDL}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l96 lab=VDDL}
T {reset NAND} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 220 770 0 1 {name=l99 lab=VDDL}
C {devices/lab_pin.sym} 220 800 0 1 {name=l100 lab=VDDL}
T {reset NAND} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 580 800 0 0 {name=l102 lab=RSTB}
C {devices/lab_pin.sym} 620 830 0 1 {name=l103 lab=QBMID}
C {devices/lab_pin.sym} 620 800 0 1 {name=l104 lab=VSS}
T {reset NAND, RSTB on top keeps QBMID from undershooting VSS} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l105 lab=QBMID}
C {devices/lab_pin.sym} 980 800 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l108 lab=VSS}
T {reset NAND, series pair} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l109 lab=PGOOD}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l111 lab=VDDL}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l112 lab=VDDL}
T {output inverter, drives the sequencer input and wiring} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l113 lab=PGOOD}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l114 lab=QB}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l116 lab=VSS}
T {output inverter} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l117 lab=PGTAP_IN}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l118 lab=VSS}
T {about 1 pF, equal to C2 behind an equal resistor, so the kickback stays common mode} 2260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 0 {name=l119 lab=VREF_IN}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l120 lab=VSS}
T {about 1 pF, absorbs the input pair's kickback charge behind R2} 260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R1[7:1] W=1 L=21.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l121 lab=PGTAP,PGTAP_SEG[6:1]}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l122 lab=PGTAP_SEG[6:1],PGTAP_IN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l123 lab=VSS}
T {50 kohm as seven straight segments, as drawn, matched to R2;
the 21.3 um segments make up for the seven heads} 660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R2[7:1] W=1 L=21.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l124 lab=VREF,VREF_SEG[6:1]}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l125 lab=VREF_SEG[6:1],VREF_IN}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l126 lab=VSS}
T {50 kohm: with C2 it keeps the kickback off the VREF pin,
which the error amplifier shares (under 1 mV left at the pin)} 1060 940 0 0 0.2 0.2 {}
T {StrongARM latch and NAND SR latch on VDDL, evaluates while CLK is high} 0 -480 0 0 0.3 0.3 {}
