* RIMDET response_wave: wake-up, response and power-down of the whole circuit, nodes written for plots
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../spice/rimdet.spice
.include chip_bias.inc

* Run by hand from scripts/datasheet_wave.py, which sets low and high from a threshold run at the same
* corner as the response bench does. It is kept out of signoff and judges nothing.
.param low=0.021 high=0.068 wake=0.09 cmdrive={vdd/2} frequency=62.5e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* enable from 0.2 us to 20 us
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd} 20u {vddd} 20.0002u 0)

* The clock stops after 150 cycles (6 us), once the sequencer has gated it off, and runs again from
* EN low, as in the supply bench, so that VDDD's power-down current includes the clock.
vclk clk restart pulse(0 {vddd} 0 200p 200p 19.8n 40n 150)
vrestart restart 0 pulse(0 {vddd} 20u 200p 200p 19.8n 40n)

* peak differential at the source: wake-up with a clearing sine, then low from 8 us and high from 14 us
vsine sineamp 0 pwl(0 {wake} 8u {wake} 8.002u {low} 14u {low} 14.002u {high})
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
save en los sineamp vddd xdut.va xdut.vr xdut.pd xdut.pre vdda#branch vddd#branch
tran 1n 30u 0 1n
let half = v(vddd)[0]/2

meas tran woke when v(los)=half fall=1 from=0.2u to=8u
meas tran reset when v(los)=half rise=1 from=8u to=14u
meas tran cleared when v(los)=half fall=1 from=14u to=20u
let wake_us = 1e6*(woke - 0.2u)
let down_us = 1e6*(reset - 8u)
let up_us = 1e6*(cleared - 14u)

* currents with the clearing sine, then 8 to 10 us after EN falls as in the supply bench
meas tran analog_on avg i(vdda) from=6u to=8u
meas tran digital_on avg i(vddd) from=6u to=8u
meas tran analog_off avg i(vdda) from=28u to=30u
meas tran digital_off avg i(vddd) from=28u to=30u
let analog_on_ua = -1e6*analog_on
let digital_on_ua = -1e6*digital_on
let analog_off_ua = -1e6*analog_off
let digital_off_ua = -1e6*digital_off

* every point of the run, on the simulator's own steps
wrdata response_wave.txt v(en) v(los) v(sineamp) v(xdut.va) v(xdut.vr) v(xdut.pre) v(xdut.pd)

echo "wake_us = $&wake_us"
echo "down_us = $&down_us"
echo "up_us = $&up_us"
echo "analog_on_ua = $&analog_on_ua"
echo "digital_on_ua = $&digital_on_ua"
echo "analog_off_ua = $&analog_off_ua"
echo "digital_off_ua = $&digital_off_ua"
.endc
.end
