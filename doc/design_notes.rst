Design notes
============

Each note is a design failure met while the first circuit was built, with its
cause and the fix that went in. Figures name the bench or run that showed them.

Regulation loop
---------------

Crossover too low
   The first input pair (W 40, L 5 um) ran at gm/Id 9.4 and the loop crossed
   over at 2.0 MHz, under the 2.5 MHz the undershoot budget needs. The pair
   became W 60, L 4 um (gm/Id 12.2 at tt) with the same 3 pF, which crosses
   over at 2.5 to 2.7 MHz (``loop`` bench, tt).

Mirror pole near the crossover
   A mirror of W 10, L 20 um ran at gm/Id 3.8 and put its pole near 4 MHz,
   which cost 13 degrees at no load. The mirror is now W 15, L 14 um
   (210 um2, gm/Id 5.6). A 14 by 14 um mirror was tried first and broke the
   200 um2 rule for offset.

Undershoot limited by the buffer's pull-up
   With the planned 20 uA pull-up the ff_hot undershoot was 126 mV and did not
   improve when the crossover was raised from 2.5 to 3.5 MHz. The step drags
   GATE down through the pass device's Cgs within about 12 ns and the pull-up
   current sets how fast GATE recovers. The pull-up is now 15 bias units
   (30 uA), which gave 105 mV at ff_hot in the block bench and costs about
   10 uA of quiescent current.

Crossover under budget at ss_cold
   The bias unit falls by a third at ss_cold, and the loop crosses over at
   2.04 to 2.13 MHz there on the extracted core against the 2.5 MHz that
   the undershoot budget assumed (2.51 to 2.71 MHz at tt, ``loop`` bench).
   The undershoot still comes out lowest at ss_cold (76.6 mV against
   86.5 mV at tt, ``step`` bench), so we left the tail current as it is.

Little lead from the feed-forward capacitor
   With FB at 0.8 OUT the zero and pole of the feed-forward capacitor lie only
   a factor 1.25 apart, so it can add about 6 degrees at most. The 10 pF that
   was kept adds 4 degrees and saves 3 mV of undershoot at ff_hot.

