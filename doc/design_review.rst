Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. They worked cases by hand and reported faults that they could show, each with its failing case. A second reading of the plan later added cases S1 to S4. The table keeps each case, what was done about it, and the run that covers it, with its result as it stands on the schematics. Rows and benches named here are in ``signoff/tamedtank.toml`` and ``bench/``; records of make targets are in ``runs/``.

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
     - osc bench, row divider_headroom (at least 100 mV, every corner): 181 mV worst, ss_hot. Met.
   * - R2
     - Tank swing on top of vdd overstresses varactor oxide and off bank switches.
     - oxide and junction stress
     - Varactors behind 2.9 pF MIM with their channel at vsd; off bank plates at vbank. The pair and followers still see more than 1.95 V from gate or drain to body, because the tank is centred on vdd (see the note on device stress).
     - stress bench at tt, ff_hot and ff_cold. Row stress_kit (gate-source, gate-drain and drain-source, tt): 1.83 V, met. Row stress_junction (body terms included, all three corners): 2.24 V at tt and 2.54 V at ff_hot, set by the pair's and followers' drain and gate to body. Varactor gate to channel at most 1.58 V, off switches at most the supply. At ff the 1.98 V supply alone gives about 2.05 V. Open and listed.
   * - R3
     - With the varactor referred to vdd, supply pushing equals Kvco.
     - phase noise in use
     - Removed by the MIM coupling of R2; the varactor sees vtune against vsd.
     - pushing bench (sweeps configuration) at tt, band 01, vdd 1.78 to 1.82 V: 9.8, 27.6 and 13.3 MHz/V at vtune 0.2, 0.9 and 1.6 V, against a Kvco of about 260 MHz/V. Met; goes into the datasheet.
   * - R4
     - A PMOS diode stacked on an NMOS diode does not fit 1.62 V.
     - breaks every row at 1.62 V
     - Analog PMOS on pfet_01v8_lvt, no such stack in any branch.
     - bias_op bench, row bias_headroom (at least 100 mV, every corner): 147 mV worst, ss_hot. Met. bias_start row met at every corner.
   * - R5
     - A strong-inversion reference spreads the tail with mobility and loses swing at ff_cold.
     - breaks swing at ff_cold
     - Weak-inversion beta multiplier, so the tail goes as T/R.
     - bias_op at five corners: iref 22.3 uA (ff_cold) to 41.5 uA (ff_hot) against 30.3 uA at tt. tune row swing: 560 mVpp worst, ff_cold. Met.
   * - R6
     - A pair wide enough for a large start-up margin pulls ff_cold below 2.504 GHz.
     - breaks tuning or start-up
     - Pair W 200 um; bank switches sized for Q near 25; bank and fixed MIM resized for margin at both cap corners.
     - tune rows: 2.322 GHz low end (ss_cold) and 2.546 GHz high end (ss_hot). tank_ac bench, row startup_margin (gm Rp / 2 at least 2, every corner): 2.46 worst, ss_hot. Met.
   * - R7
     - A divider load powered from the IP's vdd is read as sleep current.
     - false sleep figure
     - The divider load in the benches has its own supply, and only the IP's vdd is read.
     - sleep bench at ff_hot: 0.15 uA with the load on its own supply (sign-off run); 50.1 uA with the load on the IP's vdd (one scratch run of the same deck, earlier bias). Met.
   * - R8
     - Rf's noise, and any noise on the tail gate, reaches the tail at 1 MHz and converts to phase noise.
     - loses the stretch goal
     - The dominant path turned out to be the cascode gate, whose noise moves the tail through the tail device's output conductance, and then the tail device's own flicker noise. casc is now filtered by 2 Mohm and 2.5 pF behind the wake window's bypass, Rf is 4 Mohm with Cf 7 pF, and the tail device is W 500 um, L 1 um.
     - tail_noise bench, row tail_noise (at most 120 pA/rtHz): 64 to 82 over the corners. Met.
   * - R9
     - A short pd pulse drains the tail gate but leaves the window closed, so the tail recovers through Rf Cf in microseconds.
     - breaks wake for short pulses
     - Power-down latch pdl, set by pd and cleared only once the delay capacitor is below about 1 mV.
     - make pulses (filter_wake bench, bias and filter with the core's tail devices): pulses from 0.3 ns to 1 us at tt, ss_cold and ff_cold; slowest recovery 0.94 us, against 1.2 us. Met.
   * - R10
     - Mismatch in the window's current mirror shortens the window below the tail's settling.
     - wake fails in some samples
     - idly mirror of 10 um^2 of gate; window 1.2 us at tt on a MIM delay capacitor.
     - filter_wake over 20 mismatch samples each at ss_cold and ss_hot (sweeps configuration, signoff sim --samples 20): the window outlasts the tail's settling to 0.5 % by 0.19 us at least (ss_cold), and the tail is within 2 % by 0.99 us at most. Not yet a row; the gate error at release is not printed yet.
   * - R11
     - The CI time on two cores exceeds 30 minutes.
     - CI too slow
     - tune at the two vtune ends only, pre-charged tank, short envelope runs.
     - doc/notes/cpu.md: whole sign-off run on 8 cores and on 2.
   * - S1
     - A 1 Mohm varactor feed puts a 40 kHz pole in the tuning path and wake leaves vsd moving.
     - synthesizer stability, frequency after wake
     - Feed resistors are 2 kohm (pole near 20 MHz). vsd comes from an NMOS follower, so the varactor channels' charge no longer moves it, and the follower's gate filter is bypassed during the wake window.
     - vtune_step bench, row tune_settle (at most 1 us, tt): 0.09 us. Met. make wakefull records amplitude and frequency settling after pd falls (runs/wakefull.md).
   * - S2
     - Noise on vsd tunes the oscillator, and the model does not see it.
     - phase noise
     - vsd comes from a follower whose gate is filtered by 3 Mohm and 4 pF. tail_noise prints the noise across the varactors, row varactor_noise (at most 6 nV/rtHz): 8.0 to 10.8, missed. The model must add this noise times its sensitivity.
     - Row varactor_noise open and listed; the model term is listed under the model in signoff/pending.
   * - S3
     - The band search can pick a band that cannot lock if vtune moves during the search.
     - wrong band at wake
     - The band search is not built yet. Its rule: the synthesizer holds vtune at 0.9 V with its loop open from start until done, and the chosen code is checked against the model's coverage for every channel at each corner.
     - Listed under the band search in signoff/pending.
   * - S4
     - A mismatch sample that never oscillates could count as settled.
     - false start-up pass
     - A run counts as reached only if the divider-input swing over the last 20 ns is at least 400 mVpp and every cycle there is within 1 dB of its mean.
     - measure.envelope.reached with its tests; startup_mismatch row, 20 of 20 samples at ss_hot. Met.

Changes after the review
------------------------

The runs above changed the plan in four places. Each change was worked through the same cases (wake at the slow corners, noise, sleep current, start-up and headroom) in the sign-off run.

- vocm is about 1.25 V rather than 1.1 V (R1).
- The varactor feed is 2 kohm rather than 1 Mohm or more (S1), which costs about 3 % of the start-up margin.
- vsd is driven by an NMOS follower of 60 uA whose gate sits behind 3 Mohm and 4 pF, and casc behind 2 Mohm and 2.5 pF. The wake window bypasses both resistors as it bypasses Rf, so bias and tail_filter have more ports: bias gives casc_raw and vsd_reference and takes vsd_gate; tail_filter takes casc_raw and vsd_reference and gives casc and vsd_gate.
- Rf is 4 Mohm and Cf 7 pF, and the tail mirror has L 1 um (tail W 500 um, reference W 5 um). The bias draws about 0.18 mA instead of 0.12 mA, and the supply current is 4.24 mA at tt against 8 mA.

Wake-up is now 0.35 to 0.95 us over the corners, against 0.37 to 0.85 us before these changes.
