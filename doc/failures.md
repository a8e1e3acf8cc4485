# Design failures

Each entry is a failure met while designing nanrtd, with its cause and the fix.

## Loop-gain measurement read an integrator loop as positive feedback
The first cut of the phase-margin post script failed any loop whose gain had a negative real part
at the lowest swept frequency. A loop with a pole below the sweep starts near -90 degrees, where the
real part can be slightly negative, so a sound loop printed a failing margin. The test is now on the
phase at the lowest frequency, which must lie between -150 and +90 degrees; a loop with positive
feedback at DC sits near 180 degrees and still fails (tests/test_loopgain.py).

## Local loops measured with the main loop closed
In a first trial on the two-loop case, the inner loop was broken with the outer loop still closed.
At low frequency the outer loop's gain then cancels what is injected, and the inner loop read
-120 dB instead of 19 dB. Every loop that encloses the one measured is now opened for AC and held
at its operating point (1 GH to its node, 1 F to ground), as in the stability bench.

## Reference: a PMOS diode on VBP moved the current 7 %/V
The first reference set VBP with a plain PMOS diode over an NMOS sink. The sink's VDS followed AVDD,
and the unit current moved 7 %/V. VBP is now set by a replica unit and cascode whose drain a
follower (MF1) holds at the mirror's drain voltage, with the sink current taken from the core.

## Reference: the follower's body on AGND coupled the supply in
With its body on AGND the LVT follower's threshold moved with its source voltage, and so with AVDD:
8.7 %/V. Its body now sits on its source in a deep n-well.

## Reference: a second stable state at 40 times the current
The first core, in weak inversion, had a second operating point with the amplifier's output railed
and about 40 times the PTAT current. The core now runs in strong inversion, and an anti-latch device
(MK) pulls the amplifier's output back when VGL runs away. MK's gate first sat on an internal node
and leaked current into R1's top; it now sits on VGL.

## Reference: start-up limit cycle at ff, 0 C
A single weak pull-up and a one-unit detector oscillated at ff and 0 C: the detector turned off
the pull-up before the core held itself on, and the core fell back. The pull-up is now a stack of
eight long PMOS, and the detector four units, so that it holds SU low only once the core carries
a good part of its current.

## Reference: 1.1 mV offset from unequal load VSG
The amplifier's loads first ran at different VSG, which showed as 1.1 mV of offset across R1. The
load devices are now matched in size and current.

## Reference: PSRR at 100 kHz short of 40 dB
The unit current moved 2.2, 4.5 and 1.3 %/V at 100 kHz (tt, ss_cold, ff_hot), against 0.4 %/V in
the plan: the follower sink MF2's VDS tracks AVDD, and the VBP loop crossed only at 60 to 80 kHz
with the mirror's 30 pF of gates on it, so the channel's PSRR rows read 39.3 and 33.9 dB at tt and
ss_cold. The VBP loop is now closed on VS, isolated from the gates by MR1 (W 0.42, L 10, gate on
AVDD): bench psrr of `signoff run` reads 58.5, 53.9 and 60.8 dB at 100 kHz (tt, ss_cold, ff_hot).

## Mirror: the cascode bias too close to AVDD
The mirror's steering trim puts a dump cascode beside each unit, and the gate-line inverters use
VBC as their low rail, so VBC must sit 0.5 to 0.75 V below AVDD (at least 0.9 V of swing for the
inverters). The reference's first VBC, 0.25 to 0.35 V below AVDD, left the W4 L15 unit in triode
(VDSAT 0.32 to 0.49 V). The reference's VBC divider now drops 38 segments of R1's current.

## Buffer: unity-gain frequency 2.2 MHz, not 5 MHz
At 5 MHz the main loop had 28 to 33 degrees. The unity-gain frequency was brought down to 2.2 MHz,
where the main loop has 60 degrees or more at every corner, and the kick settles within its limit.