Kit junction diodes stop the operating point
   The kit's pw2dn and ps2dn diode models give a series resistance of
   900e-12 per unit area, and their area is in um2, so a 2944 um2 p-well
   junction has a series conductance near 1e12 S. ngspice then loses the
   current at OUT: a reverse-biased 300 um2 junction fed through 10 kohm
   showed 16 uA of false current, 2944 um2 never reached an operating point,
   and the block bench showed 218 uA of quiescent current at tt where 107 uA
   flow. Both junctions stay reverse biased in every mode, so ldo_pass now
   carried their zero-bias capacitance from the kit's junction parameters
   (1.21 pF from OUT to VDD, 0.48 pF from VDD to VSS) until it was drawn.
   The drawn ldo_pass has no ideal capacitor, which LVS would refuse, and
   Magic extracts its wells at 120 aF/um2 (about 218 fF from OUT to VDD and
   346 fF from VDD to VSS). ``make junctions`` adds the kit's full
   zero-bias junctions on top (970 fF and 369 fF at tt, scaled by the
   corner's junction parameter) and reruns ``psrr``: 30.89, 29.84 and
   32.00 dB at 1 MHz at tt, ss_cold and ff_hot, as without them to within
   0.003 dB. The kit diodes come back once their models converge.

Supply ripple through the bias line
   VBP had only its wire load to VSS, so at 1 MHz it did not follow VDD and
   the 30 uA pull-up's current moved with the supply, pushing GATE. The
   ``psrr`` bench gave 29.9 dB at tt and 28.2 dB at ss_cold, and 0.2 pF of
   wiring to VSS would have taken it to 22.4 dB. A MIM bypass from VBP to VDD
   in ldo_buf was swept on the same bench: 0.5, 1, 2, 4 and 8 pF gained 0.6,
   1.5, 3.1, 5.0 and 6.7 dB at tt. We kept 4 pF (four 22 by 22 um units),
   which gives 35.2, 33.8 and 36.2 dB at tt, ss_cold and ff_hot on the
   schematic.

Wake overshoot with no load
   On release the error amplifier slewed EA_OUT up from its clamp and OUT ran
   past 1.5 V until FB crossed VREF: 1.6445 V at ff_hot and 1.6018 V at tt
   in the ``wake_noload`` bench, against 1.60 V (first attempt, the circuit
   as built). The second attempt ramps the error amplifier's reference input
   instead of limiting any slew. ldo_softstart feeds VREF through 50 kohm
   into 20 pF (a 1 us time constant), disconnects VREF in power-down so the
   reference source is not loaded, and shorts the ramp to VSS while PD_HV is
   high. The loop then tracks the ramp and the peak is 1.4956, 1.4879 and
   1.4992 V at tt, ss_cold and ff_hot (power-good tap 1.2645, 1.2568 and
   1.2686 V). Once the ramp has settled the switch and resistor carry no
   current, so load steps are untouched. The 20 pF keeps kT/C at 14 uV and
   the resistor adds 15.3 uV of the 36.5 uVrms output noise at tt. The ramp
   starts at PD release but the bias reference needs about 1 us to start, so
   OUT first jumps to about 70 % of its final value and then follows the
   ramp (``wake`` bench at tt). The next two notes replace this RC with a
   linear ramp from a bias current, which keeps the peak at 1.5000, 1.4999
   and 1.5006 V, no longer loads VREF and drops the resistor's noise
   (32.9 uVrms at tt now).

READY before regulation
   With the RC soft start, READY rose 16 clocks after PGOOD while the ramp
   was still climbing exponentially: OUT was 1.4414, 1.4378 and 1.4452 V
   at READY (tt, ss_cold, ff_hot), under the 1.455 V floor. We chose a ramp
   with a defined end over a settled-output detector, because a linear
   ramp needs no new comparator and its end follows from one current and
   one capacitor. ldo_softstart now charges 3.2 pF from one bias unit
   (2.06 uA at tt), so the ramp rises at 0.64 V/us at tt, 0.39 V/us at
   ss_cold and 1.0 V/us at ff_hot and passes VREF 1.9, 3.4 and 1.5 us after
   the bias starts. PGOOD cannot rise before the ramp is within about 6 %
   of VREF (the comparator's lowest threshold over mismatch is 1.4153 V),
   which is at most 0.19 us from the ramp's end at ss_cold, and READY waits
   16 clocks (0.5 us) more. OUT at READY is now 1.4990, 1.4977 and
   1.4993 V at 8 mA and 1.4999, 1.4983 and 1.5005 V with no load
   (``wake``, ``wake_noload``). Ten mismatch samples of the 8 mA wake at
   ss_cold, run once outside CI, gave 1.4951 to 1.4997 V at READY and READY
   after 4.70 to 5.86 us. The ramp goes on rising towards VDD, so once
   it has passed VREF the soft-start input is off and carries nothing.

Soft start loaded the reference pin
   The RC soft start took its 20 pF of charge from the VREF pin through
   50 kohm, and the pin fell to 1.013 V at every wake. The ramp now enters
   the error amplifier through MR, a W 4 L 1 um PMOS beside the VREF device
   on the same side of the pair, so the lower of VREF and the ramp leads and
   the VREF pin drives gates only. The first try kept the pair's well at
   TAIL, and the pin still jumped by 49 mV at ff_hot and 25 mV at ss_cold
   when the bias started (clock held still): TAIL rose by about 1 V in
   0.1 us, and with the well at TAIL the VREF device's gate sat over an
   accumulated surface, so its whole gate capacitance followed TAIL. The
   pair's well is now tied to VDD. The VREF device's surface then stays
   depleted until TAIL passes VREF plus its threshold, and the same runs
   gave 1.5 and 0.9 mV. The body effect costs 2.1 dB of PSRR at 1 MHz at
   ss_cold on the schematic (34.0 to 31.9 dB) and raises TAIL to 2.61 V at
   ss_cold, which leaves the tail 0.52 V of headroom at 3.135 V. The wake
   benches now read the pin's largest move behind its 10 kohm source at
   2.1 to 3.0 mV at 8 mA and 2.4 to 4.0 mV with no load. The same
   measurement on the previous circuit's ``wake`` bench read 192, 177 and
   211 mV at tt, ss_cold and ff_hot.

Comparator kickback on the shared reference
   Measured at the decision instant rather than averaged, the StrongARM
   kicked the VREF pin by 6.8 mV at tt every clock, with its 0.5 pF local
   MIM straight on the pin. Both comparator inputs now sit behind matched
   50 kohm resistors with a 1 pF MIM each on the comparator side, so the
   kickback stays inside ldo_pgcomp and common to both inputs. The pin
   moves by 0.8 mV at ff_hot (``pgthresh``), and the nominal threshold
   stays at 1.4256 V at every corner.

Reference dip at power-down entry
   When PD is asserted the discharge switch empties OUT within about
   50 ns, FB falls with it and TAIL follows FB down, so the VREF device
   leaves inversion quickly and gives its channel charge back to the pin.
   The pin dips by up to about 100 mV for some 10 ns at each PD entry
   (``wake_pulse`` prints it as vref_entry_mv). No row covers it and the
   wake rows start at PD release. A second user of the reference would see
   it, so it stays open for the work that shares VREF.

Reference moved by load steps
   A 0.5 to 8 mA step moves FB by about 70 mV and TAIL with it, and the
   VREF device's gate charge follows TAIL, so the VREF pin moves by 6.0 to
   8.3 mV during the ``wake`` bench's load cycling (vref_cycling_mv). This
   is a property of any input pair fed through 10 kohm, and the wake rows
   stop where the cycling starts.

Noise run aborted
   An explicit operating point ahead of ``.noise`` with an input source that
   had no AC value stopped with "Too many iterations". The noise bench gives
   the reference source an AC value and runs the noise analysis alone.

Bias, level shifter and clamps
------------------------------

Slow bias start
   Injecting start-up current into the NMOS gate line alone took 0.95 us at
   tt, because the K=8 device had to slew VBP (about 0.5 pF of gates) with
   well under 1 uA. The start-up device now pulls VBP down and the NMOS line
   up at once, through a switch that power-down opens, and the reference
   starts in 0.3 us.

Start-up pull-up drew current
   A PMOS pull-up with its gate at VSS on the detect node drew 1.6 uA even at
   the model's longest L of 20 um. It was replaced by a keeper driven from an
   inverter of the detect node, with MIM coupling so that the keeper starts in
   the right state during a supply ramp.

Start-up slowed by the bypass
   The keeper start-up charged VBP through the 4 pF bypass with well under a
   microamp, and the ``wake`` bench at ss_cold needed 10.5 us. The start-up
   was redesigned, see the next note.

Reference that never restarted
   The ``restart`` bench dips VDD to 0.5 V for a few microseconds with PD
   low. The keeper stayed latched off and the reference stayed at 0.7 nA at
   tt and ss_cold, so only a power-down cycle would have restarted it. The
   start-up no longer latches. A detect PMOS of three bias units works against
   an always-on sink of three 20 um long NMOS in series (about 2 uA). While
   the reference is off the detect node falls and the injector PMOS feeds the
   NMOS line through the power-down switch, and once the reference runs the
   detect device wins and the injector turns off. The bench now gives 1.93,
   1.27 and 2.90 uA after the dip at tt, ss_cold and ff_hot, the same as a
   cold start. The sink costs the 1.6 uA that the earlier keeper saved (the
   ``iq`` bench reads 109.2 uA at tt), which we accept for a reference that
   recovers by itself.

Bias mismatch
   With K=4 and a 2 by 2 um NMOS, six mismatch seeds gave 1.66 to 2.49 uA and
   one seed took 1.7 us to start. K=8 with a 4 by 4 um NMOS fixed both.

Level shifter half-level without VDDL
   With the weak pull-up alone, the latch node sat at 2.7 V at ff_hot with
   VDDL at 0 V and drew 1.2 uA through the output buffer. A keeper that pulls
   the other latch node low once the first is high fixed it.

Pull-up current while running
   A gate-at-VSS pull-up on the level shifter would draw about 1.6 uA while
   the regulator runs. A diode in series with a PMOS gated by VDDL draws
   2.3 nA at ff_hot with VDDL at 1.62 V and still turns on when VDDL is absent.

Logic supply after the 3.3 V rail
   With PD low while VDDL ramps up, the level shifter leaves power-down
   near VDDL = 1 V and draws 110 to 170 uA of contention current for about
   1.5 us (a run of the level shifter alone at every corner while it was
   designed; that deck is not kept). The ``vddl_ramp`` bench runs that
   sequence on the whole regulator with a 10 us ramp, RESET_N held low as
   well: OUT regulates at 1.4989, 1.4991 and 1.4988 V at tt, ss_cold and
   ff_hot (row vddl_ramp_vout), and the supply current peaks at 8.1 mA
   while the regulator wakes into its 8 mA load.

Discharge current low
   The first discharge resistor (L 10.3 um) gave 1.25 mA. L 8 um gives
   1.47 mA at tt.

Operating point with the reference off
   In the first full sign-off run the ``dc`` bench gave 0.97 V at ff_hot on
   one mismatch sample. The operating point had the reference at almost no
   current (NB at 0.08 V, VBP at 3.02 V) with the start-up keeper latched
   off, a second DC solution that a real power-up never reaches because the
   MIM coupling sets the keeper during the supply ramp. The benches that start
   from an operating point now give ngspice a nodeset of the running
   reference (NB 1.0 V, VBP 2.1 V). The same keeper meant that a reference
   that collapsed while running restarted only through a power-down cycle,
   which the non-latching start-up below mended.

Drawn cells
-----------

Compensation grew in the drawing
   The first extraction of ldo_ea put about 0.2 pF more on EA_OUT than the
   schematic carries, and the ``ea_open`` bench at ss_cold fell from 2.68
   to 2.49 MHz, under the 2.5 MHz row. We took all of it for wiring and
   junctions and cut the two MIM units from 27 to 26 um square. That was
   only partly right: 110 fF of it is metal4 over metal3 inside the MIM,
   which Magic counts as wiring on top of the MIM device (next note). On
   the real capacitance the 26 um units give 2.75 pF, and we keep them,
   because they hold the crossover at ss_cold, where the bias current is
   lowest, while the real no-load phase margin at ff_hot stays at 50.3
   degrees.

MIM plates counted twice
   In the kit's Magic technology the MIM layer sits on a plane after metal5,
   so it does not shield metal4 from metal3, and the overlap of the two
   inside every MIM (84.03 aF/um2) is extracted as wiring between the plate
   nets, on top of the MIM device. ``scripts/mim_plates.py`` measures that
   overlap in the GDS and writes a copy of the extracted netlist without it
   (110.3 fF from EA_OUT to VSS in ldo_ea, 157.0 fF from VBP to VDD in
   ldo_buf, 203.6 fF from OUT to VSS in ldo_cout). ``make plates`` reruns
   the worst cases on the copies: the no-load phase margin at ff_hot is
   50.3 degrees against 51.4 on Magic's netlists, and PSRR at 1 MHz at
   ss_cold is 29.9 dB on both. The signed netlists stay Magic's. signoff
   refuses ldo_cout's copy, which keeps under half of Magic's capacitance,
   so that cell runs as Magic extracts it there (listed in signoff/pending).
   Its overlap is 4 % of the array and under 1 % of the 25 pF on OUT.

PSRR lost in the drawing
   With the three blocks extracted the ``psrr`` bench reads 1.7 dB less at
   1 MHz than the schematic at every corner (33.9 against 35.6 dB at tt).
   Extracting one block at a time at tt gave 0.7 dB for ldo_ea, 0.4 dB for
   ldo_buf and 0.7 dB for ldo_bias, so no single parasitic dominates. The
   drawn VBP carries 6.9 fF to VSS in ldo_buf and 2.9 fF in ldo_bias against
   its 4 pF bypass, and its 198 fF of drawn wiring to VDD helps. The row
   keeps 12.7 dB of margin at ss_cold, so we left it there.

Bias resistor heads
   R1 is drawn as six straight segments of 29.65 um, each with its own two
   contact heads. With the schematic's single 177.9 um device the schematic
   read 2.08 uA at tt against 1.99 uA extracted, so the schematic now has
   the same six segments in series (R1 to R6) and both read 1.99 uA.

Pass device drawn
   ldo_pass is two rows of 50 fingers of 20 um in one isolated p-well,
   with a p-tap ring to OUT, a p-tap strip between the rows that keeps
   every drain within the latch-up rule's 15 um of a body tap, an n-well
   ring over the deep n-well's edge to VDD and a substrate ring to VSS.
   Every finger has a poly contact at both ends, and four metal1 straps
   with side trunks feed them, so the gate's RC is in the tens of
   picoseconds. Drain and source leave through alternate metal2 stripes
   4.6 um wide into 6.3 um buses at the cell's two sides. The kit's
   technology LEF rates metal1 and metal2 at 2.8 mA per um of width (DC
   average), so 8 mA needs 2.9 um. From the sheet resistances (0.125 ohm
   per square for both layers, 4.5 ohm per via1 cut) the drop at 8 mA is
   about 1.5 mV from the VDD pin to the farthest drain finger and 1.5 mV
   from the farthest source finger to the OUT pin, 1.1 mV each on average
   (about 0.14 ohm a side). Signoff extracts capacitance only, so the
   ``pass_vgs`` row sees none of it; an extraction with resistance, run
   once, moved Vgs at 8 mA by 2.8 mV at tt. The source side's drop lies
   inside the loop, because the divider senses OUT past the cell's pin, and
   the drain side's adds to the dropout (2.42 V at the VDD pin at tt,
   ``dropout``).

Supply coupling in the drawn output stage
   The extracted ldo_pass carries 101 fF from GATE to VDD, 145 fF from GATE
   to OUT and about 430 fF of wiring from OUT to VDD between its
   interleaved stripes, but only 1.8 fF from GATE to VSS. Against the same
   circuit with ldo_pass and ldo_cout from their schematics, the drawn pair
   costs 0.03 to 0.08 dB of PSRR at 1 MHz, 0.4 to 0.8 dB at 10 MHz and 0.7
   to 0.8 degrees of no-load phase margin (``psrr``, ``loop``, both runs at
   every corner).
   PSRR at 1 MHz is 30.9 dB at tt against 33.9 dB before this work. Part
   of that is the pair's well on VDD (previous section), and the rest went
   with the estimated wire loads that stood for the output stage's inner
   wiring (150 fF from GATE to VSS and 300 fF on OUT), which had held GATE
   still where the drawn cell has almost no capacitance to VSS. The row
   keeps 9.9 dB of margin at ss_cold. A GATE strap shielded from the drain
   stripes is the first step towards better rejection above 1 MHz.

Output capacitor kept at four units
   ldo_cout is one column of MIM units per generator call, because with
   more than one column the generator leaves the top plates apart, and a
   metal4 bar joins the top plates (OUT) and another the bottom-plate
   straps (VSS). The unit count is one number in the script and one in the
   schematic. A sweep on the schematic at ff_hot lost about 0.65 degrees of
   no-load phase margin per 25 um unit (50.98 degrees at 4 units, 48.28 at
   8, 45.89 at 12) and gained nothing measurable at 1 or 10 MHz, because
   the LNA's 20 pF already sits on OUT, so the array stays at four units
   (5.06 pF at tt on the real capacitance). Magic adds 229 fF between the
   plates, of which 221 fF is the in-plate overlap (203.6 fF area, 17.7 fF
   edge), so the array reads 5.30 pF in ``cout_cap`` at tt.

Hard macro
----------

Ports inside the older cells
   ldo_bias carried its ports as point labels on metal1 inside the cell,
   and ldo_buf had VDD, VBP and GATE inside its guard ring, so the macro
   could not reach them with straight wires. Both scripts now carry every
   port out to the cell's edge. The first try ran ldo_bias's PDB_HV out to
   the right on metal3 and shorted it to DETB's metal3 riser (LVS of
   ldo_bias); it now leaves at the top.

