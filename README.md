# RIMDET

RIMDET is a signal-detect hard macro for the receive lane of a 125 Mbaud optical link on SKY130. It watches
the differential output of the limiting amplifier and asserts loss of signal (LOS) when the swing falls
below about 45 mV peak differential. LOS clears at that level and sets again about 3 dB lower, so it does
not chatter on a marginal link. EN powers the whole macro down between bursts, and LOS is held high while
it is down and until it has settled after enable.

The detector is built from class-B MOS squarers whose gates sit a fixed step below threshold. Each input
is AC-coupled onto a four-transistor squarer (the CMOS squarer of Minaei and Yuce, "New Squarer Circuits
and a Current-Mode Full-Wave Rectifier Topology Suitable for Integration", section 2), so the averaged
output current grows with the square of the input amplitude. A replica squarer pair sees a DC level of
plus and minus Vr/2 from the REF pins instead of the signal. Each pair's current flows straight into a
matched 200 kohm load, which the comparator's input capacitance makes an averager, and the comparator
decides which is larger. The device prefactor and the threshold voltage then
cancel, and the clear level depends only on the REF level, the coupling ratio and a resistor tap:

    vd_clear = sqrt(2) * Vr / beta

With REF at 28.6 mV and beta near 0.9 this gives 45 mV. The hysteresis comes from LOS itself, which moves
the replica's bias from the full REF level to a tap at 0.72 of it (2.85 dB, and 2.80 dB measured by
`threshold` at tt on the extracted core, commit 3ee5429).

