RIMDET real-number model
========================

``model/rimdet.sv`` is a SystemVerilog model of the macro for chip simulation in Icarus. It has the
macro's pins, with the analog pins as ``real`` voltages and IBIAS as a current, and it instantiates the
sequencer RTL (``rimdet_seq seq``), so wake-up, power-down and the LOS equation are the logic's own.
Every number the model uses comes from a parameter file that the ``model`` bench writes from block
simulations at one corner. The model has no built-in values.

How it works
------------

We describe each squarer pair by its law, which is the rise of its load voltage when its two gates
are pulled apart by x (one up by x/2, the other down by x/2)::

    L(x) = c2 x^2 + c4 x^4          for |x| <= law_span, continued along its tangent beyond

The replica pair's gates are pulled apart by the REF level at the selected tap, and the signal
pair's gates by the pin difference v_d times the coupling ratio beta. The model sums an NMOS law and
a PMOS law because the two ladders, and the two coupling ratios, are separate::

    V_a* = va_rest + L_n(beta_n v_d) + L_p(beta_p v_d)
    V_r* = vr_rest + L_n(tap_n (REFNP - REFNM)) + L_p(tap_p (REFPP - REFPM))
                   + L_n(2 feed_n v_d) + L_p(2 feed_p v_d)

The last two terms are zero in a sound circuit. They hold any share of the pin difference that
reaches the replica gates through the common mode (feed). Both replica gates then move together,
which adds the law of twice that share. The tap is the clear tap while LOS is high and the set tap
while it is low, as in the ladder.

Both loads settle with the averager's time constant, taken from the drive one step before::

    tau_average dV_a/dt = V_a* - V_a          tau_average dV_r/dt = V_r* - V_r

Because V_a* is evaluated every step from the instantaneous pin difference, the averaging happens in
the model just as in the circuit, and the ripple at low input frequencies is kept. For a 62.5 MHz sine
of peak amplitude A, the mean of L(beta v_d) is c2 beta^2 A^2 / 2 + 3 c4 beta^4 A^4 / 8.

The comparator output ``signal`` rises when V_a - V_r exceeds ``trip_rise`` and falls when it drops
below ``trip_fall``, which is the comparator's own hysteresis of about 1 mV. Its delay is not
modelled.

After a large input the squarer gates return slowly, and V_a stays above its resting level for a few
microseconds. The model keeps a level ``held`` that follows ``return_gain`` times the excess of V_a
with the time constant ``return_tau``, and V_a never falls below ``va_rest + held``. During a steady
input ``held`` stays far below the excess, so it does not move the clear or set level.

Power-down, precharge and faults of supply or bias behave as follows:

* While pd or pre is high, or VDDA is below ``vdda_min``, V_a, V_r and ``held`` are held at zero, as the
  averager's switches do.
* ``signal`` is low while pd is high, VDDA is below ``vdda_min`` or IBIAS is below ``ibias_min`` (the
  comparator's bias watch), so LOS stays set.
* The acknowledge ``ack`` to the sequencer is high when VDDA is at least ``vdda_min`` and pd is low.
* LOS is unknown (x) while VDDD is below ``vddd_min``, because nothing then holds the sequencer's state.

The model steps every ``step`` seconds. The testbench must change the pins at least as often.

Parameters
----------

The model reads ``+params=FILE`` at time zero, one ``name = value`` a line in SI units. It stops with
``$fatal`` on a missing file, a missing or unknown name, or a line that does not parse. The values below
are from the ``model`` bench at tt (``make model-params``, commit 7e2b080, extracted core with the other
blocks on the schematic).

=================== ============ ====================================================================
Name                tt           Taken from
=================== ============ ====================================================================
va_rest             0.50285 V    V_a at the operating point, no input
vr_rest             0.50285 V    V_r with REF at zero, first point of the law sweeps
law_n2, law_n4      24.99, 173.4 V_r against the NMOS REF level alone, 0 to 100 mV, fitted up to 60 mV
law_p2, law_p4      3.781, 11.79 The same for the PMOS REF level
law_span            0.06 V       Top of the fit, set in the bench
beta_n, beta_p      0.9123, 0.9142 Gate difference of the signal squarers over the pin difference, ac at 62.5 MHz
feed_n, feed_p      0.0036, 0.0040 Mean of both replica gates over the pin difference, same ac run
tap_n_clear, _set   1, 0.7198    Gate difference over the REF level at the operating point, each tap
tap_p_clear, _set   1, 0.7198    The same for the PMOS ladder
tau_average         0.4383 us    -3 dB point of the impedance seen at V_a (R_a 198.0 kohm)
trip_rise           0.516 mV     V_a - V_r where the output rises, slow current ramp into V_a, clear tap
trip_fall           -0.492 mV    Where it falls, ramp out of V_a, set tap
return_gain         0.0309       Tail of V_a after a 3 us burst of 400 mV at the source
return_tau          3.30 us      Decay of that tail, fitted from eight tau_average after the burst
vdda_min, vddd_min  1.6 V        Stated levels, just under the supply range of 1.62 to 1.98 V
ibias_min           0.5 uA       Stated level, half the 1 uA bias
step                0.5 ns       Model time step, 32 steps in a 62.5 MHz period
=================== ============ ====================================================================

The averaging time constant is taken from simulation at every corner because it is set by the
comparator's input capacitance and the high-po loads. It is 0.44 us at tt, 0.51 us at ss_cold and
0.39 us at ff_hot.

The model bench
---------------

``benches/model.py`` is the command bench ``model``. It simulates the extractor, ladder, core, averager
and comparator through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in one ngspice deck
(``benches/model_blocks.sp``), fits the parameters (``scripts/model_fit.py``) and writes
``model.params`` in its run folder. It then compiles the model with ``model/tb_rimdet.sv`` in Icarus
and searches the clear level by bisection in log amplitude. Each trial wakes the macro with no input,
applies a 62.5 MHz sine for 6 us (about 14 tau_average) and reads LOS. The set level is searched the
same way after a clearing sine. The amplitudes are peak differential at the pins, as the ``threshold``
bench reports its ``clear_mv``.

For the transistors it runs ``threshold.measure`` from ``benches/threshold.py`` in the same folder and
prints the magnitude of the difference of the two clear levels as ``threshold_error_db``. The locked
row ``model_agreement`` holds it to 1 dB at tt, ss_cold and ff_hot.

The signal squarers' gates are probed by name (``xcore.xsqp_gn`` on the extracted core and
``xcore.xsqp.gn`` on the schematic), and the bench picks the form from the netlist.

