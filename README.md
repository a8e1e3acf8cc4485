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
large swings.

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

## Results

Every figure below is from the schematic: the leaf cells' netlists made from their schematics
and the hand-written top, with estimated wire loads and no extracted layout. The table is the
`spec/table.md` that `signoff run signoff/nanrtd.toml` wrote on 25 December 2026 for the unpatched
copy that its fault check runs in full (`build/signoff/nanrtd/faults/clean-spec`), copied as
written; a whole run before it gave the same figures, with the verdict SIGNOFF OPEN (all that
failed is in `signoff/pending`). mirror_inl names the extracted layout, which is not drawn yet; its
figure is the schematic's. model_agreement has no figure: the real-number model is not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ratio error before trim, nominal code 8, strip 0 to 110 C, 25 mV of 100 kHz ripple on AVDD, worst of 30 mismatch seeds | at most 1.5 | 0.88888 | % | ss_cold sample 5 | 0.007492 | 0.88888 | met on the schematic |
| ratio error after a one-point gain correction at a strip of 27 C | at most 0.5 | 0.026358 | % | ss_cold sample 12 | 0.0003845 | 0.026358 | met on the schematic (stretch) |
| PSRR from AVDD to OUT_S at 100 kHz, ADC load connected | at least 40 | 53.947 | dB | ss_cold | 53.947 | 60.794 | met on the schematic |
| PSRR from AVDD to OUT_R at 100 kHz, ADC load connected | at least 40 | 53.954 | dB | ss_cold | 53.954 | 60.806 | met on the schematic |
| PSRR from AVDD to OUT_S at 1 MHz | at least 30 | 50.569 | dB | ss_cold | 50.569 | 62.666 | met on the schematic (stretch) |
| PSRR from AVDD to OUT_R at 1 MHz | at least 30 | 50.742 | dB | ss_cold | 50.742 | 63.422 | met on the schematic (stretch) |
| OUT_S, as held on the sampling capacitor, back within 0.1% of its settled value after the discharged 2 pF capacitor connects | at most 400 | 179.27 | ns | ss_cold | 119.98 | 179.27 | met on the schematic |
| OUT_R, as held on the sampling capacitor, back within 0.1% of its settled value after the discharged 2 pF capacitor connects | at most 400 | 171.74 | ns | ss_cold | 114.51 | 171.74 | met on the schematic |
| phase margin of each buffer's main loop (broken at INN), every code | at least 55 | 62.678 | deg | ff_hot | 62.678 | 73.85 | met on the schematic |
| phase margin of the local loop through the pull-up error amplifier and MP alone (broken at FBU), every code | at least 50 | 76.371 | deg | ff_hot | 76.371 | 81.861 | met on the schematic |
| phase margin of the local loop through the pull-down error amplifier and MN alone (broken at FBD), every code | at least 50 | 69.413 | deg | ff_hot | 69.413 | 96.309 | met on the schematic |
| phase margin of the joint class-AB loop (FBU and FBD broken together), every code | at least 50 | 85.51 | deg | ff_hot | 85.51 | 92.394 | met on the schematic |
| phase margin of the local loop through Cc, the gain stage and the class-AB stage (broken at Cc's first-stage end), every code | at least 50 | 64.852 | deg | ff_hot | 64.852 | 65.755 | met on the schematic |
| phase margin of the current reference's amplifier loop | at least 50 | 58.663 | deg | ff_hot | 58.663 | 62.003 | met on the schematic |
| mirror-array INL over codes 0 to 15, each output, worst of 30 mismatch seeds, extracted layout | at most 0.25 | 0.022725 | LSB | ss_cold sample 23 | 0.0030945 | 0.022725 | met on the schematic |
| voltage that each mirror output can still rise before its current falls 1%, every code, strip at 110 C, lowest supply | at least 0.2 | 0.43406 | V | ff_hot vdd=1.62 | 0.43406 | 0.72471 | met on the schematic |
| lowest of OUT_S and OUT_R at codes 7 to 9, strip 0 to 110 C | at least 0.25 | 0.30229 | V | ss_cold | 0.30229 | 0.40316 | met on the schematic |
| highest of OUT_S and OUT_R at codes 7 to 9, strip 0 to 110 C | at most 0.55 | 0.46451 | V | ff_hot | 0.34838 | 0.46451 | met on the schematic |
| AVDD current at code 15, from a transient, typical corner | at most 750 | 384.46 | uA | tt | 384.46 | 384.46 | met on the schematic |
| reference current within 1% of its final value after AVDD reaches 90%, worst of a 1 us and a 1 ms supply ramp | at most 100 | 21.486 | us | ss_cold | 16.838 | 21.486 | met on the schematic |
| whole channel from power-up, ADC sampling both outputs with ripple on AVDD: ratio error as sampled | at most 1.5 | 0.069625 | % | tt | 0.069625 | 0.069625 | met on the schematic |
| whole channel from power-up, ADC sampling both outputs with ripple on AVDD: ratio error as sampled, every corner | at most 1.5 | 0.06994 | % | ss_cold | 0.060129 | 0.06994 | met on the schematic |
| the model's strip-to-reference output ratio against the transistors', same corner | at most 0.3 |  | % |  |  |  | not measured |
| class-AB quiescent current of each buffer at every strip temperature, worst of 30 mismatch seeds | at least 20, at most 200 | 45.086 | uA | ss_cold sample 14 | 45.086 | 112.74 | met on the schematic |
| least VDS - VDSAT of the devices that carry current, less the listed ones, code 8 | at least 50 | 101.8 | mV | ss_cold | 101.8 | 101.8 | met on the schematic |

Time: that whole run took 37 min for the rows and 7 min for the two planted faults, five
simulations at a time on 8 cores that two record runs shared. `.ci/run` prints its own time on its
last line: on a clean clone of commit ae6b606, with eight simulations at a time, it took
27 min 6 s (22.5 min for the rows, 4.5 min for the faults) and gave the same table.

## Ports

| port | direction | function |
|---|---|---|
| AVDD, AGND | supply | 1.62 to 1.98 V analog supply |
| RANGE3..RANGE0 | in | static range code, 1.8 V CMOS, nominal 8 |
| STRIP_F | out | force line, the strip's current |
| STRIP_S | in | sense line from the strip's top to the strip buffer |
| OUT_S, OUT_R | out | buffered strip and reference voltages for the ADC |

## Use

The main job, the whole channel at the typical corner from power-up with 25 mV of 100 kHz ripple on
AVDD while the ADC samples each output twice, printing its sampled ratio error:

    make channel

The tests, as CI runs them (netlists from the schematics, the project's unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    make test

The runs that the design review asked for beyond the rows (`doc/design_review.rst`: R3's main-loop
margin through the strip's lines and from 0 Ohm, R2's stab and kick at the extreme quiescent
currents), outside CI:

    make records

`signoff` is a tool that the project needs and does not contain: it is installed on the machine
(`signoff help`) and judges every figure against the locked limits in `signoff/nanrtd.limits.toml`.
Its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, with its figure or reason.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells: schematics and symbols (nanrtd_rsense by hand; nanrtd_ref, nanrtd_mirror and nanrtd_buf typed out by the gen_*.py script beside each) |
| spice/ | the top level, hand-written SPICE with estimated wire loads |
| benches/ | ngspice decks, one a figure set; lib/ holds the application fixture, the ADC load and the two measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts and generators, their cases and the planted faults |
| doc/ | design review table and design failures |

The tools come from the machine image: ngspice 45, xschem, signoff and the SKY130 kit under
`$PDK_ROOT`. `.ci/run` installs make, patch and pytest, and checks that the rest is present.
