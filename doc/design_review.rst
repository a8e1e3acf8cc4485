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
   * - R3
     - INP is a 10 to 12 kOhm node; a large LVT pair's gate capacitance puts a pole there that costs
       32 to 46 degrees at f_u.
     - serious
     - Pair of 600 um2 each with its well on its tail; INP's pole kept at 3 f_u or more.
     - Record bench ``stab_inp`` (``make records``): main-loop margin of the strip buffer through
       the strip and its lines, and from 0 Ohm, at code 8 (schematic): 69.4 degrees
       through the lines against 77.1 from 0 Ohm at tt (7.7 degrees lost at INP's pole), 73.9
       against 80.5 at ss_cold (6.6 degrees), with f_u 2.24 and 1.93 MHz.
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
     - Planted fault ``failed_op`` forces every operating point of the ratio bench through a
       300 ns transient; ``signoff run`` requires that ``ratio_error`` then fails. It does (``signoff run`` of 25 December 2026): under
       the fault every guard trips in every operating point, and ratio_error reads 1021 to 19030 %
       over the 90 samples, against 0.89 % at worst without it.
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
       the class-AB loops with INN and Cc open.
     - Bench ``stab`` as built; the two-loop test shows the inner loop read with the outer loop
       closed at -120 dB instead of 19 dB (doc/failures.md).
