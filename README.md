# bedrock-rail

bedrock-rail is a 1.5 V low-dropout regulator hard macro on SKY130 for the LNA of a radio. It runs from the 3.3 V rail that the baseband logic shares, so its main job is to keep that rail's switching ripple off the LNA: at least 20 dB of supply rejection at 1 MHz with 8 mA of load. The pass device is a 5 V NMOS source follower whose source is the output, so supply ripple reaches OUT only through the pass device's drain conductance and the few capacitances that bridge the supply to its gate. A radio power controller switches it off between bursts with PD, and a small sequencer raises READY once power-good has held for 16 clocks of the 32 MHz clock. With REFSEL high it follows its own trimmed bandgap (ldo_ref) instead of the VREF pin.

## Block diagram

```
 VDD 3.3 V --+------------+-------------+------------------------+
             |            |             | pull-up                | drain
          ldo_bias     ldo_ea        ldo_buf      GATE        ldo_pass (5 V NMOS,
          (beta mult.  PMOS pair,    PMOS source ----------->  isolated p-well = OUT,
           + start-up) NMOS mirror ->follower                  deep n-well = VDD)
             | VBP      ^  ^   ^  EA_OUT          ^              | source
             +----------+  |   | FB               | clamps       OUT --+-- ldo_cout (MIM)
             |  VREF_SEL --+   |                  |                    |
             |    ^        | RAMP                 |                    |
             |  ldo_ref: VREF pin (REFSEL low) or bandgap, 5-bit trim, 97 Hz filter
             |    ^ SEL, FAST, TRIM[4:0] through seven ldo_ls   |      |
             +-> ldo_softstart (one bias unit into 3.2 pF)             |
                           |   +---- FB tap <-----+------- ldo_div ----+ (res_high_po string,
                           |   +---- PG tap <------------- ldo_div       feed-forward MIM)
                           v   v
                      ldo_pgcomp (VDDL, StrongARM, 32 MHz) --PGOOD--> ldo_seq (hd cells) --> READY
                      (compares with VREF_SEL)           REFSEL --> latch --> SEL; window --> FAST
  PD --> ldo_ls --> PD_HV, PDB_HV: kill bias, reset RAMP, clamp GATE and EA_OUT, discharge OUT (ldo_clamp)
```

The soft start's ramp enters the error amplifier through a second input device beside the VREF device, so the lower of VREF and the ramp leads and the VREF pin drives only gates. REFSEL chooses the reference for both the amplifier and the comparator: low takes the VREF pin through a thin-oxide switch (the specification's configuration, in which ldo_ref draws nothing), high takes ldo_ref's trimmed bandgap. The sequencer latches REFSEL while PD is high or RESET_N is low, and with it high opens a bypass window across the reference's filter from 2.0 to 4.0 us after PD release, before it counts the 16 PGOOD samples. The ramp rises from one bias unit into 3.2 pF and passes VREF about 1.9 us after the bias starts at tt, so READY, which waits 16 clocks after PGOOD, comes once OUT has settled.

### Floorplan

The macro is 754.3 by 275.7 um (207,960 um2, aspect 2.74). Every pin is on the bottom edge, in the order of the ports table. Three rows of cells stand over a bottom channel, with routing channels (A and B) between the rows and one on the right, which takes CLK, PGOOD and VDDL up to the comparator. The on-chip reference stands in a column of its own on the right: the verticals of its inputs, the seven level shifters of SEL, FAST and TRIM stacked at a 21 um pitch with their outputs running straight into ldo_ref, and ldo_ref itself (372.9 by 231.7 um, of which its 97 Hz filter takes about 38 %):

```
 +-----------------------------------------------------------------------------+----------------------------------------+
 | ldo_div (resistor string,            | ldo_pgcomp  | ldo_softstart      |  |  tracks to ldo_ref's top-edge ports    |
 |  feed-forward MIM above it)          |             |                    | r| i  T4 ls +---------------------------+ |
 |== B: VDD, VSS (metal5); EA_OUT, GATE, VBP, RAMP, VREF_SEL, FB ==========| i| n  T3 ls | ldo_ref: core resistors   | |
 | ldo_buf        | ldo_clamp | ldo_ea (pair, MIMs, mirror) | ldo_ls        | g| p  T2 ls |  and PNPs, amplifier,     | |
 |== A: VDD, VSS (metal5); GATE, VBP, PD_HV, PDB_HV, PD, VDDL, VREF_SEL ===| h| u  T1 ls |  switches | filter RF and  | |
 | ldo_pass  | ldo_cout     | ldo_bias        | ldo_seq (routed)           | t| t  T0 ls |  selector | MOS capacitor  | |
 |                                                                         |  | s FAST ls|                           | |
 |== bottom: VSS bus, divider sense, VREF, VDDL, logic return, CLK, PGOOD ===|  | SEL ls +---------------------------+ |
 +-VDD--VSS--VDDL--VREF-------OUT--------------PD--CLK--RESET_N--READY--PGOOD--REFSEL---TRIM0..4----------------------------+
```

