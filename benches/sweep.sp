* RIMDET sweep: LOS of the whole circuit after one sine amplitude held past the response, reached from either side
.include ../spice/rimdet.spice
.include chip_bias.inc

* amplitude is peak differential at the source; branch 0 comes from no input, 1 from a strong input
.param amplitude=0.04 branch=0 strong=0.09 cmdrive={vdd/2} frequency=62.5e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* no input or 90 mV through wake-up (ready near 4.5 us), then the amplitude from 5 us
vsine sineamp 0 pwl(0 {branch*strong} 5u {branch*strong} 5.002u {amplitude})
vcm common 0 {cmdrive}
bsp sourcep common v = 0.5*v(sineamp)*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*v(sineamp)*sin(2*pi*frequency*time)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
save los inp inn vddd xdut.va xdut.vr
tran 1n 9.5u 4u 1n
let half = v(vddd)[0]/2

* LOS before the step (the branch's starting state) and 4.5 us after it
meas tran before find v(los) at=4.9u
meas tran after find v(los) at=9.5u
let los_before = before gt half
let los = after gt half
echo "los_before = $&los_before"
echo "los = $&los"

* amplitude at the pins over 32 periods, before the step and at the end
let vdiff = v(inp) - v(inn)
meas tran start_rms rms vdiff from=4.388u to=4.9u
meas tran pin_rms rms vdiff from=8.988u to=9.5u
let start = 1000*sqrt(2)*start_rms
let pin = 1000*sqrt(2)*pin_rms
echo "start_pin_mv = $&start"
echo "pin_mv = $&pin"

* V_a against V_r at the read, and how far V_a still moved over its last microsecond
meas tran va_late avg v(xdut.va) from=9u to=9.5u
meas tran va_early avg v(xdut.va) from=8u to=8.5u
meas tran vr_late avg v(xdut.vr) from=9u to=9.5u
let margin = 1000*(va_late - vr_late)
let drift = 1000*(va_late - va_early)
echo "va_less_vr_mv = $&margin"
echo "va_drift_mv = $&drift"
.endc
.end
