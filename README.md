# bedrock-rail

bedrock-rail is a 1.5 V low-dropout regulator hard macro on SKY130 for the LNA of a radio. It runs from the 3.3 V rail that the baseband logic shares, so its main job is to keep that rail's switching ripple off the LNA: at least 20 dB of supply rejection at 1 MHz with 8 mA of load. The pass device is a 5 V NMOS source follower whose source is the output, so supply ripple reaches OUT only through the pass device's drain conductance and the few capacitances that bridge the supply to its gate. A radio power controller switches it off between bursts with PD, and a small sequencer raises READY once power-good has held for 16 clocks of the 32 MHz clock.

## Block diagram

```
 VDD 3.3 V --+------------+-------------+------------------------+
             |            |             | pull-up                | drain
          ldo_bias     ldo_ea        ldo_buf      GATE        ldo_pass (5 V NMOS,
          (beta mult.  PMOS pair,    PMOS source ----------->  isolated p-well = OUT,
           + start-up) NMOS mirror ->follower                  deep n-well = VDD)
             | VBP      ^  ^   ^  EA_OUT          ^              | source
             +----------+  |   | FB               | clamps       OUT --+-- ldo_cout (MIM)
             |   VREF -----+   |                  |                    |
             |  (10 kohm)  | RAMP                 |                    |
             +-> ldo_softstart (one bias unit into 3.2 pF)             |
                           |   +---- FB tap <-----+------- ldo_div ----+ (res_high_po string,
                           |   +---- PG tap <------------- ldo_div       feed-forward MIM)
                           v   v
                      ldo_pgcomp (VDDL, StrongARM, 32 MHz) --PGOOD--> ldo_seq (hd cells) --> READY
  PD --> ldo_ls --> PD_HV, PDB_HV: kill bias, reset RAMP, clamp GATE and EA_OUT, discharge OUT (ldo_clamp)
```

The soft start's ramp enters the error amplifier through a second input device beside the VREF device, so the lower of VREF and the ramp leads and the VREF pin drives only gates. The ramp rises from one bias unit into 3.2 pF and passes VREF about 1.9 us after the bias starts at tt, so READY, which waits 16 clocks after PGOOD, comes once OUT has settled.

## Results

The error amplifier, the follower, the bias reference, the pass device and the output capacitor (ldo_ea, ldo_buf, ldo_bias, ldo_pass, ldo_cout) are drawn. Their extracted netlists run inside the schematic top level, with the divider, the soft start, the clamps, the level shifter, the comparator and the sequencer still from their schematics. Every figure below is from `signoff run signoff/ldo.toml` in the CI run of 2026-12-25 (SIGNOFF PASS), read from its `spec/values.csv` and bench logs. "Drawn cells" marks a figure simulated with the five drawn cells extracted. The output voltage and the power-good threshold are over 10 fixed-seed mismatch samples.