VDD and OUT reach ldo_pass on 8 um metal4 straps at its two sides. The divider's top is joined to OUT at the OUT pin by a wire of its own up the left side, so the strap's drop is inside the loop. The analog cells and the sequencer return to the one VSS pin on separate metal, and a substrate ring runs round the whole macro.

## Results

Every analog cell is drawn, and the macro is assembled from them and the sequencer's routed layout. The whole-circuit benches run every cell's extracted netlist inside the hand-written top level, with the sequencer as the routed block's own netlist (standard cells from the kit's SPICE models) and the wire loads between the blocks sized from the macro's extraction. Every figure below is from `signoff run signoff/ldo.toml` in the clean-clone CI run of 2026-12-25 (commit 72b3437; SIGNOFF OPEN, with the model's PSRR at ff_hot and the reference mode's noise at ff_hot in `signoff/pending`), read from its `spec/values.csv`, except the rows marked "previous run" and the project rows of our own below the first table, which come from the last run before the on-chip reference was added (SIGNOFF PASS). The reference mode's table and ldo_ref's rows come from `signoff sim` runs of the same benches on the same day. "All drawn" marks a figure simulated with all eleven cells extracted. The output voltage and the power-good threshold are over 10 fixed-seed mismatch samples.

| Figure | Specification | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| Output voltage, 0 to 8 mA | 1.455 to 1.545 V | 1.4972 to 1.5022 V | 1.4974 to 1.5022 V | 1.4971 to 1.5025 V | all drawn |
| PSRR at 1 MHz, 8 mA | at least 20 dB | 30.1 dB | 28.4 dB | 31.3 dB | all drawn |
| PSRR at 10 kHz, 8 mA (stretch) | at least 50 dB | 70.8 dB | 68.9 dB | 70.2 dB | all drawn |
| Undershoot, 0.5 to 8 mA in 100 ns | at most 120 mV | 87.2 mV | 77.1 mV | 92.2 mV | all drawn |
| Overshoot on release, 8 to 0.5 mA in 100 ns (previous run) | no row | 124.8 mV | 112.7 mV | 127.1 mV | all drawn |
| READY after PD release, 8 mA | at most 10 us | 3.89 us | 5.39 us | 2.79 us | all drawn, whole circuit |
| OUT within 2 % after PD release, 8 mA | at most 10 us | 3.42 us | 4.99 us | 2.29 us | all drawn, whole circuit |
| OUT after wake, 8 mA | 1.455 to 1.545 V | 1.4990 V | 1.4992 V | 1.4989 V | all drawn, whole circuit |
| Quiescent current, no load | at most 120 uA (tt) | 109.1 uA | | | all drawn |
| Power-down current | at most 1 uA (ff_hot) | | | 0.101 uA | all drawn |
| Phase margin, worst of 0, 0.5 and 8 mA | at least 45 deg | 57.2 deg | 64.3 deg | 50.8 deg | all drawn |
| Gain margin, worst of 0, 0.5 and 8 mA | at least 10 dB | 17.4 dB | 19.1 dB | 17.2 dB | all drawn |
| Crossover at 0 / 0.5 / 8 mA (previous run) | | 2.47 / 2.66 / 2.66 MHz | 2.01 / 2.10 / 2.10 MHz | 3.05 / 3.38 / 3.38 MHz | all drawn |
| Bias reference after a 10 us supply ramp | at least 0.5 uA | 1.94 uA | 1.25 uA | 2.93 uA | all drawn |
| Output noise, 100 Hz to 1 MHz, 8 mA (stretch) | at most 60 uVrms | 34.4 uVrms | 33.9 uVrms | 34.2 uVrms | all drawn |
| Model PSRR at 1 MHz against the transistors | within 3 dB | 2.55 dB | 2.46 dB | 3.02 dB (missed, pending) | model and all drawn |
| Sequencer bench failures, RTL and gate netlist | 0 | 0 | | | logic simulation |
| Sequencer setup / hold slack, slow and fast corners alone, 5 % derate | at least 0 ns | 21.23 / 0.18 ns | | | OpenROAD flow, `seq_flow` |
| Sequencer routing DRC and antenna violations | 0 | 0 | | | OpenROAD flow, `seq_flow` |

