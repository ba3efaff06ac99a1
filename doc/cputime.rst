CPU time
========

``signoff run`` runs every bench, corner and mismatch sample as one job on its own core. On 8 cores its
wall time is set by the CPU of all jobs shared over the cores, and by the longest single job, which must
also stay well inside signoff's 30-minute time-out for one command. The first circuit's ``wakeup`` at
ss_cold ran a threshold run and six whole-circuit cases one after another, about 33 minutes, and CI
failed on it.

Bench by bench
--------------

CI machines differ. The clean-clone runs of commits 5fce830 and 7b552f2 took 46.2 and 45.4 minutes,
their longest job 17.6 minutes. The CI run of commit e66799f failed its spec check after 101 minutes on
a machine about twice as slow, and this session's machine is about as slow (the failure log). The table
gives the wall minutes of each job in the ``signoff run`` of commit 4ccacea in a clean clone with an
empty HOME on this machine, with the core drawn and extracted and the other blocks on the schematic.
Each figure is the time between the first and the last file that the job wrote in its run folder. A
job's wall time depends on how many others run beside it: ``detect`` runs two ngspice processes and
``wakeup`` up to four, and after the threshold samples ``response``, ``wakeup`` and ``supply`` start
together, so that from minute 38 to about 70 up to 17 ngspice processes shared the 8 cores.

============================================  ======  =======  ======  =====
Job                                           tt      ss_cold  ff_hot  start
============================================  ======  =======  ======  =====
``detect`` (two runs, 18 and 14.5 us)         21.1    21.9     20.5    0.0
``threshold``, 20 samples, summed             97.2    87.3     57.5    0.0
``threshold``, nominal                        3.6     4.3      3.4     37.6
``response`` (threshold, then 22 us)          25.2    25.3     21.2    37.9
``wakeup`` (threshold and 47 us in 6 runs)    28.7    29.8     26.9    38.5
``supply`` (27 us)                            22.1    11.0     20.8    41.3
``model`` (block runs and a threshold run)    5.9     5.2      4.3     60.8
``prbs`` (12 us)                              12.0    11.1     10.0    63.7
``powerup`` (VDDA lost and back, 27 us)       25.9    26.4     22.8    67.4
``wakeup_time`` (threshold and 7 us)                  9.0              69.4
``nobias`` (6 us)                             6.1     6.4      5.9     75.7
``enpulse`` (EN pulses, 2.5 us)               1.9     1.8      1.7     78.4
============================================  ======  =======  ======  =====