| Figure | Specification | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| Output voltage, 0 to 8 mA | 1.455 to 1.545 V | 1.4971 to 1.5009 V | 1.4971 to 1.5008 V | 1.4971 to 1.5011 V | drawn cells |
| PSRR at 1 MHz, 8 mA | at least 20 dB | 30.9 dB | 29.8 dB | 32.0 dB | drawn cells |
| PSRR at 10 kHz, 8 mA (stretch) | at least 50 dB | 71.9 dB | 71.1 dB | 70.8 dB | drawn cells |
| Undershoot, 0.5 to 8 mA in 100 ns | at most 120 mV | 86.9 mV | 76.6 mV | 91.9 mV | drawn cells |
| Overshoot on release, 8 to 0.5 mA in 100 ns | no row | 125.0 mV | 112.8 mV | 127.3 mV | drawn cells |
| READY after PD release, 8 mA | at most 10 us | 3.79 us | 5.29 us | 2.70 us | drawn cells, whole circuit |
| OUT within 2 % after PD release, 8 mA | at most 10 us | 3.34 us | 4.88 us | 2.23 us | drawn cells, whole circuit |
| OUT after wake, 8 mA | 1.455 to 1.545 V | 1.4990 V | 1.4992 V | 1.4989 V | drawn cells, whole circuit |
| Quiescent current, no load | at most 120 uA (tt) | 109.1 uA | | | drawn cells |
| Power-down current | at most 1 uA (ff_hot) | | | 0.095 uA | drawn cells |
| Phase margin at 0 / 0.5 / 8 mA | at least 45 deg | 57.8 / 73.6 / 75.8 deg | 65.1 / 77.3 / 78.7 deg | 51.4 / 69.7 / 72.9 deg | drawn cells |
| Gain margin at 0 / 0.5 / 8 mA | at least 10 dB | 18.2 / 25.6 / 29.6 dB | 18.7 / 26.7 / 31.4 dB | 17.0 / 24.4 / 28.2 dB | drawn cells |
| Crossover at 0 / 0.5 / 8 mA | | 2.46 / 2.65 / 2.65 MHz | 2.00 / 2.09 / 2.09 MHz | 3.04 / 3.36 / 3.37 MHz | drawn cells |
| Bias reference after a 10 us supply ramp | at least 0.5 uA | 1.94 uA | 1.25 uA | 2.93 uA | drawn cells |
| Output noise, 100 Hz to 1 MHz, 8 mA (stretch) | at most 60 uVrms | 32.9 uVrms | 31.8 uVrms | 32.9 uVrms | drawn cells |
| Model PSRR at 1 MHz against the transistors | within 3 dB | 1.39 dB | 0.70 dB | 1.98 dB | model and drawn cells |
| Sequencer bench failures, RTL and gate netlist | 0 | 0 | | | logic simulation |
| Sequencer setup / hold slack, slow and fast corners alone, 5 % derate | at least 0 ns | 21.43 / 0.18 ns | | | OpenROAD flow, `seq_flow` |
| Sequencer routing DRC and antenna violations | 0 | 0 | | | OpenROAD flow, `seq_flow` |

The release overshoot is printed by the step bench but held to no row, because the specification gives the LNA no maximum supply voltage to take a limit from.

