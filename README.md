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

RESULTS_TABLE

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
