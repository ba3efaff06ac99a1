Design failures
===============

Each entry is a failure met while building RIMDET, with its cause and the fix that was made.

Squarer and core
----------------

Bias outputs could not charge the coupling capacitors
   The first plan precharged the squarer gates from VBN and VBP through Rb/10. Each NMOS gate hangs on
   about 16 pF, and a diode-connected extractor output can source no more than its own 1 uA, so charging
   four gates from VSSA to VBN would take over 20 us. The extractor now has two precharge drivers
   (``vbnpre``, ``vbppre``) that run only while ``pre`` is high, and the core ties the bias nets to them
   for that phase. Core and replica gates then charge through the same Rb/10 paths from the same nets.

The mirror gate precharge pulled too much current
   Tying the squarer's PMOS mirror gate straight to the bias net during precharge turned the mirror fully
   on and loaded the precharge driver. A 48 kohm resistor now limits that path, and the diode recovers
   quickly from below its operating point.

LOS cleared falsely at wake-up
   The first whole-circuit run at tt woke with LOS cleared and no input. After precharge the replica
   gates were still several millivolts short of their taps and settled with the 1.9 us high-pass time
   constant, while V_a overshot because the mirror gates had been pulled low. Three paths made the replica
   slower than the core: the 10 kohm ladders, the 5 kohm common-mode divider that returns the replica
   gates' precharge current, and the mirror-gate precharge, which drew its current through the tap
   switches. The ladders are now 2.5 kohm a side, the divider 1.5 kohm a side, the mirror gates precharge
   from the VBP net directly, the tap switches are wider, and the averager is held at zero until the end
   of precharge so that V_a and V_r both rise from zero.

LOS still cleared at wake-up at ss_cold
   With those fixes tt woke correctly, but ``detect`` at ss_cold cleared LOS after wake-up, because the
   extractor and its precharge drivers settle more slowly there. Precharge now lasts 44 clock cycles
   instead of 36 and settle 62 instead of 50, which brings ready to about 4.3 us after EN. ``detect`` now
   passes at every corner, but ``wakeup`` at ss_cold still cleared LOS during wake-up with a sine or a
   PRBS7 2 dB below the clear level, because V_a still led V_r when ready rose.

The replica gates still finished precharge behind the core gates
   A probe of the wake-up at ss_cold showed the replica NMOS gates 3.2 mV behind the core gates in common
   mode at the end of precharge. The replica still has its ladder half, the tap select and the divider in
   its precharge path, and precharge lasts fewer than five of its time constants there. The gap then
   closed only with Rb Cc. Rather than chase an exact match, we now feed the core's VBN and VBP through a
   copy of one ladder half (l = 7.8 and 3, about 3.0 kohm, which stays a little above the ladder half
   once the set tap moved to 0.72). Both core gates share it, so the core is the slower side at every corner and
   V_r leads V_a whenever precharge ends short. The cost is a core that sits a little below its final
   level for a few microseconds after ready. At ss_cold the ``response`` step up, 3.5 us after ready,
   now takes 0.96 us instead of 0.79 us.

The comparator's input capacitance slowed the averager
   Each comparator input adds about 2.5 pF to its averaging node, which pushed the time constant to about
   0.6 us. C_a and C_r were cut from 3.6 pF to 1.8 pF.

A clamp on V_a ran backwards at ff_hot
   The averager had a clamp on V_a for one commit (9e1518a). Two matched low-VT PMOS shared a gate.
   xcr, diode-connected on V_r, carried a 7 to 10 nA sink biased from VBN, and xca took the same
   current from V_a whenever V_a equalled V_r, so the trips should not have moved. A 1 pF capacitor
   held the shared gate, because without it the rise of V_a at a large input lifted the gate by 0.2 V
   at ss_cold, and the clamp with it. The clamp held V_a 0.3 to 0.4 V above V_r, and LOS set 3.32 us
   (tt) and 4.40 us (ss_cold) after a 400 mV input, against 4.14 and 4.81 us without it. At ff_hot,
   however, a W=40 L=0.5 low-VT PMOS with its well on its source carries about 1 uA at zero
   gate-source voltage, a hundred times the sink. xcr never reached forward bias, the gate sat on V_r,
   and xca drew about 1 uA from V_a, so the comparator of the ``threshold`` bench never switched, at
   nominal or in any of the 20 samples. With the wells on VDDA the same device carries 3 nA at ff_hot,
   but xcr then needs 0.55 V at ss_cold and leaves the sink no headroom. The clamp was taken out. A
   version that works at every corner needs a small loop that holds the reference device in
   saturation instead of the diode connection.

