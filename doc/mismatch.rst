Clear-level mismatch
====================

LOS clears where the core pair's averaged current exceeds its quiescent value by as much as the replica
pair's does at the clear tap. That excess, E, is a small share of the quiescent current, about 4.6 % at tt,
7.0 % at ss_cold and 2.8 % at ff_hot. Any additive current error between core and replica, as a share of
the quiescent current, moves the clear level by about half of that error divided by E. At ff_hot a 0.1 %
error therefore moves the clear level by about 1.8 %, or 0.8 mV, and the set level, whose excess is
about half as large, by twice as much. Mismatch between the two sides is the largest such error, and we
size the core against it.

The figure judged is the clear level over 20 fixed-seed mismatch samples: mean less 3 sigma and mean
plus 3 sigma must lie inside 31.82 to 63.63 mV at tt, ss_cold and ff_hot. We aim for 1 dB inside that
window (35.70 to 56.71 mV).

Contributions by device group
-----------------------------

``make mismatch`` gives the clear level's sigma from each device group's mismatch alone, at ff_hot and
tt. It runs the threshold bench once without mismatch at each corner, then reruns the trip part of the
same deck for every group and every seed that signoff uses for its samples. The kit applies mismatch as
``AGAUSS(0,1,1)/sqrt(l*w*mult)`` inside its device wrappers, and ``mult`` appears nowhere else in the
wrappers of ``nfet_01v8``, ``pfet_01v8``, their low-VT versions, ``res_high_po`` and ``cap_mim_m3_1``. The
script therefore gives every kit device outside the group ``mult=1e12``, which removes its mismatch and
leaves it nominal. Each device keeps its own random draw, because the netlist order does not change.

Each trip run gives the quiescent V_a and both comparator trips, and the clear level is read off the
nominal V_a-against-amplitude curve of the same corner, moved to the sample's quiescent V_a with its
excess scaled by the same ratio. A sample's bias moves core and replica together, and in weak inversion
the excess of each follows its quiescent current, so a plain shift would count that common change as an
error (1.0 mV rms against the bench, instead of 0.18 mV). The script writes ``build/mismatch/table.rst`` and the per-sample levels in
``build/mismatch/samples_CORNER.csv``.

Until commit 0c686ad the trip part was a fine DC sweep. Under signoff's settings that sweep restarted
most points with gmin stepping and could read a trip on either branch of the comparator's hysteresis
(see the failure log). It is now a slow transient ramp. The tables of earlier designs below were made
with the DC sweep, and the present design's table with the ramp.

We checked the method three ways:

- The threshold bench at tt without mismatch gives identical ``sweep.txt`` and trip files, to the
  last byte, with and without ``mult=1e12`` on all 233 kit devices.
- With all devices mismatched, the DC run of seed 1 reproduces the trip files of the bench's sample 1
  to the last byte.
- With all devices mismatched at tt, the clear levels agree with the threshold bench's 20 samples of
  the first cut (``signoff sim signoff/rimdet.toml threshold --corner tt -j 3``) to 0.18 mV rms and
  0.54 mV at worst, over the 19 samples the bench could measure. The sigma over those samples is
  4.05 mV here and 3.99 mV from the bench. The bench's sample 3 never sets LOS and gives no clear
  level, whereas the script still reads its clear level, so the all-devices sigma of the script is
  larger (4.92 mV).

The "rest of the bench" group holds every device that no named group holds: the extractor, the
ladders and tap switches, the coupling capacitors, the bias resistors, the power-down and precharge
switches, and the averager clamps. Shares are of the summed group variance. Because 20 samples are few,
the sum of the group variances and the all-devices variance agree only to about 30 %.

The first cut, before sizing, is shown below. The simulations are those of ``make mismatch
MISMATCH_JOBS=2`` at commit cd27c76, and the levels were read from them with the scaled curve of commit
77dec75. All figures come from the schematic with estimated wire loads.

======================  =================  ================  =============  ============
Device group            ff_hot sigma (mV)  ff_hot share (%)  tt sigma (mV)  tt share (%)
======================  =================  ================  =============  ============
squarer NMOS inputs     2.52               11                2.12           12
squarer PMOS inputs     1.97               6                 1.53           6
squarer mirrors         3.02               15                2.49           17
averager mirror NMOS    3.00               15                2.37           15
averager mirror PMOS    5.26               46                4.05           45
R_a against R_r         1.36               3                 0.66           1
comparator              1.09               2                 0.73           1
rest of the bench       0.85               1                 0.61           1
root sum of squares     7.73                                 6.03
all devices             6.28                                 4.92
all devices, mean (mV)  43.80                                43.68
======================  =================  ================  =============  ============

