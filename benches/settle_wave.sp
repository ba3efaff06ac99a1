* RIMDET settle_wave: the sweep bench's falling branch with the step long after the wake-up
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../spice/rimdet.spice
.include chip_bias.inc

* Run by hand from scripts/datasheet_wave.py. The sweep bench steps 0.6 us after LOS has cleared from
* the wake-up, and this copy steps at 25 us instead, to tell settling from the static set level.
.param amplitude=0.036 delay=25u strong=0.09 cmdrive={vdd/2} frequency=62.5e6
.csparam read={delay + 4.5u}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})

* The clock stops after 150 cycles (6 us), once the sequencer has gated it off.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 150)

* 90 mV through the wake-up and until the step, then the amplitude, at the source
vsine sineamp 0 pwl(0 {strong} {delay} {strong} {delay + 2n} {amplitude})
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
set wr_singlescale
set wr_vecnames
save en los sineamp vddd inp inn xdut.va xdut.vr
tran 1n $&read 0 1n
let half = v(vddd)[0]/2
let before_at = read - 4.6u
meas tran before find v(los) at=$&before_at
let los_before = before gt half

* The last point is the read, where a find measure can miss by a rounding step. The figure takes its
* own name, because a vector called los would shadow the node in wrdata.
let los_read = v(los)[length(time) - 1] gt half

* amplitude at the pins over the last 32 periods
let vdiff = v(inp) - v(inn)
let window = read - 0.512u
meas tran pin_rms rms vdiff from=$&window to=$&read
let pin = 1000*sqrt(2)*pin_rms

* V_a and V_r just before the step and at the read
let early = before_at - 0.5u
meas tran va_before avg v(xdut.va) from=$&early to=$&before_at
meas tran vr_before avg v(xdut.vr) from=$&early to=$&before_at
meas tran va_late avg v(xdut.va) from=$&window to=$&read
meas tran vr_late avg v(xdut.vr) from=$&window to=$&read
let va_before_mv = 1000*va_before
let vr_before_mv = 1000*vr_before
let margin = 1000*(va_late - vr_late)

wrdata settle_wave.txt v(en) v(los) v(sineamp) v(xdut.va) v(xdut.vr)

echo "los_before = $&los_before"
echo "los = $&los_read"
echo "pin_mv = $&pin"
echo "va_before_mv = $&va_before_mv"
echo "vr_before_mv = $&vr_before_mv"
echo "va_less_vr_mv = $&margin"
.endc
.end
