# nanrtd — ratiometric front end for an on-die temperature strip

nanrtd reads a res_high_po strip at a hot tile of an inference accelerator on SKY130. One PTAT
current from a delta-VBE/R reference is mirrored into the strip (RS) and into an identical
reference resistor beside the front end (RREF, equal to RS at 27 C). Two identical class-AB
buffers present V(RS) and V(RREF) to the accelerator's shared telemetry ADC, which takes their
ratio. The current, the sheet resistance and most of their drift cancel in that ratio, so the
strip's temperature follows from RS/RREF and the res_high_po body's coefficients.

Each buffer ends in a class-AB common-source pair driven in local feedback by two complementary
error amplifiers, with keepers on both gates. Inside its loops its closed-loop output impedance is
a few tens of mOhm, so the ADC's kickback does not sit on the sample; above them the output
devices' gates are held to their own rails, so supply ripple from the core logic is rejected by
24.8 dB or more up to 1 GHz.

## Applications

- Hotspot telemetry: one strip per tile, read through force and sense lines by a shared ADC.
- Any on-die resistive sensor of the same poly that a ratiometric ADC reads against a local twin.

## Block diagram

```
                 VBP, VBC                      IS ──> STRIP_F ══ force line ══╗
 ┌────────────┐ ─────────> ┌───────────────┐                                 RS  strip at the hot tile
 │ nanrtd_ref │            │ nanrtd_mirror │                                 ║   (Tstrip), own return
 │ dVBE/R PTAT│            │ 2 × (16 base  │   IR ──> RREF (local, same       ╨   line to AGND
 │ + start-up │            │  + 8+4+2+1)   │           geometry as RS)
 └────────────┘            └───────▲───────┘             │       STRIP_S ══ sense line ══╝
   │ IBR   │ IBS              RANGE[3:0]                 │          │
   │       └────────────────────────────────────┐        │          │
   ▼                                            ▼        ▼          ▼
 ┌──────────────────┐ <── V(RREF) ───────  ┌───────────────────┐ <── V(RS)
 │ nanrtd_buf (ref) │ ──> OUT_R            │ nanrtd_buf (strip)│ ──> OUT_S      ──> ADC mux,
 └──────────────────┘                      └───────────────────┘                    2 pF sampling C
```

## Pins

| pin | direction | function |
|---|---|---|
| AVDD | supply | analog supply, 1.62 to 1.98 V |
| AGND | supply | analog ground; the strip's return line ends here on its own |
| RANGE3..RANGE0 | in | static range code, 1.8 V CMOS; 16 base units plus the code in each output |
| STRIP_F | out | force line to the strip's top |
| STRIP_S | in | sense line from the strip's top to the strip buffer |
| OUT_S | out | buffered strip voltage, to the ADC |
| OUT_R | out | buffered reference voltage, to the ADC |
| OGND_S, OGND_R | supply | return of each buffer's class-AB output stage (MN's source); join to AGND where AGND enters, since a drop here lowers the quiescent current that MN mirrors from its diode on AGND |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| die temperature | 0 | 27 | 105 | C |
| strip temperature | 0 | | 110 | C |
| range code | 0 | 8 | 15 | |
| ADC load: switch resistance, sampling capacitance | | 500, 2 | | Ohm, pF |
| strip: force and sense lines, return line | | 100, 5 | | Ohm |

The strip is the cell nanrtd_rsense (three res_high_po segments of W 1.41 um, L 13.1 um) at the
tile, on force and sense lines of about 1 mm of metal 2 and a return line of its own.

## Electrical characteristics