Project rows of our own, from the same run:

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| OUT when READY rises, 8 mA | at least 1.47 V | 1.4990 V | 1.4977 V | 1.4993 V | drawn cells |
| OUT when READY rises, no load | at least 1.47 V | 1.4999 V | 1.4983 V | 1.5005 V | drawn cells |
| OUT when READY rises after a 100 ns PD pulse, no load | at least 1.47 V | 1.4999 V | 1.4983 V | 1.5005 V | drawn cells |
| VREF pin's largest move behind 10 kohm during a wake, 8 mA | at most 5 mV | 2.57 mV | 2.08 mV | 2.99 mV | drawn cells |
| The same, no load | at most 5 mV | 3.03 mV | 2.42 mV | 4.03 mV | drawn cells |
| The same, after a 100 ns PD pulse, no load | at most 5 mV | 2.47 mV | 1.96 mV | 3.08 mV | drawn cells |
| READY falls during 8 to 0.5 to 8 mA cycling | 0 | 0 | 0 | 0 | drawn cells |
| Peak of OUT in a no-load wake | at most 1.60 V | 1.5000 V | 1.4999 V | 1.5006 V | drawn cells |
| Peak of the power-good tap in a no-load wake | at most 1.35 V | 1.2633 V | 1.2631 V | 1.2637 V | drawn cells |
| Soft-start ramp at the end of a 100 ns PD pulse | -0.1 to 0.1 V | -6.8 mV | -5.6 mV | -8.3 mV | drawn cells |
| Peak of OUT after a 100 ns PD pulse, no load | at most 1.60 V | 1.5000 V | 1.4999 V | 1.5006 V | drawn cells |
| Bias reference after VDD dips to 0.5 V, PD low | at least 0.5 uA | 1.94 uA | 1.25 uA | 2.93 uA | drawn cells |
| OUT after VDDL ramps up with PD low, 8 mA | 1.455 to 1.545 V | 1.4990 V | 1.4992 V | 1.4989 V | drawn cells |
| VDD current with VDDL at 0 V | at most 1 uA | 0.0018 uA | 0.0005 uA | 0.095 uA | drawn cells |
| Lowest VDD pin voltage holding OUT within 1 %, 8 mA | at most 3.0 V | 2.416 V | 2.524 V | 2.315 V | drawn cells |
| Move of OUT across 3.135 to 3.465 V, 8 mA | at most 4.5 mV | 0.057 mV | 0.050 mV | 0.082 mV | drawn cells |
| Move of OUT from no load to 8 mA, DC | at most 4.5 mV | 0.90 mV | 0.66 mV | 1.23 mV | drawn cells |
| OUT at which PGOOD rises, 10 mismatch samples | 1.40 to 1.455 V | 1.4156 to 1.4409 V | | | drawn cells |
| PGOOD with OUT at 1.35 V | at most 0.2 V | 0.0 V | 0.0 V | 0.0001 V | drawn cells |
| VREF pin's largest move within one clock period | at most 2 mV | 0.56 mV | 0.38 mV | 0.81 mV | drawn cells |
| Divider share of the output noise | at least 1 uV | 9.7 uV | 8.8 uV | 10.0 uV | drawn cells |
| Model's own phase margin, worst of 0, 0.5 and 8 mA | at least 45 deg | 57.0 deg | 64.8 deg | 50.1 deg | model |
| Model against transistors, phase margin at the worst load | at most 3 deg | 0.82 deg | 0.29 deg | 1.29 deg | model and drawn cells |
| Lowest OUT in the 200 us record while READY is high and PD low | 1.455 to 1.545 V | 1.4735 V | | | model |
| Longest READY time in the 200 us record | at most 10 us | 2.37 us | | | model and sequencer RTL |

