RIMDET datasheet
================

RIMDET is a signal-detect hard macro for SKY130. It sits on the differential output of a limiting
amplifier in the receive lane of a 125 Mbaud optical link and asserts loss of signal (LOS) when the
swing falls below about 45 mV peak differential. LOS clears at that level and sets again about 3 dB
lower, so a marginal link does not make it chatter. EN powers the whole macro down between bursts.

Each input pin is AC-coupled inside the macro onto a MOS squarer biased just below threshold, so the
averaged output current grows with the square of the input amplitude. A replica squarer pair sees a
DC level from the REF pins instead of the signal. Both pairs drive matched 200 kohm loads (V_a for the
signal, V_r for the replica), and a comparator decides which is larger. The clear level therefore
depends on the REF level, the coupling ratio and a resistor tap, and hardly on process or
temperature. LOS moves the replica to a tap at 0.72 of the REF level, which gives the hysteresis. A
sequencer on its own supply (VDDD) runs the wake-up from CLK and gates LOS until the analog blocks
have settled.

Every level in this document is peak differential at the pins, for a 62.5 MHz sine unless stated
otherwise.

Sources of the figures
----------------------

Each figure names the run it comes from, and each run says what was simulated. In all transistor runs
the core (squarers and replica) is drawn and extracted (capacitance only), the other analog blocks are
schematics with estimated wire loads, and the sequencer is the synthesised gate netlist of kit cells on
transistors.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - What was run
     - Netlist
   * - R1
     - ``signoff run signoff/rimdet.toml`` of commit 4ccacea in a clean clone, the run of the README's
       results, 20 fixed-seed mismatch samples for the sampled rows
     - extracted core, other blocks schematic
   * - R2
     - The ``threshold`` bench at typical devices and passives over temperature and VDDA, no
       mismatch, commit c26d2c1 (``make datasheet-levels``)
     - extracted core, other blocks schematic
   * - R3
     - The by-hand deck ``benches/response_wave.sp`` at tt, commit cafd8bc (``make datasheet-waves``)
     - extracted core, other blocks schematic
   * - R4
     - The ``sweep`` bench at tt, commit c26d2c1 (``make datasheet-loop``)
     - extracted core, other blocks schematic
   * - R5
     - ``signoff sim signoff/rimdet.toml load`` and ``dcstep`` at single corners, commit c26d2c1
     - extracted core, other blocks schematic
   * - R6
     - The by-hand deck ``benches/settle_wave.sp`` at tt, the sweep's falling branch stepped 25 us after
       EN, commit c26d2c1 (``make datasheet-settle``)
     - extracted core, other blocks schematic
   * - R7
     - The by-hand deck ``benches/settle_wave.sp`` at tt, ss_cold and ff_hot, one amplitude a run,
       stepped down 5 us after EN, commit bc484d4 (``scripts/datasheet_wave.py`` with delay=5e-6)
     - extracted core, other blocks schematic
   * - M1
     - The real-number model (``model/rimdet.sv``) on the parameters of the ``model`` bench at tt,
       commit 7e2b080, see the model document
     - model, fitted to the extracted core
   * - X1
     - Single ``signoff sim`` runs at the crossings of process, supply, temperature and passives, see
       the crossings document (commits ccedec9, 4e49635, ee9cc03, 5fce830 and bc484d4)
     - extracted core, other blocks schematic

