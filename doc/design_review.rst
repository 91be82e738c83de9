Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. They worked cases by hand and reported faults that they could show, each with its failing case. A second reading of the plan later added cases S1 to S4. The table keeps each case, what was done about it, and the run that covers it. Results are those of the sign-off run of this revision, with the core from its extraction and the other blocks as schematics, unless a run is named. Rows and benches named here are in ``signoff/tamedtank.toml`` and ``bench/``; records of make targets are in ``runs/``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - R1
     - The follower output sits one Vgs below vdd, too low for the divider's NMOS input pair and its tail.
     - breaks the next stage
     - Followers AC-coupled through MIM and biased at vocm. The plan's 1.1 V left the divider tail 78 mV over Vdsat, so vocm is now about 1.25 V.
     - osc bench, row divider_headroom (at least 100 mV, every corner): 176 mV worst, ss_hot. Met.
   * - R2
     - Tank swing on top of vdd overstresses varactor oxide and off bank switches.
     - oxide and junction stress
     - Varactors behind 2.9 pF MIM with their channel on vss; off bank plates at vbank. The pair and followers still see more than 1.95 V from gate or drain to body, because the tank is centred on vdd (see the note on device stress). The rule is now held on the kit's terms (case Stress on the kit's terms below).
     - stress bench, every code, vtune 0.2 and 1.6 V. Rows stress_kit 1.872 V (tt), stress_mim 2.41 V (ff_hot), met; stress_kit_ff 0.121 V at ff_hot, missed; stress_junction 2.49 V at ff_hot. The last two are open and listed.
   * - R3
     - With the varactor referred to vdd, supply pushing equals Kvco.
     - phase noise in use
     - Removed by the MIM coupling of R2; the varactor sees vtune against vss.
     - ``make pushing`` (bench pushing, tt, band 01, vdd 1.78 to 1.82 V, core from its extraction, ``runs/pushing.md``): 13.2, 9.7 and 9.2 MHz/V at vtune 0.2, 0.9 and 1.6 V, against a Kvco of about 260 MHz/V at vtune 0.2 V. The datasheet quotes this record.
   * - R4
     - A PMOS diode stacked on an NMOS diode does not fit 1.62 V.
     - breaks every row at 1.62 V
     - Analog PMOS on pfet_01v8_lvt, no such stack in any branch.
     - bias_op bench, row bias_headroom (at least 100 mV, every corner): 147 mV worst, ss_hot. Met. bias_start row met at every corner and at the three crossings.
   * - R5
     - A strong-inversion reference spreads the tail with mobility and loses swing at ff_cold.
     - breaks swing at ff_cold
     - Weak-inversion beta multiplier, so the tail goes as T/R.
     - bias_op at five corners: iref 22.3 uA (ff_cold) to 41.5 uA (ff_hot) against 30.3 uA at tt. tune row swing: 554 mVpp worst, ff_cold. Met.
   * - R6
     - A pair wide enough for a large start-up margin pulls ff_cold below 2.504 GHz.
     - breaks tuning or start-up
     - Pair W 200 um; bank switches sized for Q near 25; bank and fixed MIM resized for margin at both cap corners.
     - tune rows: 2.342 GHz low end (ss_cold) and 2.573 GHz high end (ss_hot). tank_ac bench, row startup_margin (at least 2, every corner): 2.21 worst, ss_hot. Met. The extracted core keeps no device names, so tank_ac now reads the running pair's net negative conductance at the tank's pins against the tank's loss with everything powered down.
   * - R7
     - A divider load powered from the IP's vdd is read as sleep current.
     - false sleep figure
     - The divider load in the benches has its own supply, and only the IP's vdd is read.
     - sleep bench at ff_hot: 0.12 uA with the load on its own supply (sign-off run); 50.1 uA with the load on the IP's vdd (one scratch run of the same deck, earlier bias). Met.
   * - R8
     - Rf's noise, and any noise on the tail gate, reaches the tail at 1 MHz and converts to phase noise.
     - loses the stretch goal
     - The dominant path turned out to be the cascode gate, whose noise moves the tail through the tail device's output conductance, and then the tail device's own flicker noise. casc is now filtered by 2 Mohm and 2.5 pF behind the wake window's bypass, Rf is 4 Mohm with Cf 7 pF, and the tail device is W 500 um, L 1 um.
     - tail_noise bench, row tail_noise (at most 120 pA/rtHz): 65 to 82 over the corners. Met.
   * - R9
     - A short pd pulse drains the tail gate but leaves the window closed, so the tail recovers through Rf Cf in microseconds.
     - breaks wake for short pulses
     - Power-down latch pdl, set by pd and cleared only once the delay capacitor is below about 1 mV. The gate pull-down now empties Cf within the shortest pdl, so every pulse gives a whole power-down (case pd pulse inside the wake window).
     - make pulses (runs/pulses.md): pulses from 0.3 ns to 1 us from steady running at tt, ss_cold and ff_cold, and during a wake at every corner; slowest recovery 0.89 us (ss_cold) against 1.2 us. Met.
   * - R10
     - Mismatch in the window's current mirror shortens the window below the tail's settling.
     - wake fails in some samples
     - idly mirror of 10 um^2 of gate; window 1.2 us at tt on a MIM delay capacitor.
     - Row wake_mismatch (case Wake under mismatch): 0.87 to 0.96 us over 10 samples at ss_cold. Met.
   * - R11
     - The CI time on two cores exceeds 30 minutes.
     - CI too slow
     - tune at the two vtune ends only, pre-charged tank, short envelope runs.
     - doc/notes/cpu.md: whole sign-off runs on 8 cores (case T4).
   * - S1
     - A 1 Mohm varactor feed puts a 40 kHz pole in the tuning path and wake leaves vsd moving.
     - synthesizer stability, frequency after wake
     - Feed resistors are 0.5 kohm (pole near 80 MHz), and the varactor channel sits on vss, so no bias node is left to move.
     - vtune_step bench, row tune_settle (at most 1 us, tt): 0.04 us. Met. make wakefull records amplitude and frequency settling after pd falls (runs/wakefull.md).
   * - S2
     - Noise on vsd tunes the oscillator, and the model does not see it.
     - phase noise
     - vsd is gone (case Varactor noise). tail_noise prints the noise across the varactors, row varactor_noise (at most 6 nV/rtHz): 4.3 to 5.6, met. The model must add this noise times its sensitivity.
     - Row varactor_noise met; the model term is listed under the model in signoff/pending.
   * - S3
     - The band search can pick a band that cannot lock if vtune moves during the search.
     - wrong band at wake
     - The band search is not built yet. Its rule: the synthesizer holds vtune at 0.9 V with its loop open from start until done, and the chosen code is checked against the model's coverage for every channel at each corner.
     - Listed under the band search in signoff/pending.
   * - S4
     - A mismatch sample that never oscillates could count as settled.
     - false start-up pass
     - A run counts as reached only if the divider-input swing over the last 20 ns is at least 400 mVpp and every cycle there is within 1 dB of its mean.
     - measure.envelope.reached with its tests; startup_mismatch row, 20 of 20 samples at ss_hot on the extracted core. Met.

