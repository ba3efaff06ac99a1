* RIMDET powerup: VDDA rising after the sequencer is done, then short EN pulses in power-down
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2}

* VDDA at zero until 6 us, then a 10 us ramp; VDDD up from the start
vdda vdda 0 pwl(0 0 6u 0 16u {vdd})
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* EN high from the start, low at 24 us, then one-period pulses
* Each pulse starts on a rising CLK edge (every 40 ns) plus 0, 10, 20, 30 and 39.9 ns.
ven en 0 pwl(0 {vddd} 24u {vddd} 24.0002u 0
+ 26u 0 26.0002u {vddd} 26.04u {vddd} 26.0402u 0
+ 28.41u 0 28.4102u {vddd} 28.45u {vddd} 28.4502u 0
+ 30.82u 0 30.8202u {vddd} 30.86u {vddd} 30.8602u 0
+ 33.23u 0 33.2302u {vddd} 33.27u {vddd} 33.2702u 0
+ 35.6399u 0 35.6401u {vddd} 35.6799u {vddd} 35.6801u 0)
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* no input
vcm common 0 {cmdrive}
rsp common inp 50
rsn common inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
tran 1n 38u 0 1n
let half = v(vddd)[0]/2
let points = length(time)
let cleared = v(los) lt half
let falls = (1 - cleared[0,points-2]) * cleared[1,points-1]
let ramp_part = time[1,points-1] lt 24u
let ramp_count = floor(mean(falls*ramp_part)*length(falls) + 0.5)
let pulse_count = floor(mean(falls*(1 - ramp_part))*length(falls) + 0.5)

* VDDA ramp with EN high
meas tran sequencer_pd find v(xdut.pd_seq) at=5.9u
meas tran sequencer_pre find v(xdut.pre_seq) at=5.9u
meas tran ramp_lowest min v(los) from=0 to=24u
meas tran ramp_final find v(los) at=24u
meas tran ramp_cleared_time integ cleared from=0 to=24u
let ramp_clear_us = 1e6*ramp_cleared_time
let first = vecmin(time + 1*(1 - cleared))
let ramp_first_clear_us = -1
if first lt 24u
  let ramp_first_clear_us = 1e6*first
end

* EN pulses, pd read on the VDDA side 2.3 us after each
let vdd_half = v(vdda)[points-1]/2
meas tran pd_a find v(xdut.pd) at=28.3u
meas tran pd_b find v(xdut.pd) at=30.7u
meas tran pd_c find v(xdut.pd) at=33.1u
meas tran pd_d find v(xdut.pd) at=35.5u
meas tran pd_e find v(xdut.pd) at=37.9u
meas tran pd_lowest min v(xdut.pd) from=25u to=38u
meas tran pre_highest max v(xdut.pre) from=25u to=38u
meas tran pulse_lowest min v(los) from=24u to=38u
let down = (pd_a gt vdd_half) and (pd_b gt vdd_half) and (pd_c gt vdd_half) and (pd_d gt vdd_half) and (pd_e gt vdd_half)
let woke = (sequencer_pd lt half) and (sequencer_pre lt half)

echo "sequencer_done_before_vdda = $&woke"
echo "ramp_clears = $&ramp_count"
echo "ramp_lowest_los_v = $&ramp_lowest"
echo "ramp_final_los_v = $&ramp_final"
echo "ramp_first_clear_us = $&ramp_first_clear_us"
echo "ramp_clear_us = $&ramp_clear_us"
echo "pulse_clears = $&pulse_count"
echo "pulse_lowest_los_v = $&pulse_lowest"
echo "ends_powered_down = $&down"
echo "pulse_lowest_pd_v = $&pd_lowest"
echo "pulse_highest_pre_v = $&pre_highest"
.endc
.end