The circuit of R1 (commit 4ccacea) differs from that of c26d2c1, where R2, R4, R5 and R6 were run, in
two ways. The sequencer now precharges for 200 cycles after a late VDDA, stops its clock while EN is
low and counts its phases in a shift register, with the same wake-up, and from commit bc484d4 it
precharges for 59 cycles and settles for 47 instead of 44 and 62. The replica gates take Rb/4, so
they follow the tap change at each LOS edge in about 0.5 us (R7). R2 and the ``load`` runs of R5 hold
neither change and give a clear level at tt of 46.063 mV against 46.071 mV in R1. The loop of R4 and
the settling of R6 are those of the older replica, as the text below says. The response of R3 and the
``dcstep`` runs of R5 have not been run again. R1's ``wakeup``, ``response`` and ``supply`` take steps
of at most 2 ns, the other whole-circuit benches 1 ns. At tt R1 gives a step-down response of 1.80 us,
against 1.85 us with 1 ns steps (commit bc484d4) and 1.81 us for the earlier circuit.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - INP, INN
     - analog in
     - VDDA
     - Limiting-amplifier output, AC-coupled inside. Every bench drives them through 50 ohm at a
       common mode of half the supply
   * - REFNP, REFNM
     - analog in
     - VDDA
     - Floating DC level of 28.6 mV across the NMOS replica ladder. Its common mode is set inside
   * - REFPP, REFPM
     - analog in
     - VDDA
     - The same level across the PMOS replica ladder
   * - IBIAS
     - analog in
     - VDDA
     - 1 uA into the pin from the chip's bias. It feeds an NMOS diode to VSSA through a switch that
       opens in power-down
   * - EN
     - digital in
     - VDDD
     - High to run. Low powers every analog block down and resets the sequencer asynchronously
   * - CLK
     - digital in
     - VDDD
     - 25 MHz clock for the wake-up sequence
   * - LOS
     - digital out
     - VDDD
     - High for loss of signal, while EN is low, and until the wake-up is done
   * - VDDA, VSSA
     - supply
     - VDDA
     - Analog blocks and the level shifters
   * - VDDD, VSSD
     - supply
     - VDDD
     - Sequencer and the low side of the level shifters

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - VDDA
     - 1.62 to 1.98 V
   * - VDDD
     - 1.62 to 1.98 V, independent of VDDA
   * - Temperature
     - -40 to 125 C
   * - Input
     - 62.5 MHz sine or 125 Mb/s PRBS7 from a 50 ohm source per pin, up to 400 mV peak differential
   * - REF level
     - 28.6 mV on each pair, floating
   * - IBIAS
     - 1 uA into the pin
   * - CLK
     - 25 MHz

The three sign-off corners are tt (1.8 V, 27 C), ss_cold (ss devices, both supplies at 1.62 V,
-40 C, high resistors and capacitors) and ff_hot (ff devices, VDDA at 1.98 V and VDDD at 1.62 V,
125 C, low resistors and capacitors). The last pair of supplies is the worst for switches driven across
the two domains.

Characteristics
---------------

The table holds every row of the locked specification and of the project's own rows over tt, ss_cold
and ff_hot. Min and max are the extremes over the corners with the corner that gives them, and typical
is the tt figure. For a row judged over mismatch samples with mean and 3 sigma, min is the lowest mean
less 3 sigma, max the highest mean plus 3 sigma and typical the mean at tt. A row that the run did not
measure is left blank. "Open" marks a row on the project's pending list. ``make datasheet-table
DATASHEET_SPEC=FOLDER DATASHEET_RUN="NAME"`` writes the table again from another run's
``spec/values.csv``.

