CPU time
========

``signoff run`` runs every bench, corner and mismatch sample as one job on its own core. On 8 cores its
wall time is set by the CPU of all jobs shared over the cores, and by the longest single job, which must
also stay well inside signoff's 30-minute time-out for one command. The first circuit's ``wakeup`` at
ss_cold ran a threshold run and six whole-circuit cases one after another, about 33 minutes, and CI
failed on it.

Bench by bench
--------------

``make cputime`` runs every bench that a row uses once at each corner (no mismatch samples) and prints
the CPU seconds of each run, user plus system, ngspice and the bench's own scripts together. The table
below is from one such run of commit COMMIT on this 8-core machine with seven runs at a time and other
work beside them, so the figures carry the slowdown of a full machine, much as CI does. The schematic
was simulated, with estimated wire loads.

TABLE

The threshold bench runs 21 times at each corner, once without mismatch and once for each of the 20
samples, so it accounts for SHARE_THRESHOLD of the whole run's CPU. The five whole-circuit benches
(``detect``, ``response``, ``wakeup``, ``supply``, ``prbs``) account for most of the rest.

Inside a whole-circuit run
--------------------------

A whole-circuit transient takes about 2000 time points a microsecond, set by the 1 ns cap on the step
(which keeps the transistor-level counter honest) and by the breakpoints at the 200 ps edges of the
25 MHz clock. At each point every device is evaluated, and the sequencer's 583 kit-cell transistors
outnumber the analog blocks' 270 two to one. The sequencer's share was measured on the tt ``detect``
deck:

LOGIC

We also ran, once each, shortened copies of that deck to see what the clock costs (tt, on the same
machine, run outside the project):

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
  CPU seconds with the clear level unchanged in the source amplitude.
- Every transient deck uses KLU, about a fifth less CPU for the same time points.

The whole run
-------------

WHOLE