The averager mirrors held 60 % of the variance, and their low-VT PMOS side alone 45 %. The squarers' own
low-VT mirrors came next, as large as the squarer NMOS inputs.

After sizing (next section), ff_hot gives the table below. It comes from ``make mismatch
MISMATCH=build/mismatch-after MISMATCH_JOBS=2`` at commit 77dec75, whose design is that of commit
860de42, finished with ``python3 scripts/mismatch.py -j 3 --out build/mismatch-after`` on the ff_hot
nominal run. The tt half of that run was stopped for time. The all-devices figures agree with the
threshold bench's 20 samples at ff_hot (sigma 2.86 mV, mean 44.83 mV, see Results).

======================  =================  ================
Device group            ff_hot sigma (mV)  ff_hot share (%)
======================  =================  ================
squarer NMOS inputs     1.88               27
squarer PMOS inputs     1.84               26
squarer mirrors         2.05               32
averager mirror NMOS    none
averager mirror PMOS    none
R_a against R_r         0.24               0
comparator              0.80               5
rest of the bench       1.09               9
root sum of squares     3.61
all devices             2.85
all devices, mean (mV)  44.84
======================  =================  ================

The squarers now hold 85 % of the variance, in about equal parts between the NMOS inputs, the PMOS
inputs and the mirrors.

Sizing
------

We changed the mirrors and the loads and left the squarer inputs alone, because those set the load on
the limiting amplifier.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Averager mirrors removed, the squarer pair drives ``ia`` and the replica pair ``ir`` directly
     - The ratio-2 mirrors gave 6.0 mV of sigma at ff_hot on their own. Their PMOS side has to be low-VT
       for headroom at ss_cold (a standard-VT diode leaves its NMOS at 0.24 V, in triode), and growing it
       enough would have put a pole near 0.5 us on each side. The squarer output is already a current
       into a grounded load, so the loads can take it directly.
   * - R_a and R_r 200 kohm, ``res_high_po_2p85`` with l = 1740, and no C_a or C_r
     - 200 kohm keeps V_a near 0.5 V at half the current. The 2.85 um width gives 4960 um² a side
       against 606 um² before. The comparator's 2.5 pF input now sets the time constant alone.
   * - Squarer mirror ``pfet_01v8`` 10/20 instead of ``pfet_01v8_lvt`` 10/20
     - A_VT is 5.86 against 10.89 mV·um and gm/I is only 10 to 25 % higher, so the current error drops by
       about a third. The diode drops 1.35 V at ss_cold, which leaves the mirror gate (``dn``) at 0.27 V
       and the NMOS input, in weak inversion, 6 % short of its current with ``dn`` high. Longer devices
       fall outside the model's length range.
   * - Squarer mirror gates precharged toward ``vssa`` (``mbias`` in the core and the replica)
     - The standard-VT diode settles 0.2 to 0.35 V below VBP, so precharging it toward VBP left it nearly
       off and ``dn`` slewed down on the input current. From below, the diode recovers on its own
       current. In a transient of the threshold deck with precharge, ``dn`` is within 20 mV of its final
       level 0.65 us after precharge ends, at ss_cold and at ff_hot, as in the first cut.

The squarer inputs, the replica ladders and the comparator are unchanged.

Results
-------

The threshold bench over its 20 samples at each corner, on commit 860de42, with ``signoff sim
signoff/rimdet.toml threshold --corner CORNER -j 1 --out build/match-v4-CORNER``, gives the figures
below. The first cut's figures come from the README's sign-off run of commit 75fce0c, in which one
sample never set LOS and was left out of the sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Clear level sigma, first cut (mV)
     - 4.0
     - 4.3
     - 5.2
   * - Clear level sigma (mV)
     - 2.06
     - 1.74
     - 2.86
   * - Clear level, mean less and plus 3 sigma (mV)
     - 38.52 to 50.88
     - 39.20 to 49.63
     - 36.25 to 53.40
   * - Margin inside 31.82 to 63.63 mV, lower and upper (dB)
     - 1.66, 1.94
     - 1.81, 2.16
     - 1.13, 1.52
   * - Set level, mean less 3 sigma (mV, at least 15.95)
     - 21.05
     - 23.28
     - 18.50
   * - Samples in which LOS sets with no input
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - Smallest set margin over the samples (mV of V_a)
     - 5.95
     - 9.90
     - 2.91
   * - Hysteresis, nominal (dB)
     - 3.38
     - 3.32
     - 3.08
   * - Hysteresis over the samples (dB)
     - 2.72 to 4.56
     - 2.73 to 4.14
     - 2.49 to 4.94
   * - Clear level, nominal (mV)
     - 44.79
     - 44.55
     - 45.33

