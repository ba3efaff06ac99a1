Crossings
=========

The three sign-off corners pair each process with the temperature, supply and passives that usually go
with it. Slow devices run cold at 1.62 V with high resistors and capacitors (ss_cold), and fast devices run
hot with VDDA at 1.98 V, VDDD at 1.62 V and low resistors and capacitors (ff_hot). The specification's
ranges (each supply 1.62 to 1.98 V, -40 to 125 C) also allow the crossings between them. Before the
corners count as closed, we ran each block's shortest bench once at four such crossings, outside CI.

Every figure here comes from the schematic with estimated wire loads. The ``supply`` bench runs the whole
circuit, with the sequencer as its synthesised kit cells on transistors. No mismatch is applied, so the
clear level is nominal and is held to the specification's limit without the 3 sigma that CI takes.

Crossings
---------

========================  =======  ========  ========  ======  ===================
Crossing                  Devices  VDDA (V)  VDDD (V)  Temp    Resistors and caps
========================  =======  ========  ========  ======  ===================
``ss_cold_rc_typ``        ss       1.62      1.62      -40 C   nominal
``ff_hot_low_vdd``        ff       1.62      1.62      125 C   low
``ss_cold_rc_low``        ss       1.62      1.62      -40 C   low
``ff_hot_rc_high``        ff       1.98      1.62      125 C   high
========================  =======  ========  ========  ======  ===================

The first is slow and cold with nominal passives, the second fast and hot at the low supply. The last two
set the passives against the transistors, low R and C with slow devices and high R and C with fast ones.
The corners are defined in ``crossings/rimdet_crossings.toml``, which is kept out of ``signoff/`` so that
CI neither runs it nor judges any row at these corners.

Results
-------

The limits are those of the specification, or of the project's own rows where it has none. A dash means
the figure has no limit. Figures quoted below for tt, ss_cold and ff_hot come from the sign-off run of
commit 75fce0c.

=========  ==============================================  ==============  ==============  ==============  ==============  ===========================
Bench      Figure                                          ss_cold_rc_typ  ff_hot_low_vdd  ss_cold_rc_low  ff_hot_rc_high  Limit
=========  ==============================================  ==============  ==============  ==============  ==============  ===========================
bias       VBN below VTN (mV)                              67.07           46.06           67.07           43.39           \-
bias       VBP above VDDA less abs(VTP) (mV)               38.64           92.87           38.64           90.20           \-
bias       Squarer quiescent, NMOS / PMOS (nA)             946 / 237       1069 / 257      946 / 237       1154 / 268      \-
bias       V_a / V_r, no input (mV)                        451.8 / 483.8   485.8 / 499.1   385.4 / 412.7   701.5 / 720.6   \-
bias       Comparator headroom, plus / minus input (mV)    468 / 1163      206 / 659       422 / 1099      424 / 920       \-
bias       Replica gate error, worst of four (%)           0.0024          0.022           0.0020          0.030           at most 1
bias       Replica quiescent error (%)                     below 0.001     below 0.001     below 0.001     below 0.001     at most 1
stability  Phase margin, vbnpre / vbppre (deg)             69.3 / 59.6     66.3 / 63.7     64.6 / 53.6     76.2 / 72.7     at least 45
stability  Gain margin, worse driver (dB)                  8.77            11.34           8.72            10.41           \-
threshold  Clear level, nominal (mV)                       44.85           45.67           45.20           45.81           31.82 to 63.63
threshold  Set level, nominal (mV)                         31.04           32.35           30.99           31.13           \-
threshold  Hysteresis (dB)                                 3.20            2.99            3.28            3.36            2 to 6
threshold  Excess at clear, share of quiescent (%)         7.00            2.68            7.00            2.77            \-
threshold  Set trip above resting V_a (mV)                 15.02           6.43            12.61           8.75            \-
threshold  LOS sets with no input (1 = sets)               1               1               1               1               1
supply     Active current, idle / 400 mV (uA)              44.1 / 98.5     49.7 / 75.3     44.4 / 99.9     53.4 / 82.8     200 (at tt only)
supply     Power-down current, VDDA (uA)                   0.12            0.95            0.045           1.82            2 (fast and 125 C)
supply     LOS clears at 400 mV (1 = clears)               1               1               1               1               1
supply     Loss time after 400 mV stops (us)               3.03            3.81            2.68            4.53            3 (project row, open)
=========  ==============================================  ==============  ==============  ==============  ==============  ===========================

The response time was not run at the crossings.

Every block works at every crossing. The clear level stays within 44.8 to 45.9 mV, close to the
44.5 to 46.0 mV of the sign-off corners, because the replica cancels the device and temperature terms and
the passives enter only through the coupling ratio (the pin ratio moves from 0.964 to 0.974). The
hysteresis, the replica rows and the precharge drivers' phase margins hold with room. The lowest phase
margin is 53.6 degrees, on ``vbppre`` at ``ss_cold_rc_low``. Its MIM compensation capacitors are low
there, and its crossover rises to 3.5 MHz (3.2 MHz with nominal passives). The comparator's plus input
keeps the least headroom at ``ff_hot_low_vdd`` (206 mV, with VDDA at 1.62 V), against 422 mV or more at
the other crossings.

Two figures need attention.

Loss time after the largest input
   LOS sets 3.03 us (``ss_cold_rc_typ``), 3.81 us (``ff_hot_low_vdd``) and 4.53 us (``ff_hot_rc_high``)
   after a 400 mV sine stops, against 3 us. Only ``ss_cold_rc_low`` meets it, at 2.68 us. The row
   ``full_swing_loss_time`` is already open at every sign-off corner (3.40 to 3.64 us), and the crossings
   show that its worst case is not one of those corners. At ``ff_hot_rc_high`` R_a and C_a are both at
   their highest, so V_a decays more slowly than at ff_hot, where both are low. A fix for that row must
   therefore be checked at ``ff_hot_rc_high`` (4.53 us) as well as at ff_hot.

Power-down current with high passives
   The power-down current at ``ff_hot_rc_high`` is 1.82 uA, inside the 2 uA limit but well above the
   1.11 uA that ff_hot gives with the same devices, supplies and temperature. Part of it is the bench's
   window. ``supply`` averages the current from 8 to 10 us after EN falls, which is 4 time constants of
   Rb Cc with nominal passives but fewer with high R and C, so the coupling nodes are still discharging.
   To see how much, we ran the deck that signoff wrote for ``supply`` at ``ff_hot_rc_high`` and
   ``ff_hot_low_vdd`` once more by hand, with the transient taken to 39 us and the VDDA current averaged
   over later 2 us windows. At ``ff_hot_rc_high`` it falls from 1.82 uA to 1.65 uA 12 us after EN falls
   and settles near 1.60 uA 20 us after it. At ``ff_hot_low_vdd`` it settles at 0.91 uA. The margin to
   the limit is 0.18 uA as the bench reads it and 0.40 uA settled, and the settled current is still about
   0.5 uA above the ff_hot figure, which these runs do not explain.

Running it
----------

The runs come from commit ec0ae5d, with ``make crossings``. The target depends on ``seq`` and runs one
command for each bench and crossing, four at a time on one core each::

    signoff sim crossings/rimdet_crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH-CROSSING

Each command's output goes to ``build/crossings/BENCH-CROSSING.txt``, and the target prints them all at the
end. The four ``supply`` runs take most of the time, about 12 minutes each on a shared machine, and the
other twelve take about two minutes together. The whole target took 14 minutes.
