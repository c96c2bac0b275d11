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

## Results

RESULTS_TABLE

## Building and signing off

```
make          # netlists, the gate-level sequencer, and a wake run at tt with build/plots/wake.png
make check    # builds, runs the unit tests and `signoff run` on every configuration in signoff/
```

`make` needs matplotlib for its plot (`python3 -m pip install matplotlib`). `make check` is the test command that CI (`.ci/run`) calls. It needs ngspice, xschem, Yosys, Icarus Verilog, pytest and the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff`, which runs every bench at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints first.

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
