Crossings
=========

The three sign-off corners pair each process with the temperature, supply and passives that usually go
with it. Slow devices run cold at 1.62 V with high resistors and capacitors (ss_cold), and fast devices run
hot with VDDA at 1.98 V, VDDD at 1.62 V and low resistors and capacitors (ff_hot). The specification's
ranges (each supply 1.62 to 1.98 V, -40 to 125 C) also allow the crossings between them. Before the
corners count as closed, we ran each block's shortest bench once at four such crossings, outside CI,
and the ``response`` and ``wakeup_time`` benches at two more where the passives are high and the supply low.

Every figure here comes from the extracted core, with the other blocks on the schematic with estimated
wire loads. The ``supply`` bench runs the whole circuit, with the sequencer as its synthesised kit
cells on transistors. No mismatch is applied, so the clear level is nominal and is held to the specification's limit without the 3 sigma that CI takes.

Crossings
---------

==========================  =======  ========  ========  =====  ===================
Crossing                    Devices  VDDA (V)  VDDD (V)  Temp   Resistors and caps
==========================  =======  ========  ========  =====  ===================
``ss_cold_rc_typ``          ss       1.62      1.62      -40 C  nominal
``ff_hot_low_vdd``          ff       1.62      1.62      125 C  low
``ss_cold_rc_low``          ss       1.62      1.62      -40 C  low
``ff_hot_rc_high``          ff       1.98      1.62      125 C  high
``fs_hot_low_vdd_rc_high``  fs       1.62      1.62      125 C  high
``ss_hot_low_vdd_rc_high``  ss       1.62      1.62      125 C  high
==========================  =======  ========  ========  =====  ===================

The first is slow and cold with nominal passives, the second fast and hot at the low supply. The third
and fourth set the passives against the transistors, low R and C with slow devices and high R and C with
fast ones. The last two are hot, at the low supply and with high R and C, where the averaging loads are
largest and ``response`` is slowest. Only ``response`` and ``wakeup_time`` run at those two.
The corners are defined in ``crossings/rimdet_crossings.toml``, which is kept out of ``signoff/`` so that
CI neither runs it nor judges any row at these corners.

Results
-------

The limits are those of the specification, or of the project's own rows where it has none. A dash means
the figure has no limit. The runs are those of ``make crossings`` on commit bc484d4, with the core drawn
and extracted, the replica gates on Rb/4 and the sequencer of 65 cells that precharges for 59 cycles.
``bias``, ``stability`` and ``threshold`` hold no sequencer, and every figure of theirs is the same as on
commit 5fce830.

=========  ==============================================  ==============  ==============  ==============  ==============  ===========================
Bench      Figure                                          ss_cold_rc_typ  ff_hot_low_vdd  ss_cold_rc_low  ff_hot_rc_high  Limit
=========  ==============================================  ==============  ==============  ==============  ==============  ===========================
bias       VBN below VTN (mV)                              66.97           45.84           66.97           43.19           \-
bias       VBP above VDDA less abs(VTP) (mV)               38.45           92.67           38.45           90.04           \-
bias       V_a / V_r, no input (mV)                        433.3 / 464.3   464.1 / 477.0   369.4 / 395.8   666.4 / 685.0   \-
bias       Comparator headroom, plus / minus input (mV)    398 / 1087      120 / 580       355 / 1026      318 / 832       \-
bias       Replica gate error, worst of four (%)           0.011           0.23            0.0098          0.31            at most 1
bias       Replica quiescent error (%)                     below 0.001     0.0065          below 0.001     0.0085          at most 1
stability  Phase margin, vbnpre / vbppre (deg)             69.5 / 64.2     67.6 / 65.8     64.8 / 59.0     77.1 / 74.5     at least 45
stability  Gain margin, worse driver (dB)                  10.94           12.72           10.99           10.93           \-
threshold  Clear level, nominal (mV)                       45.89           46.58           46.23           46.05           31.82 to 63.63
threshold  Set level, nominal (mV)                         32.07           32.72           32.19           31.98           \-
threshold  Hysteresis (dB)                                 3.11            3.07            3.14            3.17            2 to 6
threshold  Excess at clear, share of quiescent (%)         7.28            2.85            7.29            2.87            \-
threshold  Set trip above resting V_a (mV)                 15.49           6.46            13.14           9.19            \-
threshold  LOS sets with no input (1 = sets)               1               1               1               1               1
supply     Active current, idle / 400 mV (uA)              29.4 / 41.5     32.6 / 42.0     29.5 / 42.6     34.8 / 44.8     200 (at tt only)
supply     Power-down current, VDDA (uA)                   0.18            0.11            0.073           0.31            2 (fast and 125 C)
supply     LOS clears at 400 mV (1 = clears)               1               1               1               1               1
supply     Loss time after 400 mV stops (us)               4.15            3.88            3.64            4.40            3 (project row, open)
=========  ==============================================  ==============  ==============  ==============  ==============  ===========================

