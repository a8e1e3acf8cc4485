# nanrtd

nanrtd is a ratiometric front end for an on-die resistive temperature sensor on SKY130. One PTAT
current from a delta-VBE/R reference is copied by a PMOS mirror array into a res_high_po strip at a
hot tile (RS) and into an identical reference resistor beside the front end (RREF, equal to RS at
27 C). Two identical low-impedance buffers present V(RS) and V(RREF) to the accelerator's shared
telemetry ADC, which takes their ratio. The current, the sheet resistance and most drift cancel in
that ratio, so what is left is the front end's own error.

Each buffer ends in a class-AB common-source pair (MP, MN) driven in local feedback by two
complementary error amplifiers. The pull-up amplifier (EAU) has high gain and gives the low output
resistance; the pull-down amplifier (EAD) is low-gain and current-mode, so the quiescent current
is set by a mirror ratio and not by the two amplifiers' offsets. Keepers hold both gates defined on
large swings. Above the loops' bandwidth each output device's gate is held to its own rail (MP's
compensation returns to AVDD, MN's gate sits on its diode to AGND), and an RC at each buffer's
input keeps the sense line's own ripple off the input pair, so supply ripple is rejected to 1 GHz.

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
 each buffer: LVT input pair → NMOS gain stage (CY) → class-AB stage (EAU→MP, EAD→MN), Cc+Rz OUT→X
```

The datasheet is `doc/datasheet.md`; the real-number model is described in `doc/model.md`.

## Results

The mirror array and the buffer are drawn (`layout/nanrtd_mirror.tcl`, 53.8 x 266.0 um, and
`layout/nanrtd_buf.tcl`, 150.2 x 146.1 um, one cell for both buffers) and simulated from their
extracted layouts, capacitance only, in every bench that holds them; the reference, the resistors
and the top are simulated from their schematics and the hand-written top, with estimated wire
loads on the nets between blocks. Every row of the channel's configuration holds the extracted
mirror and buffers, although signoff's status column says "on the schematic" for a configuration
of kind models.

The tables are the `spec/table.md` files that `.ci/run` wrote on a clean clone of commit da29a6d
on 26 December 2026, copied as written. The mirror's, the buffer's and the crossing's
configurations gave SIGNOFF PASS. The channel's configuration ended SIGNOFF OPEN: every locked row
and the project's rows psrr_floor and psrr_10mhz were met at every corner, and the project's row
reading_noise was missed, 0.140 % at ff_hot against 0.05 %; it stands in `signoff/pending` after
four recorded attempts (`doc/failures.md`, "Reading noise"). The channel's three planted faults
were caught (a reversed range bus, a failed operating point, and an emitter of the reference's Q2
array left open, which moves the model's strip current past the project's strip_current_law row).
The model rows come from the real-number model with parameters from block simulations at the same
corner (`doc/model.md`). A second clean-clone run, of commit 5e239ef (the layout scripts' shared
procedures, both GDS unchanged), ended the same way with the same four tables in 20 min 6 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ratio error before trim, nominal code 8, strip 0 to 110 C, 25 mV of 100 kHz ripple on AVDD, worst of 30 mismatch seeds | at most 1.5 | 0.768 | % | ss_cold sample 30 | 0.032533 | 0.768 | met on the schematic |
| ratio error after a one-point gain correction at a strip of 27 C | at most 0.5 | 0.077991 | % | ss_cold sample 9 | 0.022506 | 0.077991 | met on the schematic (stretch) |
| PSRR from AVDD to OUT_S at 100 kHz, ADC load connected | at least 40 | 48.779 | dB | ss_cold | 48.779 | 53.866 | met on the schematic |
| PSRR from AVDD to OUT_R at 100 kHz, ADC load connected | at least 40 | 48.997 | dB | ss_cold | 48.997 | 54.179 | met on the schematic |
| PSRR from AVDD to OUT_S at 1 MHz | at least 30 | 45.084 | dB | tt | 45.084 | 45.537 | met on the schematic (stretch) |
| PSRR from AVDD to OUT_R at 1 MHz | at least 30 | 47.246 | dB | tt | 47.246 | 47.702 | met on the schematic (stretch) |
| OUT_S, as held on the sampling capacitor, back within 0.1% of its settled value after the discharged 2 pF capacitor connects | at most 400 | 250.67 | ns | ss_cold | 119.59 | 250.67 | met on the schematic |
| OUT_R, as held on the sampling capacitor, back within 0.1% of its settled value after the discharged 2 pF capacitor connects | at most 400 | 248.4 | ns | ss_cold | 119.6 | 248.4 | met on the schematic |
| phase margin of each buffer's main loop (broken at INN), every code | at least 55 | 64.701 | deg | ff_hot | 64.701 | 75.218 | met on the schematic |
| phase margin of the local loop through the pull-up error amplifier and MP alone (broken at FBU), every code | at least 50 | 68.056 | deg | ff_hot | 68.056 | 73.538 | met on the schematic |
| phase margin of the local loop through the pull-down error amplifier and MN alone (broken at FBD), every code | at least 50 | 106.15 | deg | ss_cold | 106.15 | 110.06 | met on the schematic |
| phase margin of the joint class-AB loop (FBU and FBD broken together), every code | at least 50 | 63.752 | deg | ff_hot | 63.752 | 68.711 | met on the schematic |
| phase margin of the local loop through Cc, the gain stage and the class-AB stage (broken at Cc's first-stage end), every code | at least 50 | 59.682 | deg | tt | 59.682 | 60.379 | met on the schematic |
| phase margin of the current reference's amplifier loop | at least 50 | 59.642 | deg | ff_hot | 59.642 | 63.284 | met on the schematic |
| phase margin of the reference's VBP loop: replica unit and cascode, follower back to the replica's gate | at least 50 | 65.433 | deg | ff_hot | 65.433 | 71.482 | met on the schematic |
| mirror-array INL over codes 0 to 15, each output, worst of 30 mismatch seeds, extracted layout | at most 0.25 | 0.022312 | LSB | ss_cold sample 18 | 0.0041473 | 0.022312 | met on the schematic |
| voltage that each mirror output can still rise before its current falls 1%, every code, strip at 110 C, lowest supply | at least 0.2 | 0.43876 | V | ff_hot vdd=1.62 | 0.43876 | 0.73631 | met on the schematic |
| lowest of OUT_S and OUT_R at codes 7 to 9, strip 0 to 110 C | at least 0.25 | 0.30348 | V | ss_cold | 0.30348 | 0.40293 | met on the schematic |
| highest of OUT_S and OUT_R at codes 7 to 9, strip 0 to 110 C | at most 0.55 | 0.46424 | V | ff_hot | 0.34974 | 0.46424 | met on the schematic |
| AVDD current at code 15, from a transient, typical corner | at most 750 | 439.11 | uA | tt | 439.11 | 439.11 | met on the schematic |
| reference current within 1% of its final value after AVDD reaches 90%, worst of a 1 us and a 1 ms supply ramp | at most 100 | 22.597 | us | ss_cold | 17.459 | 22.597 | met on the schematic |
| whole channel from power-up, ADC sampling both outputs with ripple on AVDD: ratio error as sampled | at most 1.5 | 0.074199 | % | tt | 0.074199 | 0.074199 | met on the schematic |
| whole channel from power-up, ADC sampling both outputs with ripple on AVDD: ratio error as sampled, every corner | at most 1.5 | 0.074199 | % | tt | 0.060929 | 0.074199 | met on the schematic |
| the model's strip-to-reference output ratio against the transistors', same corner | at most 0.3 | 0.002332 | % | ff_hot | 0.0001801 | 0.002332 | met on the schematic |
| class-AB quiescent current of each buffer at every strip temperature, worst of 30 mismatch seeds | at least 20, at most 200 | 39.643 | uA | ss_cold sample 14 | 39.643 | 119.07 | met on the schematic |
| least VDS - VDSAT of the devices that carry current, less the listed ones, code 8, 1.62 V, 0 and 105 C | at least 50 | 82.33 | mV | ss_cold temp=105 vdd=1.62 | 82.33 | 115.8 | met on the schematic |
| the model's strip current at code 8 against its design law, 24 units of 4/15 of VT ln 8 / R1 at the die's temperature; the ratio cancels a slip here, and one of 15 % keeps both outputs inside the range rows | at least -4, at most 4 | 2.4174 | % | ff_hot | 1.0735 | 2.4174 | met on the schematic |
| least PSRR from AVDD to each output over 10 kHz to 1 GHz, ADC switch closed on that output | at least 20 | 24.785 | dB | ff_hot | 24.785 | 26.958 | met on the schematic |
| PSRR from AVDD to each output at 10 MHz, ADC switch closed on that output | at least 30 | 30.534 | dB | ff_hot | 30.534 | 52.781 | met on the schematic |
| rms noise of one reading's ratio OUT_S/OUT_R, an estimate from .noise of OUT_S, OUT_R and OUT_S - OUT_R over 10 Hz to 1 GHz, each output on its own closed sampling network: both buffers' own noise plus the common noise through the 600 ns between the two samples | at most 0.05 | 0.13997 | % | ff_hot | 0.13034 | 0.13997 | missed on the schematic |

The drawn buffer alone (`signoff/nanrtd_buf.toml`, kind analog) gave SIGNOFF PASS: zero DRC
markers in KLayout's deck and in Magic's full rules, an LVS match, and the kick on the extracted
buffer. Its bench holds two buffers wired as the top, biased through a kit-device copy of the
reference's core and bias sinks, fed from kit res_high_po strips that carry the mirror's current
from kit units, and loaded by the ADC fixture's kit devices. Its planted layout fault (the input
pair's n-well tied to AVDD instead of its tail) was caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the buffer alone, extracted: its output, as held on the ADC's sampling capacitor, back within 0.1 % of its settled value after the discharged 2 pF capacitor connects | at most 400 | 249.15 | ns | ss_cold | 119.5 | 249.15 | met |

The drawn mirror alone (`signoff/nanrtd_mirror.toml`, kind analog) gave SIGNOFF PASS: zero DRC
markers in KLayout's deck and in Magic's full rules, an LVS match of its 236 devices, and INL on
the extracted layout biased through kit-device replicas and loaded by kit resistors. Its planted
layout fault (a trim unit's output cascode strapped to the wrong output) was caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror-array INL over codes 0 to 15, each output, worst of 30 mismatch seeds, extracted layout | at most 0.25 | 0.020015 | LSB | ss_cold sample 5 | 0.0040764 | 0.020015 | met |

The slow, low-passive, hot crossing (`signoff/nanrtd_crossings.toml`), which no locked corner
reaches, gave SIGNOFF PASS with the project's device-margin row there:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least VDS - VDSAT of the devices that carry current, less the listed ones, code 8, slow transistors with low passives at 105 C and 1.62 V | at least 50 | 54.63 | mV | ss_rclow_hot | 54.63 | 54.63 | met on the schematic |

The other crossings of the specification's ranges run outside CI (`make crossings`); their
results and the reference's fix that they led to are in `doc/crossings.md`.

### Time

That `.ci/run` took 20 min 44 s on 8 cores. The four configurations run side by side, each with
eight simulations at a time. Each bench's time below is the wall time of its runs, summed, from the
file times in signoff's run folders. Every ngspice run holds one thread, so its CPU time is at most
its wall time: the simulations' CPU time was at most the sum of the table, 142 minutes, against the
180 allowed. The extracted buffers made the channel's benches about 1.9 times slower than with
the buffers' schematics (93 minutes in all before); the fault failed_op now reruns the range
bench's 3 runs, not the ratio bench's 90.

| configuration | bench | runs | summed time (min) | longest run (min) |
|---|---|---|---|---|
| nanrtd | inl | 90 | 36.6 | 0.48 |
| nanrtd | ratio | 90 | 21.1 | 0.43 |
| nanrtd | channel | 3 | 14.7 | 4.97 |
| nanrtd | stab | 3 | 14.1 | 6.30 |
| nanrtd | kick | 3 | 10.8 | 3.90 |
| nanrtd | headroom | 3 | 9.8 | 3.38 |
| nanrtd | startup | 3 | 8.6 | 2.93 |
| nanrtd | model (block decks, channel, Icarus) | 3 | 3.3 | 1.20 |
| nanrtd | range, psrr, noise, idd, margins | 14 | 2.2 | 0.42 |
| nanrtd | fault failed_op (range) | 3 | 2.3 | 0.83 |
| nanrtd | fault q2h_emitter_open (model) | 3 | 3.5 | 1.33 |
| nanrtd | fault range_bits_reversed (range) | 3 | 1.4 | 0.50 |
| nanrtd_buf | kick, extracted | 3 | 6.6 | 2.25 |
| nanrtd_buf | drc, lvs, pex, fault | | 0.5 | |
| nanrtd_mirror | inl, extracted | 90 | 6.1 | 0.12 |
| nanrtd_mirror | drc, lvs, pex, fault | | 0.3 | |
| nanrtd_crossings | margins | 1 | 0.1 | 0.1 |

Every operating point starts from nodesets taken at ss_cold (`make nodesets`), from which it
takes about 30 Newton iterations at every corner instead of about 1,000: this took the stability
bench from 17 to 24 CPU-minutes a corner to under 3.

### Release

The last release was cut at commit 74f905e (25 December 2026), where `signoff run --release` ended
SIGNOFF PASS on all three configurations with nothing pending. This state is not a release: the
project's row reading_noise is unmet and stands in `signoff/pending`, so the channel's
configuration ends SIGNOFF OPEN, and the reference is not drawn yet (its locked row ref_pm has
no configuration until it is; `signoff/pending`).

## Ports

| port | direction | function |
|---|---|---|
| AVDD, AGND | supply | 1.62 to 1.98 V analog supply |
| RANGE3..RANGE0 | in | static range code, 1.8 V CMOS, nominal 8 |
| STRIP_F | out | force line, the strip's current |
| STRIP_S | in | sense line from the strip's top to the strip buffer |
| OUT_S, OUT_R | out | buffered strip and reference voltages for the ADC |
| OGND_S, OGND_R | supply | each buffer's class-AB output stage's return, joined to AGND where AGND enters; the benches read each buffer's quiescent current here |

## Use

The main job, the whole channel at the typical corner from power-up with 25 mV of 100 kHz ripple on
AVDD while the ADC samples each output twice, printing its sampled ratio error:

    make channel

The tests, as CI runs them (netlists from the schematics, the project's unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    make test

The share of AVDD's ripple on each buffer's inner nodes from 1 to 100 MHz (records bench
ripple, outside CI; the design review's diagnosis):

    signoff sim signoff/nanrtd.toml ripple --corner tt

The runs that the design review asked for beyond the rows (`doc/design_review.rst`: R3's main-loop
margin through the strip's lines and from 0 Ohm, R2's stab and kick at the extreme quiescent
currents), outside CI:

    make records

The mirror's and the buffer's layouts, their pictures in `doc/plots/`, the block benches at the
crossings of the specification's ranges (outside CI, recorded in `doc/crossings.md`), and the
operating-point nodesets, which must be made again after a change of a cell's nets:

    make layout
    make layout-plot
    make crossings
    make nodesets

The real-number model (`doc/model.md`): its parameters at the three corners from the model
bench's block simulations, written to `model/params/`; its self-checking Icarus bench; and the
ratio error against strip temperature at every code and corner from the model, outside CI, to
`doc/records/ratio_sweep.csv` and `doc/plots/ratio_sweep.png` (matplotlib, installed from PyPI into
`build/venv`):

    make model-params
    make model-test
    make sweep

The datasheet's curves and schematic pictures in `doc/plots/`, from their own runs of the benches
at the locked corners, the noise bench's spectra among them (about 10 minutes on 8 cores;
rsvg-convert from Debian's librsvg2-bin draws the schematics), with the numbers read off them in
`doc/records/datasheet_figures.txt`:

    make datasheet

`signoff` is a tool that the project needs and does not contain: it is installed on the machine
(`signoff help`) and judges every figure against the locked limits in `signoff/nanrtd.limits.toml` and
`signoff/nanrtd_mirror.limits.toml`.
Its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, with its figure or reason.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells: schematics and symbols (nanrtd_rsense, nanrtd_ref and nanrtd_buf are the edited sources; nanrtd_mirror is typed out by gen_mirror.py beside it) |
| layout/ | the mirror's and the buffer's Magic scripts, the drawing procedures they share, and the script that draws their pictures |
| spice/ | the top level, hand-written SPICE with estimated wire loads |
| model/ | the real-number SystemVerilog model, one block a file, its benches, the generated parameter packages (params/) and the sweep script |
| benches/ | ngspice decks, one a figure set; model.py and model/ the model bench and its block decks; records/ the benches outside CI and the datasheet's plotting script; lib/ holds the application fixture, the ADC load, the nodesets and the measurement scripts; blocks/ the block benches; crossings.toml the crossing corners, outside CI |
| signoff/ | the three sign-off configurations (the channel, the drawn mirror, the slow low-passive hot crossing), the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, the model bench, the model's Icarus bench (with planted model bugs), the generator and the stability bench's copy of the top, their cases and the planted faults |
| doc/ | design review table, design failures, the crossings, the model, records and the plots |

The tools come from the machine image: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog,
signoff and the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs make, patch and pytest, and checks that the rest is
present.