A stale cell after a failed script
   When a layout script stopped with a Tcl error, make kept the previous
   GDS and went on, so a broken script could pass unnoticed. The rule now
   deletes the target before Magic runs.

Wires beside the sequencer's pins
   The routed block's GDS carries its die area (50 um square) as a fixed
   bounding box, while its drawn box starts at the core, 5.52 um in. The
   first assembly placed the block by one and measured its pins by the
   other, so every wire to the sequencer landed 5.5 um to the left of its
   pin (LVS of ldo_top: VDDL, PD and CLK open). The script now takes the
   fixed box wherever a cell has one.

Risers short of their vias
   A metal3 riser drawn from a port's edge started half its width above
   that edge, and the via under it ended 0.26 um below it, which left
   0.01 um between them (LVS of ldo_top: the bias reference's VDD and VBP
   open). Risers from a via now start at the via. In the same run the VREF
   track in channel B stopped at the amplifier's tap instead of at its
   riser from channel A, which left the VREF pin on neither input.

A delay buffer that fails Magic's full rules
   The flow's own GDS of sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow
   had used as port buffers, gave eight licon.8a errors in Magic's full
   rules on the macro (the kit's library GDS of the same cell is clean in
   the same rules). The flow no longer uses that cell.

LEF at twice the macro's size
   The first assembly set the macro's fixed bounding box from the numbers
   that ``box values`` reports, and Magic took them at half that scale, so
   the LEF said 633.4 by 522.8 um. The substrate ring is now the outline,
   and the LEF takes its size from the drawing (316.7 by 261.4 um).

