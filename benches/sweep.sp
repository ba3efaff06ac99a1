* RIMDET sweep: LOS of the whole circuit against a sine stepped up and down across the threshold
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2} frequency=62.5e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* peak differential amplitude at the source: from 24 mV up to 66 mV in 3 mV steps of 1.6 us, then back down
.param first=0.024 step=0.003 steps=14 dwell=1.6u start=5u
bstair sineamp 0 v = time < start ? 0 : first + step*min(floor((time - start)/dwell), 2*steps - floor((time - start)/dwell))
vcm common 0 {cmdrive}
bsp sourcep common v = 0.5*v(sineamp)*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*v(sineamp)*sin(2*pi*frequency*time)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
set wr_singlescale
option noinit method=gear
tran 10n 53u 0 1n
linearize v(sineamp) v(los) v(xdut.va) v(xdut.vr)
wrdata sweep_los.txt v(sineamp) v(los) v(xdut.va) v(xdut.vr)
meas tran los_final find v(los) at=52.9u
.endc
.end