Over the three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high passives) and
ff_hot (ff, 1.98 V, 105 C, low passives), at code 8 and strip temperatures of 0 to 110 C unless
stated. Typical is tt; a mismatch figure's typical is the median of its 30 seeds at tt, and its
minimum and maximum cover the 30 seeds at each corner. Every figure is from `signoff run` on
`signoff/nanrtd.toml` in the clean-clone CI run of commit da29a6d (26 December 2026), with the
mirror and the buffers simulated from their extracted layouts (capacitance only) and the
reference and the resistors from their schematics with estimated wire loads, unless its source
says otherwise.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| ratio error before trim | 25 mV of 100 kHz ripple on AVDD, mismatch | 0.033 | 0.31 | 0.77 | % | bench ratio |
| ratio error after a one-point correction at 27 C | same | 0.023 | 0.043 | 0.078 | % | bench ratio |
| ratio error in the whole channel, as sampled by the ADC | from power-up, ripple, no mismatch | 0.061 | 0.074 | 0.074 | % | bench channel |
| PSRR, AVDD to OUT_S | 100 kHz, ADC switch closed | 48.8 | 51.9 | 53.9 | dB | bench psrr |
| PSRR, AVDD to OUT_R | 100 kHz | 49.0 | 52.2 | 54.2 | dB | bench psrr |
| PSRR, AVDD to OUT_S | 1 MHz | 45.1 | 45.1 | 45.5 | dB | bench psrr |
| PSRR, AVDD to OUT_R | 1 MHz | 47.2 | 47.2 | 47.7 | dB | bench psrr |
| PSRR, AVDD to OUT_S | 10 MHz | 31.0 | 37.1 | 50.8 | dB | bench psrr |
| PSRR, AVDD to OUT_R | 10 MHz | 30.5 | 36.3 | 52.8 | dB | bench psrr |
| PSRR, AVDD to each output, least | 10 kHz to 1 GHz | 24.8 | 26.1 | 27.0 | dB | bench psrr |
| kick recovery to 0.1 % on the sampling capacitor, OUT_S | discharged 2 pF connects | 120 | 210 | 251 | ns | bench kick |
| kick recovery to 0.1 %, OUT_R | same | 120 | 207 | 248 | ns | bench kick |
| output voltage, OUT_S and OUT_R | codes 7 to 9 | 0.303 | | 0.464 | V | bench range |
| mirror INL, each output | codes 0 to 15, mismatch | 0.004 | 0.011 | 0.022 | LSB | bench inl |
| mirror headroom | each code, strip at 110 C, 1.62 V | 0.439 | 0.652 | | V | bench headroom |
| strip current | code 8, strip 27 C | 28.7 | 35.4 | 50.0 | uA | model, bench model |
| supply current | code 15 | | 439 | | uA | bench idd, tt only |
| buffer quiescent current | each buffer, mismatch | 39.6 | 70.3 | 119.1 | uA | bench ratio |
| reference start-up to 1 % | 1 us and 1 ms ramps of AVDD | | 17.8 | 22.6 | us | bench startup |
| phase margin, main loop | every code | 64.7 | 70.9 | 75.2 | deg | bench stab |
| phase margin, local loops | every code, least of four | 59.7 | 59.7 | | deg | bench stab |
| phase margin, reference loops | amplifier and VBP loops | 59.6 | 61.2 | | deg | bench stab |
| output noise, OUT_S and OUT_R | 10 Hz to 1 GHz, switch closed | 329 | 376 | 469 | uV rms | bench noise, estimate |
| noise of one reading's ratio OUT_S/OUT_R | outputs sampled 600 ns apart | 0.130 | 0.138 | 0.140 | % rms | bench noise, estimate |
| sampled noise of the ADC's 2 pF, kT/C | 27 C | | 45.5 | | uV rms | computed |
| model against transistors, OUT_S/OUT_R ratio | code 8, strip 0 to 110 C | | 0.0003 | 0.0023 | % | bench model |

The strip current is the model's at each corner (`doc/model.md`); the transistors' strip current
at code 8 and 27 C is 35.4 uA at tt in the model bench's own transistor run as well.

### Ratio error in degrees

The strip's own sensitivity, d(ln RS)/dT = R_BODY30 (TC1 + 2 TC2 (T - 30)) / RS(T), with the kit's
TC1 = 5.14e-4/K and TC2 = 1.22e-6/K² about 30 C and the heads' share of the typical cell
(663 Ohm of 9885 Ohm at 27 C, without temperature coefficient), is 0.0417 %/K at 0 C,
0.0473 %/K at 27 C and 0.0633 %/K at 110 C. At the least of these, 0.0417 %/K:

| | typ | max | unit |
|---|---|---|---|
| before trim | 7.5 | 18.4 | K |
| after a one-point correction at 27 C | 1.0 | 1.9 | K |

