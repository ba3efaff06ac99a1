Design review
=============

The plan was reviewed twice before any design work, from the specification and the plan alone, with
concrete cases worked through it and no simulation. The first review found faults 1 to 9 and the second
cases 10 to 12. Faults 13 and 14 were found while the first circuit was built. A review of the first
circuit found faults 15 to 20 and 26, and a review of it at its limits and mode changes faults 21 to
25. Faults 27 and 28 were found while the core was drawn and the CI time was cut, and a review of the
drawn core found faults 29 to 35. Each row gives the
failing case, its severity, the fix, and the test or run that covers it with its present result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The clear-level excess E was first taken from the pure exponential law at beta 0.93. In moderate
       inversion at beta 0.8, E at ff_hot is about 1.8 %, so the planned mismatch is 0.77 E and about one
       part in seven never sets LOS.
     - fatal
     - Squarer gates a fixed step below the extracted threshold in weak inversion, beta at least 0.9,
       E taken from simulation at each corner, additive errors held to E/10 (sigma).
     - ``bias`` at every corner prints the step below VTN (58 mV tt, 67 mV ss_cold, 43 mV ff_hot).
       ``threshold`` prints E as ``excess_pct``. The clear-level excess E from ``threshold`` is 4.5 % (tt), 7.0 % (ss_cold) and 2.8 % (ff_hot). The first cut spread the clear level with a sigma of 4.0, 4.3 and 5.2 mV over 20 samples, about twice what the E/10 budget allows. After the sizing of fault 26 the clean-clone run of commit d309378 gives E of 4.6, 7.1 and 2.7 % and a sigma of 2.21, 1.81 and 3.23 mV, and ``clear_threshold`` is met.
   * - 2
     - One floating ladder centred on VBN cannot bias the PMOS replica gates, which need VBP plus or minus
       Vr/2. The PMOS replica is then fully on or off and LOS never clears.
     - fatal
     - Two matched ladders, REFN at VBN and REFP at VBP, driven with the same level.
     - ``bias`` rows ``replica_gate_level`` and ``replica_quiescent_match`` (limit 1 %), run at tt, ss_cold
       and ff_hot: worst gate error 0.022 % (ff_hot), quiescent match within 0.0003 %. Passed.
   * - 3
     - With V_a on the comparator's + input, los_raw is low with no signal, so LOS reports a signal that
       is absent.
     - serious
     - V_r on +, V_a on -. los_raw high selects the clear tap and is the power-down level. Since fault
       20 the comparator takes V_a on + instead and reports ``signal``, LOS is its complement once the
       wake-up is done, and LOS high still selects the clear tap.
     - ``detect`` (rows ``detect_typical`` and ``detect_every_corner``): correct = 1 at every corner in the
       clean-clone run of commit c645b74. Passed.
   * - 4
     - Extractors of two stacked diodes need two thresholds of headroom (1.78 V at ss_cold against 1.62 V),
       and their current spread five to seven times over corners.
     - serious
     - Each output is a large diode fed by a small, long copy of IBIAS, so one threshold of headroom is
       enough and the current density is fixed.
     - ``bias`` at ss_cold, ff_hot, and ff_hot at 1.62 V (the 125 C, low-supply crossing). Steps below VTN
       67, 43 and 46 mV. VBP above VDD-abs(VTP) by 39, 90 and 93 mV. Squarer NMOS 0.95, 1.15 and 1.07 uA.
       V_a 514, 526 and 486 mV, V_r 550, 540 and 499 mV. Comparator input devices keep 513/1221, 289/755
       and 206/659 mV of vds beyond vdsat. Passed.
   * - 5
     - Additive errors move the set level about twice as far as the clear level. With a 0.668 tap and a
       comparator hysteresis of 15 % of E, hysteresis reaches 6 to 7 dB at ff_hot and the set excess goes
       negative at 3 sigma.
     - serious
     - Tap ratio 0.72, comparator hysteresis under 5 % of E, additive errors budgeted against the set
       excess.
     - ``threshold`` at ff_hot prints ``set_mv`` for every sample, and rows ``set_level_mismatch`` and
       ``set_with_no_input`` judge them (case 10). Nominal hysteresis 3.29 dB (tt), 3.33 dB (ss_cold), 3.02 dB (ff_hot) in the clean-clone run of commit d309378, row ``hysteresis`` met, and every sample sets LOS. Passed.
   * - 6
     - A precharge short stores the instantaneous input on Cc at release, so inputs from about 30 mV could
       wake cleared and the hysteresis then keeps LOS cleared.
     - serious
     - Precharge through Rb/10, ladder tap and LOS held at the set state until ready.
     - ``wakeup`` with a sine and a PRBS7 2 dB below the corner's clear level at two phases each.
       No clearing at tt and ff_hot in five cases each. At ss_cold the sine and the PRBS7 2 dB below the clear level cleared LOS during wake-up in all four cases, because the replica gates ended precharge behind the core gates. Since the core's bias feeds went in (commit 17da80a), ``signoff sim`` of ``wakeup`` gives no clearing in five cases at each of tt, ss_cold and ff_hot. Passed on the schematic.
   * - 7
     - Replica gates sat on VBN and VBP while core gates hang on Cc, so a 7 mV VDDA step or a 25 mV
       common-mode step cleared LOS at ff_hot.
     - serious
     - Replica gates biased through matched Rb from the taps and coupled through matched Cc to the input
       common mode, matched averaging loads.
     - ``detect`` with a 10 mV VDDA step and a 25 mV common-mode step after the idle period, at every
       corner. correct = 1 at tt, ss_cold and ff_hot, steps included. Passed.
   * - 8
     - The squarer's own PMOS mirror has a slow pole (0.4 to 0.6 us) that the response budget left out,
       and its gate starts at VDDA after power-down.
     - serious
     - Response budget counts the mirror pole, the mirror gate is precharged.
     - ``response`` and ``wakeup`` at every corner. ``response`` takes 2.16 us (tt), 2.01 us (ss_cold) and 2.44 us (ff_hot), set direction the slower, row met. Wake-up to a valid output is 4.33 us at every corner, row ``wakeup_time`` met.
   * - 9
     - CI fits its time only if a whole-circuit transient costs about 10 CPU seconds per simulated us.
     - minor
     - Time the first whole-circuit run.
     - ``detect`` (27.5 us simulated, single thread) took 461 s at tt and 500 s at ss_cold in the full sign-off run on a loaded 8-core machine, about 17 to 18 CPU s per simulated us, twice the figure the CI plan assumed. The whole ``signoff run`` took 2308 s (38 minutes) in its spec check on 8 cores, over the 30-minute aim and inside CI's limit.
   * - 10
     - Only the clear level is judged with mismatch. A sample at the clear row's lower limit can have a
       set excess below zero, so LOS never sets once cleared, and the clear row still accepts it.
     - serious
     - ``threshold`` solves the set level in every sample and says whether LOS sets with no input. Rows
       ``set_level_mismatch`` (mean less 3 sigma at least 15.95 mV, the lowest clear level allowed less
       6 dB) and ``set_with_no_input`` (every sample).
     - In the first cut sample 3 never set at tt and ff_hot. After fault 26 every sample sets. On the
       extracted core with the set tap at 0.72 (commit 3ee5429, ``signoff sim`` of ``threshold`` at
       each corner) the set level's mean less 3 sigma is 21.53, 23.43 and 18.38 mV. Passed. At 0.68 it
       was 15.03 mV at ff_hot, missed (fault 27).
   * - 11
     - A class-B squarer draws more current with a larger input, and no bench ran above 90 mV. At a normal
       300 mV swing the core and its mirrors could take the total past 200 uA.
     - serious
     - The largest input is stated as 400 mV peak differential. ``supply`` takes the active current as the
       larger of idle and 400 mV, and row ``large_input_clears`` checks that LOS clears there.
     - ``supply`` at tt: 49.0 uA idle, 96.8 uA with the 400 mV sine, so the active figure is 96.8 uA. LOS clears at 400 mV at tt and ff_hot. Passed.
   * - 12
     - A threshold bench that runs the comparator alone and divides its offset by the nominal resistance
       leaves out the mismatch between R_a and R_r.
     - serious
     - The comparator's trips are found by ramping a current into V_a with the averager's kit resistors
       and the replica connected, in the same ngspice run (the same mismatch sample) as the amplitude
       sweep.
     - ``threshold``, every sample. Handled in the bench from the start.
   * - 13
     - Precharging the gates from VBN and VBP through Rb/10 cannot work: a diode-connected extractor
       output sources at most its own 1 uA, and four NMOS gates of about 16 pF need over 20 us.
     - fatal
     - Precharge drivers in the extractor, active only in precharge, to which the core ties the bias
       nets. The replica taps, the common-mode divider and the averager were changed so that core and
       replica gates finish precharge close together (see the design failure log). The core now takes
       its bias through about 3.0 kohm, a little more than one ladder half, so that it ends precharge
       behind the replica (fault 6).
     - ``detect`` and ``wakeup`` at every corner. ``detect`` correct = 1 at every corner after the fixes, and ``wakeup`` shows no clearing with no input at any corner. The false clears 2 dB below the clear level at ss_cold are fault 6.
   * - 14
     - The coupling capacitors that beta needs make each input about 20 pF. From a 50 ohm source the
       62.5 MHz amplitude at the pins is about 3 % below the source's.
     - minor
     - No change to the circuit. Every level is stated at the pins, and the benches measure the pin
       amplitude.
     - ``threshold`` prints ``pin_ratio``, now from an ac run at 62.5 MHz: 0.9694 at tt (-0.27 dB). The
       pins themselves are 1.9 pF each, not 20 pF (fault 15).
   * - 15
     - The README gave each input as about 19 pF, the sum of the coupling capacitors. A small-signal run
       of one powered pin gives 2.6 pF at 1 MHz and 1.9 pF at 62.5 MHz, and the 3 % pin loss comes from
       the common-mode divider across the pair.
     - minor
     - Bench ``load`` measures the load on the limiting amplifier, and the README states it.
     - ``load`` (commit 944cc07, schematic): 1.88, 1.93 and 1.83 pF per pin at 62.5 MHz, 3.2, 3.5 and
       2.9 kOhm across the pair (tt, ss_cold, ff_hot). A hand estimate gives 1.96 pF and 3.2 kOhm at tt.
       With the core extracted (commit 01a69c4, tt) the pin reads 2.15 pF at 62.5 MHz, the MIM model
       having no bottom-plate capacitance, which extraction adds with the wiring (not split further).
   * - 16
     - CI in a clean clone ran ``wakeup`` at ss_cold past signoff's 30-minute time-out for one command:
       a threshold run and six 8 us whole-circuit cases ran one after another. The met row
       ``wakeup_time`` gave no value and the run failed after 56 minutes.
     - serious
     - The wake-up cases run side by side, and only those below the clear level wait for the threshold
       run. The threshold bench takes the pin amplitude from an ac run and steps at 1 ns (about 40 %
       less CPU), every transient deck uses KLU (the same time points, about a fifth less CPU), and the
       90 mV case stops at 6 us.
     - The clean-clone ``.ci/run`` of commit d309378 took 33 minutes (237 CPU minutes), and its longest
       job, ``response`` at ss_cold, 16 minutes. With the core extracted, the threshold trips read on a
       ramp (fault 28) and the bench clock stopped after wake-up outside ``detect``, the clean-clone
       ``.ci/run`` of commit b6ab6f3 took 29.3 minutes (201 CPU minutes), and its longest job,
       ``wakeup`` at ss_cold, 15.6 minutes. A second run of the same circuit (commit 77d7bba) took
       32.8 minutes (225 CPU minutes). Each job's time is in ``doc/cputime.rst``. The 30-minute aim is
       met in one of the two runs and stays listed.
   * - 17
     - The main run stepped the amplitude every 1.6 us, less than LOS takes to respond, so its plot
       showed a 5.5 dB loop where the static levels give 3.1 dB.
     - minor
     - Each amplitude is its own run, with LOS read after a dwell past the response, up from no input
       and down from a 90 mV input. The runs go in parallel.
     - ``make`` (commit 944cc07): LOS clears between 44.10 and 45.56 mV and sets between 31.02 and
       31.99 mV at the pins, around the static 44.68 and 31.39 mV of the same run.
   * - 18
     - VDDA and VDDD are separate pins. The sequencer's controls reached the analog switches at VDDD
       levels, so with VDDA at 1.98 V and VDDD at 1.62 V every PMOS switch stayed partly on: 31 uA in
       power-down and 81 uA idle at ff_hot.
     - serious
     - A level shifter on VDDA for each of pd, pre and LOS (the tap select). Their outputs use L=0.5 to
       keep the hot leakage down.
     - ``supply`` at ff_hot with VDDD at 1.62 V (commit 99c5dae, schematic): 1.11 uA in power-down,
       84.3 uA with the 400 mV input. After the matching changes and the bias watch, 1.48 uA (commit
       f975e47, see the design failure log). Row ``powerdown_current`` met.
   * - 19
     - The specification asks for each feedback amplifier's stability, and no bench showed the
       extractor's precharge drivers' loops.
     - serious
     - Bench ``stability`` breaks each driver's loop at its output device's gate with Tian's probe, loaded
       by the core in precharge. The vbppre loop's gain margin was only 3.9 dB at ss_cold, so its zero
       resistor was halved.
     - ``stability`` (commit fa41cde, schematic): phase margin 64.0, 65.0 and 63.6 degrees, gain margin
       of the vbppre loop 9.6, 8.4 and 11.4 dB (tt, ss_cold, ff_hot). Row ``feedback_stability`` met. A
       closed-loop step of the vbnpre driver at ff_hot overshot 6.3 %, against 6.4 % predicted from its
       loop gain (a check run once outside the bench).
   * - 20
     - Only EN low cleared ``ready``, and LOS took the comparator's output from VDDA. With VDDA absent
       and EN high the output read 0 and LOS reported a signal from a dead detector. With EN high while
       VDDD ramps, the registers could start with ``ready`` and pd both set.
     - serious
     - The comparator's output ``signal`` is high for a signal present, so a dead VDDA reads as a loss.
       ``ready`` only counts with pd and pre clear, and the phase logic clears it whenever either is set.
       EN must be low while the supplies ramp (README).
     - Sequencer RTL bench: ready forced with pd set gives LOS high, then a full wake-up. The VDDA ramp
       and short EN pulse benches are fault 24.
   * - 21
     - Loss from the largest input. With a 400 mV sine V_a sits at 1.60 V against 0.53 V at rest, and the
       set-tap trip lies only 10 mV above rest, so V_a needs about seven of its 0.49 us time constants
       to come back after a real loss.
     - serious
     - Not made yet. A clamp on V_a was built and taken out again, because its reference device ran
       backwards at ff_hot and moved the trips (see the design failure log). It brought the loss to
       3.32 us (tt) and 4.40 us (ss_cold). Most of what is left lies in the core. After a full-swing
       input the squarer gates sit 1 to 2 mV off their bias and return with Rb Cc in about 3 us, and
       the squarers' extra current meanwhile holds V_a near the set trip. With a behavioural clamp in a
       test deck ss_cold still takes 4.37 us, and 2.58 us once Rb is cut to a quarter, so both a clamp
       and a faster recovery of the squarer gates are needed.
     - ``supply`` row ``full_swing_loss_time`` (3 us, schematic): 4.14 us (tt, commit ec504f7),
       4.81 us (ss_cold) and 4.19 us (ff_hot, both commit eb3cfcf, the same circuit). With the
       comparator of fault 30 the clean-clone run of commit 5595efd gives 3.65, 4.35 and 3.52 us on the
       extracted core. Open and listed after three attempts.
   * - 22
     - Chatter at the trip. Right after a trip only the comparator's own hysteresis holds LOS until the
       tap has settled through Rb onto the replica gates, while the input pair's drains kick V_a and V_r.
     - serious
     - None needed.
     - ``response`` row ``one_edge_per_crossing`` counts LOS edges on the raw time points from 5 us:
       exactly 2 at tt, ss_cold and ff_hot (commit d2a9166). ``detect`` at tt shows one edge for each
       of its four crossings. Passed.
   * - 23
     - Missing bias. With no current into IBIAS the comparator's second stage had no current and its
       node x stayed where the power-down clamp had left it, so the output read a signal and LOS
       cleared as soon as the sequencer was done, with any input.
     - serious
     - A bias watch in the comparator pulls x up when the bleed reference carries no current, and the
       power-down clamp now holds x high, so the output reads no signal in both cases.
     - ``nobias`` (90 mV sine, no IBIAS current): before the fix LOS cleared at tt and ss_cold and held
       at ff_hot (commit d2a9166). With the watch (commit ac50d18) LOS stays set at tt and ss_cold, the
       output below 1 uV. The row ``no_bias_holds_los`` (fault 31) now runs it in CI at every corner and
       is met in the clean-clone run of commit 5595efd, with the output at most 32 nV.
   * - 24
     - Supply and enable order. With VDDD and EN up and VDDA ramping after the sequencer is done, the
       comparator's floating output followed VDDA and LOS cleared for 5.8 us with no input. An EN pulse
       one CLK period long might start a partial wake-up.
     - serious
     - The bias watch holds the output at no signal until the comparator is biased. EN must still be low
       while the supplies ramp (README), because the blocks then start without precharge.
     - ``powerup`` at tt: the VDDA ramp cleared LOS at commit d2a9166 and does not at ac50d18. Five 40 ns EN
       pulses at 0 to 39.9 ns after a CLK edge leave LOS set and pd high at tt and ff_hot. The rows
       ``late_vdda_holds_los`` and ``short_enable_stays_down`` (fault 31) now run both cases in CI at
       every corner. The late VDDA start misses at ss_cold (fault 34).
   * - 25
     - A differential DC step passes Cc and reads as signal until Rb Cc lets it decay.
     - minor
     - No change: a shorter Rb Cc would raise the 80 kHz high-pass corner. The README states how long LOS
       may clear for a step of a given size.
     - ``dcstep`` (commit d2a9166): a 100 mV step at the source clears LOS once for 3.88 us (tt), 4.66 us
       (ss_cold) and 3.32 us (ff_hot). At tt a 30 mV step never clears and a 300 mV step clears for
       6.71 us.
   * - 26
     - The clear level's mismatch sigma was 4.0 to 5.2 mV, about twice the budget, so the clear
       threshold's 3-sigma window left 31.82 mV at two corners and one sample never set LOS. A
       contribution table put 60 % of the variance in the ratio-2 averager mirrors, 45 % in their
       low-VT PMOS side alone.
     - serious
     - The averager mirrors are removed, so the squarer pair and the replica pair drive 200 kohm loads
       directly and the comparator's input capacitance sets the time constant. The squarers' own
       mirrors are standard VT and the load resistors 2.85 um wide. The squarer inputs are unchanged.
     - ``make mismatch`` (``doc/mismatch.rst``), and the clean-clone sign-off run of commit d309378
       over 20 samples: clear level sigma 2.21, 1.81 and 3.23 mV (tt, ss_cold, ff_hot), mean less and
       plus 3 sigma 35.53 to 54.88 mV at ff_hot, 0.96 dB inside the limits. Set level's mean less
       3 sigma 17.22 mV at ff_hot (at least 15.95), and every sample sets LOS. Rows met.
   * - 27
     - The set level's margin depended on the mismatch draw. Moving the ladders out of the core changed
       no device but renumbered them, and the same 20 seeds then gave a clear-level sigma of 4.65 mV at
       ff_hot instead of 3.24, and a set level, mean less 3 sigma, of 10.89 mV. Twenty samples give a
       sigma to about 16 %, and the contribution table's root sum of squares (3.61 mV) lies between
       the two draws. The set tap also sat at 0.68 of Vr/2 instead of the planned 0.72, because the
       ladder's contacts add about 0.28 kohm to each resistor.
     - serious
     - The outer ladder resistors are shortened to put the set tap at 0.72 (2.85 dB), which raises the
       set level by about 6 % and leaves the clear level where it was. The squarer inputs and mirrors
       are unchanged. They hold 85 % of the variance, and the mirrors are at the longest length the
       models allow.
     - ``threshold`` with 20 samples on the extracted core (commit 3ee5429): clear-level sigma 2.74,
       2.13 and 3.65 mV (tt, ss_cold, ff_hot), set level mean less 3 sigma 21.53, 23.43 and 18.38 mV,
       nominal hysteresis 2.80, 2.88 and 2.64 dB. ``clear_threshold`` keeps 0.69 dB inside its limits
       at ff_hot, short of the 1 dB aim. Passed. With the trips read on a ramp (fault 28), the clean-clone run of commit
       b6ab6f3 gives sigma 2.61, 2.12 and 3.60 mV, set level mean less 3 sigma 20.65, 23.07 and
       16.33 mV, nominal hysteresis 3.07, 2.98 and 3.14 dB, and 0.94 dB inside the limits at ff_hot.
   * - 28
     - The threshold bench found the comparator's trips with a fine DC sweep that was meant to follow the
       comparator's branch. In the HSPICE-compatible mode that signoff runs ngspice in, most of its
       points failed Newton from the previous point and restarted with gmin stepping, so a trip could
       be read on either branch. At tt the clear trip read 0.24 mV below V_r and the set trip 0.10 mV
       below it, the wrong way round for a comparator with hysteresis, and the restarts took 60 of the
       run's 85 CPU seconds.
     - serious
     - The coarse DC sweep stays. The trip itself is read on a transient ramp of the current, 0.125 nA a
       microsecond from 50 nA short of the coarse trip, which follows the branch in either mode. The
       comparator's delay makes it read about 0.1 mV past the static trip (tt).
     - ``threshold`` at tt reads the trips at +0.49 and -0.48 mV, against +0.35 and -0.39 mV from the
       DC sweep run outside signoff without that mode, and takes 40 s. The clean-clone run of commit
       b6ab6f3 meets every threshold row (fault 27). The sample hysteresis now runs from 2.20 to
       5.31 dB at ff_hot, where 3 of 20 samples had read under 2 dB.
   * - 29
     - No-input set margin at 125 C. With no input the set trip sat only 2.89 sigma above the resting V_a
       at ff_hot (6.73 mV, sigma 2.32 mV over 20 samples), 3.77 sigma at tt and 4.49 at ss_cold, so a
       sample about 3 sigma to the signal side clears LOS once and never sets it again with no input, a
       dead link reported as live. The mV rows hide it, because a level goes as the square root of the
       excess, while this margin is linear in it.
     - serious
     - Project row ``no_input_set_margin`` (sigma over mean at most 0.25, that is 4 sigma) at every
       corner. Three attempts on the squarers are recorded. The NMOS inputs are already in weak
       inversion (slope factor near 1.6), so a lower current density gained nothing, and with their area
       fixed by the pin load even ideal mirrors leave ff_hot near 4 sigma. A series mirror of 7.5/30
       reached 3.45 sigma at ff_hot but delayed LOS after a full swing and was taken out. None of the
       attempts moved the margin itself. With the draw that the renumbered devices of commit b0a4709
       give, the row is met at every corner, at ff_hot by 0.0001, and it now fails CI if a change loses
       it.
     - ``threshold`` with 20 samples on the extracted core. The clean-clone run of commit 5595efd, with the
       comparator of fault 30, gives a sigma over mean of 0.244 (tt), 0.209 (ss_cold) and 0.309
       (ff_hot), that is 4.1, 4.8 and 3.2 sigma, on another draw than the first figures. The
       clean-clone run of commit 5fce830, on a third draw, gives 0.187, 0.156 and 0.2499 (5.3, 6.4 and
       4.0 sigma). A sigma from 20 samples carries about 16 % of standard error, so the margin at ff_hot
       is close to 4 sigma rather than safely above it.
   * - 30
     - Response with high passives. At 125 C and 1.62 V with high resistors and capacitors the fall of LOS
       took 3.04 us with fs devices and 2.99 us with ss devices, against the specification's 3 us. Probes
       showed that the squarer gates and mirrors had settled and V_a fell with the averager alone. The
       comparator then took 0.7 us to decide at 2 to 2.5 mV of overdrive, and the channel charge of its
       long input fingers pulled V_r down by 4.5 mV as V_a came past, which cost another 0.6 us.
     - serious
     - The comparator's input pair keeps its 1020 um2 a side, and so its offset, as 24 fingers of 17/2.5
       instead of 8 of 17/7.5. The cross pair goes from 1.96 to 2.2 um, because the short fingers' drain
       feedback had taken most of the comparator's own hysteresis. A quarter of Rb was tried first and
       made the fall 0.2 us longer.
     - ``response`` at the crossings ``fs_hot_low_vdd_rc_high`` and ``ss_hot_low_vdd_rc_high`` (single
       runs at crossings of ``make crossings``, extracted core, commit 4e49635): 2.28 and 2.38 us, inside the 2.7 us aim. The
       ``response_time`` and ``one_edge_per_crossing`` rows run at the sign-off corners in CI.
       The clean-clone run of commit 5595efd gives
       a fall of 1.81, 1.80 and 1.89 us (tt, ss_cold, ff_hot), from 2.28, 2.18 and 2.40 us, with 2 LOS
       edges each. The input pair's area, and with it the offset, is unchanged, and the clear level's
       sigma at ff_hot is 3.41 mV (3.60 mV before, on another draw). Passed.
   * - 31
     - Fail-safe cases outside CI. ``nobias`` and ``powerup`` were run by hand, so a change to the
       comparator or the sequencer could break them unnoticed, and neither checked that the wake-up had
       finished before the part it judged.
     - serious
     - Project rows ``no_bias_holds_los``, ``late_vdda_holds_los`` and ``short_enable_stays_down`` at every
       corner. Each figure reads 1 only when ready was set with pd and pre clear, and the decks are cut
       to their cases.
     - The three rows in CI. The clean-clone run of commit 5595efd meets ``no_bias_holds_los`` and
       ``short_enable_stays_down`` at tt, ss_cold and ff_hot, and ``late_vdda_holds_los`` at tt and
       ff_hot. It misses the last at ss_cold (fault 34).
   * - 32
     - Power-down leakage. The tap-select inverters of the ladder and of each transmission gate, and the
       comparator's output PMOS, were minimum-length devices with the full supply across them in
       power-down.
     - minor
     - L = 0.5 for all of them. The output inverter still rises in 2.9 ns into 30 fF at ss_cold.
     - ``supply`` row ``powerdown_current`` at ff_hot: 0.095 uA against 1.50 uA before (commit af3d6bf).
       The clean-clone run of commit 5595efd gives 0.097 uA.
   * - 33
     - Size comments that no longer matched the circuit: the tap gates' on resistance, the comparator's
       bias current (1.5 against 2 uA) and its load diodes' current (1 against 0.5 uA), and the REF
       ladder current in the README (5.7 against 5.0 uA).
     - minor
     - Corrected from operating points at each corner. The tap gates run at 0.2 to 1.1 kohm, and the
       replica PMOS gates trail their final level by 0.6 to 0.8 mV when precharge ends at ss_cold, so
       low-VT devices are not needed there.
     - Operating points of the ``bias`` circuit (commit af3d6bf).
   * - 34
     - Late VDDA. With VDDD and EN up, a VDDA that comes up late, or drops and comes back, starts the
       analog blocks without a precharge while the sequencer stays done. The squarer mirrors come up on
       their own small currents at different times, and with the short comparator fingers of fault 30
       V_a passed V_r by 2.3 mV at ss_cold and LOS cleared once.
     - minor
     - The sequencer reads the power-up control back from VDDA (ack). Its loss sets LOS and starts the
       gated clock at once and sends the blocks back into precharge, and the precharge counts only with
       ack high. A precharge that follows a late or returning VDDA lasts 200 cycles (8 us), because one
       that ends while VDDA is still rising leaves the PMOS squarer gates behind and is worse than none
       (attempts 2 and 3 in ``doc/attempts``). The sequencer grew from 49 to 78 kit cells.
     - ``powerup`` now loses VDDA once the wake-up is done and ramps it back over 10 us with EN high.
       LOS held at every corner, with V_r leading V_a by 23.4, 35.3 and 13.9 mV at tt, ss_cold and
       ff_hot once the second wake-up is done (clean-clone run of commit 1368a58, extracted core). The
       sequencer's own benches cover the read-back (``tests/seq``).
   * - 35
     - CI time with the new rows. The six fail-safe jobs add about 18 CPU minutes to a run that already
       took 28 to 33 minutes on 8 cores.
     - minor
     - The decks were cut to their cases and stop the bench clock once the sequencer has gated it.
     - The clean-clone run of commit 5595efd took 34.5 minutes on 8 cores, and that of commit 1368a58,
       with the larger sequencer of fault 34, the model, the sequencer's benches and flow, 55.1 minutes.
       Three recorded attempts (the PRBS source and the bench clock only where used, the sequencer's
       count as a shift register, ``model``'s threshold run beside its block runs) brought the
       clean-clone run of commit 5fce830 to 46.2 minutes and that of commit 7b552f2 to 45.4 minutes. The
       CI run of commit e66799f failed after 101 minutes on a machine about twice as slow. A fourth
       attempt (``doc/attempts/ci-time-4.txt``) saves only the vectors read, splits ``detect`` in two and
       takes 2 ns steps in ``wakeup``, ``response`` and ``supply``. On a machine as slow, the clean-clone
       run of commit 4ccacea took 106.0 minutes (rows 94.4), and ``wakeup`` at ss_cold 29.8 minutes against the
       30-minute time-out. Open and listed (``doc/cputime.rst``).
   * - 36
     - A replica that moves with the signal. ``threshold`` finds the comparator's trips with no signal,
       so a slip that puts part of the input on the replica gates (the common-mode divider returned to
       INP) moves its clear level by only 0.1 dB, while the whole circuit's clear level moves by more.
     - minor
     - The model takes the replica gates' share of the signal (feed) from an AC run, so ``model_agreement``
       sees the slip. It is planted as the fault ``divider_to_inp``.
     - ``model`` on a patched copy: 1.54, 1.21 and 1.91 dB against 1 dB at tt, ss_cold and ff_hot, and
       0.26, 0.25 and 0.25 dB without it (single ``signoff sim`` runs, extracted core, commit 7e2b080).
   * - 37
     - The loop is narrow just after a wake-up. With a 90 mV sine through the wake-up and a step down
       at 5 us, LOS set between 34.9 and 37.8 mV against a static 32.0 mV, 1.6 to 2.5 dB below the
       clear level (tt, commit c26d2c1).
     - minor
     - Probe copies at tt traced it to the replica gates. When LOS clears, the taps step 4 mV inward
       and the replica gates followed through Rb with Rb (Cc + Cg) = 2.2 us, which held V_r high. The
       slow rise of V_a over about 20 us is a common mode of every squarer gate and VBN, which V_r
       shares, and does not move the trip. The replica gates now take Rb/4, and 47 and 183 kohm in
       each ladder, shorted in precharge, keep the replica pair's common-mode resistance equal to the
       signal pair's (``doc/attempts/settling-after-wakeup-1.txt``). At ss_cold the replica still
       left the precharge ahead of the signal pair until the precharge went to 59 cycles (fault 39,
       attempt 3).
     - ``benches/settle_wave.sp`` by hand with the step at 5 us, extracted core, commit bc484d4: LOS
       stays cleared at 31.95 mV at tt (static 31.99 mV) and at 31.86 mV at ff_hot (static 32.17 mV),
       and sets between 30.08 and 32.02 mV at ss_cold (static 32.02 mV). Closed.
   * - 38
     - VDDD in power-down. The sequencer's clock ran while EN held it in reset, and VDDD drew 4.56 uA at
       tt with CLK running (by-hand deck of the datasheet, commit c26d2c1).
     - minor
     - The clock gate's latch takes EN with not done, so the clock stops while EN is low.
     - ``seq_bench`` counts the gated clock's edges with EN low (none allowed). The datasheet's by-hand
       deck gives 0.16 uA on VDDD in power-down at tt with CLK running (commit cafd8bc).
   * - 39
     - 3 dB above clear at ss, 125 C, 1.62 V and high passives, the signal gates left precharge 3 mV
       behind, and LOS cleared 5.25 us after EN.
     - minor
     - Precharge 59 cycles, settling 47.
     - Row ``wakeup_time_hot_slow``, 4.445 us.
   * - 40
     - REF guidance gave a 1.45 kohm tie and a 10 MOhm bound. The tie is 47 or 183 kohm, and 50 MOhm
       to each supply gave 1.7 dB hysteresis at ff_hot.
     - minor
     - Withdrawn, ideal floating REF assumed.
     - Not rerun.
