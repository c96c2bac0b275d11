v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 300 120 300 {}
L 4 -120 -140 -120 300 {}
L 4 120 -140 120 300 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VDD dir=inout}
L 4 -140 -120 -120 -120 {}
T {VDD} -115 -126 0 0 0.2 0.2 {}
B 5 -2.5 317.5 2.5 322.5 {name=VSS dir=inout}
L 4 0 300 0 320 {}
T {VSS} -10 280 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDDL dir=inout}
L 4 -140 -80 -120 -80 {}
T {VDDL} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VREF dir=in}
L 4 -140 -40 -120 -40 {}
T {VREF} -115 -46 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=OUT dir=out}
L 4 120 -120 140 -120 {}
T {OUT} 115 -126 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PD dir=in}
L 4 -140 0 -120 0 {}
T {PD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=CLK dir=in}
L 4 -140 40 -120 40 {}
T {CLK} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=RESET_N dir=in}
L 4 -140 80 -120 80 {}
T {RESET_N} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=READY dir=out}
L 4 120 -80 140 -80 {}
T {READY} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=PGOOD dir=out}
L 4 120 -40 140 -40 {}
T {PGOOD} 115 -46 0 1 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=REFSEL dir=in}
L 4 -140 120 -120 120 {}
T {REFSEL} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=TRIM0 dir=in}
L 4 -140 160 -120 160 {}
T {TRIM0} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=TRIM1 dir=in}
L 4 -140 200 -120 200 {}
T {TRIM1} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=TRIM2 dir=in}
L 4 -140 240 -120 240 {}
T {TRIM2} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=TRIM3 dir=in}
L 4 -140 280 -120 280 {}
T {TRIM3} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=TRIM4 dir=in}
L 4 -140 320 -120 320 {}
T {TRIM4} -115 314 0 0 0.2 0.2 {}