``clear_threshold``, ``set_level_mismatch`` and ``set_with_no_input`` are met at every corner, with at
least 1.13 dB to spare at ff_hot, the worst corner. The nominal run at tt stops in the bench's trip
search (see below), so its figures in the table come from the same deck with the fine sweep started
two coarse steps short of the trip.

Each fine trip sweep in the threshold deck started one coarse step (40 nA) short of the first coarse
point past the trip. When the trip lies just past a coarse point, that start falls inside the
comparator's own hysteresis, the sweep starts on the switched branch and never sees the trip. With
200 kohm loads one coarse step is 8 mV of V_a, and the nominal tt run of this design landed there. The
bench now starts two coarse steps short.

The same design, with the comparator's output inverted so that it reads high for a signal, the pin
amplitude taken from an ac run and the comparator's bias watch added, gives in the clean-clone sign-off
run of commit d309378: clear-level sigma 2.21, 1.81 and 3.23 mV (tt, ss_cold, ff_hot), mean less and
plus 3 sigma 38.13 to 51.38, 39.17 to 50.03 and 35.53 to 54.88 mV, and set level's mean less 3 sigma
21.30, 22.98 and 17.22 mV. The worst margin is now 0.96 dB, at ff_hot on the low side, just short of
the 1 dB aim. That run is on the schematic.

Those margins depended on the draw. Moving the ladders out of the core (commit ec504f7) renumbered the
devices without changing any, and the same bench at ff_hot then gave a clear-level sigma of 4.65 mV and
a set level, mean less 3 sigma, of 10.89 mV. On the extracted core the set level was 15.03 mV at
ff_hot, still short of 15.95. The ladder's outer resistors were then shortened to put the set tap at
0.72 instead of 0.68 (review fault 27). The table below is from ``signoff sim signoff/rimdet.toml
threshold --corner CORNER -j 3`` on commit 3ee5429, with the core drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Figure, extracted core
     - tt
     - ss_cold
     - ff_hot
   * - Clear level sigma (mV)
     - 2.74
     - 2.13
     - 3.65
   * - Clear level, mean less and plus 3 sigma (mV)
     - 36.67 to 53.11
     - 38.30 to 51.08
     - 34.45 to 56.37
   * - Margin inside 31.82 to 63.63 mV, lower side (dB)
     - 1.23
     - 1.61
     - 0.69
   * - Set level sigma (mV)
     - 3.63
     - 2.95
     - 4.93
   * - Set level, mean less 3 sigma (mV, at least 15.95)
     - 21.53
     - 23.43
     - 18.38
   * - Samples in which LOS sets with no input
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - Hysteresis, nominal (dB)
     - 2.80
     - 2.88
     - 2.64

The rows are met at every corner. The worst margin is 0.69 dB, at ff_hot on the low side, which is
short of the 1 dB aim.

Those runs found the comparator's trips with a fine DC sweep, which under signoff's settings could read
a trip on either branch of the comparator's hysteresis (failure log). With the trips read on a slow
ramp instead (commit 0c686ad), the clean-clone sign-off run of commit b6ab6f3, on the same extracted
core and the same draws, gives the table below.

.. list-table::
   :header-rows: 1

   * - Figure, extracted core, trips on a ramp
     - tt
     - ss_cold
     - ff_hot
   * - Clear level, mean and sigma (mV)
     - 45.64, 2.61
     - 45.20, 2.12
     - 46.32, 3.60
   * - Clear level, mean less and plus 3 sigma (mV)
     - 37.80 to 53.48
     - 38.85 to 51.55
     - 35.51 to 57.12
   * - Margin inside 31.82 to 63.63 mV, worse side (dB)
     - 1.50
     - 1.73
     - 0.94
   * - Set level sigma (mV)
     - 3.69
     - 2.93
     - 5.12
   * - Set level, mean less 3 sigma (mV, at least 15.95)
     - 20.65
     - 23.07
     - 16.33
   * - Samples in which LOS sets with no input
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - Hysteresis, nominal (dB)
     - 3.07
     - 2.98
     - 3.14

The clear level's window now keeps 0.94 dB at ff_hot, on both sides, still just short of the 1 dB aim.
The set level keeps only 0.38 mV over its limit at ff_hot. Its sigma there, 5.12 mV, is larger than
the clear level's because the set tap's excess is half the clear tap's while the mismatch errors stay
the same size.