Whole-circuit transients twice as long
   With every cell drawn and the routed sequencer in place, the ``wake``
   bench took 24 to 25 min a corner and the rows 1789 s, against 688 to
   809 s before, which no longer fitted the CI budget. A 2.5 us slice of
   ``wake`` at tt, timed once for each change on the same machine, showed
   where the time went: the sequencer's clock tree (three clkbuf_8 with
   fast edges on every cycle) cost about 45 %, the extracted comparator
   14 %, and the port buffers a few percent. Eight flops need no tree, so
   the flow's post-CTS step now removes the buffers and the clock pin
   drives the flops (remove_buffers takes out the port buffers as well, so
   READY gets its output buffer, a buf_2, back; two dlygate4sd3_1 keep the
   hold slack at 0.18 ns). The clocked benches and ``dropout`` use KLU,
   which was a sixth faster on the same slice, and ``dropout`` steps the
   supply by 5 mV instead of 2 mV and interpolates the crossing. The slice
   took 147 s before and 63 s after.

LVS reference missing on a clean clone
   The first clean-clone CI signed off the regulator and the drawn cells
   and then stopped at the macro, because ``make check`` built the macro's
   layout but not its LVS reference (build/macro/ldo_top.spice), which only
   ``make macro-schematic`` wrote. ``make`` and ``make check`` now build it.

