* RIMDET powerup: VDDA lost after the wake-up is done and ramping back with EN high
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2}

* VDDD up from the start. VDDA is up for the first wake-up, falls in 0.5 us from 5 us, is away for
* 1.5 us and ramps back over 10 us, from 7 us to 17 us, with EN high.
vdda vdda 0 pwl(0 {vdd} 5u {vdd} 5.5u 0 7u 0 17u {vdd})
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})

* The clock runs for 600 cycles (24 us), through the wake-up that VDDA's return starts, which ends
* near 22 us, and stops once the sequencer has gated it off. Stopped, it costs half the time points.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 600)

* no input
vcm common 0 {cmdrive}
rsp common inp 50
rsn common inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
save v(los) v(vddd) v(vdda) v(xdut.pd_seq) v(xdut.pre_seq) v(xdut.xseq.ready) v(xdut.pre) v(xdut.va) v(xdut.vr) v(xdut.xcmp.wd)
tran 1n 27u 0 1n
let half = v(vddd)[0]/2
let vdd_half = v(vdda)[length(time)-1]/2
let points = length(time)
let cleared = v(los) lt half
let falls = (1 - cleared[0,points-2]) * cleared[1,points-1]
let ramp_count = floor(mean(falls)*length(falls) + 0.5)

* The case holds only if the first wake-up was done before VDDA went, VDDA's return brought a
* precharge on the VDDA side, and the second wake-up is done with the comparator biased by the end,
* so that LOS was free to follow it.
meas tran ready_lowest min v(xdut.xseq.ready) from=4.8u to=5u
meas tran pd_seq_highest max v(xdut.pd_seq) from=4.8u to=5u
meas tran pre_seq_highest max v(xdut.pre_seq) from=4.8u to=5u
let done = (ready_lowest gt half) and (pd_seq_highest lt half) and (pre_seq_highest lt half)
meas tran pre_return max v(xdut.pre) from=12u to=17u
meas tran vdda_pre_return max v(vdda) from=12u to=17u
let precharged = pre_return gt vdda_pre_return/2
meas tran ready_end find v(xdut.xseq.ready) at=26.9u
meas tran pd_seq_end find v(xdut.pd_seq) at=26.9u
meas tran pre_seq_end find v(xdut.pre_seq) at=26.9u
let redone = (ready_end gt half) and (pd_seq_end lt half) and (pre_seq_end lt half)
meas tran watch_end find v(xdut.xcmp.wd) at=26.9u
let biased = watch_end lt vdd_half

* VDDA lost and back with EN high
* The margin of V_r over V_a is read from the second wake-up's end to the end of the run, and only
* where the bias watch lets the comparator decide.
meas tran ramp_lowest min v(los) from=0 to=27u
meas tran redone_at when v(xdut.xseq.ready)=half rise=last
let margin = v(xdut.vr) - v(xdut.va) + (v(xdut.xcmp.wd) gt vdd_half) + (time lt redone_at)
meas tran least_margin min margin from=17u to=27u
let least_margin_mv = 1000*least_margin
meas tran end_margin find margin at=26.9u
let end_margin_mv = 1000*end_margin
let ramp_held = done and precharged and redone and biased and (ramp_count eq 0) and (ramp_lowest gt half)
let redone_us = 1e6*redone_at

echo "ramp_los_held = $&ramp_held"
echo "sequencer_done_before_vdda = $&done"
echo "precharged_on_return = $&precharged"
echo "sequencer_done_at_end = $&redone"
echo "second_wakeup_done_us = $&redone_us"
echo "comparator_biased = $&biased"
echo "ramp_clears = $&ramp_count"
echo "ramp_lowest_los_v = $&ramp_lowest"
echo "ramp_least_margin_mv = $&least_margin_mv"
echo "ramp_end_margin_mv = $&end_margin_mv"
.endc
.end