Changes after the review
------------------------

The runs above changed the plan in four places. Each change was worked through the same cases (wake at the slow corners, noise, sleep current, start-up and headroom) in the sign-off run.

- vocm is about 1.25 V rather than 1.1 V (R1).
- The varactor feed is 2 kohm rather than 1 Mohm or more (S1), which costs about 3 % of the start-up margin.
- vsd is driven by an NMOS follower of 60 uA whose gate sits behind 3 Mohm and 4 pF (all removed later, see below), and casc behind 2 Mohm and 2.5 pF. The wake window bypasses both resistors as it bypasses Rf, so bias and tail_filter have more ports: bias gives casc_raw and vsd_reference and takes vsd_gate; tail_filter takes casc_raw and vsd_reference and gives casc and vsd_gate.
- Rf is 4 Mohm and Cf 7 pF, and the tail mirror has L 1 um (tail W 500 um, reference W 5 um). The bias draws about 0.18 mA instead of 0.12 mA, and the supply current is 4.24 mA at tt against 8 mA.

Wake-up is now 0.35 to 0.95 us over the corners, against 0.37 to 0.85 us before these changes.

Corners, mismatch and the drawn core
------------------------------------

Once the first circuit met every row at the five corners, its review found the cases below, and the plan's second review added T1 to T5 (T2, T3 and T5 concern the model and the band search, and have their own section below). Each case was fixed at its cause or is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - Tuning slope sign
     - make tune showed frequency rising from vtune 0.2 to 0.4 V on every code (code 00: 2.6725 to 2.6748 GHz), so a synthesizer pushed below 0.4 V would see its loop gain change sign.
     - loop runs to the rail
     - With the varactor channel at vsd the gate-to-body depletion capacitance kept falling below the inversion knee. The varactor's source, drain and body now sit on vss, which moves the capacitance minimum below the range (note on the tuning slope).
     - Row tune_slope (largest rise between points 0.05 V apart, codes 00 and 11, at most 0): 0 MHz at every corner. make tune falls on every code at every step. Met.
   * - Varactor noise
     - 10.8 nV/rtHz across the varactors at ss_hot against 6, which alone spends the -114 dBc/Hz stretch.
     - phase noise
     - Three recorded attempts (note on varactor feed noise). The third removed vsd with its follower and filter and cut the feed resistors to 0.5 kohm, which costs about 8 % of Rp.
     - Row varactor_noise: 4.3 to 5.6 nV/rtHz, of which the bench's vtune driver is about 4. Met.
   * - Stress on the kit's terms
     - The first rule held any junction to 1.95 V, which the 1.98 V supply alone breaks at ff, and the bench ran codes 00 and 11 only.
     - stress rule cannot hold
     - Rows on the kit's terms: Vgs, Vgd and Vds at most 1.95 V at tt and ss, at most 0.1 V above the supply at ff, every MIM at most 5 V; all four codes, and the core's reference devices added.
     - stress_kit 1.841 V (tt) and stress_mim 2.41 V (ff_hot), met. stress_kit_ff first gave 0.121 V on the extracted core at ff_hot, because the bank plates' common-mode ripple reached b0 through the switch channel and the 1 kohm driver could not hold it. A decoupling MIM on each bit made it worse (0.178 V), since the switch gate then stood still while its plates swung. Each switch gate now reaches its bit through its own 10 kohm res_high_po, so it rides with its plates and the bit line stays quiet: 0.059 V at ff_hot, met (note on device stress).
   * - Bias headroom coverage
     - bias_op's headroom list missed the vsd follower and its reference.
     - headroom unchecked
     - Those devices are gone with vsd. The list now covers every bias device that carries current in saturation, in a loop, and names the start-up and power-down switches it leaves out.
     - Row bias_headroom: 147 mV worst (ss_hot, xm22). Met.
   * - Power-on window
     - A 10 us supply ramp with pd low closed the window before vdd had arrived, and the tail then crept to its final value through Rf Cf (not settled within 10 us at tt).
     - slow start after power-up
     - A current sensor on vdd keeps the delay capacitor empty while the supply rises, so the bypass stays closed until the ramp ends (note on slow supply ramps).
     - bias_start prints the settling after ramps of 10 ns and 10 us; row power_on_settle: 0.85 us worst (ss_cold), 1.18 us at the crossing ss_cold_high. Met.
   * - Wake under mismatch
     - The window's margin over the tail's settling had no row under mismatch, and the gate step at release was not printed.
     - wake fails in some samples
     - Row over 10 fixed-seed samples at ss_cold. The wake bench checks that both its decks draw the same mismatch (same awake bias within 0.2 mV) and prints the gate step and offset at release. A latch operating point found on the way is held cleared for the operating point (note on the latch operating point).
     - Row wake_mismatch: 0.87 to 0.96 us. Gate step at release 22 to 357 uV over the corners. Met.
   * - Crossings
     - The corners leave out slow and cold with high passives, and fast at 1.62 V, cold with high passives and hot with low.
     - a block could fail between corners
     - make crossings runs bias_op, bias_start, filter_wake, tank_ac, osc, tune and wake at the three crossings (runs/crossings.md).
     - Every binding row met there; swing 501 mVpp and divider headroom 118 mV least (ff at 1.62 V, -40 C). Wake is 1.23 us at ss, 1.62 V, -40 C with high passives, so the 1 us stretch is lost at that crossing alone.
   * - pd pulse inside the wake window
     - A 50 ns pd pulse 0.3 us into a wake made the tail overshoot by 74 to 103 % and the swing reach 5 dB over final, because Cf kept its charge while casc, and with it the reference cascode, restarted from zero.
     - tank swing beyond the stress runs
     - The gate pull-down is W 8 um, L 0.5 um, and empties Cf within the shortest pdl, so every pulse gives a whole power-down (note on a pd pulse inside the wake window).
     - wake_pulse bench, row pulse_overshoot (at most 5 %): 0.49 % worst (ff_hot); make pulses adds pulses during a wake at every corner. Met.
   * - T1
     - A capacitance-only extraction cannot see the tank rails' resistance, which at ff_cold, code 11 could take swing and start-up margin under their limits.
     - passes in CI, fails in silicon
     - Rails of stacked met4 and met5, 71.5 um wide, with the MIMs at the inductor's pins. make layout prints each rail's resistance, 0.088 ohm a side at most, and fails above 0.1 ohm. The bank's plate buses now reach their straps through a row of via2 instead of one cut.
     - make pex-rc (runs/pex-rc.md, ff_cold, code 11, vtune 0.9 V): Rp 244 ohm on the schematic, 233 on the capacitance extraction and 195 on the resistance extraction (178 before via arrays on the switch and pair fingers, wider varactor gate and plate straps, and met3 vss plates joining the varactors' channels); divider-input swing 575.5, 568.0 and 469.2 mVpp; start-up margin 2.74, 2.64 and 2.19 (2.00 before). The resistance extraction's transient runs on ngspice's KLU solver, which gave the same figures as the default solver on the capacitance extraction (note on tank loss in a resistance extraction). Met.
   * - T4
     - The extracted core, core_coverage, the model and the flow could push CI past 30 minutes.
     - CI too slow
     - Magic's extraction has one device per finger and simulated ten times slower, so the benches run it with parallel fingers merged (note on simulating the extracted core).
     - One whole run of each configuration on 8 cores after each step (doc/notes/cpu.md). After the drawn core: 6 min 38 s and 42 CPU-minutes for the main one, 34 s for the core's. After the model and the band search: 22 min 20 s and 90 CPU-minutes for the main one while other runs shared the machine, with the flow (13 minutes on two cores) the longest item. With the fifth fault added: 10 min 15 s and 46 CPU-minutes for the main one and 26 s for the core's, alone on the machine.

The drawn core changed the plan in these places, each run through the whole sign-off:

- The varactor channel is on vss, and vsd, its follower, its reference and its gate filter are gone, with their ports on bias and tail_filter. The varactor feed is 0.5 kohm.
- The fixed MIMs are 16.5 um a side rather than 18.43, because the extraction adds wiring capacitance and a term over every MIM (note on frequency on the extracted core).
- The tail gate pull-down is stronger, and the window is held open while the supply rises.
- tank_ac reads the start-up margin at the tank's pins, and every bench runs the core from its extraction with fingers merged.

Model, band search and datasheet
--------------------------------

The third step built the behavioural model, the band search and the datasheet. Cases T2, T3 and T5 of the plan's second review concern them, and one more case turned up while the band search was sized. Results are from the sign-off run that the datasheet names, unless a command is given.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - T2
     - Without a settled fdiv the search hangs (no edge, so done never rises and hold keeps the loop open) or miscounts (a start at pd release loses part of the first window).
     - deadlock or a band that cannot lock
     - A start delay of 40 clk cycles (1.25 us) against the slowest wake of 0.91 us, a time-out per window that raises err and releases hold, a 16-cycle time-out if fdiv stops inside a window, and pd as an abort that releases hold within one clk period.
     - Row logic_bench: 0 failures. The testbench covers fdiv absent, fdiv stopping, the VCO running only 1.1 us after start, a start 20 us late, a start while pd is high and a pd pulse inside a window followed by a fresh search. Met.
   * - T3
     - Choosing the nearest count at vtune 0.9 V leaves only about 0.8 % of margin at the band boundaries, which one count, the target's rounding and 20 mV of vtune hold error use up.
     - wrong band
     - Choice by reach: each count is scaled by its code's reach ratios (fixed point, generated into ``rtl/reach_ratios.svh`` by ``make ratios`` from transistor points at the five corners) and the code with the most margin wins, walking from code 01 while the margin grows. The window is 256 clk cycles (8 us), sized on the tightest pair, codes 00 and 01 at ss_hot (note on the band-search margin).
     - Row logic_bench over every 2 MHz channel at the five corners' tables, vtune held at 0.88 and 0.92 V, three fdiv phases: 0 failures. Longest search 27.5 us. The planted fault ratio_case_copied (code 10's line of ratio_high left reading the low ratio) gives 281 failures on a patched copy. The fault before it, each high ratio typed from the code above, gave none once the bands overlapped by 31 MHz or more, so it was replaced. Met.
   * - T5
     - Tables committed for the logic bench go stale when the layout moves the bands.
     - logic passes against an old VCO
     - The model's command bench writes its own corner's table and runs the same testbench on it (row band_failures, every corner). The committed tables name their generator (``make model``).
     - This happened once: the layout revision that cut the tank's loss moved the bands by about 0.5 %, and the model bench gave 2 failures at ff_cold with the ratios of the earlier tables. The ratios were printed again from the new tables. Row band_failures: 0 at every corner. The planted fault bank_bit0_grown first drew bank bit 0's MIMs 15.8 um a side instead of 13.97 and failed band_failures at 4 of 5 corners. With the bank cut for a wider overlap it draws bit 0 with bit 1's length (15.79 um instead of 11.14) in the sheet and the layout alike; in a trial with signoff sim of the model bench it gave 21 failures at ff_cold and none at ss_hot and ff_hot. Bit 0 drawn square at 13.97 um, the smaller slip, gave only 2 failures at ff_cold, so the larger one is planted. A shift of every code by 1 % alike, tried on the committed tables scaled by 0.99 and 1.01, gave no failure: the search measures each code and picks by ratios, and coverage has room for it. Met.
   * - Band overlap and search time
     - Transistor sweeps of the core before its last layout revision gave codes 00 and 01 only 3.8 MHz of overlap at ss_hot, which needed a 32 us window and a 99.5 us search, long against a sub-microsecond wake.
     - slow band search
     - The overlap grew to 12.2 MHz on the model's tables with the revised core, which allowed the 8 us window. The band plan of the fourth step widened it to 31 MHz or more on transistors (case U1 below).
     - make logic: 18.8 us with two windows, 27.5 us with three. The shorter window is the fifth step's.
   * - R8 and the model's noise
     - The model's phase-noise estimate must hold the tail's noise that converts to frequency.
     - phase noise underestimated
     - The model adds an AM-to-FM term of the tail noise at 1 MHz, with df/dItail taken from the model itself.
     - Row phase_noise: -115.8 dBc/Hz worst (ff_cold), stretch met, tail the largest term at every corner. make tailmod (runs/tailmod.md) steps the tail gate on transistors at each corner's phase-noise point of the widened band plan: df/dItail is -3.8 to 9.8 MHz/mA against the model's -2.7 to 3.6, so the model leaves out part of what moves the frequency with the tail current besides the varactor's swing-averaged capacitance. With the transistors' slope the FM term is -127.0 dBc/Hz at most and the worst total moves from -115.8 to -115.5 dBc/Hz (ff_cold), still inside the stretch. Met.