FB sensed at the OUT pin
   The divider's top is joined to OUT only at the OUT pin, by a wire of its
   own round the left side of the macro, so the drop along the output strap
   is inside the loop. The divider's 68 uA flows in that wire (1.4 um of
   metal2 along the bottom and 1 um of metal3 up the side, about 19 ohm),
   which puts OUT about 1.3 mV above the divider's top. The first wire was
   0.4 and 0.5 um wide and would have cost 3.3 mV.

Supply and output straps
   VDD and OUT each run on an 8 um metal4 strap from their pin up the side
   of ldo_pass, joined to its drain and source buses over their whole
   height through metal2 and fields of via2 and via3. The kit's technology
   LEF rates metal4 at 6.8 mA per um (DC average), so 8 mA needs 1.2 um.
   From the sheet resistance (0.047 ohm per square) the drop at 8 mA is
   2.2 mV from the VDD pin to the far end of the drain bus and 2.2 mV from
   the far end of the source bus to the OUT pin; with the 1.5 mV inside
   ldo_pass, 3.7 mV lie between each pin and the farthest finger. The
   source side is inside the loop, and the drain side adds to the dropout.

One VSS pin
   The ports table has one VSS, and the analog cells' guard rings and the
   standard cells' taps share the substrate, so the two grounds are one net
   in any case. They are joined at the VSS pin alone: the analog cells
   return on a metal1 bus under row 1 and two metal5 stripes, the
   sequencer on a metal2 wire of its own (1.6 um wide, about 18 ohm), so
   the logic's switching current does not flow in the analog ground metal.
   The macro's substrate ring is tied to VSS at the same pin.

On-chip reference
-----------------

Reference noise from the PNPs' flicker noise
   The first ldo_ref filtered its output with 8.2 Mohm and 20 pF (a pole
   near 970 Hz) and read 55 to 62 uVrms at VREF_SEL from 100 Hz to 1 MHz,
   and the regulator 77.5 uVrms at OUT on it (``noise`` at refsel 1, tt).
   The vertical PNPs' base-current flicker noise (about 3.4 uV/rtHz at
   100 Hz on the tap) dominated, and a 1 kHz pole passes the whole decade
   above 100 Hz. The filter is now 16.4 Mohm (36 segments of 0.35 by 500 um)
   and about 100 pF of thin-oxide gate capacitance, a pole near 97 Hz, and
   VREF_SEL reads 22 to 24 uVrms; OUT reads 43.1 uVrms at tt.

