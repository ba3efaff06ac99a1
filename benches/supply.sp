* RIMDET supply: active current idle and at the largest input, then power-down current
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2} frequency=62.5e6 largest=0.4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* enable from 0.2 us to 17 us
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd} 17u {vddd} 17.0002u 0)
* The clock stops after 150 cycles (6 us), once the wake-up is done and the sequencer has gated it
* off. With EN low the sequencer keeps it gated, and the VDDA current read in power-down has no path
* from it, so it stays stopped.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 150)

* 400 mV peak differential sine from 7 us, the largest input the macro takes
vsine sineamp 0 pwl(0 0 7u 0 7.02u {largest} 11u {largest} 11.02u 0)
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
* only the vectors that the measures read
save v(los) v(vddd) i(vdda) i(vddd)
* The largest step is 2 ns: the case reads currents averaged over microseconds and when LOS sets after
* the largest input.
tran 1n 27u 0 2n
meas tran analog_idle avg i(vdda) from=5u to=7u
meas tran digital_idle avg i(vddd) from=5u to=7u
meas tran analog_full avg i(vdda) from=9.5u to=11u
meas tran digital_full avg i(vddd) from=9.5u to=11u

* loss from full swing
* EN stays high for 6 us after the sine stops, so a crossing later than that is no crossing and
* voids the run rather than reading the set that EN low forces.
let half = v(vddd)[0]/2
meas tran full_swing_set when v(los)=half rise=1 from=11u to=17u
let loss = 1e6*(full_swing_set - 11u)

* power-down after the gate and coupling nodes have discharged, 4 time constants of Rb Cc
meas tran analog_off avg i(vdda) from=25u to=27u
let idle = -1e6*(analog_idle + digital_idle)
let full = -1e6*(analog_full + digital_full)
let active = idle
if full > idle
  let active = full
end
let off = -1e6*analog_off
meas tran full_swing_los max v(los) from=9.5u to=11u
let full_swing_clear = full_swing_los lt half
echo "idle_ua = $&idle"
echo "full_swing_ua = $&full"
echo "active_ua = $&active"
echo "powerdown_ua = $&off"
echo "full_swing_clear = $&full_swing_clear"
echo "full_swing_loss_us = $&loss"
.endc
.end