## Buffer: the pull-down loop alone at -80 degrees
The EAD loop had no margin with a large input pair. A smaller EAD pair moved its pole up.

## Buffer: the pull-up loop
The EAU loop needed a zero: RM and CM on EAU's output, and MP at L = 0.25 um for a faster gate.

## Buffer: input pair in triode at ff_hot
At ff, 100 C the pair's load dropped too little voltage and the pair went into triode. The load is
now an LVT pair of 450 um2.

## Buffer: EAU mirror margin
The EAU mirror had no headroom with LVT devices at ff; MP and MUP are pfet_01v8.

## Buffer: model bins
Some sizes fell outside the kit's binned models (an nfet W 0.42 L 20 gave a bad Pclm; LVT of 2 um
fingers at L 1). The sizes were moved into bins that the kit's model describes well.

## Buffer: keeper current
A keeper of 68 nA shifted the quiescent current. Keepers are now 15 to 32 nA.

## Guard: the reference's law tripped on valid seeds
The first guard held the strip current to (16 + code) x K x VT ln 8 / RREF within 4 %, with VT ln 8
from a bench thermometer. The reference amplifier's offset moves the core's current by 2.4 to 2.6 %
rms (30 seeds a corner), so 4 of 30 seeds at tt and 7 of 30 at ss_cold tripped it on a sound
operating point, and ratio_error and mirror_inl failed there. A window wide enough for that spread
no longer sees a current 10 % low. The guard now holds the strip current to the core's own
current through R1 within 6 % (the mirror's law: 1.3 % rms, -3.8 % at worst over 30 seeds, every
code and three corners), and a DC-state check runs 5 us of transient from the operating point: a
transient operating point stopped at 10 us moved the strip current by 15 % there and read 17 %
off the mirror's law, where a sound one moves it by under 3 ppm.

## Guard: a missing probe left the guard silent
ngspice goes on past a vector it cannot find: the guard's comparison is then never made and its
record line comes out with empty fields, so a misnamed probe would have let every operating point
pass. figures.py now requires a whole 'rec guard' record (and 'rec dc_state' where the bench has
the DC-state check) and fails the run without one (tests/test_figures.py).

## Stability bench: 17 to 24 CPU-minutes a corner
Each of the bench's 660 AC sweeps computes the operating point again, and from zero the whole
channel needs gmin and source stepping: about 1,000 Newton iterations, 1.6 s at ss_cold. The AC
sweep itself costs a few percent of that. Every operating-point bench now includes nodesets taken
from the ss_cold operating point at code 8 (`make nodesets`), from which an operating point takes
about 30 iterations at every corner, and stab at ss_cold went from 16.5 to 3.5 minutes with the
same margins. Nodesets taken at tt did not help at ss_cold (965 iterations), and nodesets on the
range pins' nets held the code-8 levels against the pins at other codes, so that every other code
stepped again; the range pins, the sources' nets and the mirror's inner nets (whose names follow
its extraction) get none.

## INL and ratio read the reference resistor's current after the DC-state transient
ngspice's device values (`@r.xdut.xrref.xr1.rbody[i]`) hold the last point of the latest analysis,
and both benches read RREF's current after the DC-state check's 5 us transient, not at the
operating point. With 100 ns steps the two differ by a few ppm, which hid it; with coarser steps
they differed by 60 ppm. Both benches now read every device value before the check.

## Nodesets on the loop breaks turned the main loop's AC sweep into noise
With the first nodeset file, stab at tt printed a main-loop margin of -726 degrees: the strip
buffer's loop gain jumped by tens of dB from point to point above 1 MHz, while the reference
buffer's loop, and every loop at ss_cold and ff_hot, read as before. It came only in ngspice's
HSPICE compatibility mode, in which signoff runs the decks, and only with a nodeset on the break's
injection node (b_inn_s), which the break's 1 GH inductor already ties to OUT. The breaks' own
nodes (b_*, g_*) now get no nodeset, and the sweep reads 69.5 degrees as without nodesets.