The rows ended at minute 94.4 (signoff's spec check, 27 of 28 items met, the miss on the pending list),
and the planted faults after them took 10.0 minutes; the whole ``.ci/run`` took 106.0 minutes and
exited 0. Its longest jobs, ``wakeup`` at ss_cold (29.8 minutes) and
at tt (28.7), ended less than two minutes inside signoff's
30-minute time-out, which is not the margin that the project asks for; it stays listed. ``powerup``
took 22.8 to 26.4 minutes and ``response`` 21.2 to 25.3. In the run of commit d73a454, with 1 ns steps in
``response`` and ``supply``, ``response`` at ss_cold ran past the time-out.

Four attempts went into it (``doc/attempts/ci-time-1.txt`` to ``-4.txt``): the PRBS source and the
bench clock only where a deck uses them, with our own rows reordered, the sequencer's count as a shift
register (886 to 755 transistors), ``model`` running its threshold run beside its block runs, and the
changes of commits d73a454 and 4ccacea below. The 30-minute aim is still missed, and on a machine as
slow as this one the longest jobs end close to signoff's time-out; both stay on the pending list. What
is left is CPU. The 60 threshold samples, which hold no logic, take about 70 minutes of wall time summed
on the faster machine. The whole-circuit benches simulate about 175 us at each corner, and every time
point of them evaluates the sequencer's 765 transistors, which cost about three quarters of a
whole-circuit run's CPU. Together that is more than 8 cores give in 30 minutes. A job ends close to the
time-out when it runs beside many others, as ``response``, ``wakeup`` and ``supply`` do.

Signoff starts the jobs in the order of the rows: ``detect`` first, then the 63 threshold jobs, and the
other whole-circuit benches after them in the order of the locked rows, and our own rows' jobs last, in
the order that ``signoff/rimdet.toml`` lists them. Listing the benches in another order in the
configuration does not change this.

``make cputime`` runs every bench that a row uses once at each corner and prints the CPU seconds of each
run. It was run once, on commit a28a317, and all its runs finished, but the script then stopped on a
run that had missed a row, before it printed the table. That is fixed, and the target has not been run
again since.

Inside a whole-circuit run
--------------------------

A whole-circuit transient takes 1000 to 2000 time points a microsecond, set by the 1 ns cap on the step
(which the transistor-level counter needs and which also holds the averaged V_a: a 2 ns cap moves it
by 0.5 % with a 90 mV sine; ``wakeup``, ``response`` and ``supply`` take 2 ns) and by the breakpoints at the 200 ps edges of
the clock and the PRBS7 source. In the tt ``wakeup`` case with no input, 1800 points a microsecond
came while the clock ran and 1000 after it stopped. At each point every device is evaluated, and the
sequencer's kit-cell transistors (765 from commit bc484d4, 755 from commit 65a1cde, 886 before it)
outnumber the analog blocks' devices about two to one.

We ran, once each, shortened copies of the tt ``detect`` deck to see what the logic and its clock cost
(on the same machine, outside the project's targets):

- 6 us of the deck of commit 6ff98b0 (886 logic transistors): 157 CPU s as built, 81 s with the
  clock source stopped from the start, so that nothing switches, and 19.5 s with the sequencer's
  outputs driven by sources. An iteration took 3.0 ms with the logic and 0.83 ms without it. Without
  the PRBS7 source, whose amplitude is zero there, the run took 133 s and 10778 time points instead of
  13509, and with the sequencer of 755 transistors as well, 126 s.

- 6 us of the first circuit's deck (commit 8922abe): 94 CPU s as built, 44 s with the clock source
  stopped after twelve cycles, and 12 s with the sequencer replaced by sources. The logic costs about
  as much static as the analog blocks do, and its switching about as much again.
- 10 us of the present deck with the gated clock (commit 99c5dae): 312 s with CLK running at the pin,
  286 s with the clock source stopped once the wake-up is done. Gating the sequencer's clock therefore
  saves little CPU. It is kept because it stops the logic switching beside the analog blocks.
- 6 us of the same deck with KLU in place of the default sparse solver: 160 s against 202 s, with the
  same 47481 iterations and 13313 time points, and the same figures.

What was changed
----------------

No check window was shortened and no row was weakened.

- ``wakeup`` runs its cases side by side, one ngspice thread each. The case with no input starts with
  the threshold run, and the cases 2 dB below and 3 dB above the clear level follow as soon as that run
  gives the level. From commit d73a454 they run four at a time, the PRBS7 cases first, where six had
  run at once: the three ``wakeup`` jobs start together after the threshold samples, and eighteen of
  their processes then shared the 8 cores with every other job.
- The threshold bench takes the pin amplitude from an ac run instead of the transient's peaks and runs
  its sweep on 1 ns steps. The averaged V_a was already exact there, so one tt run went from 97 to 57
  CPU seconds. Referred to the source, the clear level changed by 0.02 %.
- Every transient deck uses KLU, about a fifth less CPU for the same time points.
- The threshold bench reads the comparator's trips on a slow transient ramp instead of a fine DC sweep.
  Under signoff's settings that sweep restarted most of its points with gmin stepping, which also lost
  the comparator's branch (review fault 28). A nominal run at tt went from 85 to about 42 CPU seconds,
  and the 63 threshold jobs from 87 to 40 minutes of summed wall time.
- ``response``, ``prbs`` and ``supply`` stop the bench clock after 150 cycles, once the sequencer has
  gated it off. ``detect`` keeps it running throughout. Until commit d73a454 ``supply`` started it
  again when EN fell, for the 10 us of power-down, where the sequencer keeps it gated and the VDDA
  current has no path from it. Leaving it stopped took the run from 36.7k to 31.4k time points and
  moved the power-down current by 0.02 %.
  In a copy of the tt ``detect`` deck run for 8 us, stopping the clock at 5.2 us saved 10 % of the CPU
  (172 against 190 s) and 1100 time points, with V_a within 7 uV. ``wakeup`` does the same from commit
  65a1cde, since its latest wake-up is done near 5.2 us.
- The PRBS7 source holds its first level until the time that each deck sets, and adds no breakpoints
  before it (commit 65a1cde). ``detect`` starts it at 15.4 us, ``prbs`` at 4.9 us, and ``wakeup`` only
  in its two PRBS cases. ``wakeup_idle`` at tt now runs 12413 time points instead of 16970.
- The sequencer's phase count is a shift register with no reset (commit 65a1cde). The sequencer went
  from 78 to 63 kit cells and from 886 to 755 transistors, with the same sequence. The tt ``detect``
  deck with this and the PRBS change took 608 CPU s against 812 s for that of commit 1368a58, run side
  by side by hand with signoff's start-up file.
- Our own rows start their jobs in the order that they are listed, after the locked rows' jobs. The
  longest, ``powerup``, is listed first, and ``supply`` at ss_cold second.
- ``model`` runs the transistors' threshold run beside its block runs and the model. At tt it takes
  84 s of wall time instead of about 2.5 minutes, which shortens the planted fault ``divider_to_inp``
  at the end of CI, which reruns ``model`` at three corners two at a time.
- Every whole-circuit deck saves only the vectors that its measures read (commit d73a454). ``detect``,
  ``prbs``, ``response``, ``supply`` and ``wakeup`` had saved every node. The tt case of ``wakeup``
  with no input took 350 instead of 391 CPU s for the same 12404 time points, and a ``detect`` run had
  held about 2 GB of memory, with no swap on the machine.
- ``detect`` runs as two decks side by side (commit d73a454), each waking the circuit up itself: no
  input, 11 mV, a 90 mV sine and a common-mode step in 18 us, and a 90 mV PRBS7 and a VDDA step in
  14.5 us, in place of one 27.5 us run. The PRBS7 and the VDDA step now follow the wake-up instead of
  the sine. Every window that a decision is read over keeps its length.
- ``wakeup`` takes steps of at most 2 ns (commit d73a454), and every case reads the sequencer's ready,
  so that a miscounted wake-up shows. Its idle case at tt took 326 instead of 391 CPU s and 8790
  instead of 12404 time points, and reached ready at 4.640598 us against 4.640614 us with 1 ns steps.
  ``powerup`` was tried the same way and kept at 1 ns, because at ff_hot its restart after VDDA's
  return ended 1.2 us later (failure log).
- ``response`` and ``supply`` take steps of at most 2 ns as well (commit 4ccacea). In the clean-clone
  run of commit d73a454 on this machine they started with the three ``wakeup`` jobs after the threshold
  samples, and with 17 ngspice processes on 8 cores ``response`` took 28.3 and 29.8 minutes and ran
  past the time-out at ss_cold, and ``supply`` took 24 to 25 minutes.

Three other ways were tried on that 8 us copy and not taken. ngspice's device bypass saved a quarter of
the CPU but moved V_a by 2.7 mV on average. A clock made of a smooth function instead of a pulse source,
which sets no breakpoints, saved a sixth, but the wake-up then did not complete within 8 us. A largest
step of 2 ns instead of 1 ns saved a sixth in the whole circuit and half of the threshold run's sweep,
with the clear level 0.12 % higher. It was not taken there, because ``response`` counts LOS edges on
the 1 ns points and the counter has missed toggles with a coarser step (failure log). ``wakeup`` takes
it from commit d73a454 and ``response`` and ``supply`` from commit 4ccacea, as above.


Fail-safe benches
-----------------

``nobias``, ``powerup`` and ``enpulse`` run in CI at every corner, each cut to its case. ``nobias``
stops at 6 us, because the wake-up is done at 4.52 us and nothing changes in the comparator after that.
``powerup`` loses VDDA at 5 us, after the first wake-up, ramps it back from 7 to 17 us with EN high, and
keeps the clock for 600 cycles, through the 200-cycle precharge and the settling that VDDA's return
starts. The second wake-up is done near 22.2 us at tt and the margin of V_r over V_a is read at 26.9 us.
``enpulse`` gives its five one-period EN pulses in 2.5 us. The tables below and above come from earlier
circuits, when ``powerup`` also held the EN pulses.

One ``signoff sim signoff/rimdet.toml BENCH --corner tt -j 1`` of commit 65a1cde (``model`` of a92f0c9)
on this machine, with four to seven other ngspice runs beside it, took these CPU seconds (user and
system time of the whole command, all its ngspice runs together):

=================================================  =====
Bench                                              tt
=================================================  =====
``detect`` (27.5 us)                               608
``wakeup`` (threshold and 46 us in 6 runs)         1357
``response`` (threshold and 22 us)                 458
``prbs`` (12 us)                                   320
``powerup`` (27 us)                                679
``enpulse`` (2.5 us)                               55
``model`` (block runs, Icarus and threshold)       144
=================================================  =====