Typical is the median of 30 seeds at tt, the maximum the worst seed of 90 (ss_cold sample 30
before trim, ss_cold sample 9 after). The extracted buffer lists its devices in another order
than its schematic, and ngspice draws mismatch in netlist order, so each seed is now another
sample of the same spread: over the 30 seeds at ss_cold the error's mean is 0.376 % and its rms
0.415 % (0.340 and 0.395 % with the buffers' schematics), while the worst seed went from 0.91 to
0.77 %.

### Noise

ngspice has no periodic noise analysis, so the noise is an estimate: `.noise` at the operating
point, 10 Hz to 1 GHz, each output on its own closed sampling network, the poly resistors' thermal
noise included (bench noise; make datasheet's runs, `doc/records/datasheet_figures.txt`). The
figure that matters is the noise of one reading: the ADC samples OUT_S and OUT_R 600 ns apart and
divides them, so each buffer's own noise counts whole, while noise common to both outputs cancels
only where it changes little in 600 ns, below about 30 kHz.

At tt each output carries 376 uV rms (buffers extracted). Below 10 kHz (100 uV) and from 10 kHz
to 1 MHz (138 uV) it is the reference's current noise (its MU4, MA1, MA2 and MN2), common to both
outputs. From 1 to 10 MHz (186 uV) it is each buffer's own input and gain stages (M4, M5, M3, M1),
and from 10 to 100 MHz (277 uV, 54 % of the power) each buffer's class-AB stage: EAD's diode
MDN1 through MN's mirror ratio and EAU's loads MUN1 to MUN4 (the device names are the schematic's;
the per-device summary of the schematic buffer is in `doc/design_review.rst`). The difference
OUT_S - OUT_R carries 476 uV, the two buffers' own noise together; of the common part, 82 uV
reaches the reading through the 600 ns. One reading's ratio thus carries 0.138 % rms at tt
(3.3 K of strip at 0.0417 %/K), 0.130 % at ss_cold and 0.140 % at ff_hot, against 0.05 % (row
reading_noise, unmet and pending). The ADC's
own kT/C on 2 pF at 27 C is 45.5 uV rms. Averaging N readings divides the buffers' share by
sqrt N.

![noise](plots/noise.png)

## Typical characteristics

The curves come from `make datasheet`, which runs the benches named in each plot's footer through
`signoff sim` at the locked corners (transistors, the mirror and the buffers extracted, the other
cells from their schematics)
and draws them with `benches/records/datasheet.py`; the numbers read off them are in
`doc/records/datasheet_figures.txt`.

Ratio error against strip temperature at code 8, nominal at tt and at the worst of 90 mismatch
samples (ss_cold sample 30), before trim and after a one-point correction at 27 C. The curves
leave out the supply-ripple term; the worst is picked with it.

![ratio error](plots/ratio_error.png)

Supply rejection from AVDD to each output with the ADC switch closed on it. Inside the loops the
rejection is the loops' (48.8 dB or more at 100 kHz, 45.1 dB at 1 MHz); above them MP's gate
follows AVDD through its compensation capacitor and MN's sits on its diode to AGND, so the output
devices carry little of the ripple. The least is 24.8 dB, near 50 MHz at ff_hot, against the
20 dB of row psrr_floor, and 30.5 dB at 10 MHz (OUT_R, ff_hot) against the 30 dB of row
psrr_10mhz. The drawn buffer's wiring took 1.1 dB off the least and, before its layout was
reworked for it, 1.6 dB off the 10 MHz figure (`doc/failures.md`).

![PSRR](plots/psrr.png)

Closed-loop output impedance in the application, ADC switch closed, the 2 pF and the wires
included: about 2.5 mOhm at 10 kHz, 55 mOhm at 100 kHz and 31 Ohm at 1 MHz at tt (15 to 58 Ohm
over the corners), 2.0 kOhm at 10 MHz, with a peak of about 2.3 kOhm near 13 MHz. With MP's compensation returned to AVDD
the pull-up loop's gain below its zero is set by 20 pF rather than by a 1 pF Miller capacitor, so
the impedance inside the loops is about four times release 1's at 100 kHz and nine times at
1 MHz.

![output impedance](plots/zout.png)

Kick: the discharged 2 pF connects through the ADC switch, and the sampled voltage recovers to
within 0.1 % in 120 to 251 ns against the 400 ns row; the buffer's wiring added about 14 ns at
ss_cold (237 ns with the buffers' schematics).

![kick](plots/kick.png)

Main loop gain and phase at tt, at its least margin over the codes, outputs and switch states
(reference buffer, code 2, switch open): 70.9 degrees at 2.09 MHz.

![main loop](plots/loop.png)

Ratio error over strip temperature at every code and corner, from the real-number model
(`make sweep`, nominal, without ripple):

![ratio error from the model](plots/ratio_sweep.png)

## Model

`model/nanrtd.sv` is a real-number SystemVerilog model for the chip's simulations in Icarus
Verilog, block by block, with its parameters from block simulations at each corner; it agrees
with the transistors on the OUT_S/OUT_R ratio within 0.0023 % (bench model, at ff_hot). Its
equations, parameters and use are in `doc/model.md`.

## Blocks

Each cell is an xschem schematic (`xschem/`); the reference and the resistor cell are simulated
as drawn, the mirror and the buffer from their layouts, which LVS matches to these sheets. The
pictures are made by `make schematics` (part of `make datasheet`). The reason for each size
stands beside its device.

The buffer: an LVT input pair into an NMOS gain stage, zero-nulled Miller compensation (Cc and Rz
from OUT to X), and the class-AB output pair MP and MN, each driven by its own error amplifier
(EAU high-gain, EAD current-mode so that the quiescent current is set by a mirror ratio), with
keepers on both gates. The pull-up loop is compensated by RM and CM from MP's gate to AVDD, an RC
at INP keeps the sense line's own ripple off the input pair, and 3.2 pF at OUT sets the class-AB
loops' crossover when the ADC switch is open. MN's source is a pin of its own (OGND), the
output stage's return, brought out of the top as OGND_S and OGND_R.

![nanrtd_buf](plots/sch_nanrtd_buf.png)

The reference: a delta-VBE/R core on pnp_05v5 (Q1 against eight Q2, R1 of three res_high_po
segments like the strip), a cascoded PMOS core closed by an NMOS-input amplifier, a static
start-up, the replica unit whose follower sets the mirror's VBP, the cascode bias VBC, and the
buffers' bias currents.

![nanrtd_ref](plots/sch_nanrtd_ref.png)

The mirror array, typed out by `xschem/gen_mirror.py` (a regular array): two outputs of 16 base
units each plus the binary trim, on W 4 L 15 pfet_01v8 units with LVT cascodes, and dummies.

![nanrtd_mirror](plots/sch_nanrtd_mirror.png)

The strip and RREF cell: three res_high_po segments of W 1.41 um, L 13.1 um.

![nanrtd_rsense](plots/sch_nanrtd_rsense.png)

## Layout

The mirror array is drawn in Magic (`layout/nanrtd_mirror.tcl`, 53.8 x 266.0 um): a 10 x 10
array of W 4 L 15 units in common centroid, the strip's and reference's units interleaved, the
two least significant units symmetric about the centre, a ring of dummies, cascodes in rows under
the array and gate lines in the middle. It passes KLayout's and Magic's DRC with no marker and
LVS against its schematic (236 devices), and every bench simulates its extraction.

![mirror layout](plots/mirror_layout.png)

The buffer is drawn too (`layout/nanrtd_buf.tcl`, 150.2 x 146.1 um), and both channel buffers
are this one cell. Its capacitors (16,200 um2 of MIM, CM's 20 pF the largest) lie over the
devices, each over devices whose nets its lower plate may see: CM's AVDD plate over the PMOS bias
bank, MP and EAU's PMOS mirror; the AGND plates of CF, CY and CO over the input pair and its
load; CC's OUT plate over MN and the error amplifiers' pairs and loads. The input pair is one row
of 20 fingers in common centroid with a dummy at each end, its n-well and ring on its tail; the
first stage's load and EAU's pair are common-centroid too, EAD's single-finger pair is drawn
mirror-symmetric with dummies, and MP and MN face each other across one OUT bus. Every net is
labelled. It passes KLayout's and Magic's DRC with no marker and LVS against its schematic, and
every channel bench simulates its extraction. The right panel shows the output stage and the
error amplifiers with the plates above them left out.

![buffer layout](plots/buf_layout.png)

The reference, RREF and the top are not drawn in this release.

## Not covered

- No periodic noise analysis: the noise is an estimate from `.noise` at the operating point, and
  the ADC's kT/C is computed.
- The reading noise misses its 0.05 % row (0.130 to 0.140 %), which stands in `signoff/pending`.
- Output impedance is shown but judged by no row.
- The mismatch rows run 30 fixed seeds at each corner; the crossings of the ranges beyond the
  three corners are in `doc/crossings.md`.
- An on-chip range search is later work; RANGE is static.