The response time was not run at these four crossings. The squarer currents that the first runs printed came
from device probes inside the core, which the extracted core does not have, and ``bias`` now reads the
thresholds from the extractor's diodes of the same sizes.

Every block works at every crossing. The clear level stays within 45.9 to 46.6 mV, close to the
45.6 to 46.4 mV of the sign-off corners, because the replica cancels the device and temperature terms and
the passives enter only through the coupling ratio. The hysteresis, the replica rows and the precharge
drivers' phase margins hold with room. The lowest phase margin is 59.0 degrees, on ``vbppre`` at
``ss_cold_rc_low``, where its MIM compensation capacitors are low. The comparator's plus input keeps the
least headroom at ``ff_hot_low_vdd`` (120 mV, with VDDA at 1.62 V), against 318 mV or more at the other
crossings. With the long-finger comparator of commit ccedec9 it was 189 mV there. The replica gate error
rose from 0.06 and 0.08 % to 0.23 and 0.31 % at the two fast crossings with the replica gates' new bias
path (Rb/4 in the core, 47 and 183 kohm in the ladders). We have not traced it further, and it stays far
inside 1 %.

Loss time after the largest input
   LOS sets 3.64 to 4.40 us after a 400 mV sine stops, against 3 us, the worst at ``ff_hot_rc_high``
   (3.65 to 4.30 us with the 44-cycle precharge of commit 5fce830).
   There R_a and the comparator's input capacitance are both high, so V_a decays more slowly, and Rb Cc,
   with which the squarer gates return after a large input, is longest. With the long-finger comparator
   of commit ccedec9 the same crossing gave 5.25 us. The row ``full_swing_loss_time`` is open at every
   corner, and a fix must be checked at ``ff_hot_rc_high`` as well as at the sign-off corners.

Power-down current with high passives
   Since the tap-select inverters and the comparator's output PMOS went to L = 0.5, the power-down
   current is 0.07 to 0.31 uA at the crossings, the most at ``ff_hot_rc_high``. It was 1.71 uA there on
   commit ccedec9. ``supply`` averages it from 8 to 10 us after EN falls, which is four time constants
   of Rb Cc with nominal passives but fewer with high R and C, so the coupling nodes may still be
   discharging.

Response at the hot, slow crossings
-----------------------------------

``response`` steps a sine from 3 dB below the crossing's set level to 3 dB above its clear level and
back, and the figure is the worse of the two LOS edges. The runs are single ``signoff sim`` commands of
the ``make crossings`` kind on commit 87244b3, whose circuit is that of 33e7acb, with the core drawn and
extracted.

============================================  ==========================  ==========================  =========
Figure                                        ``fs_hot_low_vdd_rc_high``  ``ss_hot_low_vdd_rc_high``  Limit
============================================  ==========================  ==========================  =========
Step levels at the source, low / high (mV)    23.99 / 68.51               23.89 / 68.68               \-
LOS clears after the step up (us)             1.49                        1.42                        3
LOS sets after the step down (us)             3.04                        2.99                        3
LOS edges                                     2                           2                           exactly 2
============================================  ==========================  ==========================  =========

The fall is over the specification's 3 us at the fs crossing and only 0.01 us inside it at the ss
crossing. Probes of the fs run show where the time goes. V_a falls with the averager's own time
constant, 0.6 to 0.7 us here, toward a level only about 4 mV above the set trip. The squarer gates stay
on their bias nets through the step (they move by less than 0.06 mV), and the squarers' mirror gates are
back within 0.5 mV half a microsecond after it, so neither the gates' return through Rb Cc nor the mirror
sets the fall. The comparator does. Its input pair pulls V_r down by about 3 mV as V_a comes past, and
it then takes about 0.8 us to switch at 2 to 2.5 mV of overdrive. In probe copies of the fs deck the
fall took 1.66 us with an ideal comparator and 2.38 us with the real one behind input buffers, so the
averager accounts for about 1.7 us, the slow decision for 0.7 us and the pull on V_r for another
0.7 us. The same probes at the ss crossing gave 1.68 and 2.43 us, the same split. Bringing the fall to 2.7 us therefore needs a comparator that decides faster at a few millivolts
of overdrive and disturbs V_r less.

