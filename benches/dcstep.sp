* RIMDET dcstep: differential DC step at the inputs after wake-up, time that LOS stays cleared
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2} step=0.1 stop=20u
.csparam tran_stop={stop}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* no signal, then a differential step at the source at 6 us
vcm common 0 {cmdrive}
vsp sourcep common pwl(0 0 6u 0 6.0002u {step/2})
vsn sourcen common pwl(0 0 6u 0 6.0002u {-step/2})
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
tran 1n $&tran_stop 0 1n
let half = v(vddd)[0]/2
meas tran held min v(los) from=5u to=6u
let late = tran_stop - 0.5u
meas tran settled min v(los) from=$&late to=$&tran_stop

* time cleared and clearings after the step, on the raw time points
let cleared = v(los) lt half
meas tran cleared_time integ cleared from=6u to=$&tran_stop
let points = length(time)
let falls = (1 - cleared[0,points-2]) * cleared[1,points-1] * (time[1,points-1] ge 6u)
let count = floor(mean(falls)*length(falls) + 0.5)

let step_mv = 1000*(v(sourcep)[points-1] - v(sourcen)[points-1])
let clear_us = 1e6*cleared_time
let set_at_end = settled gt half
echo "step_mv = $&step_mv"
echo "held_v = $&held"
echo "clear_us = $&clear_us"
echo "clears = $&count"
echo "set_at_end = $&set_at_end"
.endc
.end