.. begin of the table written by scripts/datasheet_table.py
.. Generated from the clean-clone run of commit 4ccacea, spec/values.csv. Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 11 11 11 9 14

   * - Row
     - Figure
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - Source and status
   * - ``detect_typical``
     - Whole circuit detects, typical corner (1 = every LOS decision right)
     - at least 1 at tt
     - 1 (tt)
     - 1
     - 1 (tt)
     - 
     - extracted core, no mismatch, met
   * - ``detect_every_corner``
     - Whole circuit detects, every corner (1 = every LOS decision right)
     - at least 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``clear_threshold``
     - Clear threshold, 62.5 MHz sine, peak differential, mean and 3 sigma of mismatch (45 mV within 3 dB)
     - 31.82 to 63.63
     - 38.16 (ff_hot)
     - 45.52
     - 53.66 (ff_hot)
     - mV
     - extracted core, mean less and plus 3 sigma, typical the mean, met
   * - ``hysteresis``
     - Hysteresis from clear to set
     - 2 to 6
     - 3.067 (ss_cold)
     - 3.169
     - 3.173 (ff_hot)
     - dB
     - extracted core, no mismatch, met
   * - ``response_time``
     - LOS response to a step from 3 dB below set to 3 dB above clear, and back (worse of the two)
     - at most 3
     - 1.796 (tt)
     - 1.796
     - 1.85 (ff_hot)
     - us
     - extracted core, no mismatch, met
   * - ``wakeup_time``
     - Wake-up from enable to a valid output
     - at most 5
     - 4.445 (every corner)
     - 4.445
     - 4.445 (every corner)
     - us
     - extracted core, no mismatch, met
   * - ``wakeup_no_false_clear``
     - LOS clearings during wake-up with no valid signal
     - at most 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``active_current``
     - Active supply current, both supplies
     - at most 200 at tt
     - 47.44 (tt)
     - 47.44
     - 47.44 (tt)
     - uA
     - extracted core, no mismatch, met
   * - ``powerdown_current``
     - Analog-supply current in power-down
     - at most 2 at ff_hot
     - 0.1009 (ff_hot)
     - 
     - 0.1009 (ff_hot)
     - uA
     - extracted core, no mismatch, met
   * - ``feedback_stability``
     - Worst loop phase margin of the macro's feedback amplifiers (the extractor's precharge drivers), each loaded as in precharge
     - at least 45
     - 65.71 (ff_hot)
     - 66.86
     - 68.93 (ss_cold)
     - deg
     - extracted core, no mismatch, met
   * - ``model_agreement``
     - Model clear threshold against the transistors, magnitude of the difference
     - at most 1
     - 0.2502 (ff_hot)
     - 0.265
     - 0.265 (tt)
     - dB
     - model against the extracted core, no mismatch, met
   * - ``sequencer_bench``
     - Sequencer self-checking bench around the model, failed checks
     - at most 0 at tt
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - model and RTL, no mismatch, met
   * - ``sequencer_reset``
     - Sequencer reset test in Icarus, unknown outputs after reset
     - at most 0 at tt
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - RTL, no mismatch, met
   * - ``sequencer_route``
     - Sequencer through the stock flow, routing and DRC violations
     - at most 0 at tt
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - gate netlist, no mismatch, met
   * - ``sequencer_setup_slack``
     - Sequencer worst setup slack over the slow and fast corners, 5% derate
     - at least 0 at tt
     - 0.5202 (tt)
     - 0.5202
     - 0.5202 (tt)
     - ns
     - gate netlist, no mismatch, met
   * - ``sequencer_hold_slack``
     - Sequencer worst hold slack over the slow and fast corners, 5% derate
     - at least 0 at tt
     - 0.1464 (tt)
     - 0.1464
     - 0.1464 (tt)
     - ns
     - gate netlist, no mismatch, met
   * - ``threshold_spread``
     - Clear threshold within 1.5 dB of 45 mV at every corner, no mismatch
     - 37.87 to 53.48 (stretch)
     - 45.57 (ss_cold)
     - 46.07
     - 46.36 (ff_hot)
     - mV
     - extracted core, no mismatch, met
   * - ``prbs_quiet``
     - LOS clearings with a 15 mV peak PRBS7 input
     - at most 0 (stretch)
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``late_vdda_holds_los``
     - VDDA lost once the wake-up is done and ramping back with EN high, no input: LOS never clears, and VDDA's return brings a precharge and a fresh wake-up (1 = held)
     - at least 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``full_swing_loss_time``
     - LOS sets within the response limit after a 400 mV peak differential sine stops
     - at most 3
     - 3.496 (ff_hot)
     - 3.617
     - 4.399 (ss_cold)
     - us
     - extracted core, no mismatch, missed, open
   * - ``wakeup_time_hot_slow``
     - Wake-up from enable to a valid output with a sine 3 dB above the clear level from before EN, ss devices, 125 C, both supplies at 1.62 V, high R and C
     - at most 5 at ss_cold temp=125
     - 4.445 (ss_cold temp=125)
     - 
     - 4.445 (ss_cold temp=125)
     - us
     - extracted core, no mismatch, met
   * - ``no_bias_holds_los``
     - No current into IBIAS and a 90 mV sine: LOS stays set once the wake-up is done (1 = held)
     - at least 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``short_enable_stays_down``
     - One-period EN pulses at five CLK phases: LOS never clears and the blocks stay powered down (1 = held)
     - at least 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``one_edge_per_crossing``
     - LOS edges in the response run, one for each crossing
     - exactly 2
     - 2 (every corner)
     - 2
     - 2 (every corner)
     - 
     - extracted core, no mismatch, met
   * - ``replica_gate_level``
     - Replica gates against VBN or VBP plus or minus Vr/2, worst of four, clear tap
     - at most 1
     - 0.003688 (tt)
     - 0.003688
     - 0.2351 (ff_hot)
     - %
     - extracted core, no mismatch, met
   * - ``replica_quiescent_match``
     - Replica quiescent current against the core's with the reference at zero
     - at most 1
     - 0.0003652 (tt)
     - 0.0003652
     - 0.006353 (ff_hot)
     - %
     - extracted core, no mismatch, met
   * - ``set_level_mismatch``
     - Set level, mean less 3 sigma of mismatch: the lowest clear level allowed, less the largest hysteresis
     - at least 15.95
     - 19.86 (ff_hot)
     - 31.3
     - 42.31 (ff_hot)
     - mV
     - extracted core, mean less and plus 3 sigma, typical the mean, met
   * - ``set_with_no_input``
     - LOS sets with no input, in every mismatch sample (1 = sets)
     - at least 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 
     - extracted core, each of 60 samples, met
   * - ``no_input_set_margin``
     - Set trip above the resting V_a with no input, sigma over mean of mismatch (0.25 is 4 sigma)
     - at most 0.25
     - 0.1563 (ss_cold)
     - 0.1871
     - 0.2499 (ff_hot)
     - 
     - extracted core, sigma/mean of the samples, met
   * - ``large_input_clears``
     - LOS clears with a 400 mV peak differential sine, the largest input (1 = clears)
     - at least 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 
     - extracted core, no mismatch, met