```
 INP ──┬── Cc ── squarer ──┐
       │                   ├── summed ── R_a (200k) ──── V_a ─────┐
 INN ──┼── Cc ── squarer ──┘                                      ├── comparator ── signal ───┐
       └── 1.8k/1.8k common mode ──┐                              │                           │
 REFN± ── ladder at VBN ──┐        ├── replica ── R_r ───── V_r ──┘                           │
 REFP± ── ladder at VBP ──┴── tap 1.0 or 0.72, set by LOS (shifted to VDDA)                   │
 IBIAS ── threshold extractor ── VBN, VBP, precharge drivers                                  │
 EN, CLK ── sequencer (VDDD) ── LOS = !done | !signal ────────────────────────────────────────┘
            └── pd, pre ── level shifters ── VDDA blocks
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | analog in | Limiting-amplifier output, AC-coupled inside. Each pin loads the amplifier with 2.15 pF at 62.5 MHz (3.04 pF at 1 MHz), and the common-mode divider puts 3.2 kOhm across the pair, which a 50 ohm source sees as a 3 % loss (bench `load` at tt, extracted core, commit 01a69c4; 1.9 and 2.6 pF with the schematic core) |
| REFNP, REFNM | analog in | Floating DC level across the NMOS replica ladder (REFN+ and REFN-); its common mode is set inside |
| REFPP, REFPM | analog in | The same level across the PMOS replica ladder (REFP+ and REFP-) |
| IBIAS | analog in | 1 uA into the pin from the chip's bias; blocked in power-down |
| EN | digital in | High to run; low powers every block down and resets the sequencer |
| CLK | digital in | 25 MHz reference clock for the wake-up sequence |
| LOS | digital out | High for loss of signal, while EN is low and until the sequencer is ready |
| VDDA, VSSA | supply | Analog blocks and level shifters, 1.62 to 1.98 V |
| VDDD, VSSD | supply | Sequencer, 1.62 to 1.98 V, independent of VDDA |

The REF pins carry a floating level of about 29 mV (the clear level times beta over sqrt 2). Each ladder
draws about 5.0 uA from it at tt, 4.5 uA at ss_cold and 5.5 uA at ff_hot (operating point of the `bias`
circuit, run by hand on commit af3d6bf). The largest input the macro takes is 400 mV peak differential.

## Supplies and power-up

VDDA and VDDD may each sit anywhere in 1.62 to 1.98 V, whatever the other does. The sequencer runs on
VDDD, and every control it sends to the analog blocks (pd, pre, and LOS to the replica's tap select)
passes a level shifter on VDDA, so the analog switches are driven rail to rail on VDDA for any pair. The
fast, hot corner runs VDDA at 1.98 V with VDDD at 1.62 V, the worst pair for switches left half on.

- EN must be held low until both supplies are within their range. Only EN's asynchronous reset defines
  the sequencer's registers. If a supply ramp with EN high leaves `ready` set together with pd or pre,
  the sequencer does not count that as done: LOS stays high, the gated clock keeps running and a full
  wake-up follows.
- The sequencer reads the power-up control back from VDDA (`pdb`, as its input `ack`). If VDDA is late
  or drops while EN is high, LOS sets at once, the blocks go back into precharge, and once VDDA is back
  the precharge lasts 200 clocks (8 us) instead of 59, so that a ramp of up to about 15 us from zero
  ends inside it. A VDDA ramp slower than that finishes after the precharge and is not simulated.
- The comparator's output is high for a signal present. With VDDA absent it reads low, so LOS is set.
- VDDD must be present whenever VDDA is. Without VDDD the shifters' latches hold whatever state they
  happen to take, so the analog blocks may be powered.
- The sequencer's clock is gated off once the wake-up is done and while EN is low, so only the clock
  gate's input stage switches with CLK while the macro runs or sleeps.

## Reference, bias and input limits

- REF: each pair of REF pins must carry a floating level. The figures assume an ideal floating REF
  source. Each ladder's mid tap reaches VBN or VBP through about 47 or 183 kOhm at ff_hot (51 or
  196 kOhm at tt), so any common-mode current from the REF source moves the replica gates against the
  signal gates, which raises the clear level and narrows the hysteresis. An open REF leaves Vr at zero,
  the clear level then falls to the mismatch between core and replica, and LOS can clear with no input.
  REF must therefore be driven before EN rises.
- IBIAS: with no current into IBIAS every stage of the comparator is off. A bias watch in the
  comparator then pulls its output to "no signal", so LOS stays set.
- A differential DC step at the inputs passes the coupling capacitors and reads as signal until Rb Cc
  lets it decay. At the source a 30 mV step leaves LOS set, a 100 mV step clears it for 3.3 to 4.7 us
  over the corners and a 300 mV step for 6.7 us at tt (bench `dcstep`, schematic, commit d2a9166).
- After the largest input (400 mV) stops, V_a has to fall from about 1.6 V to within 10 mV of its
  resting level while the squarer gates and mirrors recover from the swing, so LOS sets 3.6 to 4.4 us
  later over the corners (row `full_swing_loss_time`, 3 us, still open, clean-clone run of commit
  5fce830). Three attempts are recorded in `doc/attempts`. The best, a quarter of Rb with a series
  clamp on V_a, reached 3.22 to 3.41 us on the extracted core with the earlier comparator and was taken
  out again, since the squarer mirrors still recover slowly. At the four crossings of `make crossings`
  it takes 3.64 to 4.40 us (commit bc484d4), and at the two hot crossings with high passives 5.5 to
  5.7 us with the earlier comparator, not run since (`doc/crossings.rst`).

## Blocks

| Block | File | Function |
|---|---|---|
| Threshold extractor | `spice/rimdet_vtx.spice` | Ratioed pairs give VBN and VBP at the squarer devices' own current density in weak inversion, so the gates sit a fixed step below threshold at every corner. Precharge drivers for wake-up, and the comparator's bias current |
| Squarer | `spice/rimdet_squarer.spice` | Four transistors: NMOS and PMOS inputs, PMOS mirror. MIM coupling capacitors with the bottom plate on the input and Rb/10 precharge paths. The bias resistors Rb are in the core |
| Ladders | `spice/rimdet_ladder.spice` | Two floating ladders from the REF pins with their mid taps at VBN and VBP, the tap select that LOS drives, the 1.8 kohm pair that gives the replica the input common mode, about 3.0 kohm (a little more than one ladder half) in each of the core's bias feeds so that the core gates end precharge behind the replica gates, and the switches that drive VBN and VBP while precharging. Each mid tap reaches VBN or VBP through 47 or 183 kohm, shorted while precharging, which brings the replica pair's common-mode resistance back to the signal pair's. Stays schematic |
| Core | `spice/rimdet_core.spice` | The signal squarer pair and the replica pair at plus and minus Vr/2, each pair's outputs summed straight into its averaging load, and the gate bias resistors: Rb for the signal pair, Rb/4 for the replica pair, so that the replica gates follow a tap change in about 0.5 us. The block that matching sizes, drawn in common centroid |
| Averager | `spice/rimdet_averager.spice` | Matched 200 kohm loads R_a and R_r to VSSA, 2.85 um wide for matching. The comparator's inputs, 1.8 pF at tt and 2.0 pF hot, set the time constant, about 0.4 us. Held at zero in power-down and precharge |
| Comparator | `spice/rimdet_comparator.spice` | PMOS-input two-stage comparator with a sub-millivolt cross-coupled hysteresis, V_a on + and V_r on -, so its output `signal` is high for a signal present |
| Sequencer | `rtl/rimdet_seq.sv` | EN and VDDA read-back synchronisers, precharge for 59 clocks (200 after a late VDDA), settle for 47, then done about 4.4 us after EN, and the clock gated off. The phase count is an 8-bit shift register with XNOR feedback. `LOS = !done \| !signal`. 65 kit cells, 765 transistors |
| Level shifter | `spice/rimdet_shift.spice` | Cross-coupled latch from VDDD to VDDA with rail-to-rail drivers, one for each of pd, pre and LOS |
| Top | `spice/rimdet.spice` | The macro with its pins and estimated wire loads |

The sequencer is synthesised with Yosys to sky130_fd_sc_hd (`scripts/synth_seq.tcl`), and
`scripts/seq_spice.py` writes the gate netlist as a SPICE subcircuit of kit cells
(`build/seq/rimdet_seq.spice`, built and never committed). Every whole-circuit deck therefore runs the
logic on transistors.

## Layout

The core is drawn by `layout/rimdet_core.py`, a klayout.db script that writes
`build/layout/rimdet_core.gds` (`make layout`). The forty MIM units of 30 x 30 um stand in ten columns,
one squarer to a column in the order ACBD DBCA with a dummy column at each end, where A and B are the
signal squarers `xsqp` and `xsqn` and C and D the replica squarers `xqa` and `xqb`. Each column holds
four units on the NMOS gate above one on the PMOS gate, with every bottom plate (met3) on the input.

Under the array the devices stand in rows, in three stacks side by side (inputs and mirrors, switches,
resistors). Every row has a tap ring, and each matched row a dummy at either end:

| Row | Fingers | Order |
|---|---|---|
| NMOS inputs | four of 20/4 for each squarer | ACBD DBCA ACBD DBCA |
| PMOS inputs | two of 10/4 for each squarer | ACBD DBCA |
| PMOS mirrors | two of 5/20 for each of M2 and M3 | A2 A3 C2 C3 B2 B3 D2 D3, then mirrored |
| Switches | one per device, an NMOS and a PMOS row | by squarer, no dummies |

The bias and precharge resistors are straight res_high_po_0p35 bars. Rb of the NMOS side is two bars of
65 um and Rb of the PMOS side eight, joined head to head in li, and the short ones are single bars.
Every bar adds the model's head resistance (about 0.9 kohm), so the two long resistors simulate 0.8% and
1.3% above the schematic. Each row's terminals drop on met2 to met1 tracks in a channel under the row,
and met2 spines left of each stack of rows join a net's tracks.

The `threshold` bench with `--samples 0` gives these levels for the extracted core (the layout of commit
d21b53b) and for the schematic without wire loads:

| Corner | Clear (mV), extracted / schematic | Set (mV) | Hysteresis (dB) |
|---|---|---|---|
| tt | 45.25 / 44.80 | 31.31 / 30.91 | 3.20 / 3.22 |
| ss_cold | 45.04 / 44.53 | 30.69 / 30.39 | 3.33 / 3.32 |
| ff_hot | 46.35 / 45.16 | 32.25 / 31.79 | 3.15 / 3.05 |

The quiescent V_a rises by 0.4% (502.85 against 500.77 mV at tt) because the drawn fingers carry a
little more current than the schematic's single devices. A schematic with its devices split into those
fingers gives the same V_a but moves the clear level by only 0.05 mV, so the rest of the rise comes with
the extracted wiring. At ff_hot about 0.45 mV of it shows as a shift of the comparator's trip against V_r.

`signoff run signoff/rimdet_core.toml` runs DRC (the kit's KLayout deck and Magic), LVS and extraction
of the core, and its own row, the replica pair's quiescent current against the signal pair's on the
extracted core. The core takes 338.9 x 270.8 um (91 803 um2). `make layout-image` draws the picture below.

![Core layout](doc/rimdet_core_layout.png)

## Results

All figures below come from one `signoff run signoff/rimdet.toml` of commit 4ccacea in a clean clone
with an empty HOME (the run that `.ci/run` makes, on 8 cores of this session's machine, about 2.3 times
slower than the machine of the earlier runs; 106.0 minutes, `doc/cputime.rst`). The core is drawn and
extracted, and the other blocks are on the schematic with estimated wire loads. Levels are peak
differential at the pins. The mismatch figures are over 20 fixed-seed samples. The fast, hot corner
runs VDDA at 1.98 V with VDDD at 1.62 V. The threshold benches see the netlist of commit 5fce830, and
their rows give the same figures as its run. `wakeup`, `response` and `supply` take steps of at most
2 ns from commits d73a454 and 4ccacea, which moved the response by up to 0.06 us and the loss after a
400 mV sine by about 0.1 us against 1 ns steps (commit bc484d4).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Clear level, nominal (mV) | 46.07 | 45.57 | 46.36 | 31.82 to 63.63 |
| Clear level over mismatch, mean and sigma (mV) | 45.52, 1.94 | 45.20, 1.67 | 45.91, 2.58 | mean and 3 sigma in 31.82 to 63.63 |
| Clear level over mismatch, mean less and plus 3 sigma (mV) | 39.70, 51.34 | 40.19, 50.20 | 38.16, 53.66 | 1.48 dB to spare at ff_hot |
| Set level, nominal (mV) | 31.99 | 32.02 | 32.17 | |
| Set level over mismatch, mean less 3 sigma (mV) | 22.98 | 24.71 | 19.86 | at least 15.95 |
| Set trip above the resting V_a with no input, mean and sigma (mV) | 11.24, 2.10 | 17.13, 2.68 | 6.47, 1.62 | |
| The same, sigma over mean | 0.187 | 0.156 | 0.2499 | at most 0.25 |
| Hysteresis, nominal (dB) | 3.17 | 3.07 | 3.17 | 2 to 6 |
| Excess current at the clear level, share of quiescent (%) | 4.8 | 7.3 | 2.9 | |
| Detect decisions right (1 = all) | 1 | 1 | 1 | 1 |
| Response, up / down (us) | 0.82 / 1.80 | 0.84 / 1.82 | 0.90 / 1.85 | 3 |
| LOS edges in the response run | 2 | 2 | 2 | exactly 2 |
| Wake-up to a valid output, sine 3 dB above the clear level from before EN (us) | 4.445 | 4.445 | 4.445 | 5 |
| LOS clearings in wake-up, 2 dB below clear | 0 | 0 | 0 | 0 |
| LOS setting after a 400 mV sine stops (us) | 3.62 | 4.40 | 3.50 | 3 (open) |
| Active current, idle / 400 mV input (uA) | 32.2 / 47.4 | 29.2 / 40.7 | 34.9 / 46.0 | 200 at tt |
| Power-down current, VDDA (uA) | 0.16 | 0.33 | 0.10 | 2 at ff_hot |
| Phase margin of the precharge drivers (degrees) | 66.9 | 68.9 | 65.7 | at least 45 |
| Model clear level against the transistors' (dB) | 0.27 | 0.25 | 0.25 | at most 1 |
| LOS held with no IBIAS (1 = held) | 1 | 1 | 1 | 1 |
| LOS held with VDDA lost and back under EN, lead of V_r over V_a after the fresh wake-up (mV) | 1, 23.4 | 1, 36.0 | 1, 13.9 | 1 |
| LOS held and blocks down through five short EN pulses (1 = held) | 1 | 1 | 1 | 1 |
| LOS clearings with a 15 mV PRBS7 | 0 | 0 | 0 | 0 (stretch) |

The mismatch figures come from another draw than before. The replica's bias resistors moved into the
core (commit b0a4709), the devices are numbered anew, and every fixed-seed sample now gives each device
other values. The clear level's sigma fell from 2.54, 2.13 and 3.41 mV (run of commit 1368a58) to 1.94,
1.67 and 2.58 mV, and the no-input set margin at ff_hot now meets its row at 0.2499 against 0.25 after
0.309 before. We count that as the draw and not as a better design: a sigma from 20 samples carries
about 16 % of standard error, and three recorded attempts (`doc/attempts/no_input_set_margin-*.txt`)
did not improve the margin itself. The row now fails CI if a later change loses it.

The sequencer's rows sit at one corner: its Icarus bench around the model and its reset test found no
failure and no unknown output, and the stock OpenROAD flow routed it with no violation, with 0.52 ns of
setup slack (slow corner) and 0.15 ns of hold slack (fast corner) after a 5 % derate. The four planted
faults (`swapped_tap_select`, `divider_to_inp`, `settle_off_by_one` and the core's `core_drain_short`)
were each caught.

`doc/datasheet.rst` gives these rows with their minimum, typical and maximum, and the curves, for the chip team.

The run of commit 4ccacea ends with SIGNOFF PASS for `signoff/rimdet_core.toml` (DRC, LVS and the
core's own row) and SIGNOFF OPEN for `signoff/rimdet.toml`, 27 of 28 spec items met and the one miss,
`full_swing_loss_time`, on the pending list; the three planted faults were caught. It took 106.0
minutes. Over the 20 samples
the hysteresis runs from 2.35 to 4.55 dB at ff_hot, 2.47 to 3.96 dB at tt and 2.50 to 3.62 dB at
ss_cold. The specification holds the hysteresis at every corner, not over mismatch.

The response and the wake-up are also run outside CI at the hottest, slowest crossings that the
specification's ranges allow (fs or ss devices, 125 C, 1.62 V, high resistors and capacitors), where LOS
sets 2.45 and 2.53 us after the step down and clears 4.445 us after EN with a sine 3 dB above the clear
level (`make crossings` on commit bc484d4, `doc/crossings.rst`). The ss crossing's wake-up is also the
project row `wakeup_time_hot_slow` in CI. The time LOS takes to
set after the largest input is open after three recorded attempts.

Rows that are not met yet are listed in `signoff/pending` with their reasons, with one open item of the
project: CI takes longer than its 30-minute aim, and on a machine as slow as this session's its longest
jobs end less than two minutes inside signoff's 30-minute time-out (`doc/cputime.rst`). `doc/design_review.rst` holds the review of the plan with each
fault's test and result, and `doc/failures.rst` the design failures met so far.

![LOS against amplitude](doc/los_sweep.png)

The plot comes from `make` on commit 944cc07, with the whole circuit on the schematic at tt (bench
`sweep`) and the static levels from a `threshold` run in the same target. Every sweep run wakes the
macro with EN, holds one 62.5 MHz amplitude from 5 us and reads LOS 4.5 us later. Runs on the rising
branch have no input through wake-up and start with LOS set, and runs on the falling branch start
with LOS cleared by 90 mV. LOS clears between 44.1 and 45.6 mV and sets between 31.0 and 32.0 mV at
the pins, which brackets the static levels of 44.7 and 31.4 mV. The eight runs and the threshold run
go in parallel. Each sweep run takes about 5 minutes of CPU time, and the target took 17 minutes on 8
cores shared with other jobs.

## Running it

The project needs ngspice, Yosys with `read_slang`, Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and
`signoff`, the sign-off tool of this workplace. `signoff` judges every
row of the specification over the corners. Only its last line `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means every failure is still listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | The main run: the whole circuit at tt, LOS read after a long dwell at amplitudes either side of both levels, on the way up and on the way down, in parallel runs, plotted to `doc/los_sweep.png` |
| `make cputime` | CPU time of every bench at every corner, and the sequencer's share of a whole-circuit run (not in CI) |
| `make test` | The measurement tests, then `signoff run` of `signoff/rimdet_core.toml` and `signoff/rimdet.toml` |
| `make layout` | Draws the core to `build/layout/rimdet_core.gds` |
| `make seq` | Synthesises the sequencer and writes its SPICE netlist |
| `make seq-flow` | The sequencer through the stock OpenROAD flow, as the `seq_flow` bench runs it |
| `make model-record` | The model's long records (clear level against frequency, PRBS7 against the sine, a long PRBS7), `doc/model.rst` |
| `make datasheet-plots` | The datasheet's curves; `make datasheet-table DATASHEET_RUN=...` types its table from a run's values |
| `signoff sim signoff/rimdet.toml BENCH --corner tt` | One bench at one corner, while designing |