The planted circuit fault band_bits_swapped (the band bits crossed where the top level instantiates vco) moves the model's agreement with the transistors from 0.4 % to 4.2 % at tt and is caught by model_agreement. The model's estimate has no flicker corner, and the tail's thermal density is read at 300 MHz rather than at twice the carrier, as the model's page says.

Review of the built design
--------------------------

With every row of the specification met, the built design was read again as a designer reads it at a review, with off-table runs on the extracted core. Cases U1 to U10 came from that reading, V1 to V5 from the review of the plan's later steps, and W1 from tune runs made after it. The band plan and the repairs below are the fourth step, and the band search with a warm wake the fifth. Results are from the sign-off run that the datasheet names unless a command is given.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - U1
     - A radio waits 18.7 to 27.5 us for a valid band after pd falls, because neighbouring bands overlapped by 10 to 12 MHz at ss_hot on the model's tables (0.9 MHz on transistors), which needed 8 us count windows.
     - the main figure lost at system level
     - Step 4 widens the overlap (bank bits cut to 0.8 of their step, varactors W 360 um, fixed MIMs 16.56 um) and adds row pick_margin (note on the band overlap). Step 5 adds a calibration that stores the eight band edges, so each later wake selects the band from them without counting, and shortens the search at wake to 2 us windows (Band search, Operation).
     - Row pick_margin: 14.2 MHz at ss_hot, 26.7 MHz at tt, met. Rows select_time_us 0.344 us and search_time_us 9.625 us, both met (bench band_search, every channel on every table). From pd falling with start high, 0.41 us warm and 9.69 us at wake, while the VCO reaches steady amplitude within 0.623 us (row wake).
   * - U2
     - The band search returns invalid codes without err: an unreachable target gets the nearest code, clk stopped inside a window gives wrong codes, missing fdiv edges give wrong codes, and start held across pd leaves a stale done.
     - a band the loop cannot lock, unflagged
     - pd clears hold, done and err through an asynchronous clear and is released into clk through two flops, and a start that is high when pd falls runs. A window that outruns its clk count ends with err, seen as 10 fdiv cycles without a clk cycle or a counter wrap. A target more than 0.39 % outside every code's reach ends with err and the nearest code. A missing fdiv edge cannot be seen without a clock faster than fdiv, so that case is counted, not fixed.
     - Bench band_search on the five corner tables: 0 failures over unreachable targets of 2.20 and 2.70 GHz in both modes, 40 searches and 5 calibrations with clk stopped for 0.1 to 80 us inside a window, start held across pd pulses and raised while pd is high. With 1 % of fdiv edges missing, 70 of 945 starts end on a wrong code without err, printed as a listed miss.
   * - U3
     - vocm followed the PMOS while the divider's headroom follows the NMOS: at fs (1.8 V, 27 C) the divider tail kept 62.4 mV over Vdsat at the worst instant, and the osc bench averaged over the cycle.
     - breaks the next stage at a skew no corner covers
     - vocm is now the gate of a replica of the divider's input device (nfet_01v8, L 0.15 um, near its current density) standing on a res_high_po drop that goes as absolute temperature. Row divider_headroom reads the worst instant of the steady window (note on vocm from a replica of the divider input).
     - Row divider_headroom: 182.6 mV at ff_cold, met. make crossings (runs/crossings.md): 125.8 mV least (ff, 1.62 V, -40 C, passives high), 249 mV at fs and 209 mV at sf, 271 and 233 mV at the two low-passive crossings.
   * - U4
     - At ss, 1.62 V, 85 C with low passives the vocm PMOS kept 76.9 mV over Vdsat (and the casc_raw source 96.6 mV).
     - bias device out of saturation
     - Both current sources hang on a gate of their own at a quarter of the bus's current density (same note).
     - Row bias_headroom: 170.4 mV at ss_hot, met. make crossings: 121.8 mV least (ss, 1.62 V, 85 C, passives low).
   * - U5
     - Swing was read only at the ends of vtune, while code 00 fell to 728 mVpp at vtune 0.5 V at ff_cold.
     - a corner could miss 400 mVpp unseen
     - The tune bench reads every code at vtune 0.2, 0.5, 0.9 and 1.6 V, and row swing takes the least of the sixteen points.
     - Row swing: 575.4 mVpp at ff_cold over the sixteen points, met.
   * - Start-up margin over vtune
     - Row startup_margin was read at vtune 0.9 V only.
     - start-up unseen at other vtune
     - tank_ac reads every code at vtune 0.2, 0.9 and 1.6 V and takes the least (note on the start-up margin over vtune). Code 11 at vtune 0.2 V is the least point at every corner.
     - Row startup_margin: 2.37 at ss_hot (code 11, vtune 0.2 V), met. make pex-rc (runs/pex-rc.md, ff_cold, code 11, vtune 0.9 V): 2.79 on the capacitance extraction and 2.27 on the resistance extraction, swing 580.4 and 487.6 mVpp.
   * - U6
     - The envelope deck held the tail filter's latch cleared through an ideal switch for the whole run.
     - hides a latch upset in the wake and start-up rows
     - The switch is closed for the operating points only and open for the whole transient; ``.ic`` holds the latch for the transient's own operating point, and the deck prints pdl's peak (note on the latch clear in the envelope deck).
     - Rows wake 0.623 us (ss_hot), wake_mismatch 0.50 to 0.82 us over 10 samples at ss_cold and startup_mismatch 20 of 20 samples at ss_hot, all met. pdl stayed under 1 mV in every run of the bench repair (wake at five corners, 10 and 20 samples).
   * - U7
     - stress_junction's figure took the MIMs as well, whose 2.41 V would fail it with every junction met.
     - a pending row read wrongly
     - The figure takes oxide and junction terms only; the MIMs keep row stress_mim (note on the stress bench's figure).
     - Row stress_junction: 2.45 V at ff_hot, still unmet and listed in signoff/pending for the reason there. stress_mim: 2.42 V at ff_hot, met.
   * - U8
     - vbank recovered over some 3 us after pd fell, so frequency crept by up to 1 MHz after the amplitude had settled.
     - the warm wake and the loop see a moving VCO
     - vbank comes from a class-AB follower between the divider's resistors, so it charges the plates within the window (note on vbank settling at wake).
     - make wakefull (runs/wakefull.md, on the drawn tail filter) at tt, ss_cold and ff_hot: frequency +0.018, +0.058 and -0.001 MHz from final 2 us after pd falls, against 0.5 MHz.
   * - U9
     - The ramp detector does not re-arm after a dip below the supply range, so the tail returns through its filters.
     - outside the supply range
     - No circuit fix: a clamp that re-arms the detector would draw current in slow ramps and need its own bias (note on a supply dip below the range). The behaviour is stated in the datasheet's operating notes.
     - make dip (runs/dip.md, tt, on the drawn tail filter): the window does not open again, the tail is within 2 % 2 ns after the return and stays 0.6 to 0.7 % low from 0.1 us to the end of the 3 us recorded, and the swing stays within 1 dB.
   * - U10
     - The model's tail terms: by the impulse sensitivity function at tt the model is 1.8 dB pessimistic and its K_tail six times low.
     - phase-noise margin misread
     - Step 8 (phase noise on transistors).
     - make tailmod (runs/tailmod.md) at the model's new phase-noise points: df/dItail on transistors is -3.8 to 9.8 MHz/mA against the model's -2.7 to 3.6, and with the transistors' slope the worst total moves from -115.8 to -115.5 dBc/Hz (ff_cold). The ISF bench is not built yet.
   * - V1
     - The margin that matters is that of the code the RTL picks with its constant ratios, not the best code's.
     - a row on the best code passes while the pick fails
     - Row pick_margin applies the RTL's own walk and ratios, read from the same generated file (``rtl/reach_ratios.svh``), to the tune bench's transistor points at every corner. The ratios come from transistor points at the five corners (``make ratios``), not from the model's tables, whose band tops differ by up to 1 %.
     - Row pick_margin: 14.2 MHz at ss_hot, 26.7 MHz at tt, met. With the core and ratios before this step it was -4.0 MHz at ss_hot (note on the band overlap). Row band_failures: 0 at every corner on the model's fresh tables.
   * - V2
     - The warm wake's drift budget (temperature and supply about 0.36 %, with hold and count about 0.43 %).
     - the loop cannot lock after a warm wake
     - The budget is temperature 0.11 %, supply 0.15 % (make model, transistors), vtune hold 0.07 % and rounding and count 0.03 %, 0.36 % in all, held against the pick margin of 14.2 MHz (0.58 %) at ss_hot.
     - Bench band_search: calibration with the VCO 0.36 % above and below its table and vtune held 20 mV either side, then every channel, on every corner's table, and calibration on tt's tables at -40 C, 85 C, 1.62 V and 1.98 V with selection on the other end of each range (tables from make model in tests/cases): 0 failures.
   * - V3
     - A warm selection cannot end within 1 us if it scales the counts at each start.
     - misses its own row
     - The calibration scales each count into its two edges as the count arrives and stores them, so a selection only compares, three clk cycles a code.
     - Row select_time_us: 0.344 us at most over every channel and table, met.
   * - V4
     - The follower's row would be driven harder than the drawn tank gives.
     - weak follower passes
     - Step 7 (followers drawn, drive 0.29 V peak differential).
     - make pex-rc was run again on this core: the resistance extraction loses 16 % of swing against the capacitance extraction (487.6 against 580.4 mVpp at ff_cold, code 11).
   * - V5
     - The ISF bench's cost and accuracy.
     - CI time, wrong steps
     - Step 8.
     - Not run in this step.
   * - W1
     - The tops of the bands move with temperature: at vtune 0.2 V the gate's swing reaches the varactor's C-V knee, so f(0.2 V) / f(0.9 V) runs from about 1.04 at ff_hot to 1.064 at ff_cold.
     - constant ratios wrong by up to 1 %
     - The larger overlap absorbs it, with the high ratios placed to give the most margin at all five corners at once. The knee was not moved: the varactor keeps its channel on vss, so row tune_slope holds as before.
     - Row pick_margin, met at the hot and the cold corners alike: 14.2 MHz at ss_hot, 14.6 MHz at ff_cold, 17.5 MHz at ss_cold and 18.7 MHz at ff_hot. Row tune_slope: 0 MHz at every corner, met.

Drawn tail filter
-----------------

The sixth step drew the tail filter (``layout/tail_filter.tcl``, ``doc/tail_filter_layout.md``). Its cases are below. Results are from the sign-off runs that the datasheet names, on the core's and the filter's extractions, unless a command is given.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - X1
     - The wake row, the design's main figure, was judged on a schematic filter with 20 fF estimated on each of ref, gate, casc_raw and casc and nothing on its other nodes. The drawn filter's wiring (the delay that sets pdl's width, the window node idly with the ramp mirror's 24 drains on it, and the coupling of the lines that switch into gate) was never simulated.
     - main figure judged on an estimate
     - The filter is drawn from the kit's generators in two rows about one channel of tracks, with gate the lowest track under a vss track, met by pdl, en and enb only at column crossings. The main configuration runs every bench that holds the filter on its extraction with fingers merged, and the filter's schematic loses its wire estimates. ``signoff/tail_filter.toml`` holds DRC, LVS, the extraction, row tail_settle on the filter alone and a layout fault. The circuit faults weak_gate_pulldown and ramp_hold_unwired now change the schematic and the layout script alike. On the extraction the operating points of tail_noise, osc, stress, tune and tune_slope fell back to transient ones at ff_cold, so their benches now start them from the closed window (note on benches read in the middle of a wake).
     - ``signoff run signoff/tail_filter.toml``: DRC clean in Magic's full rules and the kit's KLayout deck, LVS match, and row tail_settle 0.40 to 0.71 us (ss_cold), met, against 0.39 to 0.68 us on the schematic (``signoff sim signoff/tail_filter.toml settle --schematic``); the fault bypass_on_ref is caught by LVS. Main sign-off run: rows wake 0.623 us (ss_hot; 0.605 us in the last sign-off run on the schematic filter), wake_mismatch 0.50 to 0.82 us over 10 samples at ss_cold, power_on_settle 0.65 us (ss_cold), pulse_overshoot 0.53 % (ff_hot), tail_noise 82 pA/rtHz (ff_hot), met; the tail gate steps by 24 to 445 uV when the window releases. The same 10 samples with the schematic filter (``signoff sim signoff/tamedtank.toml wake --corner ss_cold --samples 10`` with the filter's layout taken out of the configuration) gave 0.47 to 0.70 us; the draws do not fall on the same devices in the two netlists, so the samples do not pair. make pulses (runs/pulses.md): every pulse from 0.3 ns to 1 us, from steady running and during a wake, gives one whole wake, with pdl high for 10.4 ns or more, the slowest recovery 0.814 us (ss_cold, 20 ns pulse; 0.778 us on the schematic filter) and an overshoot of 0.54 % at most. make wakefull, dip, crossings and model were run again on the drawn filter (runs/).
   * - X2
     - Deeper, longer or slower dips below the range than the recorded one to 1.2 V leave the tail unsettled far longer.
     - brown-outs misjudged
     - None (U9); stated in the datasheet's operating notes.
     - Whole-circuit dip runs, not recorded in runs/.

Cases for later steps
---------------------

The review of steps 4 to 6 added Y1 and Y2, on operating points that the CI corners leave out, and a review of a sketched regulated centre tap added Z1 to Z4. None of them is built yet. Each row names the step that will carry it and what the project's runs give today, from the sign-off run that the datasheet names unless a command is given.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 27 27

   * - Case
     - Failing case
     - Severity
     - Step that carries it
     - Run and result today
   * - Y1
     - The pick margin on a hot or cold die with typical passives, which no CI corner holds (their passives move with temperature).
     - a hot die, the commonest case, keeps under half the budgeted margin
     - Step 7: make ratios also takes points from tt at 1.8 V, ss at 1.62 V and ff at 1.98 V, each at -40 and 85 C with typical passives; pick_margin at least 12 MHz at all eleven points, and the warm wake's drift on transistors between each process's temperature ends. If the ratios cannot give it, the top ends' drift is flattened in the circuit (W1).
     - No run of the project holds these points yet (make crossings has none with typical passives at -40 or 85 C). Row pick_margin at the five corners: 14.2 MHz at ss_hot, met.
   * - Y2
     - The model's tail terms of phase noise: the one near 2 f0 is too high, and the one near DC too low because the model's K_tail is low.
     - phase-noise margin misread
     - Step 8: the impulse sensitivity function bench, with a project row at tt in CI and make isf at the five corners; the model's tail terms corrected from it and from make tailmod.
     - Not built. make tailmod as in U10; the datasheet's phase noise is the model's estimate.
   * - Z1
     - No centre-tap voltage keeps the ff_hot drains under 1.95 V and also the follower sinks and the tail cascode in saturation at ss.
     - a regulator would trade junction stress for devices out of saturation
     - Later, after step 8 (the plan's section on junction stress and supply pushing): first cut ff_hot's swing with an amplitude loop or a flatter tail, lower the follower and casc levels at ss, then state the tap's window with its tolerance.
     - None: no regulator is built, and the tap stays on vdd.
   * - Z2
     - stress_junction fails at ff whatever the tap: the follower's drain is on vdd, and the bank switch gates and M11b's drain read above 1.95 V to body.
     - no design meets the row at a 1.98 V supply with an NMOS drain on vdd
     - The row stays in ``signoff/pending`` with this analysis until three recorded attempts decide whether it is out of reach.
     - stress bench, row stress_junction: 2.45 V at ff_hot, 2.16 V at tt, unmet and pending (note on device stress).
   * - Z3
     - A regulator's pass device cannot pull the tap down at wake until its error amplifier has bias.
     - the wake row and the band search would see a moving carrier
     - Later, with the regulated tap: the pass gate held at a replica of its running value in power-down, and the regulator in the wake benches.
     - None: no regulator is built. wake_bias, wakefull and stress over a wake will carry it.
   * - Z4
     - About a third of the supply pushing comes through the bias, not the tap.
     - a regulator's benefit overstated
     - Later: make pushing split into a tap run and a supply run with the tap fixed, and the bias's supply-facing mirror cascoded or fed from the regulated rail.
     - make pushing (runs/pushing.md, tt, band 01, made before the tail filter was drawn): 9.5 MHz/V at vtune 0.9 V, 8.9 to 10.7 MHz/V over vtune. Not split yet.