.. end of the table written by scripts/datasheet_table.py

The model's clear level agrees with the transistors' to within 0.27 dB at the three corners, and the
sequencer's bench, reset test and flow rows sit at one corner because they do not depend on it (R1).

Levels and hysteresis
---------------------

.. figure:: datasheet_loop.png

   LOS 4.5 us after a step to each amplitude, from no input and from a clearing input, with the
   static levels of the ``threshold`` bench (R4, tt, commit c26d2c1, extracted core).

The sweep bench wakes the macro with EN, holds one amplitude from 5 us and reads LOS 4.5 us later. On
the rising branch LOS is set before the step, and on the falling branch it has been cleared by 90 mV.
In R4, LOS clears between 45.54 and 46.51 mV on the rising branch, which brackets the static clear
level of 46.06 mV. On the falling branch it sets between 34.88 and 37.79 mV, 2.9 to 5.8 mV above the
static set level of 31.98 mV, so the loop in this run is only 1.6 to 2.5 dB wide against the static
3.17 dB. The falling branch steps 0.4 us after LOS has cleared from the wake-up. When LOS clears, the
tap select moves the replica taps about 4 mV inward, and in the circuit of R4 the replica gates
followed through Rb with 2.2 us, which held V_r high for several microseconds. V_a and V_r also rise
together for about 5 us after the precharge, because every squarer gate and VBN leave it a little low
(with a 90 mV sine V_a is 578.5 mV at 5 us after EN and 594.1 mV at 25 us, R3, R6), but that common
rise leaves the trip alone. R6 repeats the falling branch of that circuit with the step at 25 us, where
LOS stays cleared at 31.95, 32.92 and 34.85 mV with V_a 0.14, 0.85 and 2.37 mV above V_r, so the
settled set level agrees with the static one to well under 1 mV.

