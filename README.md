# bedrock-rail

bedrock-rail is a 1.5 V low-dropout regulator hard macro on SKY130 for the LNA of a radio. It runs from the 3.3 V rail that the baseband logic shares, so its main job is to keep that rail's switching ripple off the LNA: at least 20 dB of supply rejection at 1 MHz with 8 mA of load. The pass device is a 5 V NMOS source follower whose source is the output, so supply ripple reaches OUT only through the pass device's drain conductance and the few capacitances that bridge the supply to its gate. A radio power controller switches it off between bursts with PD, and a small sequencer raises READY once power-good has held for 16 clocks of the 32 MHz clock.

## Block diagram

```
 VDD 3.3 V --+------------+-------------+------------------------+
             |            |             | pull-up                | drain
          ldo_bias     ldo_ea        ldo_buf      GATE        ldo_pass (5 V NMOS,
          (beta mult.  PMOS pair,    PMOS source ----------->  isolated p-well = OUT,
           + start-up) NMOS mirror ->follower                  deep n-well = VDD)
             | VBP       ^    ^  EA_OUT           ^              | source
             +-----------+    | VREF_SS, FB       | clamps       OUT --+-- ldo_cout (MIM)
     VREF -> ldo_softstart ---+                   |                    |
     (10 kohm) (1 us ramp)    +---- FB tap <------+------- ldo_div ----+ (res_high_po string,
                              +---- PG tap <-------------- ldo_div       feed-forward MIM)
                              v
                      ldo_pgcomp (VDDL, StrongARM, 32 MHz) --PGOOD--> ldo_seq (hd cells) --> READY
  PD --> ldo_ls --> PD_HV, PDB_HV: kill bias, clamp GATE and EA_OUT, discharge OUT (ldo_clamp)
```

## Results

The error amplifier, the follower and the bias reference (ldo_ea, ldo_buf, ldo_bias) are drawn. Their extracted netlists run inside the schematic top level, with the pass device, the output capacitor, the divider, the comparator and the other blocks still from their schematics. Every figure below is from `signoff run signoff/ldo.toml` in the CI run of 2026-12-25 (SIGNOFF PASS), read from its `spec/values.csv` and bench logs. "Extracted core" marks a figure simulated with the three drawn blocks extracted, "schematic" one from the schematic netlists alone. The output voltage and the power-good threshold are over 10 fixed-seed mismatch samples.

| Figure | Specification | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| Output voltage, 0 to 8 mA | 1.455 to 1.545 V | 1.4973 to 1.5011 V | 1.4974 to 1.5009 V | 1.4971 to 1.5014 V | extracted core |
| PSRR at 1 MHz, 8 mA | at least 20 dB | 33.9 dB | 32.7 dB | 35.2 dB | extracted core |
| PSRR at 10 kHz, 8 mA (stretch) | at least 50 dB | 73.8 dB | 72.4 dB | 72.6 dB | extracted core |
| Undershoot, 0.5 to 8 mA in 100 ns | at most 120 mV | 86.5 mV | 76.6 mV | 90.8 mV | extracted core |
| Overshoot on release, 8 to 0.5 mA in 100 ns | no row | 123.7 mV | 111.9 mV | 125.4 mV | extracted core |
| READY after PD release, 8 mA | at most 10 us | 4.20 us | 4.98 us | 3.45 us | extracted core, whole circuit |
| OUT within 2 % after PD release, 8 mA | at most 10 us | 5.00 us | 5.95 us | 4.04 us | extracted core, whole circuit |
| OUT after wake, 8 mA | 1.455 to 1.545 V | 1.4982 V | 1.4963 V | 1.4986 V | extracted core, whole circuit |
| Quiescent current, no load | at most 120 uA (tt) | 109.3 uA | | | extracted core |
| Power-down current | at most 1 uA (ff_hot) | | | 0.094 uA | extracted core |
| Phase margin at 0 / 0.5 / 8 mA | at least 45 deg | 57.3 / 73.7 / 76.1 deg | 64.6 / 77.2 / 78.8 deg | 51.0 / 70.1 / 73.5 deg | extracted core |
| Gain margin at 0 / 0.5 / 8 mA | at least 10 dB | 16.9 / 24.4 / 29.1 dB | 17.4 / 25.5 / 31.1 dB | 16.6 / 23.2 / 27.8 dB | extracted core |
| Crossover at 0 / 0.5 / 8 mA | | 2.51 / 2.71 / 2.71 MHz | 2.04 / 2.13 / 2.13 MHz | 3.12 / 3.47 / 3.48 MHz | extracted core |
| Bias reference after a 10 us supply ramp | at least 0.5 uA | 1.94 uA | 1.25 uA | 2.93 uA | extracted core |
| Output noise, 100 Hz to 1 MHz, 8 mA (stretch) | at most 60 uVrms | 36.5 uVrms | 34.5 uVrms | 37.4 uVrms | extracted core |
| Model PSRR at 1 MHz against the transistors | within 3 dB | 0.93 dB | 1.25 dB | 0.83 dB | model and extracted core |
| Sequencer bench failures | 0 | 0 (RTL and gate netlist) | | | logic simulation |
| Sequencer setup / hold slack, slow and fast corners alone, 5 % derate | at least 0 ns | 21.43 / 0.18 ns | | | OpenROAD flow, `seq_flow` |
| Sequencer routing DRC and antenna violations | 0 | 0 | | | OpenROAD flow, `seq_flow` |