A clamp alone does not meet the full-swing loss time
   After a 400 mV input the squarer gates sit off their bias, the NMOS gates about 1 mV above VBN and
   the PMOS gates about 1 mV below VBP at tt (2 mV on the NMOS side at ss_cold). This is most likely
   because the gate capacitance changes over the cycle while Cc does not. They return with Rb Cc in
   about 3 us, and meanwhile the squarers give a few percent more current, which holds V_a within the
   set-tap margin. A behavioural clamp about 0.1 V above V_r, in a test deck only, left 3.42 us at tt
   and 4.37 us at ss_cold. With Rb cut to a quarter in the same deck, ss_cold took 2.58 us, and with
   Rb cut alone 3.49 us (ss_cold) and 3.58 us (tt). The comparator adds about 0.6 us, because it sees
   only a few millivolts of overdrive when V_a crosses.

A series clamp held V_a up through the charge on the squarer outputs
   Attempt 3 of the row passed the core's outputs to V_a and V_r through NMOS with their gates on a
   reference, so that they starve the squarers once V_a reaches about 0.1 V above V_r. The clamp held,
   but while it acted the squarer outputs ia rose to 1.6 to 1.9 V, and after the input stopped the pass
   devices had to discharge ia with only their own excess current. V_a stayed at the clamp level for
   about 0.7 us. In probe decks a behavioural catch that held ia within 0.2 V of V_a took 0.24 to 0.31
   us off the loss time. PMOS catches on ia and ir, gated from a tap of the reference resistor, hold ia
   to about 1.3 to 1.5 V and move V_a at rest by no more than 0.13 mV (ff_hot).

Quarter Rb and a clamp still miss the full-swing loss time
   With Rb cut to a quarter (attempt 2) the extracted core set LOS 3.60 us (tt), 3.54 us (ss_cold) and
   3.78 us (ff_hot) after a 400 mV input, and with the series clamp added (attempt 3) 3.22, 3.37 and
   3.41 us, against 3 us. VBN comes back about 0.8 mV high after the input and returns with about 8 us,
   but a probe with VBN and VBP held by ideal sources gave the same figures. What is left is the clamp
   itself: V_a stays at the clamp level for 0.6 to 1.0 us after the input stops, while the pass devices
   discharge ia from 1.3 to 1.5 V with about 0.5 uA, then decays with the averager to the set trip, and
   the comparator adds 0.4 to 0.5 us at a few mV of overdrive. Both changes were taken out again
   (commit 222fa65).

Extractor
---------

Slow plain diodes
   A diode-connected device charges its own gate at a rate set by its current density, not its width, so
   VBP took 1.08 us to settle at ss_cold. A sense copy is now compared with a half-current reference and
   adds about 8 uA while the bias is more than about 30 mV from its final value.

Boost reference drifted at ss_cold
   A single L=4 device used as the boost reference against L=1 units left the boost partly on and moved
   VBN by 2.5 mV. The reference is now two identical units in series.

Charge sharing disabled the boost
   The sense switch sat on the drain side and charge sharing at power-down release turned the boost off.
   The switch was moved to the source side.

Hot power-down leakage
   Switches with L=0.15 leaked 0.6 uA at ff_hot through the precharge sense devices. Every switch in the
   extractor now has L=0.5.

Precharge edges kicked VBN
   Driver references on the main PMOS mirror gate moved VBN by 1.5 mV at each ``pre`` edge. The drivers
   now have their own mirror gate.

