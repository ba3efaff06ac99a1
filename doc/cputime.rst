CPU time
========

``signoff run`` runs every bench, corner and mismatch sample as one job on its own core. On 8 cores its
wall time is set by the CPU of all jobs shared over the cores, and by the longest single job, which must
also stay well inside signoff's 30-minute time-out for one command. The first circuit's ``wakeup`` at
ss_cold ran a threshold run and six whole-circuit cases one after another, about 33 minutes, and CI
failed on it.

Bench by bench
--------------

The table gives the wall minutes of each job in one ``signoff run`` of commit e9de5d3 in a clean clone
with an empty HOME, on this 8-core machine, with the core drawn and extracted and the other blocks on
the schematic. Each figure is the time between the first and the last file that the job wrote in its
run folder. A job's wall time depends on how many others run beside it: the jobs that started while all
eight cores were busy took up to three times as long as the same bench alone, and ``wakeup`` runs up to
four ngspice processes of its own, so the figures show where the time went in this run rather than a
fixed cost. The last column gives the minute at which the tt job started.

============================================  ======  =======  ======  =====
Job                                           tt      ss_cold  ff_hot  start
============================================  ======  =======  ======  =====
``detect`` (27.5 us)                          10.1    11.0     10.2    0.0
``threshold``, 20 samples, summed             33.9    32.2     20.5    0.0
``threshold``, longest sample                 2.0     2.0      1.5
``threshold``, nominal                        1.9     4.0      2.2     14.3
``response`` (threshold, then 22 us)          17.5    19.3     17.4    14.6
``wakeup`` (threshold and 46 us in 7 runs)    15.6    16.0     14.5    15.2
``supply`` (27 us)                            17.0    7.0      16.1    16.7
``prbs`` (12 us)                              4.7     5.0      4.3     30.8
``bias``, ``stability``                       0.1     0.1      0.1     30.7
============================================  ======  =======  ======  =====

The whole ``.ci/run`` took 39.6 minutes and 277 CPU minutes (user time), and ``signoff run`` of the
core's own configuration about 15 seconds of it. The same run with the schematic core (commit c645b74)
took 34 minutes and 234 CPU minutes, so the extracted core costs about a fifth more CPU. The CPU alone
needs 35 minutes on 8 cores. The longest job, ``response`` at ss_cold, took 19 minutes, about two
thirds of signoff's time-out for one command, with the machine fully loaded.

``supply`` at ss_cold started last, 32 minutes in, and ran alone with ``prbs`` for the last 7 minutes.
The locked rows need ``supply`` only at tt (active current) and ff_hot (power-down current), and the
project's rows at the end of the configuration ask for it at ss_cold.

Signoff starts the jobs in the order of the rows, which the locked limits fix: ``detect`` first, then
the 63 threshold jobs, and the other whole-circuit benches after them. Those then share the machine with
each other at the end. Listing the benches in another order in the configuration does not change this.

``make cputime`` runs every bench that a row uses once at each corner and prints the CPU seconds of each
run. It was run once, on commit a28a317, and all its runs finished, but the script then stopped on a
run that had missed a row, before it printed the table. That is fixed, and the target has not been run
again since.

Inside a whole-circuit run
--------------------------

A whole-circuit transient takes about 2000 time points a microsecond, set by the 1 ns cap on the step
(which the transistor-level counter needs) and by the breakpoints at the 200 ps edges of the
25 MHz clock. At each point every device is evaluated, and the sequencer's 583 kit-cell transistors
outnumber the analog blocks' 270 two to one.

We ran, once each, shortened copies of the tt ``detect`` deck to see what the logic and its clock cost
(on the same machine, outside the project's targets):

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

No bench was shortened and no row was weakened.

- ``wakeup`` runs its cases side by side, one ngspice thread each: the 90 mV case and the case with no
  input start with the threshold run, and the four cases below the clear level follow as soon as that
  run gives the level. The 90 mV case stops at 6 us, since it only needs the first clearing (4.3 us).
- The threshold bench takes the pin amplitude from an ac run instead of the transient's peaks and runs
  its sweep on 1 ns steps. The averaged V_a was already exact there, so one tt run went from 97 to 57
  CPU seconds. Referred to the source, the clear level changed by 0.02 %.
- Every transient deck uses KLU, about a fifth less CPU for the same time points.