From commit b0a4709 the replica gates take Rb/4 and follow a tap change in about 0.5 us, and the
ladders make up the rest of their common-mode resistance. From commit bc484d4 the precharge lasts 59
cycles, which leaves the signal pair and the replica closer together when the wake-up ends. With the
step at 5 us (R7), LOS stays cleared at 31.95 mV at tt against a static 31.99 mV and at 31.86 mV at
ff_hot against 32.17 mV, and at ss_cold it sets between 30.08 and 32.02 mV against 32.02 mV. In the
first microseconds after a wake-up the loop is therefore at least as wide as the static one, and at
ss_cold up to 0.55 dB wider. The curve above is that of R4, before both changes.

.. figure:: datasheet_levels.png

   Clear and set levels at typical devices and passives over temperature at 1.8 V and over VDDA at
   27 C (R2, commit c26d2c1, extracted core, no mismatch).

The replica cancels the device and temperature terms, so at tt the clear level moves only from
45.58 mV at -40 C to 46.48 mV at 125 C, and by 0.2 mV over the VDDA range. The set level stays within
31.91 to 32.15 mV (R2). Over the three sign-off corners the clear level is 45.57 to 46.36 mV and the
hysteresis 3.07 to 3.17 dB (R1). At the four crossings of X1 the clear level stays within 45.9 to 46.6 mV.
VDDD does not enter these levels, because the sequencer only gates LOS.

.. figure:: datasheet_mismatch.png

   Clear level and no-input set margin over the 20 mismatch samples at each corner (threshold samples of
   R1, clean-clone run of commit 4ccacea, extracted core).

Mismatch between the signal and replica sides is the largest error. Over 20 samples the clear level has
a sigma of 1.94 mV at tt, 1.67 mV at ss_cold and 2.58 mV at ff_hot (R1). The right-hand plots give the
margin that makes LOS set again with no input at all, which is the comparator's set trip above the
resting V_a. Its mean stands 5.35 sigma clear of zero at tt, 6.40 at ss_cold and 4.00 at ff_hot, which
meets the project's 4 sigma. Every one of the 60 samples sets LOS with no input. Twenty samples fix a
sigma to about 16 % (one standard error), so these margins are estimates to that accuracy. The
renumbered devices of commit b0a4709 draw other mismatch values for each fixed seed, and the earlier
draw of commit 1368a58 gave sigmas of 2.54, 2.13 and 3.41 mV and 3.24 sigma at ff_hot. A chip team
should read the ff_hot margin as close to 4 sigma.

A 125 Mb/s PRBS7 carries twice the mean square of a sine of the same peak, so it clears LOS about 3 dB
lower. The model gives a PRBS7 clear level of 31.66 mV and a set level of 22.10 mV, against 44.66 and
31.29 mV for the sine (M1, model figures, 200 ps edges). These PRBS7 levels were not simulated on
transistors. On transistors a 90 mV PRBS7 clears LOS and a 15 mV PRBS7 never does at any corner (R1,
rows ``detect_every_corner`` and ``prbs_quiet``). The model puts the clear level of a sine at 41.19 mV
at 1 MHz and 44.36 mV at 10 MHz, and it does not hold below about 1 MHz (M1).

Load on the limiting amplifier
------------------------------