Precharge drivers oscillated
   The first current-mode and follower drivers went into relaxation oscillation, because the sense current
   pulled the driver gate below ground and 1 uA then recharged it slowly. A weak limiter switch and a
   series RC compensation fixed it.

A sign error in our own loop-gain bench
   The current injection of the first loop-gain bench had its sign reversed, which overstated the phase
   margin of the ``vbppre`` loop (8 to 42 degrees unloaded in truth). The compensation was resized after
   the bench was corrected.

Mirror ratios off by a factor of six
   Mirrors made of W=0.5 and W=10 devices fell into different model bins and gave about a sixth of the
   intended gain, and an nfet with W=4 nf=4 L=1 hit a bin with a negative Dsub that stops ngspice. Mirrors
   now use equal-width fingers or repeated instances.

Floating sense drain
   Channel charge kicked an undriven sense drain to 4 V at the ``pre`` edge. A PMOS junction clamp holds
   it near VDDA.

Precharge start drew 1.7 mA peaks
   The first output switches were wide enough to draw 1.7 mA from VDDA at the start of precharge.
   Narrower switches keep the peak under 0.5 mA with no loss of settling time.

Power-down current after the matching changes
   The first clean-clone run with the squarers driving the averaging loads directly read 3.01 uA in
   power-down at ff_hot. Two sneak paths caused it. The squarers' mirror gates now precharge toward VSSA,
   so in power-down the full supply lay across their L=0.15 precharge switches, which leaked about 0.2 uA
   each. The switches now have L=0.5. The comparator's new bias watch pulled x up from the switched
   supply ``vsw``, so in power-down x, held at VDDA by its clamp, fed ``vsw`` backwards through it
   (0.15 uA). Its source is now VDDA.

Level shifters
--------------

Controls at VDDD levels left switches half on
   With VDDA at 1.98 V and VDDD at 1.62 V, the sequencer's outputs drove the analog power-down and
   precharge switches straight from VDDD, so every PMOS switch kept 0.36 V of gate drive. ``supply`` at
   ff_hot with that pair gave 31 uA in power-down and 81 uA idle. Every control (pd, pre, and LOS to the
   tap select) now passes a level shifter on VDDA.

Minimum-length shifter outputs leaked
   The first shifters had L=0.15 output inverters, and their off devices leaked about 0.4 uA each at
   ff_hot, so power-down read 2.24 uA against the 2 uA limit. With L=0.5 two shifters leak 0.4 nA from
   VDDA in a leakage run at ff, 125 C, and ``supply`` at ff_hot then read 1.11 uA. With the matching
   changes and the core extracted it reads 1.50 uA (clean-clone run of commit e9de5d3).

Sequencer
---------

Cells on the kit's exclusion list
   abc picked ``lpflow_isobufsrc_1``, ``a2111oi_0`` and ``o21ai_0``, which the PDK's DRC exclusion list
   names. The synthesis script passes that list, ``*lpflow*`` and ``*probe*`` as ``-dont_use``.

Counter miscounted with a coarse step
   With ``tran 10n`` ngspice missed a toggle of the transistor-level counter at tt, so precharge ran 35
   cycles and settle 51. This is a simulator artefact, not a design fault. Decks that hold the sequencer
   keep the largest step at 1 ns or below, except ``wakeup``, ``response`` and ``supply``, which take
   2 ns. Every ``wakeup`` case reads the sequencer's ready back: at tt its idle case reached ready at
   4.640598 us with 2 ns steps and at 4.640614 us with 1 ns steps, and the timed case at ss devices,
   125 C and 1.62 V with high passives cleared at 4.445 us with either step.

A coarser step moved the restart after VDDA's return
   ``powerup`` was also tried with 2 ns steps. At tt and ss_cold its second wake-up ended as with 1 ns
   (21.601 against 21.6006 us, 20.601 against 20.601 us), but at ff_hot 1.2 us later (21.881 against
   20.681 us), with LOS held and the margins within 0.25 mV either way. There the sequencer samples a
   read-back ack that rises with VDDA's 10 us ramp, and how the step moved its restart was not traced.
   The deck keeps 1 ns, where its figures were taken.