Two further observations bound the figures. Squarer bias resistors cut to a quarter (commit b1d2bb7)
lengthened the fall to 3.24 us (fs) and 3.15 us (ss), because the core then no longer sits behind its
bias from the wake-up, and were taken out again. And the bench steps 3.7 us after ready, while the core
is still settling. Steps 12 us later gave a fall of 3.12 us (fs) and 3.05 us (ss). The attempt is
recorded in ``doc/attempts/response_high_passives-1.txt``.

The comparator was then changed (commit 4e49635). Its input pair keeps the same gate area, so the
same offset, but as 24 fingers of 17/2.5 um a side instead of 8 of 17/7.5 um, and the cross pair of its
first stage goes from 1.96 to 2.2 um to keep the hysteresis. The V_r side's channel charge, which leaves
through its gates as V_a comes past and caused the pull on V_r, scales with the square of the length.
In a comparator-only probe at the fs crossing the dip on V_r fell from 4.5 to 2.1 mV. The same single
``signoff sim`` commands on commit 4e49635, with the core drawn and extracted, give:

============================================  ==========================  ==========================  =========
Figure                                        ``fs_hot_low_vdd_rc_high``  ``ss_hot_low_vdd_rc_high``  Limit
============================================  ==========================  ==========================  =========
Step levels at the source, low / high (mV)    23.81 / 67.65               23.52 / 68.18               \-
LOS clears after the step up (us)             1.22                        1.21                        3
LOS sets after the step down (us)             2.28                        2.38                        3
LOS edges                                     2                           2                           exactly 2
============================================  ==========================  ==========================  =========

The fall now keeps 0.6 us or more inside the limit, and 0.3 us inside the 2.7 us that we aimed for,
which also covers the 0.06 to 0.09 us that a later step would add. At the sign-off corners the same
commit gives a fall of 1.81 us (tt), 1.80 us (ss_cold) and 1.89 us (ff_hot), from 2.28, 2.18 and
2.40 us. The attempt is recorded in ``doc/attempts/response_high_passives-2.txt``.

With the replica gates on Rb/4 (commit b0a4709), ``make crossings`` on commit 5fce830 gives a fall of
2.40 us (fs) and 2.50 us (ss) and a rise of 1.33 and 1.30 us, 2 LOS edges each, so the fall keeps
0.2 us inside the 2.7 us aim. The replica follows the tap change at each LOS edge faster, and the fall
gained 0.12 us. With the 59-cycle precharge, ``make crossings`` on commit bc484d4 gives a fall of
2.45 us (fs) and 2.53 us (ss) and a rise of 1.12 us at both, 2 LOS edges each.

``supply`` was also run once at these two crossings, outside the target, on commit ee9cc03 (the
circuit of commit 4e49635). After a 400 mV sine stops, LOS sets 5.68 us (fs) and 5.48 us (ss) later, the longest of any
corner or crossing so far, against the 3 us of the open row ``full_swing_loss_time``. The power-down
current is 0.78 and 0.31 uA, and the active current with the 400 mV sine 40.2 and 39.1 uA.

Wake-up at the hot, slow crossings
----------------------------------

``wakeup_time`` times the wake-up with a sine 3 dB above the crossing's own clear level, held from
before EN. With the 44-cycle precharge LOS cleared 5.245 us after EN at ``ss_hot_low_vdd_rc_high``
(a single ``signoff sim`` of the project row ``wakeup_time_hot_slow`` on commit 64dfa1a), over the
specification's 5 us, and a probe of the analog chain with the sequencer's controls replayed gave
5.49 us at ``fs_hot_low_vdd_rc_high``. The signal pair left the precharge millivolts behind the
replica there (see the design failure log). ``make crossings`` on commit bc484d4, with the 59-cycle
precharge, gives 4.445 us at both crossings, with 67.5 and 68.0 mV at the source. In CI the row
``wakeup_time_hot_slow`` holds the ss crossing, which is ss_cold with the temperature at 125 C.

Running it
----------

The target depends on ``seq`` and ``layout`` and runs one command for each bench and crossing, four at a time on one core each::

    signoff sim crossings/rimdet_crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH-CROSSING

Each command's output goes to ``build/crossings/BENCH-CROSSING.txt``, and the target prints them all at the
end. The four ``supply`` runs and the four ``response`` and ``wakeup_time`` runs take most of the time,
and the other twelve about three minutes together. The whole target took 37.4 minutes on commit
bc484d4, with four to eight other ngspice runs beside it, in which each ``supply`` and ``response`` run
took about 17 minutes and each ``wakeup_time`` run about 11.
