# Crossing corners

The locked corners pair slow transistors with cold and low supply (ss_cold) and fast transistors
with hot and high supply (ff_hot). The specification's ranges allow other pairings as well, and
its paragraph "Before the corners count as closed" asks for each block's shortest bench at those
crossings. We run them outside CI with `make crossings`, from `benches/crossings.toml`. That file
includes `signoff/nanrtd.toml` (cells, benches, rows and the three locked corners) and adds nine
corners, so that CI, which runs every configuration in `signoff/` whole, never holds the locked
rows at them.

| Corner | Process | Temperature | AVDD | res, cap |
|---|---|---|---|---|
| ss_cold (locked) | ss | 0 C | 1.62 V | high |
| ff_hot_1v62 | ff | 105 C | 1.62 V | low |
| ss_rclow_cold_1v62, _1v98 | ss | 0 C | 1.62 V, 1.98 V | low |
| ss_rclow_hot_1v62, _1v98 | ss | 105 C | 1.62 V, 1.98 V | low |
| ff_rchigh_cold_1v62, _1v98 | ff | 0 C | 1.62 V, 1.98 V | high |
| ff_rchigh_hot_1v62, _1v98 | ff | 105 C | 1.62 V, 1.98 V | high |

The block benches are short (with the margins bench they take 2 min of wall time at all twelve
corners, three simulations at a time), so the passive crossings run at both ends of the supply.
tt and ff_hot run beside them for comparison. The target also runs the channel's `margins`
bench, the figure of the project's device_margin row, which judges the same devices in their
application at code 8. Each bench writes its runs to `build/crossings/BENCH/`.

## What each block must show

Each block is held to what the specification's rows need of it, and every device that carries
current must keep VDS - VDSAT of 50 mV or more.

- The reference (`blk_ref`) must pass its operating-point guard (op 1), and its core and unit
  currents must settle within 1% in 100 us after 1 us and 1 ms ramps, as the specification's
  start-up row asks. Its amplifier loop needs 50 degrees of phase margin. The unit current may
  move at most 1.8 %/V with AVDD at 100 kHz, because the specification's 40 dB PSRR row allows
  10 mV/V at an output of up to 0.55 V and the buffer itself rejects 80 dB.
- The mirror (`blk_mirror`) must pass its bias guard and keep INL within 0.25 LSB (nominal devices
  here, no mismatch). Each output must rise 0.2 V at code 15 before its current falls 1%.
- The buffer (`blk_buf`) must draw a quiescent current of 20 to 200 uA and keep 55 degrees in its
  main loop and 50 degrees in each local loop. It needs 40 dB of PSRR at 100 kHz through 12 kOhm
  with the ADC load, and the kick must settle to 0.1% within 400 ns.

## Results