The release overshoot is printed by the step bench but held to no row, because the specification gives the LNA no maximum supply voltage to take a limit from.

Project rows of our own, from the same run:

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| OUT when READY rises, 8 mA | at least 1.47 V | 1.4989 V | 1.4970 V | 1.4992 V | all drawn |
| OUT when READY rises, no load | at least 1.47 V | 1.4998 V | 1.4982 V | 1.5005 V | all drawn |
| OUT when READY rises after a 100 ns PD pulse, no load | at least 1.47 V | 1.4999 V | 1.4982 V | 1.5005 V | all drawn |
| VREF pin's largest move behind 10 kohm during a wake, 8 mA | at most 5 mV | 2.55 mV | 2.00 mV | 3.00 mV | all drawn, lumped top-level wiring |
| The same, no load | at most 5 mV | 2.99 mV | 2.46 mV | 4.01 mV | all drawn, lumped top-level wiring |
| The same, after a 100 ns PD pulse, no load | at most 5 mV | 2.48 mV | 1.89 mV | 3.00 mV | all drawn, lumped top-level wiring |
| READY falls during 8 to 0.5 to 8 mA cycling | 0 | 0 | 0 | 0 | all drawn |
| Peak of OUT in a no-load wake | at most 1.60 V | 1.5000 V | 1.4999 V | 1.5005 V | all drawn |
| Peak of the power-good tap in a no-load wake | at most 1.35 V | 1.2633 V | 1.2631 V | 1.2637 V | all drawn |
| Soft-start ramp at the end of a 100 ns PD pulse | -0.1 to 0.1 V | -7.0 mV | -5.8 mV | -8.5 mV | all drawn |
| Peak of OUT after a 100 ns PD pulse, no load | at most 1.60 V | 1.5000 V | 1.4999 V | 1.5005 V | all drawn |
| Bias reference after VDD dips to 0.5 V, PD low | at least 0.5 uA | 1.94 uA | 1.25 uA | 2.93 uA | all drawn |
| OUT after VDDL ramps up with PD and RESET_N low, 8 mA | 1.455 to 1.545 V | 1.4990 V | 1.4992 V | 1.4989 V | all drawn |
| VDD current with VDDL at 0 V | at most 1 uA | 0.0018 uA | 0.0005 uA | 0.095 uA | all drawn |
| Lowest VDD pin voltage holding OUT within 1 %, 8 mA | at most 3.0 V | 2.416 V | 2.524 V | 2.315 V | all drawn |
| Move of OUT across 3.135 to 3.465 V, 8 mA | at most 4.5 mV | 0.057 mV | 0.050 mV | 0.083 mV | all drawn |
| Move of OUT from no load to 8 mA, DC | at most 4.5 mV | 0.90 mV | 0.66 mV | 1.23 mV | all drawn |
| OUT at which PGOOD rises, 10 mismatch samples | 1.40 to 1.455 V | 1.4194 to 1.4410 V | | | all drawn |
| PGOOD with OUT at 1.35 V | at most 0.2 V | 0.0 V | 0.0 V | 0.0000 V | all drawn |
| VREF pin's largest move within one clock period | at most 2 mV | 0.58 mV | 0.41 mV | 0.83 mV | all drawn, lumped top-level wiring |
| Divider share of the output noise | at least 1 uV | 9.7 uV | 8.8 uV | 10.0 uV | all drawn |
| Model's own phase margin, worst of 0, 0.5 and 8 mA | at least 45 deg | 56.5 deg | 64.4 deg | 49.6 deg | model |
| Model against transistors, phase margin at the worst load | at most 3 deg | 0.96 deg | 0.41 deg | 1.44 deg | model and all drawn |
| Lowest OUT in the 200 us record while READY is high and PD low | 1.455 to 1.545 V | 1.4742 V | | | model |
| Longest READY time in the 200 us record | at most 10 us | 2.45 us | | | model and sequencer RTL |