No reset in RTL simulation
   Icarus never applied the asynchronous reset while EN was declared as 0, because no falling edge
   occurs. The testbench drives EN from X to 0.

Benches and tools
-----------------

Pin amplitude read from transient peaks
   The threshold bench took the pin amplitude as half the peak-to-peak of the simulated differential
   input. On 1 ns steps the peaks of a 16 ns sine are missed by up to 2 %, and one tt sample read its
   clear level 1.1 % low although V_a itself agreed to 0.02 %. The bench now takes the ratio of pin to
   source amplitude from an ac run at 62.5 MHz (0.9694 at tt, against 0.9671 from the peaks on 0.5 ns
   steps) and multiplies the known source amplitude by it, so the sweep can run on 1 ns steps.

The set trip depends on the path to it
   The fine DC sweep follows the comparator's branch to its fold, and where Newton jumps to the other
   branch moves by a few 0.5 nA steps with the initial guess. Changing only the transient before it moved
   the set trip at tt by 0.15 mV (set level 31.28 against 31.39 mV). That is about 1 % of the set excess
   and stays in the measurement.

Comparator trips read on a ramp included its delay
   The first threshold bench ramped a current into V_a over 20 us and took V_a where the comparator
   switched. Near its trip the comparator regenerates slowly, so each trip read about 4 mV late, which
   widened the hysteresis to 5.9 dB and made some samples appear never to set. The trips are now found in
   DC: a coarse sweep, then a fine one in 0.5 nA steps (0.05 mV) starting 4 mV short of the trip.

A fine DC sweep was too slow
   One DC sweep in 0.5 nA steps over the whole range took about 12 CPU minutes. The coarse-then-fine
   sweep gives the same clear level (44.73 mV against 44.74 mV at tt) in about a tenth of the time.

The fine DC sweep lost the comparator's branch
   signoff runs ngspice in its HSPICE-compatible mode (``ngbehavior=hsa``). In that mode most points of
   the threshold bench's DC sweeps failed Newton from the previous point and restarted with gmin
   stepping, about 140 times for one trip. A restart can land on either branch of the comparator's
   hysteresis, so the fine sweep did not follow the branch. At tt on commit 27067ae the clear trip read
   0.24 mV below V_r and the set trip 0.10 mV below it, the wrong way round for a comparator with
   hysteresis, and the restarts took 60 of the run's 85 CPU seconds. The same deck run without that
   mode, outside signoff, restarted 8 times and read +0.35 and -0.39 mV. This also explains the path
   dependence of the entry above. The fine sweep is now a transient ramp of the current at 0.125 nA a
   microsecond (25 uV at V_a), from 50 nA short of the coarse trip, which follows the branch in either
   mode. It reads +0.49 and -0.48 mV at tt, about 0.1 mV past the static trip because of the
   comparator's delay, and a nominal threshold run at tt takes 40 s instead of 85.

Power-down current read high
   ``supply`` first measured the power-down current 3 to 5 us after EN fell and read 1.1 uA at tt. That
   was the gate and coupling nodes still discharging through Rb. The window now starts 8 us after EN
   falls, four Rb Cc time constants.

A parameter named ``ln``
   A sweep deck that named its channel length ``ln`` stopped ngspice with "Expression err", because
   ``ln`` is a built-in function. Parameters avoid built-in function names.

Comparisons in ngspice control lines
   ``let sets = (a > b) & (c > d)`` read ``>`` and ``&`` as redirections. Control lines use ``gt``,
   ``lt`` and ``and``.

A mismatch row met on one draw
   After the sizing of the core, ``set_level_mismatch`` was met at ff_hot with a set level, mean less
   3 sigma, of 17.71 mV. Moving the ladders out of the core (commit ec504f7) changed no device or
   connection but listed the devices in another order, and each sample then drew other values. The same
   bench gave a clear-level sigma of 4.65 mV instead of 3.24 and a set level of 10.89 mV, missed. Twenty
   samples give a sigma to about 16 %, so a margin read from one draw is not a margin. We now size from
   the contribution table's root sum of squares as well as from the bench's samples, and note the draw
   that a figure came from.

