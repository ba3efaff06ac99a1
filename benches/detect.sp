* RIMDET detect, sine part: LOS decisions of the whole circuit with no input, 11 mV and 90 mV sines,
* and through a step of the input common mode
* benches/detect.py runs this deck beside detect_word.sp, one ngspice thread each.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../spice/rimdet.spice

.param cmdrive={vdd/2} frequency=62.5e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include chip_bias.inc
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* enable and 25 MHz clock with 200 ps edges, running throughout
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* sine envelopes (peak differential at the source): 11 mV, then 90 mV
vsine sineamp 0 pwl(0 0 5u 0 5.02u 0.011 8u 0.011 8.02u 0.090 11.5u 0.090 11.52u 0)

* input common mode steps 25 mV at 15.5 us
vcm common 0 pwl(0 {cmdrive} 15.5u {cmdrive} 15.52u {cmdrive+0.025})
bsp sourcep common v = 0.5*v(sineamp)*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*v(sineamp)*sin(2*pi*frequency*time)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
* only the vectors that the measures read
save v(los) v(vddd)
tran 1n 18u 0 1n
let half = v(vddd)[0]/2
* must stay set: no input, 11 mV, after the sine, common-mode step
meas tran set_idle min v(los) from=4.7u to=5u
meas tran set_small min v(los) from=5u to=8u
meas tran set_after_sine min v(los) from=14.5u to=15.5u
meas tran set_common min v(los) from=15.5u to=18u
* must clear: 90 mV sine
meas tran clear_sine max v(los) from=10.5u to=11.5u
let right = (set_idle gt half) and (set_small gt half) and (set_after_sine gt half) and (set_common gt half) and (clear_sine lt half)
echo "right = $&right"
echo "set_small_v = $&set_small"
echo "clear_sine_v = $&clear_sine"
.endc
.end