The ``load`` bench drives each pin with the analog blocks running and reads the admittance that the
limiting amplifier sees (R5, commit c26d2c1, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Load
     - tt
     - ss_cold
     - ff_hot
   * - Each pin to ground at 62.5 MHz (pF)
     - 2.15
     - 2.19
     - 2.10
   * - Each pin to ground at 1 MHz (pF)
     - 3.04
     - 3.15
     - 2.96
   * - Across the pair at 62.5 MHz (kohm)
     - 3.20
     - 3.46
     - 2.92
   * - Across the pair at 1 MHz (kohm)
     - 3.50
     - 3.85
     - 3.18

The resistance across the pair is the input common-mode divider, and at 62.5 MHz the squarer gates in
series with their power-down switches add a little loss to it. From 50 ohm on each pin it costs about
3 % of the amplitude, and the ``threshold`` bench measures the pins at 0.969 of the source at tt (R2).
That is why every level here is stated at the pins.

Supply current
--------------

The ``supply`` bench measures both supplies with the macro running, idle and with the largest input,
and VDDA 8 to 10 us after EN falls (R1). R3 adds VDDD in power-down at tt with CLK running at the pin.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Current (uA)
     - tt
     - ss_cold
     - ff_hot
   * - VDDA, running, no input
     - 32.1
     - 29.2
     - 34.7
   * - VDDA, running, 400 mV sine
     - 47.4
     - 40.7
     - 46.0
   * - VDDD, running, no input, CLK at the pin
     - 0.078
     - 0.063
     - 0.23
   * - VDDD, running, 400 mV sine, CLK stopped
     - 0.0010
     - 0.0007
     - 0.050
   * - VDDA, power-down
     - 0.16
     - 0.33
     - 0.10
   * - VDDD, power-down, CLK running
     - 0.16
     -
     -

VDDD in power-down is 0.16 uA at tt with CLK running at 25 MHz at the pin (R3), the same as VDDA in
that run. The sequencer gates its own clock off while EN is low, so only the clock gate's input stage
switches. With the sequencer of commit c26d2c1, whose clock still ran in reset, it was 4.56 uA. The
specification does not bound it.

The bench raises EN at 0.2 us and averages the running currents from 5 to 7 us and from 9.5 to 11 us.
The sequencer has gated its clock off by then, but the bench's clock runs at the pin until 6 us, so in
the first window the clock gate's input still switches. In the second the bench's clock has stopped,
and VDDD carries only leakage. Every VDDD figure lacks the logic's junction capacitance (see
Estimates). The specification bounds the active current at tt (200 uA, both supplies) and the VDDA
power-down current at ff_hot (2 uA). At the crossing ff_hot_rc_high the power-down current reads
0.31 uA, the most of any crossing, with the coupling nodes still discharging 8 to 10 us after EN falls
(X1, ``make crossings`` on commit bc484d4).

Power-up and enable
-------------------

VDDA and VDDD can each sit anywhere in their range, whatever the other does. Every control from the
sequencer to the analog blocks passes a level shifter on VDDA, so the analog switches are driven rail
to rail on VDDA. The rules for the chip are:

- EN must be held low until both supplies are within their range. EN's asynchronous reset is what
  defines the sequencer's registers.
- VDDD must be present whenever VDDA is. Without VDDD the level shifters' latches keep whatever state
  they take, and the analog blocks may be powered.
- REF and IBIAS must be driven before EN rises.
- CLK must run from EN rising until the wake-up is done, 4.44 us later at every corner. The
  sequencer then gates its clock off, and LOS follows the comparator through gates alone. We advise
  leaving CLK running, because the sequencer needs it again after a loss of VDDA (below). While EN is
  low the sequencer gates its clock off too.

While EN is low, LOS is high, the analog blocks are off and every internal node is held. After EN rises
the sequencer synchronises it, precharges the coupling capacitors and bias nets for 59 clock cycles and
lets the blocks settle for 47 more, and only then lets the comparator reach LOS. No input, and no sine
or PRBS7 2 dB below the clear level, clears LOS during the wake-up at any corner (R1, row
``wakeup_no_false_clear``). Five EN pulses of one clock period at different clock phases leave LOS set
and the blocks powered down (R1, row ``short_enable_stays_down``).

The sequencer reads the VDDA side's power-up control back. If VDDA is late, or drops while EN is high,
LOS sets at once and the blocks go back into precharge. Once VDDA is back the precharge lasts 200 clock
cycles (8 us) instead of 59, so that a ramp from zero of up to about 15 us ends inside it, and a fresh
settling and wake-up follow. With VDDA lost once the wake-up is done and ramped back over 10 us, LOS
stayed set throughout at every corner, and after the fresh wake-up (20.6 to 21.6 us into the run) V_r
led V_a by 23.4 mV at tt, 36.0 mV at ss_cold and 13.9 mV at ff_hot (R1, row ``late_vdda_holds_los``).
A slower VDDA ramp ends after the precharge and was not simulated, so the chip should still follow the
order above.