Device probes on the extracted core
   ``bias`` read the squarer inputs' threshold and current as ``@m.xcore.xsqp.xmn...[vth]``. The
   extracted core is one flat netlist whose devices signoff renumbers, so those names no longer exist,
   ngspice stopped on them and the run gave no figure for its two rows. Net probes such as
   ``v(xcore.xqa.gn)`` still work. The bench now reads the thresholds from the extractor's diodes, which
   have the squarer inputs' sizes, and no longer prints the squarer currents.

The response fall at hot, slow crossings waits on the comparator
   With fs or ss devices at 125 C, 1.62 V and high resistors and capacitors, LOS set 3.04 us (fs) and
   2.99 us (ss) after the ``response`` step down, against the specification's 3 us. Probes of the fs
   run on the extracted core (commit 87244b3) showed the squarer gates moving by less than 0.06 mV
   against their bias nets through the step, the mirror gates back within 0.5 mV half a microsecond
   after the step, and V_a falling with the averager's own 0.6 to 0.7 us. What stretches the fall is
   the comparator. The set trip lies only about 4 mV below V_a's final level there, the comparator's
   input pair pulls V_r down by 3 mV as V_a comes past, and the comparator then needs about 0.8 us at
   2 to 2.5 mV of overdrive. With an ideal comparator the fall took 1.66 us, and with the real one
   behind input buffers 2.38 us. Cutting Rb to a quarter made it 0.2 us longer, because the core no
   longer sits behind from the wake-up, and was taken out. The fix belongs in the comparator.

The response bench steps while the core is still settling
   ``response`` steps the input 3.7 us after ready, while the core's gates are still closing the gap
   that the end of precharge leaves. At the two crossings above, steps 12 us later gave a fall
   0.06 to 0.09 us longer and a rise 0.2 us shorter. A margin read from this bench near its limit
   should allow for that.

Fail-safe benches could pass without a wake-up
   ``nobias`` and ``powerup`` were run by hand, and neither made sure that the sequencer had finished its
   wake-up before the part that it judged. ``powerup`` held EN high from the start, so the registers
   began in whatever state the operating point gave, and it read pd and pre but not ready. A run whose
   wake-up never finished would have read as LOS held. Both decks now raise EN from low, and their
   figures read 1 only when ready is set and pd and pre are clear through the judged part. ``powerup``
   also requires the comparator's bias watch to have let go by the end of the VDDA case, so that LOS
   was free to follow the comparator.

Late VDDA leaves the replica little lead at ss_cold
   When VDDA rises after the wake-up is done, the analog blocks start without precharge, and the bias
   diodes alone charge the coupling capacitors. V_a and V_r first rise to about 1.7 V, then fall below
   their resting level and take about 40 us to settle. At ss_cold V_r led V_a by only 1.82 mV about
   13 us after VDDA reached its level, against 35 mV at rest. The squarers' mirror gates start near
   VDDA, since nothing pulls them down, and come down on each squarer's own small current. The replica
   squarer on the upper tap turns on about 1.5 us before the signal pair and the one on the lower tap
   about 2 us after it, so V_r first jumps ahead and then falls back almost to V_a (a probe copy of
   ``powerup`` at ss_cold that saved the mirror gates). The first ``powerup`` deck looked only
   8 us past the ramp and could not see this. The window now runs 17 us past the ramp, and the bench
   prints the least lead once the comparator is biased (``ramp_least_margin_mv``: 7.79 mV at tt,
   1.82 mV at ss_cold and 11.41 mV at ff_hot, commit e3aeb33, extracted core). A lead of 1.8 mV lies
   within the spread of the comparator's offset, so over mismatch LOS may clear for a moment in this
   case. The case is outside the supply order given under Supplies and power-up (EN low until both
   supplies are up), and no change was made for it.