Results of ``signoff sim signoff/rimdet.toml model --samples 0 -j 1`` at commit 7e2b080, extracted core,
other blocks on the schematic:

========= ============== ==================== ============ ================== ============
Corner    Model clear    Transistor clear     Error (dB)   Model set          Transistor set
========= ============== ==================== ============ ================== ============
tt        44.69 mV       46.06 mV             0.264        31.28 mV           31.98 mV
ss_cold   44.27 mV       45.58 mV             0.254        31.26 mV           32.02 mV
ff_hot    45.11 mV       46.40 mV             0.245        31.39 mV           32.25 mV
========= ============== ==================== ============ ================== ============

The model reads about 0.25 dB low at every corner, so the signal pair gives a little less current
under a 62.5 MHz swing than the replica's DC law predicts. We have not traced it. The likeliest cause is
the small shift of the squarer gates under a swing, which the DC law cannot hold. We leave it in
rather than fitting it away, because the row is there to show how far the block-level description
carries.

A whole ``signoff sim`` of the bench, with the core's extraction, took 1 min 46 s of CPU time at
ss_cold, 1 min 41 s at tt and 1 min 22 s at ff_hot, each with two other runs in parallel. The model's
own deck alone took 35 s at ss_cold when run by hand on the header and netlist of such a run, and the
24 Icarus runs take about 7 s.

Records on the model
--------------------

Three make targets, outside CI, run the model on the parameters of the model bench at tt
(``make model-params`` writes them to ``build/model/bench``). All figures below are from the model,
commit 7e2b080, each target run once.

``make model-frequency`` gives the clear and set levels of a sine from 1 to 62.5 MHz:

============ ============ ==========
Frequency    Clear (mV)   Set (mV)
============ ============ ==========
1 MHz        41.19        34.44
2 MHz        42.89        32.76
5 MHz        43.96        31.82
10 MHz       44.36        31.54
20 MHz       44.56        31.37
40 MHz       44.66        31.29
62.5 MHz     44.66        31.29
============ ============ ==========

At low frequencies the averager passes some of the ripple at twice the input frequency, so V_a
reaches the clear trip on its peaks earlier and the set trip on its troughs earlier. The hysteresis
shrinks from 3.1 dB at 62.5 MHz to 1.5 dB at 1 MHz. The model takes the coupling ratio at 62.5 MHz
only, and the coupling's high-pass near 80 kHz is not modelled, so below about 1 MHz these figures
are not to be trusted.

``make model-prbs`` compares a 125 Mb/s PRBS7 (the pattern of ``scripts/prbs7.py``, 200 ps edges) with
the 62.5 MHz sine. The PRBS7 clears at 31.66 mV and sets at 22.10 mV, 2.99 dB below the sine's 44.66
and 31.29 mV. A square wave of the same peak carries twice the mean square of a sine, so 3 dB is the
expected figure.

``make model-record`` runs 1 ms of PRBS7 (about 984 pattern periods) at 3 dB either side of the
PRBS7 levels. At 44.72 mV (3 dB above clear) LOS cleared once and then stayed low with no edge after
the first 10 us. At 15.64 mV (3 dB below set), reached from a clearing input, LOS set and stayed high
with no edge. The target fails if LOS leaves its level.

Planted fault
-------------

``tests/faults/divider_to_inp.patch`` returns the second resistor of the input common-mode divider
(``xcm2`` in ``spice/rimdet_ladder.spice``) to INP instead of INN. The replica gates then follow INP at
the signal frequency, and V_r rises with the signal. The ``threshold`` bench takes its trips without a
signal and does not see it, while the model measures the replica gates' share (feed rises from 0.004
to 0.26 at tt), so the model's clear level rises and ``model_agreement`` fails. It is the
``[[fault]]`` entry ``divider_to_inp`` in ``signoff/rimdet.toml``.

Results of ``signoff sim signoff/rimdet.toml model --samples 0 -j 1`` on a patched copy of commit
7e2b080 in /tmp, extracted core:

========= ============ ================== ============ ======
Corner    feed_n       Model clear        Transistor   Error
========= ============ ================== ============ ======
tt        0.263        54.39 mV           45.53 mV     1.54 dB
ss_cold   0.241        51.88 mV           45.14 mV     1.21 dB
ff_hot    0.282        57.46 mV           46.13 mV     1.91 dB
========= ============ ================== ============ ======

Without the patch the same runs give 0.25 to 0.26 dB (table above).

Tests
-----

``tests/test_model_fit.py`` checks the law fit, the time constant, the gate-return fit and both level
searches against known answers, the error in both orders, and that garbled or short inputs fail.
``tests/test_model_rtl.py`` compiles the model in Icarus (a missing Icarus fails the test), checks its
clear level against the averaged law of the parameters in ``tests/cases/model_params.txt`` to 0.5 %,
with and without a replica share of the signal, checks the hysteresis, power-down and no bias, and
that a missing file, a dropped, garbled or unknown parameter stops the model.