## Loop gain: wild points at the top of the sweep
After the nodesets, stab at tt read a pull-up margin of -360 degrees: one loop file's last point, at
1 GHz, had a current-injection share of -22,540 against 0.048 at the point before. Sparse, ngspice's
default solver, returned that share quantized to 1 part in 4,000 above 100 MHz at every break, with
the breaks' 1 GH and 1 F in the matrix, and the pivot order that the nodesets' shorter Newton path
left made one point wild. The same deck run with KLU gives smooth values and no wild point, so the
stability benches now use KLU (kit-notes warn against KLU for `.noise`, which they do not run).

## Reference: NMOS sinks out of saturation when hot
The crossings (doc/crossings.md) found three of the reference's NMOS devices under 50 mV of
VDS - VDSAT at 105 C, one of them (the amplifier's tail MA5, 41 mV) at the locked ff_hot corner,
which the device_margin row did not run: the row assumed every stack tightest at ss_cold, but the
W8 L4 unit's VDSAT rises from 0.07 V at 0 C to 0.12 V at 105 C. At ss with low passives, 105 C and
1.62 V, VBC falls to 0.25 V and the VBC sink's cascode MV2 read -73 mV. Every ND-gated device is
now a W16 L4 unit (VDSAT 0.095 V at 105 C), the amplifier's input pair has its body on its tail,
and the VBC sink has no cascode. The least margin over the twelve crossing corners is 54.6 mV, at
a cost of 3 to 5 dB of supply rejection at 100 kHz. device_margin now runs at ss_cold and ff_hot,
each at 0 and 105 C and 1.62 V, and signoff/nanrtd_crossings.toml holds the slow, low-passive,
hot case.

## Mirror layout: contact spacing where the tap strips cross
The first DRC run failed licon.2 (4 markers in KLayout's deck, 10 in Magic's) where the n-tap rails
met the ring's sides: the overlapping contact areas put cuts too close at the joins. The rails' and
the p-tap ring's contacts now stop 0.6 um short of the sides that they cross.

## Mirror layout: four more dummies than the schematic
The first extraction had 236 devices against the schematic's 232: the cascode rows' four spare
places are dummies. LVS matched, since netgen drops shorted dummies, but the schematic now counts
20 cascode dummies, as drawn.

## Mirror layout: labels moved onto contacts
Magic moved the AVDD label from metal 1 onto the rail's contact, and the r-line labels onto a via's
pad, where the port lost its layer. Both labels now sit clear of contacts.

## Mirror layout: VBP's parasitic capacitance cost 12 dB of supply rejection
With the extracted mirror, PSRR at 100 kHz fell from 54 to 42 dB at tt and to 40.2 dB at ss_cold.
VBP is fed through 140 kOhm, so at 100 kHz it is set by a divider between the 30 pF of unit gates
to AVDD and what it sees to other nets: 166 fF, mostly from the metal-3 trunks (range and gate
lines, outputs) that ran over the unit gates and crossed the metal-2 VBP straps, and 22 fF from
the fringe between each gate's edge and its drain bar. VBP's strap is now metal 1 under an AVDD
metal-2 plate over each unit row, its trunk has an AVDD shield beside it, and an AVDD strip covers
each unit's drain edge: 7.5 fF to nets other than AVDD, and PSRR at 100 kHz is back at the
schematic's value.

## Mirror layout: wide-metal spacing of the AVDD plate
The first plate failed m2.3b and met2.3a (Magic) and m2.3ab (KLayout): a plate wider than 3 um
needs 0.28 um to other metal 2, not 0.14, and the VBP jog and its islands were drawn at 0.14 to
0.19 um. A via2 off the metal-3 shield also left a pad under minimum area (m3.6). The plate now
starts clear of the jog, its holes are wider, and the shield runs up to cover the via.

## Model: R1 read as the cell at 0 C
The first model run put the reference's core current 6 % low: R1's cell saw a body temperature of
0 C. Icarus gives an input port tied to `$realtobits` of a constant the value 0, and a module
whose inputs never change never runs an `always @*`. Constants now reach ports through wires, and
every block computes in functions under continuous assignments, which run at time 0.

## Model: a loop through the strip that never ended
The mirror's current reads its output's voltage, which the strip makes from that current. With the
voltage rounded to 1 uV, a reading that sat on a rounding step toggled for ever between two
values in zero time, and Icarus ran out of memory. Each output now takes up a new voltage only
once it has moved by more than 1 uV, so the loop ends after one pass.

## Model: an infinite current at time 0
With AVDD already at the corner's supply at time 0, the reference divided by an R1 that its cell
had not yet evaluated (0), the mirror's outputs went to plus and minus infinity in turn, and the
loop above never settled. The reference gives no current while R1 reads 0, and a mirror output
ignores a voltage beyond 10 V.

## Model: a straight-line buffer at ff_hot
A gain and offset fitted over 0.28 to 0.48 V put the ff_hot buffer's gain 0.9 % high: its input
pair nears triode at low inputs, and its error grows from -0.1 mV at 0.55 V to -3.3 mV at 0.25 V.
The model's buffer has an exponential droop term, fitted over 0.25 to 0.61 V with the offset and
gain error (within 0.06 mV at ff_hot); make sweep's ratio error at code 0 agrees with the
transistors' to 0.02 % (make records, model_codes).

## Model: supply coupling at 1 MHz
One first-order section fitted at 100 kHz gave the supply coupling at 1 MHz 2 to 30 times low:
the buffers' coupling rises by about 40 dB a decade there, as their loop gain falls. An exact
second-order fit through both frequencies had poles in the right half-plane. Each coupling is now
a slow section, a fast one and the fast one squared, through both frequencies within 2 %, with the
least total amplitude among such fits, since larger sets cancel each other at the two
frequencies and ring on a supply step.

## Redrawn buffer sheet: the same devices in another order moved the mismatch
The first redraw of nanrtd_buf's sheet netlisted the same devices and nets as before (netgen:
circuits match uniquely), but in another order. ngspice draws each device's mismatch in netlist
order, so every seed gave other buffers: make datasheet's worst ratio error over 90 samples
went from 0.77 % (ss_cold sample 24) to 1.09 % (ss_cold sample 20), still under the row's 1.5 %.
The sheet's devices now stand in their old order, and both redrawn sheets netlist byte for byte
as before (apart from xschem's path comment).

## Noise bench: the poly resistors' noise nearly counted twice
Release 2's plan took the kit's res_high_po as noiseless in ngspice (isnoisy=0) and had the noise
bench add each poly resistor's thermal noise as a noisy resistor driving a 1/R VCCS across it. The
lone 10 kOhm checked first gave 12.8 nV/rtHz with no source added: this kit's cards
(continuous/models_resistors.spice) are plain resistor models, noisy, and their isnoisy=no lines
are comments. RM and Rz already give 72 and 62 uV of OUT_S's 455 uV (bench noise at tt, `signoff
sim`, cells from their schematics, mirror extracted), so the added sources would have doubled the
resistors' noise power. The bench adds none; it records each poly resistor's share of OUT_S and
fails a run in which one is missing or zero (benches/lib/poly_noise.ctl, tests/test_noise.py).

## Buffer: MP's gate held to OUT carried AVDD's ripple above 3 MHz
The pull-up loop's Miller network (RM, CM) ran from MP's gate to OUT, so above that loop's
bandwidth MP's gate followed OUT and its VSG carried AVDD's ripple: PSRR 5.7 dB at 10 MHz and
2.0 dB at 40 MHz (psrr, tt). With CM returned to AVDD the gate follows AVDD: 35 dB at 10 MHz on a
copy of the psrr deck at tt. Three more faults showed on the way, each on copies of the psrr,
stab and kick decks with the cell changed:
- RM of 8.3 kOhm and Cgs of MP made a pole near 8 MHz inside the pull-up loop: 6 deg of margin
  (up, code 8, switch open). RM is now 3.0 kOhm and CM 20 pF, a zero at 2.6 MHz.
- With MP a current source at high frequency, the sense line's ripple (16 % of AVDD at 1 GHz,
  through the mirror's capacitance to AVDD) reached OUT through the input pair's 3 pF gate
  capacitance: PSRR 19.5 dB at 1 GHz. A 1.1 kOhm and 3.2 pF filter at INP, outside the loop, takes
  it to 29 dB.
- The kick slowed from 183 to 318 ns at ss_cold: without the Miller path MP answered a dip only
  as fast as EAU could move its gate, OUT overshot by 12 % and the overshoot, through Cc, moved the
  main loop's integrator. EAU's tail went from 6 to 10 units, and a 3.2 pF reservoir at OUT (W5:
  at most a few pF) brought the class-AB loops' crossover with the switch open from about 100 to
  50 MHz: 214 ns at ss_cold (kick).

## Reading noise: four attempts short of 0.05 %
The reading noise is set by each buffer's own noise between the Miller loop's crossover and the
class-AB loops' (10 to 100 MHz: EAU's loads MUN1 to MUN4, its pair, and EAD's diode MDN1 through
MN's mirror ratio) and by the reference's common noise between 30 kHz and 1 MHz. Each attempt was
run on copies of the psrr and stab decks with the cell changed (.noise of OUT_S at tt, ADC switch
closed), the last one on the noise bench:
1. CM returned to AVDD alone: OUT_S's noise rose from 461 to 868 uV, 830 uV of it between 10 and
   100 MHz. With MP's gate fixed at high frequency OUT has no local damping, and the pull-up loop,
   whose second pole RM and Cgs had put near 8 MHz, peaked at 35 MHz.
2. An RC (50 kOhm nominal, 1 pF) between EAD's diode and MN's gate, to filter the diode's noise,
   made a closed-loop peak at 16 MHz (PSRR 3 dB there, 1,066 uV); EAU's loads at L = 4 instead of
   1, for less load transconductance, put a pole inside the Miller loop, whose margin went
   negative. Both were dropped.
3. MN's mirror ratio from 12 to 8 (EAD's diode noise reaches OUT 3 dB lower), EAU's tail from 6 to
   10 units and the 3.2 pF reservoir: bench noise gives 0.133 % at tt, 0.124 % at ss_cold and
   0.137 % at ff_hot, against 0.172, 0.162 and 0.175 % before. Own noise is 457 uV rms of
   OUT_S - OUT_R at tt and the common part in the ratio 82 uV.
4. The reference's common noise, filtered: VBP through eight series pseudo-resistors into the
   mirror's gates (5 kHz), bypassed at start-up, and the buffers' bias lines filtered. On a copy
   of the channel the common part from 10 kHz to 1 MHz fell from 131 to 36 uV at tt, but the
   reading noise only from 0.140 to 0.138 % (noise, tt), because each buffer's own noise
   dominates it. It was not taken: the reference's start-up and loops stay as signed off.
A later change put EAD's pair back to W 6 L 0.8 (its W 9 L 0.5 left MD1 18 mV from triode at ff,
105 C, 1.62 V with 0.35 V in, blk_buf at the crossings), which costs 0.007 % of reading noise.
What is left needs more current in EAU's pair than the supply budget gives (each buffer 175 uA at
tt, AVDD at code 15 450 uA, now 441 uA) or a class-AB stage whose local loops cross lower without
breaking the frequency ladder. The row stays in signoff/pending with its best figure.

## Headroom read at the strip's return counted the input filter's charging
The headroom bench lifts each output's return by 1.2 V in 24 us and took the output current at
the return (i(vpret), i(vprr)), which was sound while the charging currents on the way up stayed
under 0.1 % of the output current. The buffer's input filter put 3.2 pF on each sense node: at
50 mV/us it draws 0.16 uA, 0.8 % of the 19 uA of code 0, and ss_cold at 1.62 V read 3.1 mV of
headroom (mirror_headroom, signoff run). The bench now reads the mirror's own output currents
through 0 V sources at the probed copy's mirror outputs (tests/test_probed.py treats them as
wire): 0.439 V at ff_hot, 1.62 V, against 0.433 V before the filter (headroom, signoff sim).

## Nodesets on both ends of the headroom bench's ammeters
After the probed copy gained 0 V sources at the mirror's outputs, `make nodesets` wrote a nodeset
on each end of both (pmis and pstrip_f, pmir and pir). The records bench stab_inp, which holds
the top and the probed copy together under KLU, then found no operating point at ss_cold
(singular matrix near pvbp). nodesets.py now leaves the ammeters' mirror ends out; stab_inp
converges there again (76.1 deg, signoff sim).

## Model: three supply terms could not follow the new buffer
With the redesigned buffer, the whole CI run's planted fault q2h_emitter_open stopped the model
bench at ss_cold: the buffer's coupling there, -112 degrees at 100 kHz and -175 degrees at 1 MHz,
passed through the three-term form only with amplitudes 14 times the response, past the fit's
guard of 10, so strip_current_law gave no value and the fault was not caught. The clean runs had
passed close to that guard. The buffer's coupling now has a fourth term, CURVE1 S(TAU1)^2, which
passes each pair of time constants exactly through both points (5.3 times the response in that
case); the fault is caught again at all three corners (-5.4 to -4.2 % against 4 %, signoff sim of
the patched copy) and the agreement row is unchanged.

## Buffer layout: the local loops read 360 degrees off on the extraction
With the drawn buffer, stab printed 431 deg for the pull-up loop alone, 467 for the pull-down loop
and 426 for the joint loop at tt, each about 360 above the schematic's. In those three
measurements the main loop is held open at INN and the local loop is broken too, so the buffer's
forward gain from the pair's other input (inpf) to OUT is the three stages' whole open-loop gain,
about 1e8. The layout's 0.2 fF from OUT to inpf then closed a positive loop around it: the broken
local loop gained an unstable pole near 7 kHz, its phase rose from DC through +180 degrees, and
180 plus the phase unwrapped from DC landed 360 off. Deleting that one capacitor from the
extraction gave the schematic's phase back. The channel never has this loop, since its main loop
holds X. The probed copy now holds X for AC (1 F to AGND, open at DC) while a class-AB loop is
measured alone, which moves the schematic's figures by under 0.1 deg, and blk_buf does the same.
The loop-gain script printed the nonsense as a pass, so it now fails a loop whose phase reaches
-180 or +180 degrees while its gain is above 1 (tests/test_loopgain.py).

## Buffer layout: DRC and LVS slips of the first cut
Every slip below was seen by `signoff run signoff/nanrtd_buf.toml --only drc,lvs` and mended in
the script.
- The bias bank's and MP's n-wells ended 0.62 um apart (nwell.2a needs 1.27 um; Magic also
  reported hvi.5). One well now bridges both.
- MP's tap ring and the EAU mirror's came 0.2 um apart (difftap.3) with an n-well sliver between
  (nwell.1), and once abutted their side contacts sat 0.16 um apart (ct.2, mcon.2). The mirror's
  ring now lies on MP's and their sides abut.
- The via2 and via3 pads at zm sat 0.165 um apart in metal 3 (met3.2, met3.6); one pad now holds
  both.
- The IB stub overlapped the end of the bank's gate strap by 0.02 um, a metal-1 sliver (m1.1).
- The INP and CCX labels sat on the resistors' heads, which belong to the generated cells, so the
  ports had no label on a shape of the top cell. Each now has a metal-1 pad of its own.
- A 0.2 um metal-2 gap left CF's top plate and RF on a net of their own (LVS).
- A variable used before it was set stopped the script before `gds write`. Magic still exits 0;
  only the missing GDS showed it, and `make layout` fails on that.

## Buffer layout: couplings found in the first extractions
u1 and u2 (EAU's diodes, referred to AGND) and nb lay under CM, whose lower plate is AVDD: 2.2 and
1.7 fF to AVDD. The EAU loads moved into the column under CC and MBN beside M6 (now 0). The pair's
two gate lines ran side by side along the row, 14.3 fF from inpf to INN; a t1 line between them
leaves 4.6 fF. CB's plates sat 2 um above the joint of CC's top plates, 0.7 fF from zc to IB and
AVDD; CB moved up 3 um (0.31 and 0.09 fF). M6's AVDD bus ran beside y's: 2.75 fF from y to AVDD,
now 1.77 fF with M6's sources taken down to its ring.

## Buffer bench: the replica's cascode gate 8 % low
The kit-device replica of the reference's bias (benches/blocks/buf_fixture.spice) first drew the
VBC ladder as one strip 38 x 13.1 um long. One strip has one pair of contact heads where the
reference's ladder has 38, so VBC came out 0.381 V at ss_cold against the reference's 0.335 V. The
strip is now 542.5 um long, which makes up the 37 missing pairs of heads (0.334 V).

## Buffer layout: wiring capacitance cost 1.6 dB of PSRR at 10 MHz
With the drawn buffer's extraction, PSRR at 10 MHz read 29.40 dB (OUT_R) and 29.79 dB (OUT_S) at
ff_hot against the row's 30 dB; the schematic buffer gave 31.0 dB. Each wiring capacitance was
priced by taking it out of a copy of the extracted deck (psrr, ff_hot): from y to AVDD or IB
0.2 dB per fF, from td (EAD's tail and its pair's well) to AVDD 0.04, from IB to AGND 0.03, from X
to AGND or xd 0.008; td to AGND, and OUT or gp to AVDD, helped. MTD's drains and td's 130 um bus
ran under CM's AVDD plate (td to AVDD 16.7 fF), y's bus from M6 crossed M6's AVDD well (y to AVDD
1.77 fF, to IB 0.92), CY's top plate faced CM's (y to zm 0.46 fF), the IB lane lay on bare
substrate (IB to AGND 8.0 fF) and the pair's X and xd buses ran side by side (10.9 fF). MTD now
stands above CB under no plate, its sources straight into its ring (td to AVDD 4.5 fF); M6's
drains drop out of its well, whose ring now sits close to the fingers (y to AVDD 1.03 fF); an
AGND m3 strip covers y in the gap and an AGND m4 strip stands between CY's and CM's top plates;
AVDD wells lie under the IB lane, CB and the channel's top (IB to AGND 3.9 fF); a second t1 bus
splits X's and xd's (5.0 fF) and the load's sources go straight into its ring, with no AGND bus
beside X's. PSRR at 10 MHz is 30.53 and 31.00 dB at ff_hot (psrr, signoff sim). The least PSRR,
near 50 MHz, fell from 25.9 to 24.8 dB at ff_hot (row psrr_floor, at least 20 dB): td's coupling
to AVDD had held it up there, and tu's, up from 10.7 to 17.9 fF with MTU at the bank's left end,
pulls it down. Two tries were dropped: td's bus moved next to the bank's drains cut td to AVDD by
0.5 fF but added 0.8 fF to IB, and an AVDD well under all of CM left zm's 7.4 fF to AGND as it was.

## Buffer layout: the gap's AGND strip as wide metal
The first m3 strip over y in the gap failed met3.3d (Magic) and m3.3cd (KLayout): joined to CY's
and CO's bottom plates it is m3 wider than 3 um, which needs 0.4 um to other m3, and it stood
0.3 um from y's contact island. It now starts 0.4 um from the island.
