* RIMDET detect: LOS decisions of the whole circuit after wake-up
.include ../spice/rimdet.spice
.include prbs7.inc

.param cmdrive={vdd/2} frequency=62.5e6 prbs_start=15.4u

* supplies: VDDA steps up 10 mV at 23 us
vdda vdda 0 pwl(0 {vdd} 23u {vdd} 23.02u {vdd+0.01})
vddd vddd 0 {vddd}
.include chip_bias.inc
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* enable and 25 MHz clock with 200 ps edges
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* sine envelopes (peak differential at the source): 11 mV, then 90 mV
vsine sineamp 0 pwl(0 0 5u 0 5.02u 0.011 8u 0.011 8.02u 0.090 11.5u 0.090 11.52u 0)
* PRBS7 envelope: 90 mV
vword wordamp 0 pwl(0 0 15.5u 0 15.52u 0.090 19u 0.090 19.02u 0)

* input common mode steps 25 mV at 25 us
vcm common 0 pwl(0 {cmdrive} 25u {cmdrive} 25.02u {cmdrive+0.025})
bsp sourcep common v = 0.5*v(sineamp)*sin(2*pi*frequency*time) + 0.5*v(wordamp)*v(prbs)
bsn sourcen common v = -0.5*v(sineamp)*sin(2*pi*frequency*time) - 0.5*v(wordamp)*v(prbs)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
tran 1n 27.5u 0 1n
let half = v(vddd)[0]/2

* must stay set: no input, 11 mV, after each signal, supply step, common-mode step
meas tran set_idle min v(los) from=4.7u to=5u
meas tran set_small min v(los) from=5u to=8u
meas tran set_after_sine min v(los) from=14.5u to=15.5u
meas tran set_after_word min v(los) from=22u to=23u
meas tran set_supply min v(los) from=23u to=25u
meas tran set_common min v(los) from=25u to=27.5u

* must clear: 90 mV sine and PRBS7
meas tran clear_sine max v(los) from=10.5u to=11.5u
meas tran clear_word max v(los) from=18u to=19u

let sets = (set_idle gt half) and (set_small gt half) and (set_after_sine gt half) and (set_after_word gt half) and (set_supply gt half) and (set_common gt half)
let clears = (clear_sine lt half) and (clear_word lt half)
let right = sets and clears
echo "correct = $&right"
echo "set_small_v = $&set_small"
echo "clear_sine_v = $&clear_sine"
echo "clear_word_v = $&clear_word"
.endc
.end