Slow start and a slow bypass
   The first core took 4 to 6 us to settle at tt and longer at ss_cold, and
   its filter's bypass charged the capacitor from the divider tap, a few
   hundred kohm. A right-half-plane Miller zero of the degenerated second
   stage (7 uS) and an 8/8 um mirror behind 150 kohm put two poles near
   2.3 MHz. A 570 kohm resistor in series with the Miller capacitor and an
   8/4 um mirror settle the core within the window's start, and a second
   divider of the same ratio at 1.6 kohm, switched on from PD release until
   a small timer trips 4.5 to 7 us later, drives the capacitor during the
   window.

Start-up detectors fooled by the window divider
   A detector that compared the follower's current with a bias current
   counted the window divider's current, and the kick's displacement
   current, as a running core, and at ss_cold the core stalled with VBG at
   0.1 to 0.6 V; at ff and -40 C its threshold exceeded the running current
   and the kick stayed partly on in DC (VREF_INT 86 mV high, so the trim
   search chose code 1). The kick now follows a level detector on VBG, and
   a 20 nA injection into Q1 makes the zero-current state impossible.

Drift at ff_hot from the input pair's wells
   With the amplifier's input pair in wells tied to its tail, three of ten
   samples drifted 6.7 to 15 mV after their trim at 85 C (ff_hot). With the
   wells on the switched supply VDDR the worst was 3.6 mV.

Bypass window too early at ss_cold
   With the window from 1.0 to 2.0 us after PD release the core had not
   settled at ss_cold, VBG overshot, and the filter capacitor was left 4.2 %
   high (``ref_settle``, 8.3 mV after a PD pulse). From 2.0 to 4.0 us the
   error at the window's end is 0.004 to 0.036 % and a 100 ns PD pulse moves
   the capacitor by about 1.1 mV at tt, ss_cold and ff_hot.