CI runs `.ci/run`, which installs the Python packages and calls `make test`, then prints the open items.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| `threshold` | command | Extractor, core, averager and comparator. A sine stepped through nine amplitudes gives V_a against the source amplitude, and an ac run the ratio of pin to source amplitude. A coarse DC sweep and then a slow current ramp into V_a, with the averager connected, give the comparator's trips at both taps. `scripts/levels.py` solves for the clear and set levels |
| `detect` | command | Whole circuit after wake-up, in two runs side by side that each wake it up: no input and 11 mV keep LOS set, a 90 mV sine clears it and a 25 mV common-mode step leaves it set (`detect.sp`); a 90 mV PRBS7 clears it and a 10 mV VDDA step leaves it set (`detect_word.sp`) |
| `response` | command | This corner's levels from a threshold run, then the whole circuit stepped from 3 dB below set to 3 dB above clear and back, with the LOS edges counted |
| `wakeup` | command | Whole circuit from EN low with a sine 3 dB above this corner's clear level (time to a valid output), with no input, and with a sine and a PRBS7 2 dB below the clear level at several phases, the cases four at a time. Every input is there from before EN, and every case reads the sequencer's ready |
| `wakeup_time` | command | The threshold run and the timed case of `wakeup` alone, for the project row `wakeup_time_hot_slow` at ss devices, 125 C, both supplies at 1.62 V and high R and C |
| `supply` | deck | Whole circuit idle and with a 400 mV sine (active current, both supplies), the time LOS takes to set after that sine stops, then EN low (VDDA current) |
| `prbs` | deck | Whole circuit with a 15 mV PRBS7, LOS clearings counted |
| `bias` | deck | Operating point of the analog blocks: bias against threshold, replica gate levels and quiescent match |
| `stability` | command | Extractor and core in precharge, each precharge driver's loop broken at its output device's gate with Tian's probe; phase and gain margins |
| `sweep` | deck | The main run behind `make` |
| `load` | deck | Extractor, core, averager and comparator, active, with the pins held at the common mode. The AC admittance of each pin gives its capacitance at 62.5 MHz and 1 MHz, and a differential drive gives the differential resistance at 62.5 MHz. It has no row |
| `nobias` | deck | Whole circuit with no current into IBIAS and a 90 mV sine: LOS must stay set once the wake-up is done (row `no_bias_holds_los`) |
| `dcstep` | deck | Whole circuit after wake-up with a differential DC step at the source: how long LOS clears. No row |
| `powerup` | deck | Whole circuit with VDDA lost once the wake-up is done and ramped back over 10 us with EN high: LOS must stay set, and VDDA's return must bring a precharge and a fresh wake-up (row `late_vdda_holds_los`) |
| `enpulse` | deck | Whole circuit in power-down with one-period EN pulses at five CLK phases: LOS must stay set and the blocks powered down (row `short_enable_stays_down`) |
| `model` | command | The model's parameters from block runs of the extractor, ladder, core, averager and comparator at this corner, then the model's clear level from an amplitude search in Icarus against the transistors' from `threshold` (row `model_agreement`, `doc/model.rst`) |
| `seq_bench` | command | Self-checking Icarus testbench of the sequencer around the model: reset at every CLK phase, exact counts, LOS following the input with CLK stopped, supply-ramp states and VDDA lost and back (row `sequencer_bench`) |
| `seq_reset` | command | Icarus reset test around the model from an unknown state, EN falling with CLK stopped, running and at its edges, counting unknown outputs (row `sequencer_reset`) |
| `seq_flow` | command | The sequencer through the stock OpenROAD flow for sky130hd (`flow/`), then OpenSTA at the slow and fast corners, each alone, with a 5 % derate (rows `sequencer_route`, `sequencer_setup_slack`, `sequencer_hold_slack`) |

Inputs come through 50 ohm per side from a 62.5 MHz sine or a 125 Mb/s PRBS7 with 200 ps edges
(`benches/prbs7.inc`, written by `scripts/prbs7.py`). Amplitudes in the figures are peak differential at
the pins unless a bench says "at the source".

CLK runs at 25 MHz with 200 ps edges. `detect` keeps it running throughout. `response`, `prbs`,
`wakeup` and `supply` stop it after 150 cycles, once the wake-up is done and the sequencer has gated it
off, because its edges there only add time points; in `supply` it stays stopped through power-down,
where the sequencer keeps it gated. `wakeup`, `response` and `supply` take steps of at most 2 ns: they
read when LOS clears or sets, and average currents, with EN rising on steady supplies, and every
`wakeup` case reads the sequencer's ready back. The other whole-circuit decks take at most 1 ns:
`powerup`, whose restart after VDDA's return moved with a 2 ns step, and `detect`, `prbs`, `nobias`
and `enpulse`.