REF and IBIAS
-------------

Each REF pair must carry a floating level of 28.6 mV, which sets the clear level. Each ladder draws
about 5.0 uA from the REF source at tt, 4.5 uA at ss_cold and 5.5 uA at ff_hot (operating point of the
``bias`` circuit, schematic, run by hand on commit af3d6bf). The figures assume an ideal floating REF
source. Each ladder's mid tap reaches VBN or VBP through about 47 or 183 kohm at ff_hot (51 or
196 kohm at tt), so any common-mode current from the REF source moves the replica gates against the
signal gates, which raises the clear level and narrows the hysteresis. An open REF leaves V_r at its
resting level, the clear level then falls to the mismatch between signal and replica, and LOS can
clear with no input.

IBIAS takes 1 uA from the chip's bias. With no current into IBIAS every stage of the comparator is off,
and a bias watch in the comparator pulls its output to "no signal", so LOS stays set even with a
90 mV sine (R1, row ``no_bias_holds_los``, every corner).

Timing
------

.. figure:: datasheet_waves.png

   V_a, V_r, LOS, the precharge control and EN through a wake-up with a 90 mV sine, a step to 3 dB below
   the set level, a step to 3 dB above the clear level and EN falling (R3, tt, commit cafd8bc, extracted
   core).

In R3, LOS clears 4.44 us after EN rises. R1 times the wake-up with a sine 3 dB above each corner's
clear level, held from before EN, and gives 4.445 us at every corner and at ss devices, 125 C and
1.62 V with high passives (row ``wakeup_time_hot_slow``). In R3 the precharge control is high for 46
cycles, the 44 of that sequencer's count and two for the synchroniser on the VDDA read-back, and LOS
is released once its 62 settle cycles are over. The present sequencer precharges for 59 cycles and
settles for 47, and is done at the same time. V_a and V_r rise from zero at the end of the precharge,
overshoot by 100 to 150 mV and settle. When LOS clears, the replica moves to its set
tap and V_r comes down by about 11 mV (R2 gives 11.4 mV at tt), and it goes back up when LOS sets.
V_r follows the tap through the replica gates' own bias network, not through the averager alone. In
R3, with the replica gates on the full Rb, V_r is within 1 mV of its new level 2 us after LOS clears,
and 4 us after LOS sets it is still rising at 1.8 mV/us, about 5 mV below the 526.5 mV that the
``bias`` bench gave at the clear tap. From commit b0a4709 the replica gates take Rb/4 and follow the
tap in about 0.5 us (R7), so the hysteresis is there within about a microsecond of each change of
LOS, except just after a wake-up at ss_cold (see Levels and hysteresis).

LOS sets 1.99 us after the step from 90 mV to 3 dB below the set level, and clears 0.73 us after the
step to 3 dB above the clear level (R3). The ``response`` bench steps down from 3 dB above the clear
level instead of 90 mV and gives 1.80 us at tt (R1), so the time to set grows with the level that
V_a has to come down from (see After the largest input).

The averaging time constant is set by the load resistor R_a (198 kohm at tt) and the capacitance on
V_a, which is mostly the comparator's input. The ``model`` bench reads it from the impedance at V_a as
0.44 us at tt, 0.51 us at ss_cold and 0.39 us at ff_hot (M1, taken from the extracted core), which is
about 2.2 pF at tt. The high resistors and capacitors of ss_cold lengthen it. At lower input
frequencies more of the ripple at twice the input frequency passes the averager, and the model shows
the hysteresis shrinking to 1.5 dB at 1 MHz (M1).