On the assembled macro's extraction, the clock (directly and through PGOOD) and PDB_HV couple onto the VREF pin, which then fails both the 2 mV and the 5 mV rows in brief kicks at each clock edge and at PD release.

The on-chip reference's mode (REFSEL high), project rows from the same run. The trimmed rows hold 10 mismatch samples, each trimmed at 27 C by the `trim` bench and judged at -40 and 85 C at every corner; the untrimmed spread is printed beside them.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| Trimmed reference at -40 and 85 C | 1.194 to 1.206 V | 1.1949 to 1.2046 V | 1.1948 to 1.2052 V | 1.1949 to 1.2041 V | all drawn |
| Untrimmed reference, code 16, 27 C (printed) | 1.176 to 1.224 V | 1.1769 to 1.2100 V | 1.1768 to 1.2114 V | 1.1768 to 1.2092 V | all drawn |
| Trim codes found | 1 to 30 | 13 to 26 | 13 to 26 | 14 to 26 | all drawn |
| OUT at 0 and 8 mA, trimmed, -40 and 85 C | 1.485 to 1.515 V | 1.4937 to 1.5075 V | 1.4935 to 1.5082 V | 1.4933 to 1.5070 V | all drawn |
| PSRR at 1 MHz, 8 mA | at least 20 dB | 33.1 dB | 30.6 dB | 34.9 dB | all drawn |
| Output noise, 100 Hz to 1 MHz, 8 mA, reference included | at most 60 uVrms | 42.7 uVrms | 41.7 uVrms | 72.8 uVrms (missed, pending) | all drawn |
| READY after PD release, cold start, 8 mA | at most 10 us | 4.54 us | 5.39 us | 4.76 us | all drawn, whole circuit |
| OUT within 2 % after PD release, cold start, 8 mA | at most 10 us | 3.41 us | 4.98 us | 2.78 us | all drawn, whole circuit |
| OUT when READY rises, cold start | at least 1.47 V | 1.4965 V | 1.4933 V | 1.4925 V | all drawn, whole circuit |
| READY after a 100 ns PD pulse, 8 mA | at most 10 us | 4.53 us | 5.25 us | 4.41 us | all drawn, whole circuit |
| OUT within 2 % after a 100 ns PD pulse | at most 10 us | 3.36 us | 4.85 us | 2.26 us | all drawn, whole circuit |
| OUT when READY rises after the pulse | at least 1.47 V | 1.4966 V | 1.4932 V | 1.4925 V | all drawn, whole circuit |
| Filter capacitor's largest move through the pulse and wake | at most 5 mV | 1.66 mV | 1.98 mV | 1.76 mV | all drawn, whole circuit |
| Move of OUT while REFSEL drops for 0.3 us, running | at most 1 mV | 0.032 mV | 0.150 mV | 0.037 mV | all drawn, whole circuit |
| READY falls while REFSEL drops, running | 0 | 0 | 0 | 0 | all drawn, whole circuit |
| Reference after a 10 us supply ramp / after a brown-out to 0.5 V | at least 1.14 V | 1.1988 / 1.1988 V | 1.1970 / 1.1970 V | 1.1958 / 1.1958 V | all drawn |
| Quiescent current, no load | at most 130 uA (tt) | 120.9 uA | | | all drawn |
| Power-down current | at most 1 uA | 0.0021 uA | 0.0006 uA | 0.101 uA | all drawn |

The noise at ff_hot is the one row of the mode not met: ngspice reads the reference selector's two fully-on thin-oxide switches, which pass no current, at about six times the thermal noise of their 1.6 kohm on-resistance there (40 and 38 uV at OUT against 6.8 uV each at tt); it stands in `signoff/pending`. The model covers the VREF pin's mode only.