The drawn cells alone, from `signoff run signoff/ldo_analog.toml` on 2026-12-25 (DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, each cell's bench on its extracted netlist):

| Cell | Figure | Limit | tt | ss_cold | ff_hot | Area |
| --- | --- | --- | --- | --- | --- | --- |
| ldo_ea | gain at 100 Hz | at least 40 dB | 52.4 dB | 53.3 dB | 51.0 dB | 4281 um2 |
| ldo_ea | unity-gain frequency | at least 2.5 MHz | 3.30 MHz | 2.62 MHz | 4.19 MHz | |
| ldo_buf | GATE slew, rising | at least 2.2 V/us | 34.3 V/us | 22.9 V/us | 49.2 V/us | 3863 um2 |
| ldo_bias | current of one bias unit | 1.0 to 3.5 uA | 1.99 uA | 1.33 uA | 2.98 uA | 2163 um2 |
| ldo_pass | Vgs at 8 mA less the kit device's | -10 to 10 mV | 0.00 mV | 0.60 mV | -0.59 mV | 3278 um2 |
| ldo_cout | capacitance at 1 MHz | 4.3 to 6.1 pF | 5.30 pF | 5.92 pF | 4.71 pF | 3523 um2 |

Drawing the output stage moved the binding figures by little. Against the same circuit with ldo_pass and ldo_cout from their schematics, PSRR at 1 MHz fell by 0.03 to 0.08 dB, the no-load phase margin by 0.7 to 0.8 degrees and the undershoot rose by at most 0.5 mV. ldo_cout's reading includes 0.22 pF of MIM plate overlap that Magic counts twice; the design notes give the margins without it (`make plates`) and with the pass device's full well junctions (`make junctions`). The corner crossings (ff at 3.135 V and 85 C, ss at 3.465 V and -40 C, and resistors and capacitors at the corner opposite the transistors) are in `doc/crossings.rst`, and every row held there.

The datasheet (`doc/datasheet.rst`) gives every figure with its curves, the model's agreement and the 200 us record. Everything not built yet and the one check that signoff could not run are listed in `signoff/pending`. The whole regulator waking from power-down at tt is shown below (`signoff run`, wake bench), then the drawn cells (`make core-plot`).

![Wake at tt](doc/wake_tt.png)

![Drawn cells: ldo_ea, ldo_buf, ldo_bias, ldo_pass, ldo_cout](doc/core_layout.png)

## Building and signing off

```
make            # checks the tools, installs matplotlib and pytest if missing, builds every netlist,
                # the gate-level sequencer and the drawn cells, and runs a wake at tt (build/plots/wake.png)
make check      # the same set-up and build, the unit tests, then `signoff run` on every configuration in signoff/
```

These two commands do all the set-up that a fresh clone needs on a machine with the EDA tools. Both start with `make deps`, which stops with the name of any missing tool (ngspice with its XSPICE code models, xschem, Magic, Netgen, OpenVAF, Yosys, Icarus Verilog, KLayout, `signoff`, patch) or a missing SKY130 PDK under `$PDK_ROOT`, and installs the Python packages that the plots and tests import (matplotlib, pytest) with pip when they are absent. The sequencer's flow also needs the OpenROAD flow under `$FLOW_HOME`. `make check` is the test command that CI (`.ci/run`) calls, and `signoff` is the project's sign-off tool, which runs every bench at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints first.

Other targets, outside CI:

```
make crossings  # the corner crossings into doc/crossings.rst
make plates     # loop at ff_hot and psrr at ss_cold without the double-counted MIM plate overlap
make junctions  # psrr at every corner with the pass device's full well junction capacitance
make plots      # the datasheet's curves from the last sign-off run
make core-plot  # doc/core_layout.png from the built layout (needs PYTHON_EXE with the klayout module)
```

On 8 cores the whole `.ci/run` on a clean clone took 852 to 979 s (three runs, 2026-12-25): the whole-regulator rows took 688 to 809 s and its four planted faults 136 to 144 s, with the five drawn cells extracted, the model, the record and the flow; the drawn cells' own configuration took under 20 s.

## Ports

| Port | Direction | Domain | Use |
| --- | --- | --- | --- |
| VDD | supply | 3.3 V | 3.135 to 3.465 V, shared with the logic |
| VSS | supply | | ground |
| VDDL | supply | 1.8 V | logic supply, 1.62 to 1.98 V; without it the macro stays powered down |
| VREF | input | analog | 1.2 V reference, driven through 10 kohm |
| OUT | output | 1.5 V | 0 to 8 mA into the LNA and its 20 pF |
| PD | input | VDDL | power-down, active high, acts without the clock |
| CLK | input | VDDL | 32 MHz |
| RESET_N | input | VDDL | sequencer reset, active low |
| READY | output | VDDL | high once PGOOD has held for 16 clocks after wake, cleared only by PD or RESET_N |
| PGOOD | output | VDDL | power-good (OUT above 95 % of nominal), latched every clock |

## Layout of the repository

| Path | Contents |
| --- | --- |
| xschem/ | leaf-cell schematics |
| layout/ | one Magic script per drawn cell (ldo_ea, ldo_buf, ldo_bias, ldo_pass, ldo_cout) |
| crossings/ | the configuration of the corner crossings, kept out of CI |
| model/ | the Verilog-A model, its fit, its bench and the 200 us record |
| spice/ldo_top.spice | hand-written top level (ldo_core and ldo_top) |
| rtl/ | the sequencer and its self-checking testbench |
| benches/ | one ngspice deck per bench, and the sequencer's bench script |
| scripts/ | gate netlist to SPICE, crossings, burst generator, plots, and the plate-overlap and junction checks |
| flow/ | the sequencer's stock OpenROAD flow configuration and its run script |
| signoff/ | the sign-off configurations (whole regulator and drawn cells), the locked limits and the pending list |
| tests/ | unit tests, cases/ and faults/ |
| doc/ | design review, design notes, corner crossings and plots |