A larger sequencer made every clocked bench slower
   The first sequencer for the reference's mode had 17 flops, a latch and
   about 850 transistors against 8 flops and 364. A 1.5 us slice of the
   wake bench took 179 s with it against 64 s with the old one, with the
   same number of timepoints: twice the device evaluation and five times
   the netlist expansion. One counter now times the window (its bit 6 is
   REF_FAST, its bit 7 the window's end) and then counts PGOOD samples in
   its low four bits, the flow uses single-drive cells only, and the
   removal checks of PD and RESET_N are waived (every flop but the
   synchroniser's first already holds its reset value when clear_n lets
   go): 12 flops, the latch and 492 transistors. A slice with 11 flops took
   92 s.

Whole-circuit wakes four times as long
   With ldo_ref's extraction (381 devices and 1651 capacitors) and the
   larger sequencer, one 15 us wake at tt took 27 to 30 minutes on one core
   with reltol 1e-4 and trtol 1, against about 6 minutes before. A 1.5 us
   slice took 188 s with ldo_ref and its seven level shifters and 113 s
   without them. With ngspice's default tolerances the same wake took
   11 minutes at tt and at ff_hot, and READY, OUT, the settling time and
   every other figure came out the same (t_ready 3.8859 and 2.792 us,
   t_settle 3.4249 and 2.2908 us); the maximum step (0.5, 1 or 2 ns) made
   no difference. The five whole-circuit wakes use the defaults; pgthresh,
   which measures the comparator's threshold, keeps the tight ones.

Untrimmed spread on the cell alone
   ``ref_out`` on ldo_ref alone gave an untrimmed sigma of 4.9 mV over 10
   samples, but in the whole regulator the trim search saw 1.1803 to
   1.2256 V (sigma about 17 mV), and two ldo_ref instances in one deck
   with one seed differed by 16 mV: the cell-alone figure was a lucky draw.
   After a trim at 27 C the residual at -40 and 85 C is proportional to the
   untrimmed error, as a PTAT trim leaves from an error that is constant in
   temperature, and 3 of 20 values fell under 1.194 V at tt.

Trim residual from the amplifier's offset
   A threshold shift of 1 mV moves VREF_INT by 9.0 mV for each input
   device and by 1.25 mV for each mirror device; the pair gave 12.1 mV of
   the 11.7 mV sigma over 40 samples, everything else 1.2 mV. Doubling the
   pair to 8 + 8 units of 10/4 um brought the untrimmed sigma in the whole
   regulator to 12.4 mV, and 2 of 20 trimmed values per corner still fell
   0.2 to 0.9 mV under 1.194 V at 85 C. A pair of 640 um2 or more coupled
   its tail into B at release and stalled the start. The search now aims
   2.8 mV over 1.2 V at 27 C, which centres the curvature (a nominal part
   trimmed to 1.2 V reads 2.9 mV low at -40 C and 3.3 mV low at 85 C), and
   every trimmed value lies within 1.1948 to 1.2052 V at the three corners
   on the extraction (``trim``, 10 samples).

An amplifier loop bench that hid an unstable loop
   The reference amplifier's loop bench kept the supply's AC source from
   the noise bench it was copied from, so the supply injection mixed into
   the loop gain and the bench read 62 degrees of margin. The true margins
   were 35 to 44 degrees and 3.2 to 4.0 dB; RZ (1800 to 1100 um) and CC
   (12 to 14 um square) now give 54 to 62 degrees and 9.6 to 10.9 dB.

A core that fell back to zero on its extraction
   With the larger pair, the gate capacitance behind R1A and R1B made node A
   follow VBG about 2.5 times faster than B, so after each kick the
   amplifier read VBG as too high and drove it to zero; on the extraction
   the ss_cold core started only after the bypass window had closed (the
   capacitor read 0.004 V at its end). A 0.4 pF MIM from VBG to B (CFF), a
   weaker detector (MSV 0.42/4 um) and the start-up devices moved next to
   the cell's spine (SUP from 119 to 53 fF, RUN from 88 to 30 fF) start it
   in time at every corner, and CFF also stops a 1 MHz ring of VBG at
   ff_hot.

A held latch with no DC solution
   The macro's operating point read OUT at 1.4544 V at tt: with RESET_N high
   and PD low the sequencer's REFSEL latch holds, and the operating point
   settled with it set, so the macro ran on the untrimmed reference at code
   0. Every bench that starts from an operating point with PD low now holds
   RESET_N low there, which keeps the latch open and takes REFSEL as
   driven.

Power-down lines coupled onto VREF
   In the wake at tt the VREF pin jumped 14.7 mV at PD release against the
   5 mV row, up from 2.55 mV: inside ldo_ref, PD_HV and PDB_HV ran beside
   VREF (4.6 and 3.8 fF). ldo_ref's routing keeps them apart, and in the
   macro the static TRIM lines stand between the reference's verticals and
   the power-down lines, with 3.5 um between their tracks over ldo_ref.

Reference-mode noise at ff_hot
   With REFSEL high the output noise reads 42.7 uVrms at tt and 41.7 at
   ss_cold but 72.8 uVrms at ff_hot, against 60 (``noise`` at refsel 1).
   ngspice puts 40 and 38 uV of it at OUT on the selector's two fully-on
   pfet_01v8 switches between the filter capacitor and VREF_SEL, which pass
   no current (gds 0.62 mS); at tt they read 6.8 uV each, close to the
   thermal noise of their on-resistance, at ff_hot about six times that.
   Switches four times as wide read 71.7 uVrms in all, and switches 0.15 um
   long 68.6 uVrms (both on the schematic, ff_hot): the reading does not fall
   with the width, as thermal noise would. Three attempts stand; the row is
   open in ``signoff/pending``. Placing the selector inside the filter, so
   that the 100 pF capacitor takes its noise, is the next step.

A trim search through the sequencer
   With ldo_top in its deck, every operating point of the trim search fell
   back to gmin stepping through the sequencer's flops (about 3 s each).
   The search now runs ldo_core with REF_SEL and REF_FAST driven directly,
   since the sequencer has no other part in a DC solution, and one
   invocation takes about 3.7 s at tt.

Noise contributors of the new switches
   Every level shifter of the reference has a fully-on output NMOS, and
   the trim switches and the window timer's gates are fully-on 5 V NMOS,
   which the kit gives negative thermal noise, so the noise post-script
   stopped on them. Each is named with its reason; any other nan still
   fails.

Model
-----

Supply path counted twice
   The first fit put the GATE node's own conductance (73 uS at tt, read with
   VDD and VSS both at AC ground) between GATE and VDD, where it read as a
   supply path on top of the pull-up's measured supply current. The model
   then gave 24.4 dB at 1 MHz against the transistors' 33.9 dB. That
   conductance now goes to VSS, and the model reads 33.0 dB (``model``
   bench, tt).

Phase margin too kind with one pole
   With the error amplifier as one pole the model's no-load phase margin was
   75 degrees at tt against the transistors' 57, and the tenfold output MIM
   array left it at 53.8 degrees at ff_hot, so the model row could not see
   the slip. The fit now takes two poles from the amplifier's gain at
   3 MHz. The model reads 63.3, 68.3 and 57.9 degrees at tt, ss_cold and
   ff_hot, and the slip gives 45.8, 49.8 and 41.8 degrees. We had expected
   about 25 degrees of loss from the output pole, which 10 times 5 pF with
   the LNA's 20 pF and the pass device's 1.1 mS at no load puts near
   2.6 MHz, on the crossover. The ff_hot loss came out at 16 degrees,
   because the crossover also moves down.

Lowest output in the record
   Taken while READY is high, the lowest OUT in the record was 1.4484 V,
   because READY rose while the soft start was still ramping (1.441 V at
   READY on the transistors too). For a while the record took it during the
   logic bursts instead, which hid that. With the linear ramp the record
   takes it again whenever READY is high and PD is low: 1.4735 V at tt.
   PD is left out because the clamps empty OUT within a few nanoseconds of
   PD, before the sequencer has cleared READY, and the model read 1.010 V
   in that window.

