* RIMDET detect, PRBS7 part: LOS decisions of the whole circuit with a 90 mV PRBS7, after it, and
* through a step of VDDA
* benches/detect.py runs this deck beside detect.sp, one ngspice thread each.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../spice/rimdet.spice
.include prbs7.inc

.param cmdrive={vdd/2} prbs_start=4.9u

* supplies: VDDA steps up 10 mV at 12.5 us
vdda vdda 0 pwl(0 {vdd} 12.5u {vdd} 12.52u {vdd+0.01})
vddd vddd 0 {vddd}
.include chip_bias.inc
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* enable and 25 MHz clock with 200 ps edges, running throughout
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* PRBS7 envelope (peak differential at the source): 90 mV
vword wordamp 0 pwl(0 0 5u 0 5.02u 0.090 8.5u 0.090 8.52u 0)

vcm common 0 {cmdrive}
bsp sourcep common v = 0.5*v(wordamp)*v(prbs)
bsn sourcen common v = -0.5*v(wordamp)*v(prbs)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
* only the vectors that the measures read
save v(los) v(vddd)
tran 1n 14.5u 0 1n
let half = v(vddd)[0]/2
* must stay set: no input, after the PRBS7, supply step
meas tran set_idle min v(los) from=4.7u to=5u
meas tran set_after_word min v(los) from=11.5u to=12.5u
meas tran set_supply min v(los) from=12.5u to=14.5u
* must clear: 90 mV PRBS7
meas tran clear_word max v(los) from=7.5u to=8.5u
let right = (set_idle gt half) and (set_after_word gt half) and (set_supply gt half) and (clear_word lt half)
echo "right = $&right"
echo "clear_word_v = $&clear_word"
.endc
.end