Every figure is from the schematic (the leaf cells' netlists made by `make netlist`), from
`make crossings` run on 25 December 2026 on commit 9fe2671, except the buffer's rows: with release
2's buffer its bench (blk_buf) ran again on 26 December 2026 at every crossing and at tt, ss_cold
and ff_hot. At ff_hot its closed-loop step transient stopped at the first step ("timestep too
small") in signoff's ngspice, so its step, kick and margin figures there are missing; the
channel's own kick, stab and margins benches at ff_hot, which hold the rows, ran. For the reference, start-up is the
worst of the four settling times, PM is the amplifier loop's margin and "unit" is the unit
current's sensitivity to AVDD at 100 kHz. The buffer's local margin is the least of its four
local loops.

| Corner | Block | Run | Figures (need in the text) | Verdict |
|---|---|---|---|---|
| ss_cold | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 27.7 us, PM 62.1 deg, unit 0.40 %/V at 100 kHz, least VDS-VDSAT 102 mV | works and meets |
| ss_cold | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0002 LSB, headroom 0.778 V at code 15, unit VDS 0.530 V | works and meets |
| ss_cold | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 62.2 uA, PM main 76.8 / local 63.1 deg, PSRR 84.0 dB, kick 202 ns, least VDS-VDSAT 257.9 mV | works and meets |
| ff_hot_1v62 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 23.6 us, PM 58.8 deg, unit 0.34 %/V at 100 kHz, least VDS-VDSAT 39 mV (MA5) | finding |
| ff_hot_1v62 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0002 LSB, headroom 0.609 V at code 15, unit VDS 0.733 V | works and meets |
| ff_hot_1v62 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 89.9 uA, PM main 64.6 / local 57.6 deg, PSRR 80.8 dB, kick 209 ns, least VDS-VDSAT 51.5 mV | works and meets |
| ss_rclow_cold_1v62 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 25.2 us, PM 59.5 deg, unit 0.63 %/V at 100 kHz, least VDS-VDSAT 52 mV | works and meets |
| ss_rclow_cold_1v62 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0001 LSB, headroom 0.891 V at code 15, unit VDS 0.531 V | works and meets |
| ss_rclow_cold_1v62 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 62.2 uA, PM main 66.2 / local 55.5 deg, PSRR 80.6 dB, kick 215 ns, least VDS-VDSAT 257.9 mV | works and meets |
| ss_rclow_cold_1v98 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 21.4 us, PM 59.3 deg, unit 0.23 %/V at 100 kHz, least VDS-VDSAT 107 mV | works and meets |
| ss_rclow_cold_1v98 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0001 LSB, headroom 1.250 V at code 15, unit VDS 0.536 V | works and meets |
| ss_rclow_cold_1v98 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 63.8 uA, PM main 66.3 / local 56.5 deg, PSRR 88.8 dB, kick 209 ns, least VDS-VDSAT 257.3 mV | works and meets |
| ss_rclow_hot_1v62 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 30.4 us, PM 60.1 deg, unit 0.80 %/V at 100 kHz, least VDS-VDSAT -73 mV (MV2 -73, MA5 7, MF2 30 mV) | finding |
| ss_rclow_hot_1v62 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0002 LSB, headroom 0.613 V at code 15, unit VDS 0.731 V | works and meets |
| ss_rclow_hot_1v62 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 88.2 uA, PM main 64.2 / local 58.5 deg, PSRR 83.5 dB, kick 195 ns, least VDS-VDSAT 184.4 mV | works and meets |
| ss_rclow_hot_1v98 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 28.6 us, PM 59.8 deg, unit 0.11 %/V at 100 kHz, least VDS-VDSAT 8 mV (MA5) | finding |
| ss_rclow_hot_1v98 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0001 LSB, headroom 0.973 V at code 15, unit VDS 0.737 V | works and meets |
| ss_rclow_hot_1v98 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 89.9 uA, PM main 64.3 / local 59.2 deg, PSRR 92.1 dB, kick 189 ns, least VDS-VDSAT 183.4 mV | works and meets |
| ff_rchigh_cold_1v62 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 20.0 us, PM 61.4 deg, unit 0.38 %/V at 100 kHz, least VDS-VDSAT 106 mV | works and meets |
| ff_rchigh_cold_1v62 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0002 LSB, headroom 0.772 V at code 15, unit VDS 0.532 V | works and meets |
| ff_rchigh_cold_1v62 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 63.0 uA, PM main 76.1 / local 62.2 deg, PSRR 91.9 dB, kick 213 ns, least VDS-VDSAT 220.3 mV | works and meets |
| ff_rchigh_cold_1v98 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 15.1 us, PM 61.3 deg, unit 0.25 %/V at 100 kHz, least VDS-VDSAT 109 mV | works and meets |
| ff_rchigh_cold_1v98 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0002 LSB, headroom 1.132 V at code 15, unit VDS 0.537 V | works and meets |
| ff_rchigh_cold_1v98 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 64.3 uA, PM main 76.4 / local 62.9 deg, PSRR 98.7 dB, kick 202 ns, least VDS-VDSAT 219.9 mV | works and meets |
| ff_rchigh_hot_1v62 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 25.3 us, PM 61.0 deg, unit 0.20 %/V at 100 kHz, least VDS-VDSAT 65 mV | works and meets |
| ff_rchigh_hot_1v62 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0008 LSB, headroom 0.442 V at code 15, unit VDS 0.726 V | works and meets |
| ff_rchigh_hot_1v62 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 89.9 uA, PM main 75.8 / local 64.6 deg, PSRR 81.0 dB, kick 140 ns, least VDS-VDSAT 51.5 mV | works and meets |
| ff_rchigh_hot_1v98 | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 26.8 us, PM 61.0 deg, unit 0.12 %/V at 100 kHz, least VDS-VDSAT 66 mV | works and meets |
| ff_rchigh_hot_1v98 | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0001 LSB, headroom 0.801 V at code 15, unit VDS 0.737 V | works and meets |
| ff_rchigh_hot_1v98 | buffer | make crossings, blk_buf, 26 Dec 2026 | op 1, IQ 91.3 uA, PM main 76.0 / local 65.1 deg, PSRR 84.0 dB, kick 136 ns, least VDS-VDSAT 50.7 mV | works and meets |
| tt (comparison) | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 21.3 us, PM 60.1 deg, unit 0.21 %/V at 100 kHz, least VDS-VDSAT 106 mV | works and meets |
| tt (comparison) | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0001 LSB, headroom 0.934 V at code 15, unit VDS 0.586 V | works and meets |
| tt (comparison) | buffer | make crossings, blk_buf, 25 Dec 2026 | op 1, IQ 67.1 uA, PM main 67.7 / local 64.8 deg, PSRR 89.8 dB, kick 147 ns, least VDS-VDSAT 246.0 mV | works and meets |
| ff_hot (comparison) | reference | make crossings, blk_ref, 25 Dec 2026 | op 1, start-up 23.2 us, PM 58.7 deg, unit 0.11 %/V at 100 kHz, least VDS-VDSAT 41 mV (MA5) | finding |
| ff_hot (comparison) | mirror | make crossings, blk_mirror, 25 Dec 2026 | bias 1, INL 0.0001 LSB, headroom 0.969 V at code 15, unit VDS 0.739 V | works and meets |
| ff_hot (comparison) | buffer | make crossings, blk_buf, 25 Dec 2026 | op 1, IQ 88.0 uA, PM main 61.4 / local 64.0 deg, PSRR 84.0 dB, kick 130 ns, least VDS-VDSAT 50.7 mV | works and meets |

The channel's `margins` bench gives the same least margin as `blk_ref` at every corner, from the
same devices: -72.9 mV at ss_rclow_hot_1v62, 8.1 mV at ss_rclow_hot_1v98, 39.5 mV at ff_hot_1v62
and 40.8 mV at ff_hot. The device_margin row then ran only at ss_cold, where it read 101.8 mV, so
CI did not see these.

## Finding: the reference's NMOS sinks at 105 C

The reference works at every crossing: the guard holds, the unit current at 1.62 V is within
0.05% of its value at 1.98 V, start-up takes at most 30.4 us and the amplifier keeps 58.7
degrees. Three of its NMOS devices lose their saturation margin when hot, and the device_margin
row's premise, that every stack is tightest at slow, cold and low supply, does not hold for them.
The NMOS unit (nfet_01v8 W8 L4 at 1.48 uA) has a VDSAT of 0.12 V at 105 C against 0.07 V at 0 C.

- MV2, the cascode of the VBC sink. VBC hangs 38 resistor segments and MV1's VSG below AVDD:
  0.70 V plus 0.67 V at ss, 105 C with res low, where the core current is 7.9 uA. At 1.62 V that
  leaves VBC at 0.25 V, and the cascode's source sits at 0.21 V, so its VDS is 45 mV against a
  VDSAT of 118 mV (-73 mV). ss_cold taken to 105 C gives -29 mV. The cascode is lost, so the
  supply error on VBC at 100 kHz rises from 15 to 92 mV/V and the unit current moves 0.80 %/V.
- MA5, the amplifier's tail. The input pair's common mode is Q1's VBE, 0.59 V at 105 C, and the
  LVT pair's VGS (0.46 V at ss, 0.43 V at ff) leaves TAIL at 0.13 to 0.16 V: 7 and 8 mV at ss,
  105 C with res low, 39.5 and 40.8 mV at ff, 105 C with res low, and 32 mV at ss_cold taken to
  105 C.
- MF2, the follower's sink. VS equals VBP, which the replica unit's VSG of 1.47 V (ss, 105 C,
  2.1 uA) puts at 0.15 V at 1.62 V: 30 mV.

The fix, first run on a patched copy of the schematic and now in the design:

- The NMOS unit becomes W16 L4 (two W8 fingers) at the same 1.48 uA, on every device that takes
  its gate from ND (MN2, MA5, MU4, MF2, MV3, MBS2, MBR2, MQ2), so VDSAT at 105 C falls to
  0.095 V. This adds 700 um2 of gate.
- The input pair MA1 and MA2 has its body on TAIL in a deep n-well, as MF1 already has, which
  lifts TAIL by 24 mV.
- The VBC sink loses its cascode MV2, since 0.25 V has room for one device only; MV3 drives VBC,
  with 149 mV of margin there. The reference's block bench drops MV2 from its margin list, and
  `make nodesets` drops its node.

With it the least margin is 54.6 mV (MF2, ss_rclow_hot_1v62) over the twelve corners, and 98.7,
115.8 and 123.1 mV at ff_hot, ss_cold and tt. The cost is supply rejection: without the cascode
VBC follows AVDD less well, and the channel's PSRR at 100 kHz falls by 2.7 to 5.3 dB (58.5 to
54.1 dB at tt, 53.9 to 50.3 dB at ss_cold). Its worst over all corners stays where it was, 46.6
and 46.5 dB at ss_rclow_hot_1v62, where the cascode was already lost, against the
specification's 40 dB. The loops, start-up, output range and mirror headroom move by at most
1.4 degrees, 0.5 us, 1.4 mV and 4.2 mV. The block bench's unit start-up at ff_hot reads 43 us
with the fix against 23 us before. At that corner the transient's end differs from the operating
point by up to 1.3% in both designs, depending on the time step, so that figure is not reliable
at its 1% window; the channel's startup bench reads 17.0 us with the fix and 16.8 us before.

The table gives each figure before and after the fix, from the margins, psrr, stab (reference
loops only) and startup benches, all on the schematic.

| Corner | Least VDS - VDSAT (mV) | PSRR at 100 kHz (dB) | PM reference, VBP loop (deg) | Start-up (us) |
|---|---|---|---|---|
| ss_cold | 101.8 to 115.8 | 53.9 to 50.3 | 62.0, 71.5 to 63.3, 71.5 | 21.5 to 21.9 |
| ff_hot_1v62 | 39.5 to 86.2 | 52.8 to 50.1 | 58.8, 66.2 to 59.8, 65.9 | 18.9 to 19.2 |
| ss_rclow_cold_1v62 | 51.6 to 67.6 | 50.9 to 47.2 | 59.5, 66.3 to 60.9, 66.0 | 20.3 to 20.6 |
| ss_rclow_cold_1v98 | 107.4 to 123.9 | 59.3 to 54.0 | 59.3, 65.2 to 60.6, 65.5 | 17.0 to 17.2 |
| ss_rclow_hot_1v62 | -72.9 to 54.6 | 46.6 to 46.5 | 60.0, 66.0 to 60.5, 65.3 | 25.3 to 25.8 |
| ss_rclow_hot_1v98 | 8.1 to 58.9 | 60.3 to 56.1 | 59.7, 64.3 to 60.1, 64.3 | 22.8 to 23.1 |
| ff_rchigh_cold_1v62 | 106.4 to 120.6 | 55.0 to 51.3 | 61.3, 72.7 to 62.5, 72.7 | 15.6 to 15.9 |
| ff_rchigh_cold_1v98 | 109.2 to 123.3 | 58.4 to 54.1 | 61.3, 72.6 to 62.4, 72.7 | 11.0 to 11.1 |
| ff_rchigh_hot_1v62 | 65.1 to 84.5 | 55.9 to 52.8 | 60.9, 71.3 to 62.1, 71.3 | 19.6 to 19.8 |
| ff_rchigh_hot_1v98 | 66.5 to 65.5 | 59.7 to 55.9 | 60.9, 71.2 to 62.0, 71.3 | 17.0 to 17.2 |
| tt | 105.8 to 123.1 | 58.5 to 54.1 | 59.9, 69.0 to 61.2, 69.1 | 17.1 to 17.3 |
| ff_hot | 40.8 to 98.7 | 60.8 to 56.3 | 58.7, 65.3 to 59.6, 65.4 | 16.8 to 17.0 |

## Buffer bias at the crossings

`blk_buf` biases the buffer from an ideal PTAT sink of 5.8 uA at 27 C, and its input sits at
0.35 V. At the crossings the reference delivers 4.74 to 8.45 uA instead. Run with the
reference's own IBS at each corner (`--at ib27=...`), the buffer meets every need above except
the device margin at ff, 105 C with res low: the input device M2 keeps 42.6 mV at an input of
0.35 V. Its margin grows 1 mV for each mV of input, and at codes 7 to 9 the input at that corner
is 0.40 to 0.46 V (range bench), where M2 keeps 92 mV or more; the margins bench reads 137 mV
in the channel at code 8. Below code 7 with a cold strip the input falls towards 0.28 V and M2
leaves saturation (-6 mV at 0.30 V, -54 mV at 0.25 V), while the main loop keeps 74 degrees, PSRR
66.6 dB and the kick 97 ns. No row judges that case, and we record it here without a change.

Since the buffer was drawn, `blk_buf` biases it through a kit-device replica of the reference's
bias and feeds it from a kit resistor carrying the mirror's current (`benches/blocks/buf_fixture.spice`,
shared with the drawn buffer's own kick bench), and it reads currents at ports only, so it prints
no device margin and takes no `ib27`. The figures in this file are from the earlier deck and have
not been run again.

## Keeping the case in CI

Both cases are now rows that CI runs, each a few seconds of simulation:

- The project's device_margin row in `signoff/nanrtd.toml` runs at ss_cold and ff_hot with
  `at = { temp = [0, 105], vdd = 1.62 }`. Before the fix it read -29.3 mV (ss_cold at 105 C) and
  39.5 mV (ff_hot at 1.62 V); with it, 82.3 mV at worst (`signoff sim signoff/nanrtd.toml margins`,
  ss_cold at 105 C).
- Slow transistors with low passives can't be reached from a locked corner with `at`, since res
  and cap are set by the corner. `signoff/nanrtd_crossings.toml`, of kind models with the one
  corner ss, 105 C, 1.62 V, res and cap low and the margins bench, holds the project's row
  device_margin_crossing there (50 mV or more). It read -72.9 mV before the fix and 54.6 mV with it.

## What was run and what was not

We ran the three block benches and the margins bench at the twelve corners with `make crossings`
(126 s of wall time and 6 min of CPU time, three simulations at a time). For the finding and its
fix we also ran, on copies of the project with and without the fix, the channel's psrr, startup,
range, headroom and margins benches at the twelve corners, the reference's two loops of the stab
bench at codes 0 and 15, and margins at ss_cold and ff_hot taken to 105 C and 1.62 V. With the fix
only, the ratio, channel and idd benches ran at tt, ss_cold and ss_rclow_hot_1v62 without
mismatch (ratio error 0.045 to 0.060%, channel 0.059 to 0.070%). The buffer bench ran with the
reference's IBS at the twelve corners, and with its input swept from 0.25 to 0.45 V at four of
them. With the mirror simulated from its extracted layout, `blk_mirror` gave the same figures
within 0.1% at the twelve corners (least headroom 0.442 V, ff_rchigh_hot_1v62). We did not run
mismatch samples, the buffer loops of the stab bench or kick at the crossings. The mirror and
buffer benches bias their block from ideal PTAT sources, so the res corner reaches them only
through their own resistors.