The release overshoot is printed by the step bench but held to no row, because the specification gives the LNA no maximum supply voltage to take a limit from.

Project rows of our own, from the same run:

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| READY falls during 8 to 0.5 to 8 mA cycling | 0 | 0 | 0 | 0 | extracted core |
| OUT when READY rises, 8 mA | at least 1.40 V | 1.4414 V | 1.4378 V | 1.4452 V | extracted core |
| OUT when READY rises, no load | at least 1.40 V | 1.4409 V | 1.4384 V | 1.4449 V | extracted core |
| Peak of OUT in a no-load wake | at most 1.60 V | 1.4956 V | 1.4879 V | 1.4992 V | extracted core |
| Peak of the power-good tap in a no-load wake | at most 1.35 V | 1.2645 V | 1.2568 V | 1.2686 V | extracted core |
| Bias reference after VDD dips to 0.5 V, PD low | at least 0.5 uA | 1.94 uA | 1.25 uA | 2.93 uA | extracted core |
| Soft-start node at the end of a 100 ns PD pulse | -0.1 to 0.1 V | -0.4 mV | -0.4 mV | -0.4 mV | extracted core |
| Peak of OUT after a 100 ns PD pulse, no load | at most 1.60 V | 1.4999 V | 1.4997 V | 1.5001 V | extracted core |
| OUT after VDDL ramps up with PD low, 8 mA | 1.455 to 1.545 V | 1.4989 V | 1.4991 V | 1.4988 V | extracted core |
| VDD current with VDDL at 0 V | at most 1 uA | 0.0014 uA | 0.0001 uA | 0.094 uA | extracted core |
| OUT at which PGOOD rises, 10 mismatch samples | 1.40 to 1.455 V | 1.4159 to 1.4415 V | | | schematic (divider and comparator) |
| Average VREF shift from comparator kickback | within 0.5 mV | 0.000 mV | 0.000 mV | 0.000 mV | schematic (divider and comparator) |
| Divider share of the output noise | at least 1 uV | 9.7 uV | 8.8 uV | 10.0 uV | extracted core |
| Model's own phase margin, worst of 0, 0.5 and 8 mA | at least 45 deg | 63.3 deg | 68.3 deg | 57.9 deg | model |
| Lowest OUT during logic bursts in the 200 us record | 1.455 to 1.545 V | 1.4764 V | | | model |
| Longest READY time in the 200 us record | at most 10 us | 4.51 us | | | model and sequencer RTL |