A longer squarer mirror slowed the response
   Two 10/20 devices in series on each side of the squarer mirror halved its current error, but the
   response at ff_hot then took 3.29 us to set LOS (schematic), past the 3 us limit. The mirror's gate
   area doubled while its gm fell by the square root of two, so its pole moved from about 0.28 to
   0.8 us. Two 7.5/15 devices in series, with two thirds of the error and a pole near 0.45 us, brought
   the response at ff_hot back to 2.71 us on the extracted core.

The series mirror delayed LOS after a full swing
   With the squarer mirror as two 7.5/15 devices in series, LOS set 5.28 us (tt), 5.40 us (ss_cold) and
   4.75 us (ff_hot) after a 400 mV sine stopped, against 4.22, 4.74 and 4.29 us with one 10/20 device
   (``supply``, extracted core). After the swing the mirror gate has to come back up through the slower
   stack, with less headroom. The gain in the no-input set margin (3.45 instead of 2.89 sigma at ff_hot)
   did not meet that row either, so the single 10/20 mirror is back.

Hand runs of signoff's decks stopped on a model check
   Running a bench's ``run.sp`` by hand with ngspice stopped at ss_cold with "Pclm is not positive" on
   the comparator's weak pull-up (W=0.42 L=20, bin 41 of the PMOS model). signoff runs ngspice with its
   own init file, which sets ``ng_nomodcheck`` and the HSPICE-compatible mode. Hand runs now set
   ``SPICE_USERINIT_DIR`` to the run's ``spice`` folder.

Long input fingers pulled V_r as V_a came past
   The comparator's input pair was 8 fingers of 17/7.5 um a side. As V_a fell toward V_r the V_r
   side's current fell, and its channel charge, which grows with the square of the length, left through
   its gates and pulled V_r down by about 4.5 mV (a comparator-only probe at the fs crossing, 125 C
   and 1.62 V with high passives). The set decision then waited for V_r to
   recover with R_r and the input capacitance. The same area as 24 fingers of 17/2.5 um halves the dip.
   The short fingers' drain feedback takes back most of the cross pair's excess, so the cross pair
   went from 1.96 to 2.2 um to keep the hysteresis. The fall at the hot, slow crossings went from 3.04
   and 2.99 us to 2.28 and 2.38 us (extracted core, commit 4e49635).

Short comparator fingers cost the late VDDA start its lead
   After the comparator's input pair went to short fingers (commit 4e49635), ``powerup`` at ss_cold
   read ``ramp_least_margin_mv`` = -2.32 mV, so LOS cleared once in the start without precharge, where
   the long fingers had kept a lead of 1.82 mV (extracted core, circuit of commit 5aba071). Probe copies
   of that run's deck, with only the comparator changed, split it: the short fingers with the old cross
   pair gave -2.23 mV, and the long fingers with the new cross pair 1.81 mV, so the input fingers alone
   move the race. It happens about 13 us after the ramp, while V_a and V_r climb back from 0.13 V at
   60 mV/us and V_a catches up. The short fingers stay, because the response at the hot, slow crossings
   needs them, and the row ``late_vdda_holds_los`` is pending at ss_cold. With the series squarer mirror
   of the third set-margin attempt as well the run gave -2.41 mV, so the mirror is not the cause.

A precharge at a low VDDA made the late VDDA start worse
   With the power-up control read back from VDDA (ack), the sequencer restarted a 44-cycle precharge
   once VDDA came back. The standard cell reads ack high once VDDA passes about 0.85 V, so on a 10 us
   ramp the precharge ran between 0.85 and 1.16 V, where the squarers carry almost nothing, and ended
   with the PMOS squarer gates set to the bias of that VDDA. As VDDA rose on to 1.8 V those gates
   stayed behind on Cc, both pairs ran far into their PMOS halves, V_a and V_r reached about 1.7 V, and
   the comparator saw V_a above V_r on the way (LOS cleared at tt and ff_hot, extracted core, working
   tree of commit 7b532c4). A precharge that follows a late VDDA now lasts 200 cycles, so that the ramp
   ends inside it (``doc/attempts/late_vdda_holds_los-2.txt`` and ``-3.txt``).