Model off its temperature and operating point
   The model's decks ran at 27 C at every corner, while the Verilog-A
   takes its thermal voltage from the simulator, and the follower was
   fitted with GATE held at its 8 mA value, which forced it to about
   430 uA instead of the pull-up's 29 uA (73 uS of output conductance
   against 11.6 uS). Every model deck now runs at the corner's
   temperature and the bench fails on a log that reports another one. The
   follower is fitted with GATE free at DC and held only through 1 F at AC,
   and the fit fails if that holder carries more than 1 % of the pull-up
   current (it carries about 1e-16 A). The amplifier's capacitance now
   comes from its gain at 300 kHz instead of 3 MHz, and FB carries the
   amplifier's input capacitance. The model's phase margin moved from
   6 to 7 degrees above the transistors' to within 1 degree (``model``
   bench).

Power-good comparator and sequencer
-----------------------------------

Latch stuck in one state
   The NAND SR latch fed straight from the StrongARM outputs loaded them
   differently in its two states, and PGOOD never changed even for 20 mV of
   input. Two matched inverters on each side fixed it.

Offset from kickback into unequal source impedances
   The tap and VREF have different source impedances, so the kickback became
   an offset (+12 mV with a W 4, L 1 um pair). Local MIM capacitors on both
   inputs bring it to +0.9 mV at tt.

Mismatch of a small pair
   W 1, L 0.5 um gave -28 and -17 mV on the first two seeds. The pair is now
   W 4, L 1 um in two fingers, 6.7 mV sigma over 10 seeds at tt.

Node below VSS in the NAND latch
   With the set input on the lower series NMOS, the middle node went under
   VSS and one device saw 2.3 V. The set and reset inputs now drive the upper
   device.

Wrong decisions with the default tolerances
   With a 1 ns maximum step the whole-circuit benches latched the wrong side
   of the comparator: in the ``pgthresh`` bench PGOOD went high 70 mV below
   the threshold. The comparator regenerates in under a nanosecond and
   ngspice stepped over the decision. A 0.25 ns step mended tt and ss_cold
   but not ff_hot (1.3675 V), where only 0.05 ns gave 1.4262 V. The clocked
   benches now run with reltol 1e-4 and trtol 1, which give 1.4262 V at ff_hot
   with a 0.25 or 0.5 ns maximum step, and 1.4262, 1.4260 and 1.4262 V at tt,
   ss_cold and ff_hot. Before this the wake bench at ff_hot never saw READY
   rise, because PGOOD stayed low with OUT at 1.499 V.

Synthesis
   Our first Yosys script rejected the tie cell without ``read_liberty
   -lib``, left READY undriven with ``splitnets -ports`` and ``opt_clean
   -purge``, and let abc pick an lpflow cell. The sequencer is now
   synthesised by the stock OpenROAD flow's own synthesis step, which gives
   27 cells, and the whole-circuit benches run that netlist, the one that is
   placed and routed.

Tie cell spacing in the flow
   The synthesis keeps one conb_1, which breaks npc.2 beside some cells. The
   flow pads it by one site on each side before every legalisation.

Benches
-------

LNA load below ground
   A plain current source for the LNA kept drawing 8 mA in power-down and
   dragged OUT to -0.85 V, which the real LNA, powered from OUT, cannot do.
   The wake bench's LNA draws its set current once OUT is up and falls away
   as OUT collapses (a current of I tanh(V/0.15 V)).

Timing of the long transients
   One wake run at ss_cold with the whole circuit (every analog block and
   the 28 sequencer cells on transistors, 14.5 us with the 32 MHz clock)
   took 2 min 31 s on one core with the default tolerances and 3 min 29 s
   with the tolerances that the comparator needs, while two other wake runs
   shared the machine. The whole ``.ci/run`` on a clean clone took 473 s on
   8 cores, faults included, and 528 s after the wake bench gained its
   longer settling check. With the soft start the wake benches run to
   READY at 3.4 to 5 us instead of 1.3 to 1.6 us, and with the drawn core
   extracted the whole ``.ci/run`` took 1029 s. With the model, the record
   and the flow added it took 1025 to 1082 s. The model fault aims at the ``model``
   bench, which runs in about 12 s a corner, and the flow takes about a
   minute beside the wake benches. About half of that time went to the
   faults, and pg_inputs_swapped reran the whole-circuit no-load wake, so it
   now fails row pg_low of the ``pgthresh`` bench instead, and the faults
   took 139 s. Extracting ldo_pass takes 2.9 s and ldo_cout 1.6 s (both
   timed once with ``signoff extract``), and the drawn cells' configuration
   runs in under 20 s. With the clocked ``wake_pulse``, the larger
   ``pgthresh`` and the three regulation benches, the whole ``.ci/run`` on a
   clean clone took 852 to 979 s in three runs (rows 688 to 809 s). Extracting
   the five cells drawn last took 1.3 to 2.1 s each and the whole macro
   7.1 s (``signoff extract``, each timed once), and the macro's own
   configuration (DRC in both decks, LVS, extraction, the ``macro_dc`` row
   at three corners and its planted fault) runs in 32 s. With every cell
   drawn, the routed sequencer without its clock tree and the clocked
   benches on KLU, the whole ``.ci/run`` on a clean clone took 1355 s
   (rows 964 s, faults 219 s). With the on-chip reference, its rows and
   faults, and the wakes on ngspice's default tolerances, it took 1893 s
   (rows 1500 s, faults 189 s), with the trim rows still at tt only.
