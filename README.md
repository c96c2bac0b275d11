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
             +-----------+    | FB                | clamps       OUT --+-- ldo_cout (MIM)
                VREF ---------+                   |                    |
                (10 kohm)     +---- FB tap <------+------- ldo_div ----+ (res_high_po string,
                              +---- PG tap <-------------- ldo_div       feed-forward MIM)
                              v
                      ldo_pgcomp (VDDL, StrongARM, 32 MHz) --PGOOD--> ldo_seq (hd cells) --> READY
  PD --> ldo_ls --> PD_HV, PDB_HV: kill bias, clamp GATE and EA_OUT, discharge OUT (ldo_clamp)
```

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), measured by `signoff run signoff/ldo.toml` on 2026-12-24 and read from its `spec/values.csv` and bench logs. The worst case is over the three corners and, for the output voltage, 10 fixed-seed mismatch samples at each.

| Figure | Specification | tt | Worst (corner) | Netlist |
| --- | --- | --- | --- | --- |
| Output voltage, 0 mA | 1.455 to 1.545 V | 1.4983 to 1.5024 V | 1.4973 to 1.5026 V over all corners and loads | schematic |
| Output voltage, 8 mA | 1.455 to 1.545 V | 1.4974 to 1.5014 V | | schematic |
| PSRR at 1 MHz, 8 mA | at least 20 dB | 29.9 dB | 28.2 dB (ss_cold) | schematic |
| PSRR at 10 kHz, 8 mA (stretch) | at least 50 dB | 74.4 dB | 73.0 dB (ff_hot) | schematic |
| Undershoot, 0.5 to 8 mA in 100 ns | at most 120 mV | 88.7 mV | 93.6 mV (ff_hot) | schematic |
| READY after PD release, 8 mA | at most 10 us | 1.32 us | 1.61 us (ss_cold) | schematic, whole circuit |
| OUT within 2 % after PD release, 8 mA | at most 10 us | 0.95 us | 1.26 us (ss_cold) | schematic, whole circuit |
| OUT after wake, 8 mA | 1.455 to 1.545 V | 1.4989 V | 1.4988 V (ff_hot) | schematic, whole circuit |
| Quiescent current, no load | at most 120 uA (tt) | 107.6 uA | | schematic |
| Power-down current | at most 1 uA (ff_hot) | 0.0013 uA | 0.094 uA (ff_hot) | schematic |
| Phase margin at 0 / 0.5 / 8 mA | at least 45 deg | 56.3 / 72.5 / 74.9 deg | 49.4 deg (ff_hot, 0 mA) | schematic |
| Gain margin at 0 / 0.5 / 8 mA | at least 10 dB | 16.0 / 25.5 / 33.4 dB | 14.7 dB (ff_hot, 0 mA) | schematic |
| Crossover at 0 / 0.5 / 8 mA | | 2.51 / 2.70 / 2.70 MHz | | schematic |
| Bias reference after a 10 us supply ramp | at least 0.5 uA | 1.93 uA | 1.27 uA (ss_cold) | schematic |
| Output noise, 100 Hz to 1 MHz, 8 mA (stretch) | at most 60 uVrms | 36.0 uVrms | | schematic |
| Model PSRR error at 1 MHz | at most 3 dB | not built | | |
| Sequencer bench failures | 0 | 0 (RTL and gate netlist) | | logic simulation |
| Sequencer slack and routing | | not built | | |

Project rows of our own, from the same run:

| Figure | Limit | tt | Worst (corner) |
| --- | --- | --- | --- |
| READY falls during 8 to 0.5 to 8 mA cycling | 0 | 0 | 0 |
| OUT when READY rises, 8 mA | at least 1.40 V | 1.4990 V | 1.4990 V (ff_hot) |
| OUT when READY rises, no load | at least 1.40 V | 1.4997 V | 1.4996 V (ff_hot) |
| Peak of OUT in a no-load wake | at most 1.60 V | 1.6018 V (missed) | 1.6445 V (ff_hot, missed) |
| Peak of the power-good tap in a no-load wake | at most 1.35 V | 1.3556 V (missed) | 1.3956 V (ff_hot, missed) |
| VDD current with VDDL at 0 V | at most 1 uA | 0.0013 uA | 0.094 uA (ff_hot) |
| OUT at which PGOOD rises, 10 mismatch samples | 1.40 to 1.455 V | 1.4159 to 1.4415 V | |
| Average VREF shift from comparator kickback | within 0.5 mV | 0.000 mV | 0.001 mV |
| Divider share of the output noise | at least 1 uV | 9.7 uV | 8.8 uV (ss_cold) |

The misses and everything not built yet are listed in `signoff/pending`. The whole regulator waking from power-down at tt is shown below (`make`, wake bench).

![Wake at tt](doc/wake_tt.png)

## Building and signing off

```
make          # netlists, the gate-level sequencer, and a wake run at tt with build/plots/wake.png
make check    # builds, runs the unit tests and `signoff run` on every configuration in signoff/
```

`make` needs matplotlib for its plot (`python3 -m pip install matplotlib`). `make check` is the test command that CI (`.ci/run`) calls. It needs ngspice, xschem, Yosys, Icarus Verilog, pytest and the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff`, which runs every bench at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints first. On 8 cores the whole `.ci/run` on a clean clone took 528 s (2026-12-24), faults included.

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
| spice/ldo_top.spice | hand-written top level (ldo_core and ldo_top) |
| rtl/ | the sequencer and its self-checking testbench |
| benches/ | one ngspice deck per bench, and the sequencer's bench script |
| scripts/ | sequencer synthesis, gate netlist to SPICE, wake plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, cases/ and faults/ |
| doc/ | design review, design notes and plots |