The replica lagged its tap after a wake-up
   With a 90 mV sine through the wake-up and a step down at 5 us, LOS set at 34.9 to 37.8 mV instead
   of 32.0 mV (tt, extracted core, commit c26d2c1). V_a was still rising, but V_r rose with it, because
   every squarer gate and VBN leave the precharge together a little low and recover in about 5 us. What
   moved the trip was the tap select. When LOS cleared, the taps stepped 4 mV inward and the replica
   gates followed through Rb with 2.2 us, which held V_r high. The replica pair now takes Rb/4, and the
   ladders add the rest of its common-mode resistance (47 and 183 kohm, shorted in precharge). At tt
   LOS now sets within 0.25 dB of the static level after a 5 us step. At ss_cold the replica, now faster
   out of the precharge than the signal pair, still leaves 0.75 to 1.23 dB (commit b0a4709).

The signal pair left the precharge too far behind at hot, slow crossings
   With a sine 3 dB above the clear level held from before EN, LOS cleared 5.245 us after EN at ss
   devices, 125 C and 1.62 V with high passives, against the specification's 5 us (``wakeup_time``,
   commit 64dfa1a). ``wakeup`` had timed the wake-up only with a 90 mV sine and only at the sign-off
   corners, where it takes 4.445 us. The core's 3.0 kohm bias feeds, which keep the signal pair behind
   the replica out of the precharge, give the signal gates a precharge time constant about 1.3 times
   the replica's, and at that crossing the 44-cycle precharge lasted only about four and a half of
   them. The signal NMOS gates ended it 3.2 mV behind the replica's and the PMOS gates 2.3 mV, with
   1.3 and 1.2 mV left when the sequencer was done, so V_a stood level with V_r and the comparator
   took 0.6 us more. A probe of the analog chain with pd and pre replayed gave 5.49 us at the fs
   crossing. Feeds of about 1.0 kohm matched the two time constants, but moved the no-input set margin
   at ff_hot from 0.24989 to 0.25008, past its row (``doc/attempts/wakeup_time_hot_slow-1.txt``). The
   feeds stay, and the precharge now lasts 59 cycles and the settling 47 instead of 44 and 62, so the
   sequencer is done at the same count and the threshold benches see the same netlist.

CI ran past signoff's time-out on a slower machine
   The clean-clone CI run of commit e66799f failed its spec check after 101 minutes, where those of
   commits 5fce830 and 7b552f2 had passed in 46 and 45 minutes. The part of its output on record does
   not name the failed row. This session's machine is about as slow. There, outside CI, ``detect``
   took 25 to 28 minutes, ``powerup`` 18 to 29, ``wakeup`` 21 to 26 and ``response`` 15 to 26, and the three
   ``wakeup`` jobs, which start together after the threshold samples, ran six ngspice processes each.
   The benches now save only the vectors that they read, ``detect`` runs as two decks side by side,
   ``wakeup`` runs four cases at a time with 2 ns steps and ``supply`` leaves the clock stopped in
   power-down (commit d73a454). In the clean-clone run of that commit on this machine, ``response``
   still took 28.3 and 29.8 minutes and ran past the time-out at ss_cold, because it started with
   ``wakeup`` and ``supply`` and shared the cores with their 14 processes. ``response`` and ``supply``
   then went to 2 ns steps as well (commit 4ccacea).

The PRBS source cost time points where no deck used it
   The PRBS7 source of ``detect`` and ``wakeup`` ran from time zero, and its 200 ps edges put about 250
   breakpoints a microsecond into runs whose PRBS amplitude was zero there. Every time point evaluates
   the sequencer's kit cells, so 6 us of the tt ``detect`` deck took 160 CPU s with the source and 133 s
   without it. The source now holds its first level until a start that each deck sets (commit 65a1cde).

A met row left its pending row behind
   With the new mismatch draw, ``no_input_set_margin`` read 0.2499 at ff_hot, and signoff failed the run
   of commit 5fce830 because nothing failed under the row's pending entry. The entry was removed. The
   datasheet table's test then failed, because it read the project's own pending list to mark a row
   open and took that row as its example. The script takes the pending list as an option now, and its
   test brings its own (commit 7b552f2).
