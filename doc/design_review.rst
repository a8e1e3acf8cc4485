Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand. The findings below, R1 to R8, were fixed in the plan
before any circuit was drawn. Cases C1 and C2 came from a second reading of the plan and were
taken up with the first transistor-level build. Every figure here is from the schematic
(``signoff sim`` or ``signoff run`` on ``signoff/nanrtd.toml``), and names the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 42

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it, and its result
   * - R1
     - At ss, 0 C, 1.62 V a long pfet_01v8 needs a VSG of about 1.36 V, so a PMOS-diode-over-NMOS-over-PNP
       reference has no operating point, a pfet_01v8 cascode would need its gate below ground and
       pfet_01v8 error-amplifier pairs cut off.
     - blocker
     - Device table and stack budget at ss_cold; amplifier-driven reference with an nfet_01v8_lvt
       pair and LVT sources; LVT cascodes on their own VBC; LVT pairs in every PMOS input.
     - Bench ``margins`` (project row ``device_margin``, ss_cold) lists VDS - VDSAT of every
       transistor of the top. The least margin is 101.8 mV at ss_cold over the 330
       devices (``signoff run`` of 25 December 2026, schematic); the eight start-up devices, a weak pull-up stack and its detector in
       triode by design at 80 nA, are listed with their reason in
       ``benches/records/margins_listed.txt``. Bench ``startup`` at ss_cold prints the supply at which
       the strip current reaches 99 % on the 1 ms ramp: 1.435 V at ss_cold (same run; 1.440 V at tt, 1.447 V at ff_hot).
   * - R2
     - Two high-gain error amplifiers on one output set I_Q by the difference of their offsets, a
       spread of about 90 uA rms, and static keepers shift it by 100 uA.
     - blocker
     - EAD low-gain and current-mode (MN mirrors its diode), EAU high-gain; keepers of 15 to 32 nA.
     - Bench ``ratio`` prints I_Q of both buffers at every strip temperature and seed; project row
       ``quiescent_current`` holds it to 20 to 200 uA over 30 seeds at three corners. 45.1 to 112.7 uA (``signoff run`` of 25 December 2026, schematic).
       Bench ``ratio`` over 60 more samples at tt (seed families 1 to 30, two samples each) found
       the lowest I_Q at sample 240002 (53.4 uA, the reference buffer) and the highest at 250001
       (81.6 uA, the strip buffer); ``make records`` reran stab and kick there (schematic, tt).
       At 240002: pm_main 69.2, pm_local_miller 63.9, pm_local_up 75.3, pm_local_down 87.0,
       pm_local_both 87.2, pm_reference 59.9 degrees, overshoot 2.6 / 2.4 %, kick 157 / 147 ns.
       At 250001: 69.3, 65.2, 79.2, 85.2, 89.4 and 60.0 degrees, 2.5 / 2.3 %, 149 / 143 ns.
       The nominal point: 69.3, 65.2, 78.8, 86.9, 88.9 and 59.9 degrees, 152.6 / 142.7 ns.
       With release 2's buffer (``make records``, 26 December 2026, schematic, tt) the buffer's new
       devices moved the draws, and these two samples are no longer the extremes: at 240002 (I_Q
       76.3 / 69.9 uA) pm_main 71.4, pm_local_miller 60.7, pm_local_up 70.2, pm_local_down 107.5,
       pm_local_both 65.7, pm_reference 61.2 degrees, kick 190 / 203 ns; at 250001 (71.2 /
       78.3 uA) 71.6, 60.4, 69.9, 109.1, 65.7 and 61.2 degrees, 201 / 189 ns. The extremes of
       the new draw in ``signoff run``'s ratio bench, 45.4 uA (ss_cold sample 28) and 120.5 uA
       (ff_hot sample 7), were not rerun through stab and kick.
   * - R3
     - INP is a 10 to 12 kOhm node; a large LVT pair's gate capacitance puts a pole there that costs
       32 to 46 degrees at f_u.
     - serious
     - Pair of 600 um2 each with its well on its tail; INP's pole kept at 3 f_u or more.
     - Record bench ``stab_inp`` (``make records``): main-loop margin of the strip buffer through
       the strip and its lines, and from 0 Ohm, at code 8 (schematic): 69.4 degrees
       through the lines against 77.1 from 0 Ohm at tt (7.7 degrees lost at INP's pole), 73.9
       against 80.5 at ss_cold (6.6 degrees), with f_u 2.24 and 1.93 MHz.
       With release 2's buffer and its INP filter (``make records``, 26 December 2026): 71.8
       against 76.6 degrees at tt (4.8 lost), 76.2 against 80.2 at ss_cold (4.0), f_u 2.14 and
       1.85 MHz.
   * - R4
     - Breaking FBU with FBD closed gives a return ratio of at most 0 dB, and a failed measure keeps
       an old value, so a loop with no crossover could pass.
     - serious
     - Each loop broken with the loops around it held at their operating point and opened for
       AC; a joint break of FBU and FBD; no crossover prints a failing value.
     - ``tests/test_loopgain.py`` runs a two-loop netlist whose margins are known by hand (45.0
       and 96.4 degrees; a doubled gain moves the outer margin as computed), plus positive feedback,
       no crossover, a tripped guard and garbled files, which must fail. All pass.
   * - R5
     - With CY left to parasitics the Miller loop crosses at 50 to 140 MHz with negative margin, and
       no planned break opened it.
     - serious
     - CY at Y, Rz's zero near f_M; row ``pm_local_miller``.
     - Bench ``stab``: break at Cc's first-stage end, and a small closed-loop step of each buffer.
       Overshoot of the strip and reference buffers 2.5 / 2.4 %
       at tt, 0.9 / 0.8 % at ss_cold, 5.7 / 5.5 % at ff_hot (same run).
   * - R6
     - At ff_hot the mirror path and INP's capacitance to AVDD through the pair's well leave the
       PSRR row with under 1 dB.
     - serious
     - Reference and mirror at 0.4 %/V or less, buffer 50 dB or more through 12 kOhm; the pair's
       well on its tail.
     - Block bench ``blk_buf`` (INP through 12 kOhm): 89.8 / 82.6 / 84.0 dB at tt / ss_cold /
       ff_hot with the well on its tail. A scratch copy of the schematic with the well on AVDD,
       not kept, gave 44.6 / 44.0 / 45.4 dB. Bench ``psrr`` holds the top: 53.9 dB at 100 kHz at ss_cold, the worst corner, 58.5 at tt and 60.8 at ff_hot, for
       both outputs (``signoff run`` of 25 December 2026, schematic).
   * - R7
     - ngspice turns a failed operating point into a 10 us transient one, shorter than the
       reference's start-up, and a ratio cannot see a current 10 % low.
     - minor
     - Guards in every operating-point bench: the strip current's window and its ratio to the
       reference core's own current, I_Q, the outputs following their inputs, the output window;
       where the sources are static, a DC-state check (5 us of transient from the operating point
       must not move the strip current by 0.2 %).
     - Planted fault ``failed_op`` forces every operating point of the range bench through a
       300 ns transient (the ratio bench's 90 runs until the buffer was drawn, now its 3);
       ``signoff run`` requires that ``range_low`` then fails. It does (clean-clone CI run of
       da29a6d): every guard trips and range_low reads -999.2 to -999.3 V at the three corners.
   * - R8
     - The longest run is the channel transient, not stab.
     - minor
     - The channel samples each output twice.
     - CI's own time, which ``.ci/run`` prints on its last line: 27 min 6 s on a clean clone, eight
       simulations at a time (22.5 min for the rows, 4.5 min for the faults; README). The longest
       single simulation is stab's, 17 to 24 CPU-minutes a corner, not the channel's.
   * - C1
     - A start-up that fires through a capacitor starts on the 1 us ramp but not on the 1 ms one,
       where the final current is leakage and already within 1 % of itself, so the row reads about
       0 us for a dead part.
     - serious
     - The start-up is static (a weak pull-up detected off by the core's current). Bench
       ``startup`` compares each ramp's final current with the started operating point's, and a
       ramp more than 1 % away prints a failing time.
     - ``tests/test_figures.py::test_startup_dead_on_slow_ramp_fails``; bench ``startup``: at every corner both ramps end within
       1 % of the started operating point's current; the 1 us ramp settles in 16.8 to 21.5 us, the
       1 ms one is within 1 % when AVDD reaches 90 % (``signoff run`` of 25 December 2026, schematic).
   * - C2
     - Opening every other loop while one is measured removes Cc and the class-AB feedback from
       the main loop, and turns the class-AB follower into an open amplifier in the Miller loop.
     - serious
     - Only the enclosing loops are opened: main with Cc, FBU and FBD closed; Miller with INN open;
       the class-AB loops with INN and Cc open, and X held since the buffer was drawn (L1 below).
     - Bench ``stab`` as built; the two-loop test shows the inner loop read with the outer loop
       closed at -120 dB instead of 19 dB (doc/failures.md).

The channel as built was reviewed against its netlists, waveforms and CI logs. Findings V1 to V8
were taken up with the drawn mirror. Unless a line says otherwise, a figure below is from
``.ci/run`` on a clean clone of commit e0c0777 (25 December 2026), in which every bench holds the
mirror's extracted layout and the other cells' schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 42

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it, and its result
   * - V1
     - The reference's VBP loop (replica unit MU1 and cascode MU2, node DR, follower MF1, node VS
       back to MU1's gate) crosses near 2 MHz, and no bench measured its margin.
     - serious
     - nanrtd_ref brings out VS (the follower's output) and VSR (the replica's gate), joined in
       the top; the probed copy breaks the loop there, held at its operating point, and stab
       measures it at codes 0 and 15. Locked row ``pm_reference_vbp``.
     - Bench ``stab``: 65.4 degrees at ff_hot, 71.5 at ss_cold; the loop crosses at 1.7 to
       2.7 MHz.
   * - V2
     - The ratio bench added the ripple as the difference of the two outputs' responses, which
       cancels when they are equal, while the shared ADC samples the outputs in turn.
     - minor
     - The ripple term is the sum of the two outputs' relative responses, each at its own worst
       phase.
     - ``tests/test_figures.py::test_ratio_equal_ripple_does_not_cancel`` (equal responses, a
       term of 0.1 %). The term reads 0.022 to 0.058 % over the 90 samples, where the difference
       had read 0.0001 % or less.
   * - V3
     - stab measures a flat copy of the top, which a change of the top can leave behind.
     - minor
     - ``tests/test_probed.py`` flattens the top into its harness, closes the copy's breaks and
       requires every element to have its twin, with the same cell or value and one-to-one nodes.
     - The test passes on the project's files and fails, as it must, on each planted difference:
       a swapped mirror pin, a changed or missing wire load, a changed port order, an extra
       instance, an open break and a garbled top. The mirror's gate-line wire loads were dropped
       from both, since its extraction holds them.
   * - V4
     - The buffer's and reference's sheets were typed out by Python, a grid of devices from which
       the topology cannot be read.
     - minor
     - The generators and their tests are gone; the sheets are the edited sources, with each
       size's reason beside its device. Both sheets are now redrawn as schematics: signal flow
       left to right, AVDD at the top and AGND at the bottom, pairs and mirrors drawn symmetric
       with wires, and a small label on each internal net that benches probe by name.
     - The netlists that xschem made from the sheets were compared line for line with those made
       before the generators went, and were equal. After the redraw, netgen on the netlists of
       commit 7b22a02's sheets against the redrawn ones (``netgen -batch lvs`` with the kit's
       setup): nanrtd_buf 34 devices and 24 nets on each side, nanrtd_ref 48 devices and 35 nets
       on each side (94 instances and 74 nets before netgen's series and parallel merging), both
       "Circuits match uniquely". With the buffer's devices back in their old order, both
       netlists are also equal byte for byte apart from xschem's path comment, so the mismatch
       draws and every figure are unchanged (doc/failures.md).
   * - V5
     - CI took 26 to 30 min on 8 cores and about 144 CPU-minutes, and the layout and the mirror's
       configuration add more.
     - minor
     - Nodesets taken at ss_cold for every operating point (about 30 Newton iterations at every
       corner, against about 1,000 from zero); the DC-state check's transient in steps of up to
       500 ns; the configurations side by side. No row lost a corner, code, seed or loop.
     - ``.ci/run``: 13 min 11 s on 8 cores and 71 CPU-minutes in all; the README has each bench's
       time. The longest run is stab at ss_cold, 2.7 min (16.5 min before).
   * - V6
     - A kind-analog row fails while any listed cell that its bench holds has no layout, so
       mirror_inl on the whole channel could never pass there.
     - serious
     - ``signoff/nanrtd_mirror.toml`` lists the mirror alone; its inl bench biases it through
       kit-device replicas and loads it with kit resistors.
     - SIGNOFF PASS: zero DRC markers in both decks, LVS match of 236 devices, mirror_inl
       0.0200 LSB at worst (ss_cold sample 5) on the extracted layout.
   * - V7
     - Two units that trade places keep their nets, so a placement slip is caught by neither LVS
       nor the simulated mismatch.
     - serious
     - The layout fault straps every trim unit's output cascode to the IS bus, rebuilt with
       ``make layout``.
     - signoff's faults check: LVS fails under it (IS gains 15 cascode connections and IR loses
       15); the clean layout passes.
   * - V8
     - Crossing corners added to a configuration in ``signoff/`` would run every locked row there.
     - serious
     - The crossings live in ``benches/crossings.toml``, outside ``signoff/``, run by
       ``make crossings``; a case found there is kept by ``at`` on a locked corner or by a small
       configuration of its own.
     - ``make crossings`` (results below and in ``doc/crossings.md``). The reference's finding is
       kept by the device_margin row at ss_cold and ff_hot, 0 and 105 C, 1.62 V (82.3 mV at
       worst) and by ``signoff/nanrtd_crossings.toml`` (54.6 mV).

Crossings
---------

Each block's shortest bench ran once at every crossing of the specification's ranges
(``make crossings``, 25 December 2026, commit 9fe2671, schematic; ``doc/crossings.md`` has every
figure). The reference's NMOS sinks lost their saturation margin when hot; the fix (W16 L4 NMOS
units, the amplifier pair's body on its tail, no cascode under VBC) was then run at the same
corners on a patched copy, and is now in the design. "meets" means every block works and meets
what the rows need of it.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - crossing
     - result
   * - ss_cold (ss, 0 C, 1.62 V, passives high)
     - meets: reference start-up 27.7 us, PM 62.1 deg; mirror headroom 0.778 V; buffer PM 73.8 /
       66.0 deg, PSRR 82.6 dB, kick 157 ns.
   * - ff_hot_1v62 (ff, 105 C, 1.62 V, passives low)
     - reference tail MA5 at 39 mV of margin: mended, 86.2 mV with the fix. Mirror and buffer meet
       (headroom 0.609 V, PM 61.3 deg).
   * - ss_rclow_cold_1v62
     - meets: least margin 51.6 mV (67.6 with the fix), headroom 0.891 V, buffer PM 63.2 deg.
   * - ss_rclow_cold_1v98
     - meets: least margin 107.4 mV, headroom 1.250 V, buffer PM 63.3 deg.
   * - ss_rclow_hot_1v62
     - VBC sink cascode MV2 at -73 mV, MA5 at 7 mV, MF2 at 30 mV: mended, 54.6 mV with the fix;
       kept in CI by ``signoff/nanrtd_crossings.toml``. Mirror and buffer meet.
   * - ss_rclow_hot_1v98
     - MA5 at 8 mV: mended, 58.9 mV with the fix. Mirror and buffer meet.
   * - ff_rchigh_cold_1v62
     - meets: least margin 106.4 mV, start-up 20.0 us, buffer PM 73.3 deg.
   * - ff_rchigh_cold_1v98
     - meets: least margin 109.2 mV, start-up 15.1 us, buffer PM 73.4 deg.
   * - ff_rchigh_hot_1v62
     - meets: least margin 65.1 mV, headroom 0.442 V (the least of all crossings), buffer PM
       72.5 deg.
   * - ff_rchigh_hot_1v98
     - meets: least margin 66.5 mV, headroom 0.801 V, buffer PM 72.6 deg.

Release 2: the buffer above its loop bandwidth
----------------------------------------------

Findings W1 to W5 and W10 of the release 2 review were taken up with the buffer's redesign. The
diagnosis came first, at tt with the ADC switch closed on OUT_S and 1 V of AC on AVDD, on copies of
the psrr deck of ``signoff sim`` with the buffer cell changed step by step (schematic, mirror
extracted), each run by plain ``ngspice -b`` (without the kit's ngbehavior=hsa mode that
``signoff``'s runs read, so its figures differ from the benches' by a few percent). The table
gives the share of AVDD's ripple, in %, on MP's VSG, MN's VGS, Y, X, the buffer's INP port (before
the input filter) and OUT. The last step is the buffer before its EAD pair went back to W 6 L 0.8.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 8 8 14

   * - buffer
     - MHz
     - MP VSG
     - MN VGS
     - Y
     - X
     - INP
     - OUT
     - PSRR (dB)
   * - release 1 (RM, CM from MP's gate to OUT)
     - 1 / 3 / 10 / 30 / 100
     - 2.2 / 3.5 / 10.8 / 50.3 / 62.0
     - 1.7 / 4.5 / 14.0 / 15.5 / 4.9
     - 4.7 / 17.3 / 45.4 / 19.6 / 1.9
     - 0.6 / 5.5 / 51.1 / 66.4 / 10.7
     - 0.9 / 2.2 / 22.9 / 55.0 / 23.9
     - 0.4 / 4.4 / 52.5 / 78.5 / 31.6
     - 47.5 / 27.0 / 5.6 / 2.1 / 10.0
   * - CM returned to AVDD (RM 2.2 kOhm, CM 7.2 pF)
     - same
     - 1.7 / 1.3 / 0.7 / 2.3 / 4.2
     - 0.8 / 1.4 / 1.4 / 3.2 / 2.1
     - 0.2 / 0.8 / 3.9 / 1.9 / 0.6
     - 0.8 / 1.7 / 2.7 / 8.8 / 8.8
     - 0.9 / 3.3 / 8.3 / 12.1 / 14.2
     - 0.6 / 2.0 / 3.4 / 8.6 / 7.7
     - 44.1 / 34.1 / 29.4 / 21.3 / 22.3
   * - and the INP filter (1.1 kOhm, 3.2 pF)
     - same
     - 1.7 / 1.2 / 0.6 / 2.0 / 3.9
     - 0.8 / 1.4 / 1.8 / 2.6 / 1.7
     - 0.3 / 0.8 / 0.7 / 1.2 / 0.6
     - 0.8 / 1.5 / 2.0 / 5.7 / 3.2
     - 0.9 / 2.3 / 3.2 / 4.5 / 8.0
     - 0.6 / 0.8 / 2.0 / 5.9 / 4.7
     - 44.3 / 42.0 / 33.8 / 24.6 / 26.6
   * - final (RM 3.0 kOhm, CM 20 pF, 3.2 pF at OUT, EAU tail 10 units, MN at 8 x MDN1)
     - same
     - 1.6 / 1.0 / 0.8 / 2.6 / 6.0
     - 0.9 / 1.3 / 1.6 / 2.2 / 1.7
     - 0.4 / 0.9 / 1.6 / 0.4 / 0.4
     - 0.8 / 1.7 / 2.1 / 3.0 / 1.7
     - 0.9 / 2.3 / 3.2 / 4.0 / 7.8
     - 0.6 / 1.1 / 2.1 / 3.3 / 2.9
     - 44.5 / 39.4 / 33.5 / 29.7 / 30.9

MP's VSG carried 11 % of the ripple at 10 MHz and 50 % at 30 MHz because CM held its gate to OUT;
with CM on AVDD it carries under 3 % up to 30 MHz, and OUT's share falls from 52 to 3 % at 10 MHz.
What then leads at 30 MHz to 1 GHz is the sense line's own ripple (INP), which reaches OUT through
the input pair's gate capacitance; the input filter, outside the loop, halves it.

The per-device ``.noise`` summary of OUT_S (same copies, tt, switch closed), largest shares in
uV rms by band, release 1 then final:

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - band
     - release 1
     - final
   * - 10 Hz to 10 kHz
     - 100: the reference's MU4 67, MN2 40, MA2 26, MA1 26
     - 100: the same
   * - 10 kHz to 1 MHz
     - 139: MU4 77, MA1 53, MA2 52, MN2 48, the input stage's M4 23, M3 22
     - 139: the same
   * - 1 to 10 MHz
     - 188: M4 69, M5 61, MUN2 58, MUN1 56, the reference's IBS sink MBS2 52
     - 158: M4 68, M5 58, MDN1 41, MBS2 37, M3 37, M1 34
   * - 10 to 100 MHz
     - 371: MUN2 160, MDN1 143, MUN1 132, MUN4 118, MUN3 97, MU1 89
     - 281: MDN1 127, MUN2 95, MUN1 87, MUN4 68, M5 66, MUN3 63
   * - 100 MHz to 1 GHz
     - 94: MDN1 42, MN 36, MUN4 32, the ADC switch 30
     - 43: MDN1 20, MN 15, MUN2 15, MUN4 14

Findings W1 to W5 and W10, with the run that covers each. Unless a line says otherwise a figure
is from ``signoff run`` of the channel (schematic cells, the mirror extracted), as in the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 42

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it, and its result
   * - W1
     - tt, switch closed: PSRR 5.7 dB at 10 MHz and 2.0 dB at 40 MHz, because RM and CM held MP's
       gate to OUT.
     - serious
     - CM (20 pF) returned to AVDD through RM (3.0 kOhm), so MP's gate follows AVDD above the
       pull-up loop; a 1.1 kOhm, 3.2 pF filter at INP outside the loop against the sense line's
       ripple; project rows ``psrr_floor`` (at least 20 dB, 10 kHz to 1 GHz) and ``psrr_10mhz``
       (at least 30 dB).
     - Bench ``psrr`` sweeps each output from 10 kHz to 1 GHz at every corner (figures tested in
       ``tests/test_figures.py``): least PSRR 27.4 dB (ff_hot, OUT_S, near 35 MHz) to 30.4 dB; at 10 MHz 31.0 dB (ff_hot, OUT_R) to 41.4 dB. Both rows are met at every corner; the 10 MHz row has 1.0 dB in hand at ff_hot.
   * - W2
     - tt: one reading's ratio carries about 0.17 % rms, mostly each buffer's own noise above
       1 MHz from the class-AB stage's error amplifiers.
     - serious
     - Project row ``reading_noise`` (at most 0.05 %). MN mirrors EAD's diode by 8 instead of
       12, EAU's tail grew from 6 to 10 units, and the output reservoir lowers the class-AB loops'
       crossover with the switch open.
     - Bench ``noise`` at every corner: 0.140 % at tt, 0.131 % at ss_cold, 0.144 % at ff_hot, against 0.172, 0.162 and 0.175 % with release 1's buffer. The row is unmet after four
       recorded attempts (``doc/failures.md``) and stands in ``signoff/pending`` with its best
       figure; the per-device summary is in the bench's output and in the table above.
   * - W3
     - The plan took res_high_po as noiseless in ngspice (isnoisy=0), so .noise would leave out
       the strip, RREF, R1, Rz and RM.
     - serious
     - This kit's cards are plain resistor models and make thermal noise; the bench adds no source
       (one would count each resistor twice) and checks that every poly resistor of the channel
       has a non-zero share.
     - ``tests/test_noise.py``: a lone 10 kOhm res_high_po gives 12.8 nV/rtHz at 27 C with the
       kit's model alone (4kTR at its operating-point resistance), and the list of checked
       resistors equals the netlists' (53). Bench ``noise`` fails a run in which one is missing or
       zero.
   * - W4
     - A per-output noise row from 10 kHz cannot be met: the reference's current noise is common
       to both outputs, and with the outputs sampled 600 ns apart only part of it cancels.
     - blocker
     - The row is the reading's ratio noise: OUT_S − OUT_R's spectrum whole, and the common part
       S_c = (S_S + S_R − S_D)/2 weighted by 2 (1 − cos 2 pi f Delta), Delta = 600 ns.
     - Bench ``noise`` (three .noise runs, each output on its own closed sampling network) and
       ``tests/test_noise.py``: equal spectra with no common part give sqrt 2 times one output,
       a common spectrum below 10 kHz gives nearly nothing and one at 1 MHz does not, a known
       answer catches a factor of 2 or a sign slip in the weight, missing or garbled files fail.
       The common part reaches the reading with 82 uV at tt (72 to 88 uV over the corners), beside 483 uV of the two buffers' own noise, so a quieter reference alone would not meet the row (``doc/failures.md``, attempt 4).
   * - W5
     - ff_hot: an output reservoir with the output pole made dominant breaks the ladder; 5 pF
       alone leaves the least PSRR at -0.5 dB.
     - serious
     - The ladder kept: 3.2 pF at OUT (CO), no dominant output pole; the 3 to 60 MHz band comes
       from MP's gate referred to AVDD and from the INP filter.
     - Bench ``stab`` at every corner, code and switch state: pm_main 65.3 deg (ff_hot), pm_local_up 68.4, pm_local_down 107.4, pm_local_both 64.3, pm_local_miller 61.1 (tt). Bench ``kick``: 237 ns at worst (ss_cold), against 182 ns with release 1's buffer. CO at 2.56 and 3.84 pF (copies of the stab, kick and psrr decks at each
       corner run by plain ``ngspice -b``, strip buffer, codes 0, 8 and 15): least local margin
       57.9 deg (Miller loop, tt, +20 %), 60.8 deg for the joint loop (ff_hot, -20 %), main
       65.6 deg; kick at most 254 ns (ss_cold, +20 %), above the 250 ns budget and within the
       400 ns row; least PSRR 27.1 dB, 32.4 dB at 10 MHz.
   * - W10
     - The datasheet put the outputs' equal noise totals down to a common source.
     - minor
     - The noise paragraph rewritten from the noise bench's breakdown.
     - ``doc/datasheet.md``, Noise, from ``make datasheet``'s noise runs.

Release 2: the buffer drawn
---------------------------

Finding W6 was taken up before the buffer's layout key landed, and the drawn buffer brought
findings of its own, entered here as L1 to L4. Unless a line says otherwise a figure is from the
clean-clone CI run of commit da29a6d (``signoff run``, buffers and mirror extracted, capacitance
only), as in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 42

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it, and its result
   * - W6
     - The landing that gives nanrtd_buf its layout key: ``guard.ctl``, ``probe_guard.ctl`` and
       ``blocks/buf.spice`` read the buffers' currents as ``@m...xmn...[id]``; the extraction
       renumbers devices and ngspice stops, so 22 locked rows fail at every corner.
     - serious
     - MN's source is a port of its own (OGND), brought out of the top as OGND_S and OGND_R and
       joined to AGND by a 0 V ammeter in the harness, the probed copy and the buffer's benches;
       every guard and figure reads the class-AB current there. ``blk_buf`` reads nothing by
       device name and no longer prints the keepers' currents or each device's margin (the
       channel's margins bench judges every device in place). The noise bench finds each buffer's
       poly resistors by the nets at their ends (zc and CCX, zm and gp, inpf and INP), all
       labelled in the layout. Nodesets taken again with the extraction in, on its labelled nets
       only. The top's estimated wire loads stay, in the top and the probed copy alike: IBS and
       IBR run from the reference to the buffers, OUT_S and OUT_R from the buffers to the ADC's
       mux, IR from the mirror to RREF and the reference buffer, and none of those routes lies
       inside the drawn buffer.
     - Every channel bench runs on the extracted buffer. The ratio bench at tt read I_Q of 71.374
       to 71.829 uA through the ammeters on the extraction, against 71.367 to 71.822 uA on the
       schematic, and the guards passed in every run of the CI run; ``quiescent_current``
       reads 39.6 to 119.1 uA over 30 seeds at three corners. ``tests/test_noise.py`` finds the resistors under extracted names and one level
       down (the kit's res_high_po_1p41), and fails a missing, doubled, misplaced or noiseless one;
       ``tests/test_nodesets.py`` keeps a drawn buffer's nets and drops its devices' inner nodes.
   * - L1
     - With the buffer drawn, stab's class-AB loops alone read 426 to 467 deg at tt: INN and the
       local loop both open leave the whole amplifier's forward gain, about 1e8, from inpf to OUT,
       and the layout's 0.2 fF from OUT to inpf closes a loop around it that the channel never has.
     - serious
     - X held for AC (1 F to AGND, open at DC) while a class-AB loop is measured alone; the
       loop-gain script fails a loop whose phase reaches -180 or +180 deg above unity gain.
     - Bench ``stab`` on the extraction: pm_local_up 68.1 deg, pm_local_down 106.2, pm_local_both 63.8 at worst (ff_hot, ss_cold, ff_hot), pm_local_miller 59.7 (tt), pm_main 64.7 (ff_hot). The schematic's figures moved by under 0.1 deg
       with X held. ``tests/test_loopgain.py``: phase through +180 and through -180 above unity
       gain both fail, a bump short of 180 keeps its margin.
   * - L2
     - The drawn buffer's wiring capacitance took PSRR at 10 MHz to 29.4 dB (ff_hot, OUT_R),
       under the project's 30 dB row.
     - serious
     - Each coupling priced by deleting it from a copy of the extracted deck; EAD's tail moved
       out from under CM's AVDD plate, y kept off AVDD and IB, IB's lane over AVDD wells, X's and
       xd's buses split by t1 (``doc/failures.md``).
     - Bench ``psrr`` on the extraction: 30.5 dB at 10 MHz at worst (ff_hot, OUT_R; 31.0 dB on OUT_S), from 29.4 dB before the rework and 31.0 dB with the buffers' schematics; the least over 10 kHz to 1 GHz fell to 24.8 dB (ff_hot, near 50 MHz) from 27.4 dB, against psrr_floor's 20 dB.
   * - L3
     - Layout checks of the drawn buffer.
     - serious
     - ``signoff/nanrtd_buf.toml`` (kind analog) lists the buffer alone; its kick bench holds two
       buffers wired as the top, biased through a kit-device copy of the reference's core and
       sinks, fed from kit res_high_po strips carrying the mirror's current from kit units, and
       loaded by the ADC fixture's kit devices. The layout fault ties the input pair's n-well
       to AVDD.
     - ``signoff run signoff/nanrtd_buf.toml``: SIGNOFF PASS. Zero markers in KLayout's deck and in Magic's full rules, LVS match (155 extracted devices, 20 of them shorted dummies), 21,943 um2, 3.07 pF of wiring. buf_kick 249.2 ns at worst (ss_cold; 119.5 at ff_hot), against 400 ns. Under the layout fault LVS fails: AVDD carries two extra PMOS bodies and t1, tu and td go unmatched. The bias copy's IB is within 0.25 % of the reference's IBS in the channel at each corner.
   * - L4
     - The extraction counts metal 4 over metal 3 inside each MIM (about 0.085 fF/um2, 852 fF on
       CM and 159 fF on CC) on top of the kit's MIM model, about 4 % more than drawn.
     - minor
     - None in the design: every row is judged with it, which errs towards more compensation
       and load than the silicon will have.
     - Read in the extracted netlist; not mended, and not a cause of any unmet figure.

The drawn buffer moved two figures that no row bounds the wrong way: the kick at ss_cold
from 237 to 251 ns (OUT_S), so it now exceeds the 250 ns that the release-2 plan set itself by 1 ns while the row allows 400 ns, and the wiring's cost to the least PSRR over the band, 27.4 to 24.8 dB. The datasheet
gives both.