The response to a step from 3 dB below the set level to 3 dB above the clear level takes 0.82 to
0.90 us, and back 1.80 to 1.85 us over the corners (R1, steps of at most 2 ns; 0.79 to 0.86 us and
1.85 to 1.91 us with 1 ns steps on commit bc484d4). The fall is the slower because V_a decays
toward a level only a few millivolts past the set trip, where the comparator decides slowly. At the
hot, slow crossings with high passives and a 1.62 V supply the fall takes 2.45 and 2.53 us (X1,
commit bc484d4), against the 3 us limit.

After the largest input
-----------------------

A 400 mV sine, the largest input, lifts V_a to about 1.6 V and pulls the squarer gates and mirrors away
from their bias. When it stops, LOS sets 3.62 us later at tt, 4.40 us at ss_cold and 3.50 us at ff_hot
(R1, row ``full_swing_loss_time``, steps of at most 2 ns; 3.71, 4.49 and 3.60 us with 1 ns steps on
commit bc484d4), against the project's aim of the 3 us response limit. The row is
open. At the four crossings of X1 it takes up to 4.40 us (ff_hot_rc_high, commit bc484d4), and at the
hot crossing with fs devices, 1.62 V and high passives 5.68 us, in a run with an earlier comparator
that has not been repeated (X1). A link that stops from a full
swing should therefore allow about 6 us before LOS is set. LOS clears with the 400 mV sine at every
corner (R1, row ``large_input_clears``).

After a differential DC step
----------------------------

A differential DC step at the inputs passes the coupling capacitors and reads as a signal until the
squarer gates have returned to their bias through Rb Cc. The ``dcstep`` bench wakes the macro with no
input, steps the source by a differential DC level through 50 ohm on each pin at 6 us, and counts how
long LOS stays cleared up to 20 us (R5, commit c26d2c1, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Step at the source (mV)
     - Corner
     - LOS cleared for (us)
   * - 30
     - tt
     - never cleared
   * - 100
     - tt
     - 3.85
   * - 100
     - ss_cold
     - 4.34
   * - 100
     - ff_hot
     - 3.38
   * - 300
     - tt
     - 6.89

LOS cleared at most once in each run and was set again at the end. A chip whose limiting amplifier can
move its differential output offset by more than about 30 mV at once must therefore expect LOS to
clear for a few microseconds, longer for a larger step.

Layout
------

.. figure:: rimdet_core_layout.png

   The drawn core, squarer and replica pairs under forty 30 x 30 um MIM units in common centroid
   (``make layout-image``).

The core takes 338.9 x 270.8 um. The other blocks are not drawn yet, so the macro's outline and pin
placement are not fixed.

Estimates and what was not simulated
------------------------------------

- Noise was not simulated. ngspice devices are silent in a transient, so every level, time and margin
  above is free of noise. A hand estimate of the white noise at V_a less V_r, from the shot noise of
  the squarer currents into the loads and the kT/C of the averaging capacitance on both sides, gives
  about 0.3 mV rms at tt. That is about 1 % of the replica's 23.7 mV step at the clear level and 4 % of
  the 6.5 mV mean set margin at ff_hot (R1). Flicker noise of the squarer and comparator inputs was neither
  simulated nor estimated.
- The standard cells' SPICE carries no junction areas, so the logic's junction capacitance is missing.
  The VDDD currents and the sequencer's gate delays read low by an amount we have not estimated. The
  wake-up time is set by the clock count and does not depend on it.
- Only the core is drawn. Every other block is a schematic with estimated wire loads, and the macro's
  own wiring and pin capacitance outside the core are not included.
- Mismatch figures come from 20 fixed-seed samples at each corner, which fix a sigma only to about 16 %.
- The PRBS7 levels and the levels below 62.5 MHz are model figures (M1), not transistor figures.
- Process, supply and temperature were simulated at the three sign-off corners, at the crossings of X1
  and at typical devices in R2, not at every combination of the ranges.
- The loss after a full swing at the two hot crossings with high passives was run only with an earlier
  comparator. The four crossings of ``make crossings`` were run on commit bc484d4.
- The static levels, the hysteresis and the mismatch figures describe a settled macro. Just after a
  wake-up LOS sets at or up to 0.55 dB below the static set level (R7, see Levels and hysteresis).