The drawn cells alone, from `signoff run signoff/ldo_analog.toml` on 2026-12-25 (DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, each cell's bench on its extracted netlist). Rows with mismatch samples run at tt.

| Cell | Figure | Limit | tt | ss_cold | ff_hot | Area |
| --- | --- | --- | --- | --- | --- | --- |
| ldo_ea | gain at 100 Hz | at least 40 dB | 52.4 dB | 53.3 dB | 51.0 dB | 4281 um2 |
| ldo_ea | unity-gain frequency | at least 2.5 MHz | 3.30 MHz | 2.62 MHz | 4.19 MHz | |
| ldo_buf | GATE slew, rising | at least 2.2 V/us | 34.2 V/us | 22.9 V/us | 49.1 V/us | 3863 um2 |
| ldo_bias | current of one bias unit | 1.0 to 3.5 uA | 1.99 uA | 1.33 uA | 2.98 uA | 2163 um2 |
| ldo_pass | Vgs at 8 mA less the kit device's | -10 to 10 mV | 0.00 mV | 0.60 mV | -0.59 mV | 3278 um2 |
| ldo_cout | capacitance at 1 MHz | 4.3 to 6.1 pF | 5.30 pF | 5.92 pF | 4.71 pF | 3523 um2 |
| ldo_div | FB ratio, 10 mismatch samples | 0.7984 to 0.8016 | 0.79987 to 0.80059 | | | 12210 um2 |
| ldo_div | PG ratio, 10 mismatch samples | 0.8404 to 0.8438 | 0.84194 to 0.84275 | | | |
| ldo_pgcomp | input offset at 32 MHz, 10 mismatch samples | -19.5 to 24 mV | -8.3 to 12.5 mV | | | 4249 um2 |
| ldo_softstart | ramp time from PD_HV release to 1.2 V | 1.2 to 4.0 us | 1.90 us | 2.00 us | 1.68 us | 1840 um2 |
| ldo_softstart | the same, 10 mismatch samples | 1.2 to 4.0 us | 1.75 to 2.18 us | | | |
| ldo_clamp | OUT discharge resistance, PD_HV high | 600 to 2000 ohm | 1004 ohm | 1045 ohm | 947 ohm | 161 um2 |
| ldo_clamp | GATE with 40 uA forced in, PD_HV high | at most 300 mV | 226 mV | 208 mV | 234 mV | |
| ldo_ls | PD to PD_HV delay, VDDL 1.62 V | at most 5 ns | 3.32 ns | 3.53 ns | 3.06 ns | 483 um2 |
| ldo_ls | the same, 10 mismatch samples | at most 5 ns | 3.30 to 3.36 ns | | | |
| ldo_ref | VREF_INT at code 16, untrimmed | 1.176 to 1.224 V | 1.1998 V | 1.1979 V | 1.1967 V | 86407 um2 |
| ldo_ref | filter capacitor's error at the bypass window's end, cold start | at most 0.5 % | 0.075 % | 0.050 % | 0.077 % | |
| ldo_ref | capacitor's largest move through a 100 ns PD pulse | at most 5 mV | 1.80 mV | 2.43 mV | 1.98 mV | |
| ldo_ref | noise at VREF_SEL, 100 Hz to 1 MHz | at most 35 uVrms | 22.1 uVrms | 21.9 uVrms | 23.2 uVrms | |
| ldo_ref | supply rejection at VREF_SEL, 1 MHz | at least 50 dB | 72.0 dB | 70.5 dB | 74.0 dB | |

The divider's schematic gives the same ratios at every corner with no mismatch (0.80000 and 0.84211); its units are equal, so only mismatch moves them. The comparator's offset limit is the power-good window (1.40 to 1.455 V of OUT) seen at PGTAP, less 0.1 % of divider ratio.

The assembled macro, from `signoff run signoff/ldo_macro.toml` on 2026-12-25 (SIGNOFF PASS: DRC clean in both decks, LVS matched against ldo_top with every leaf and the routed sequencer, LEF checked, 32 s):

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| OUT at 0 and 8 mA, extracted macro | 1.455 to 1.545 V | 1.4990 to 1.4999 V | 1.4992 to 1.4998 V | 1.4989 to 1.5001 V |

Drawing the rest of the cells and assembling the macro moved the binding figures by little. Against the last run with only ldo_ea, ldo_buf, ldo_bias, ldo_pass and ldo_cout drawn, PSRR at 1 MHz rose by 0.23 to 0.26 dB (the 15 fF of routing on GATE), the no-load phase margin fell by 0.3 to 0.4 degrees, READY came 0.09 to 0.10 us later (the drawn soft start's ramp is 4 % slower) and the output's mismatch spread widened to 1.4958 to 1.5031 V with the divider's own mismatch on its drawn units. The undershoot, the quiescent and power-down currents and the noise did not move at the printed precision. ldo_cout's reading includes 0.22 pF of MIM plate overlap that Magic counts twice; the design notes give the margins without it (`make plates`) and with the pass device's full well junctions (`make junctions`). The corner crossings (ff at 3.135 V and 85 C, ss at 3.465 V and -40 C, and resistors and capacitors at the corner opposite the transistors) in `doc/crossings.rst` were run with every cell of the regulator drawn, before the on-chip reference was added, and every row was met.

The datasheet (`doc/datasheet.rst`) gives every figure with its curves, the model's agreement and the 200 us record. Everything not built yet and the one check that signoff could not run are listed in `signoff/pending`. The whole regulator waking from power-down at tt is shown below (`signoff run`, wake bench), then the macro (`make macro-plot`).

![Wake at tt](doc/wake_tt.png)

![The macro: every drawn cell and the routed sequencer](doc/macro_layout.png)

## Building and signing off

```
make            # checks the tools, installs matplotlib and pytest if missing, builds every netlist,
                # the routed sequencer, the drawn cells and the macro with its LEF, and runs a wake at tt
make check      # the same set-up and build, the unit tests, then `signoff run` on every configuration in signoff/
```

These two commands do all the set-up that a fresh clone needs on a machine with the EDA tools. Both start with `make deps`, which stops with the name of any missing tool (ngspice with its XSPICE code models, xschem, Magic, Netgen, OpenVAF, Yosys, Icarus Verilog, KLayout, OpenROAD, `signoff`, patch) or a missing SKY130 PDK under `$PDK_ROOT`, and installs the Python packages that the plots and tests import (matplotlib, pytest) with pip when they are absent. The sequencer's flow also needs the OpenROAD flow under `$FLOW_HOME`; `make` runs it once for the routed block that the macro places and the benches simulate. `make check` is the test command that CI (`.ci/run`) calls, and `signoff` is the project's sign-off tool, which runs every bench at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints first.

Other targets, outside CI:

```
make crossings  # the corner crossings into doc/crossings.rst
make plates     # loop at ff_hot and psrr at ss_cold without the double-counted MIM plate overlap
make junctions  # psrr at every corner with the pass device's full well junction capacitance
make plots      # the datasheet's curves from the last sign-off run
make macro-plot # doc/macro_layout.png from the built macro (needs PYTHON_EXE with the klayout module)
make reference-plot  # doc/reference.png: the on-chip reference against temperature and its trim codes
```

On 8 cores the whole `.ci/run` on a clean clone took 1893 s (2026-12-25, commit 72b3437; exit 0: SIGNOFF OPEN on the regulator with its two pending rows, SIGNOFF PASS on the drawn cells and the macro), over the 30 minutes aimed at. The regulator's rows took 1500 s and its four planted faults 189 s; the drawn cells' configuration took about 100 s and the macro's about 70 s. A low-priority job for the reference's plot shared the machine, the clone had no lock beside it, so the lock was not compared in that run, and its trim rows ran at tt only; they now run at every corner, which adds about 120 invocations of about 4 s. Before the on-chip reference, the same run took 1355 s. The five whole-circuit wakes at three corners set the time: each 15 us wake takes about 11 minutes on one core with the reference's extraction and the larger sequencer (design notes, On-chip reference).

## Ports

Every pin sits on the macro's bottom edge (y = 0 to 1 um), from left to right in the order of this table.

| Port | Direction | Domain | Use | Pin |
| --- | --- | --- | --- | --- |
| VDD | supply | 3.3 V | 3.135 to 3.465 V, shared with the logic | metal4, x 3.0 to 11.0 um |
| VSS | supply | | ground | metal4, x 17.0 to 25.0 um |
| VDDL | supply | 1.8 V | logic supply, 1.62 to 1.98 V; without it the macro stays powered down | metal3, x 29.5 to 31.5 um |
| VREF | input | analog | 1.2 V reference, driven through 10 kohm | metal3, x 35.5 to 36.5 um |
| OUT | output | 1.5 V | 0 to 8 mA into the LNA and its 20 pF | metal4, x 70.6 to 78.6 um |
| PD | input | VDDL | power-down, active high, acts without the clock | metal3, x 234.3 to 235.3 um |
| CLK | input | VDDL | 32 MHz | metal3, x 241.2 to 242.2 um |
| RESET_N | input | VDDL | sequencer reset, active low. Hold it low, or PD high, until VDDL is within its range. The sequencer has no power-on reset, so READY and the REFSEL latch power up undefined otherwise. | metal3, x 248.1 to 249.1 um |
| READY | output | VDDL | high once PGOOD has held for 16 clocks after wake (on the on-chip reference, also once its filter's bypass window has ended), cleared only by PD or RESET_N | metal3, x 255.0 to 256.0 um |
| PGOOD | output | VDDL | power-good (OUT above 95 % of nominal), latched every clock | metal3, x 261.9 to 262.9 um |
| REFSEL | input | VDDL | reference select: low takes the VREF pin, high the on-chip reference; taken while PD is high or RESET_N is low | metal3, x 268.8 to 269.8 um |
| TRIM0 | input | VDDL | on-chip reference trim code, bit 0 (static) | metal3, x 320.8 to 321.8 um |
| TRIM1 | input | VDDL | trim code, bit 1 | metal3, x 322.3 to 323.3 um |
| TRIM2 | input | VDDL | trim code, bit 2 | metal3, x 323.8 to 324.8 um |
| TRIM3 | input | VDDL | trim code, bit 3 | metal3, x 325.3 to 326.3 um |
| TRIM4 | input | VDDL | trim code, bit 4 | metal3, x 326.8 to 327.8 um |

## Integrating the macro

A chip team places the macro from these views, each checked against the ports table above by `tests/test_macro_views.py`:

| View | Where | Notes |
| --- | --- | --- |
| LEF abstract | build/layout/ldo_top.lef, written by Magic from the macro (`make layout`) | CLASS BLOCK, 754.3 by 275.7 um, every pin on the bottom edge, the rest of the cell an obstruction |
| GDS | build/layout/ldo_top.gds (`make layout`) | every leaf and the routed sequencer, built from source, never committed |
| xschem symbol | xschem/ldo_top.sym | pins in the order of the ports table, for a chip's schematic |
| Verilog stub | macro/ldo_top.v | a black box, with VDD, VSS and VDDL under USE_POWER_PINS; TRIM as five scalar pins, TRIM0 the least significant |
| SPICE | spice/ldo_top.spice with the leaves' netlists | the macro's LVS reference is built from it by `make macro-schematic` |

VDD and OUT are rated for 8 mA with room to spare: their 8 um metal4 straps carry 1 mA per um against the kit's 6.8 mA per um. At 8 mA the straps drop 2.2 mV from the VDD pin to the far end of ldo_pass's drain bus and 2.2 mV from the far end of its source bus to the OUT pin (3.7 mV each to the farthest finger, with ldo_pass's own metal). The output side is inside the loop, because the divider senses OUT at the pin, and the supply side adds to the dropout. The sequencer's clock pin drives its twelve flops directly, because a block this small needs no clock tree and the tree's buffers nearly doubled the time of the whole-circuit transients, and its outputs leave unbuffered. REFSEL and TRIM belong to the VDDL domain and are level-shifted inside the macro; without VDDL the macro stays powered down, whatever they read. TRIM is static: set it before the first PD release with REFSEL high, from the code found for the part at 27 C (the `trim` bench shows the search).

## Layout of the repository

| Path | Contents |
| --- | --- |
| xschem/ | leaf-cell schematics and the macro's symbol |
| layout/ | one Magic script per drawn cell, and ldo_top.tcl, which assembles the macro and writes its LEF |
| macro/ | the macro's Verilog stub |
| crossings/ | the configuration of the corner crossings, kept out of CI |
| model/ | the Verilog-A model, its fit, its bench and the 200 us record |
| spice/ldo_top.spice | hand-written top level (ldo_core and ldo_top) |
| rtl/ | the sequencer and its self-checking testbench |
| benches/ | one ngspice deck per bench, the sequencer's bench script, the trim search (trim.py) and the noise post-script |
| scripts/ | gate netlist to SPICE, crossings, burst generator, plots (the reference's too), and the plate-overlap and junction checks |
| flow/ | the sequencer's stock OpenROAD flow configuration and its run script |
| signoff/ | the sign-off configurations (whole regulator, drawn cells and the macro), the locked limits and the pending list |
| tests/ | unit tests, cases/ and faults/ |
| doc/ | design review, design notes, corner crossings and plots |