The contribution table of the present design, at both corners, comes from ``make mismatch
MISMATCH=build/mismatch-ramp MISMATCH_JOBS=4`` on commit ccedec9, with the trips read on the ramp. It
runs on the schematic core without wire loads, because the extracted core is one flat netlist with no
squarer subcircuits to name the groups, and its draw is therefore not the extracted core's. The set tap
is at 0.72 and the core's bias comes through the ladder copy.

======================  =================  ================  =============  ============
Device group            ff_hot sigma (mV)  ff_hot share (%)  tt sigma (mV)  tt share (%)
======================  =================  ================  =============  ============
squarer NMOS inputs     2.08               33                1.68           37
squarer PMOS inputs     1.47               16                1.12           16
squarer mirrors         2.25               39                1.66           36
averager mirror NMOS    none                                 none
averager mirror PMOS    none                                 none
R_a against R_r         0.33               1                 0.20           1
comparator              0.66               3                 0.39           2
rest of the bench       1.00               8                 0.80           8
root sum of squares     3.62                                 2.77
all devices             3.48                                 2.58
all devices, mean (mV)  46.34                                45.77
======================  =================  ================  =============  ============

The squarers hold 88 % of the variance at ff_hot and 89 % at tt. The NMOS inputs and the mirrors take
a larger share than the PMOS inputs, and the root sum of squares agrees with the all-devices sigma
within 7 %. The same target on commit 01a69c4, with the DC trips, gave 3.73 and 2.84 mV for the root
sum of squares and the same shares within 2 points. The all-devices sigma here (3.48 mV at ff_hot) is
close to the extracted core's 3.60 mV above, which supports taking about 3.5 mV as the clear level's
sigma at ff_hot.

Mirror pole and response
------------------------

The squarer mirror's pole is the gate capacitance of its two devices over the diode's gm, from the
operating point of the ``bias`` deck. The averager mirror poles are gone, and the averaging time
constant grows because R_a doubles while the comparator's input stays.

.. list-table::
   :header-rows: 1

   * - Time constant (us)
     - tt
     - ss_cold
     - ff_hot
   * - Squarer mirror, first cut
     - 0.30
     - 0.24
     - 0.36
   * - Squarer mirror
     - 0.26
     - 0.25
     - 0.28
   * - Averager mirrors, NMOS and PMOS nodes, first cut
     - 0.07, 0.10
     - 0.06, 0.08
     - 0.08, 0.12
   * - Averager, first cut (100 kohm, 1.8 pF and 2.5 pF)
     - 0.43
     - 0.49
     - 0.37
   * - Averager (200 kohm, 2.5 pF)
     - 0.50
     - 0.57
     - 0.43

The averager figures are R times the nominal capacitance at the corner's resistor sheet value. The
sum of the time constants in the signal path falls from 0.90 to 0.76 us at tt, from 0.87 to 0.82 us at
ss_cold and from 0.93 to 0.71 us at ff_hot, where the response was slowest.

``signoff sim signoff/rimdet.toml response --corner ff_hot -j 1 --samples 0 --out build/match-resp``
on the design of commit 860de42 gives 1.10 us up and 2.49 us down (limit 3 us), against
2.44 us for the first cut.

Set margin with no input
------------------------

With no input, LOS sets only if the set trip lies above the resting V_a. That margin is the replica's
excess at the set tap, about half the clear tap's, and it must stay 4 sigma clear of zero over the
samples (``threshold.set_margin_mv``, sigma over mean at most 0.25). The clean-clone run of commit
a667744 (extracted core) gave 2.89 sigma at ff_hot, 3.77 at tt and 4.49 at ss_cold. At ff_hot the mean
was 6.73 mV and the sigma 2.32 mV.

Neither the mean nor the inputs' share can move much. The bias deck's operating point (schematic,
commit 33e7acb) gives the NMOS inputs a gm/Id of 18.1 /V at ff_hot, 23.8 /V at tt and 29.6 /V at
ss_cold, so they are in weak inversion with a slope factor near 1.6 at every corner. A quarter of the
current density at the same gate area (160/2) raised the excess at ff_hot only from 2.86 % to 2.93 %
of the quiescent current. The inputs' own area is fixed by the load on the limiting amplifier.

Runs of the threshold bench at ff_hot on the schematic (commit 33e7acb) with some kit devices kept out
of the mismatch (``mult=1e12``, as in the contribution script) show where the sigma comes from on that
draw:

======================================  =========  ==========  ===========
Devices kept out of the mismatch        Mean (mV)  Sigma (mV)  Sigma/mean
======================================  =========  ==========  ===========
none                                    6.95       2.44        0.351
squarer mirrors                         7.11       1.75        0.246
squarer mirrors and PMOS inputs         6.94       1.41        0.202
======================================  =========  ==========  ===========

Even ideal mirrors leave the figure at about 4 sigma, and on the draw of the series mirror below the
same run gave 3.41 sigma. The row is therefore out of reach while the NMOS and PMOS inputs keep their
area, which sets the input load and, with the coupling capacitors, beta.

The mirror can still be improved, within limits. In strong inversion its current error at a fixed
current goes as 1/L, whatever its width, and its pole time constant goes as the square root of W times
L to the power 1.5. Two 10/20 devices in series on each side halved the mirrors' part of the sigma
(0.68 against 1.38 mV at ff_hot, schematic) but slowed the response at ff_hot to 3.29 us down, against
a 3 us limit. Two 7.5/15 devices in series (commit 8fab8d2), 7.5/30 in effect, keep two thirds of the
error and a pole near 0.45 us, and leave the mirror gate ``dn`` at 0.18 V at ss_cold instead of
0.27 V. ``signoff sim signoff/rimdet.toml threshold --corner CORNER -j 2`` on the extracted core of that
commit gave:

.. list-table::
   :header-rows: 1

   * - Figure, extracted core, commit 8fab8d2
     - tt
     - ss_cold
     - ff_hot
   * - Set margin with no input, mean and sigma (mV)
     - 11.51, 2.58
     - 16.64, 3.15
     - 6.85, 1.99
   * - Set margin in sigmas (at least 4)
     - 4.45
     - 5.29
     - 3.45
   * - Clear level, mean less and plus 3 sigma (mV)
     - 38.97 to 53.33
     - 39.02 to 50.72
     - 37.20 to 56.90
   * - Set level, mean less 3 sigma (mV, at least 15.95)
     - 22.43
     - 23.95
     - 19.09
   * - Hysteresis, nominal (dB)
     - 3.03
     - 2.94
     - 3.12

These are other draws than before, because the new devices change the order, and each figure carries
about 16 % of uncertainty either way. The other figures of that commit, on the extracted core with
``--samples 0``, against the same benches on commit 33e7acb:

==============================================  ==============  ===============
Figure                                          Commit 8fab8d2  Commit 33e7acb
==============================================  ==============  ===============
Response at ff_hot, up and down (us)            1.17, 2.71      1.03, 2.40
Response at ss_cold, up and down (us)           1.14, 2.44      0.99, 2.18
LOS setting after a 400 mV sine, tt (us)        5.28            4.22
LOS setting after a 400 mV sine, ss_cold (us)   5.40            4.74
LOS setting after a 400 mV sine, ff_hot (us)    4.75            4.29
Pin load at 62.5 MHz, tt (pF)                   2.151           2.149
==============================================  ==============  ===============

The older design's response figures come from the sign-off run of commit b6ab6f3, which has the same
circuit. ``bias`` and ``detect`` were met at all three corners. After a 400 mV sine, though, the
series mirror sets LOS 0.45 to 1.06 us later, on a row that is still open at 3 us and that the
mirror's slow recovery already limits. We took the change out again (commit 9f1e98a), so the design
keeps one 10/20 device on each side and the figures of commit a667744 above. A mirror that matches
better at the same speed would need a larger overdrive, and with it more headroom at ss_cold than the
supply leaves.

The comparator's input pair then went to short fingers of the same area for the response at the hot,
slow crossings (review fault 30). Its 32 new devices change the order again, so the clean-clone run of
commit 5595efd is another draw. It gives a set margin with no input of 11.61, 17.46 and 6.89 mV mean and
2.83, 3.65 and 2.13 mV sigma at tt, ss_cold and ff_hot, so 4.1, 4.8 and 3.2 sigma. The row is met at
tt and ss_cold and missed at ff_hot, where its best figure stays the 3.45 sigma of the series mirror.

Further margin
--------------

The squarer inputs now hold half of the variance at ff_hot and the squarer mirrors a third. Halving
the inputs' share would take twice the gate area on each input device, and twice the coupling
capacitance to keep beta, which is about 18 pF more on each input pin. We left that to be weighed
against the load on the limiting amplifier. The squarer mirror is at the model's longest channel, and
devices in series slow its pole as L to the power 1.5 or more, which the response and the recovery
from a full swing cannot afford.
