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

Sequencer
---------

Cells on the kit's exclusion list
   abc picked ``lpflow_isobufsrc_1``, ``a2111oi_0`` and ``o21ai_0``, which the PDK's DRC exclusion list
   names. The synthesis script passes that list, ``*lpflow*`` and ``*probe*`` as ``-dont_use``.

Counter miscounted with a coarse step
   With ``tran 10n`` ngspice missed a toggle of the transistor-level counter at tt, so precharge ran 35
   cycles and settle 51. This is a simulator artefact, not a design fault. Decks that hold the sequencer
   keep the largest step at 1 ns or below.

No reset in RTL simulation
   Icarus never applied the asynchronous reset while EN was declared as 0, because no falling edge
   occurs. The testbench drives EN from X to 0.

Benches and tools
-----------------

A parameter named ``ln``
   A sweep deck that named its channel length ``ln`` stopped ngspice with "Expression err", because
   ``ln`` is a built-in function. Parameters avoid built-in function names.

Comparisons in ngspice control lines
   ``let sets = (a > b) & (c > d)`` read ``>`` and ``&`` as redirections. Control lines use ``gt``,
   ``lt`` and ``and``.
