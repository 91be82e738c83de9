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
     - Choice by reach: each count is scaled by its code's reach ratios (fixed point in the RTL, printed by ``scripts/reach_ratios.py`` from the model's tables) and the code with the most margin wins, walking from code 01 while the margin grows. The window is 256 clk cycles (8 us), sized on the tightest pair, codes 00 and 01 at ss_hot (note on the band-search margin).
     - Row logic_bench over every 2 MHz channel at the five corners' tables, vtune held at 0.88 and 0.92 V, three fdiv phases: 0 failures. Longest search 27.5 us. The planted fault threshold_off_by_one gives 6 failures on a patched copy and is caught in the sign-off run. Met.
   * - T5
     - Tables committed for the logic bench go stale when the layout moves the bands.
     - logic passes against an old VCO
     - The model's command bench writes its own corner's table and runs the same testbench on it (row band_failures, every corner). The committed tables name their generator (``make model``).
     - This happened once: the layout revision that cut the tank's loss moved the bands by about 0.5 %, and the model bench gave 2 failures at ff_cold with the ratios of the earlier tables. The ratios were printed again from the new tables. Row band_failures: 0 at every corner. The planted fault bank_bit0_grown draws bank bit 0's MIMs 15.8 um a side instead of 13.97 in the sheet and the layout alike; in a trial with signoff sim of the model bench at each corner, codes 01 and 11 fell by 1.1 to 1.4 % and band_failures gave 11 to 66 at ss_cold, ss_hot, ff_hot and ff_cold (0 at tt); as a sign-off fault it failed band_failures at 4 of 5 corners (66 at ss_hot) in ``signoff run --only faults``. A shift of every code by 1 % alike, tried on the committed tables scaled by 0.99 and 1.01, gave no failure: the search measures each code and picks by ratios, and coverage has room for it. Met.
   * - Band overlap and search time
     - Transistor sweeps of the core before its last layout revision gave codes 00 and 01 only 3.8 MHz of overlap at ss_hot, which needed a 32 us window and a 99.5 us search, long against a sub-microsecond wake.
     - slow band search
     - The overlap grew to 12.2 MHz with the revised core, which allowed the 8 us window.
     - make logic: 18.8 us with two windows, 27.5 us with three. A VCO with wider band overlap would allow a shorter window still. Not done.
   * - R8 and the model's noise
     - The model's phase-noise estimate must hold the tail's noise that converts to frequency.
     - phase noise underestimated
     - The model adds an AM-to-FM term of the tail noise at 1 MHz, with df/dItail taken from the model itself.
     - Row phase_noise: -115.9 dBc/Hz worst (ff_cold), stretch met, tail the largest term at every corner. make tailmod (runs/tailmod.md) steps the tail gate on transistors at each corner's phase-noise point: df/dItail is 7.6 and 7.8 MHz/mA at tt and ss_hot, where the model gives 2.4 and 1.6, within 0.2 MHz/mA of the model at ss_cold and ff_hot, and -1.4 against the model's -3.8 at ff_cold. The model leaves out whatever else moves the frequency with the tail current besides the varactor's swing-averaged capacitance. With the transistors' slope, the FM term is -128.4 dBc/Hz at most and the totals move by 0.3 dB at most (tt -117.1, ss_hot -117.6); the worst stays -115.9 dBc/Hz at ff_cold, where the model's slope is the larger. Met.

The planted circuit fault band_bits_swapped (the band bits crossed where the top level instantiates vco) moves the model's agreement with the transistors from 0.4 % to 4.2 % at tt and is caught by model_agreement. The model's estimate has no flicker corner, and the tail's thermal density is read at 300 MHz rather than at twice the carrier, as the model's page says.