The drawn blocks alone, from `signoff run signoff/ldo_analog.toml` on 2026-12-25 (DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, each block's bench on its extracted netlist):

| Block | Figure | Limit | tt | ss_cold | ff_hot | Area |
| --- | --- | --- | --- | --- | --- | --- |
| ldo_ea | gain at 100 Hz | at least 40 dB | 52.0 dB | 53.1 dB | 50.2 dB | 4281 um2 |
| ldo_ea | unity-gain frequency | at least 2.5 MHz | 3.36 MHz | 2.65 MHz | 4.29 MHz | |
| ldo_buf | GATE slew, rising | at least 2.2 V/us | 34.3 V/us | 22.9 V/us | 49.2 V/us | 3863 um2 |
| ldo_bias | current of one bias unit | 1.0 to 3.5 uA | 1.99 uA | 1.33 uA | 2.98 uA | 2163 um2 |

Extraction moved the binding figures by little. Against the same circuit on its schematic netlists, PSRR at 1 MHz fell by 1.7 dB at every corner (35.6, 34.5 and 37.0 dB on the schematic), the undershoot rose by 2 mV (84.5, 74.5 and 88.9 mV) and the no-load phase margin rose by 1 to 1.5 degrees (56.1, 63.7 and 49.5 degrees), because the drawn blocks add capacitance on EA_OUT. The corner crossings (ff at 3.135 V and 85 C, ss at 3.465 V and -40 C, and resistors and capacitors at the corner opposite the transistors) are in `doc/crossings.rst`, and every row held there.

The datasheet (`doc/datasheet.rst`) gives every figure with its curves, the model's agreement and the 200 us record. The misses and everything not built yet are listed in `signoff/pending`. The whole regulator waking from power-down at tt is shown below (`make`, wake bench), then the drawn core (`make core-plot`).

![Wake at tt](doc/wake_tt.png)

![Drawn core: ldo_ea, ldo_buf, ldo_bias](doc/core_layout.png)

## Building and signing off

```
make            # netlists, the gate-level sequencer, the drawn core, and a wake run at tt with build/plots/wake.png
make check      # builds, runs the unit tests and `signoff run` on every configuration in signoff/
make crossings  # the corner crossings, outside CI, into doc/crossings.rst
make plots      # the datasheet's curves from the last sign-off run
make core-plot  # doc/core_layout.png from the built layout (needs PYTHON_EXE with the klayout module)
```

`make`, `make plots` and the unit tests need matplotlib (`python3 -m pip install matplotlib`). `make check` is the test command that CI (`.ci/run`) calls. It needs ngspice (with its XSPICE code models), xschem, Magic, OpenVAF, Yosys, Icarus Verilog, the OpenROAD flow under `$FLOW_HOME`, pytest and the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff`, which runs every bench at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints first. On 8 cores the whole `.ci/run` on a clean clone took 1082 s (2026-12-25), faults included: the whole-regulator rows took 505 s and its four planted faults 547 s, with the drawn core extracted, the model, the record and the flow.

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
| layout/ | one Magic script per drawn cell (ldo_ea, ldo_buf, ldo_bias) |
| crossings/ | the configuration of the corner crossings, kept out of CI |
| model/ | the Verilog-A model, its fit, its bench and the 200 us record |
| spice/ldo_top.spice | hand-written top level (ldo_core and ldo_top) |
| rtl/ | the sequencer and its self-checking testbench |
| benches/ | one ngspice deck per bench, and the sequencer's bench script |
| scripts/ | gate netlist to SPICE, crossings, burst generator and plots |
| flow/ | the sequencer's stock OpenROAD flow configuration and its run script |
| signoff/ | the sign-off configurations (whole regulator and drawn core), the locked limits and the pending list |
| tests/ | unit tests, cases/ and faults/ |
| doc/ | design review, design notes, corner crossings and plots |
