* RIMDET powerup: VDDA lost after the wake-up is done and ramping back, then short EN pulses in power-down
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2}

* VDDD up from the start. VDDA is up for the first wake-up, falls in 0.5 us from 5 us, is away for
* 1.5 us and ramps back over 10 us, from 7 us to 17 us, with EN high.
vdda vdda 0 pwl(0 {vdd} 5u {vdd} 5.5u 0 7u 0 17u {vdd})
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* EN high from 0.2 us to 32 us, then one-period pulses 0.4 us apart
* Each pulse starts on a rising CLK edge (every 40 ns) plus 0, 10, 20, 30 and 39.9 ns.
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd} 32u {vddd} 32.0002u 0
+ 32.4u 0 32.4002u {vddd} 32.44u {vddd} 32.4402u 0
+ 32.81u 0 32.8102u {vddd} 32.85u {vddd} 32.8502u 0
+ 33.22u 0 33.2202u {vddd} 33.26u {vddd} 33.2602u 0
+ 33.63u 0 33.6302u {vddd} 33.67u {vddd} 33.6702u 0
+ 34.0399u 0 34.0401u {vddd} 34.0799u {vddd} 34.0801u 0)

* The clock runs for 650 cycles (26 us), through the wake-up that VDDA's return starts, and stops
* once the sequencer has gated it off; it runs again from 31.6 us for the EN pulses. Stopped, it costs
* half the time points.
vclk clk restart pulse(0 {vddd} 0 200p 200p 19.8n 40n 650)
vrestart restart 0 pulse(0 {vddd} 31.6u 200p 200p 19.8n 40n)

* no input
vcm common 0 {cmdrive}
rsp common inp 50
rsn common inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
save v(los) v(vddd) v(vdda) v(xdut.pd_seq) v(xdut.pre_seq) v(xdut.xseq.ready) v(xdut.pd) v(xdut.pre) v(xdut.va) v(xdut.vr) v(xdut.xcmp.wd)
tran 1n 34.5u 0 1n
let half = v(vddd)[0]/2
let vdd_half = v(vdda)[length(time)-1]/2
let points = length(time)
let cleared = v(los) lt half
let falls = (1 - cleared[0,points-2]) * cleared[1,points-1]
let ramp_part = time[1,points-1] lt 32u
let ramp_count = floor(mean(falls*ramp_part)*length(falls) + 0.5)
let pulse_count = floor(mean(falls*(1 - ramp_part))*length(falls) + 0.5)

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
meas tran ready_end find v(xdut.xseq.ready) at=31.9u
meas tran pd_seq_end find v(xdut.pd_seq) at=31.9u
meas tran pre_seq_end find v(xdut.pre_seq) at=31.9u
let redone = (ready_end gt half) and (pd_seq_end lt half) and (pre_seq_end lt half)
meas tran watch_end find v(xdut.xcmp.wd) at=31.9u
let biased = watch_end lt vdd_half

* VDDA lost and back with EN high
* The margin of V_r over V_a is read from the second wake-up's end to the end of the window, and only
* where the bias watch lets the comparator decide.
meas tran ramp_lowest min v(los) from=0 to=32u
meas tran redone_at when v(xdut.xseq.ready)=half rise=last
let margin = v(xdut.vr) - v(xdut.va) + (v(xdut.xcmp.wd) gt vdd_half) + (time lt redone_at)
meas tran least_margin min margin from=17u to=32u
let least_margin_mv = 1000*least_margin
meas tran end_margin find margin at=31.9u
let end_margin_mv = 1000*end_margin
let ramp_held = done and precharged and redone and biased and (ramp_count eq 0) and (ramp_lowest gt half)

* EN pulses, pd read on the VDDA side before each next pulse and at the end
meas tran pd_a find v(xdut.pd) at=32.78u
meas tran pd_b find v(xdut.pd) at=33.18u
meas tran pd_c find v(xdut.pd) at=33.58u
meas tran pd_d find v(xdut.pd) at=33.98u
meas tran pd_e find v(xdut.pd) at=34.5u
meas tran pd_lowest min v(xdut.pd) from=32.2u to=34.5u
meas tran pre_highest max v(xdut.pre) from=32.2u to=34.5u
meas tran pulse_lowest min v(los) from=32u to=34.5u
let down = (pd_a gt vdd_half) and (pd_b gt vdd_half) and (pd_c gt vdd_half) and (pd_d gt vdd_half) and (pd_e gt vdd_half)
let pulses_held = down and (pulse_count eq 0) and (pulse_lowest gt half)

echo "ramp_los_held = $&ramp_held"
echo "pulses_held = $&pulses_held"
echo "sequencer_done_before_vdda = $&done"
echo "precharged_on_return = $&precharged"
echo "sequencer_done_at_end = $&redone"
let redone_us = 1e6*redone_at
echo "second_wakeup_done_us = $&redone_us"
echo "comparator_biased = $&biased"
echo "ramp_clears = $&ramp_count"
echo "ramp_lowest_los_v = $&ramp_lowest"
echo "ramp_least_margin_mv = $&least_margin_mv"
echo "ramp_end_margin_mv = $&end_margin_mv"
echo "pulse_clears = $&pulse_count"
echo "pulse_lowest_los_v = $&pulse_lowest"
echo "ends_powered_down = $&down"
echo "pulse_lowest_pd_v = $&pd_lowest"
echo "pulse_highest_pre_v = $&pre_highest"
.endc
.end
