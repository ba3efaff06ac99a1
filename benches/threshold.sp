* RIMDET threshold: averaged V_a against amplitude, and the comparator trips with the averager connected
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param vref=0.0286
.param cmdrive={vdd/2} frequency=62.5e6

* supply, bias and floating reference levels
vdda vdda 0 {vdd}
ibias vdda ibias 1u
vrefn refnp refnm {vref}
vrefp refpp refpm {vref}

* blocks
xvtx ibias vbn vbp vbnpre vbppre icmp pd pdb pre preb vdda 0 rimdet_vtx
xlad inp inn cm refnp refnm refpp refpm vbn vbp vbnpre vbppre clear bnp bnm bpp bpm vbn_core vbp_core pre preb vdda 0 rimdet_ladder
xcore inp inn cm bnp bnm bpp bpm vbn_core vbp_core va vr pre preb pd pdb vdda 0 rimdet_core
xavg va vr pd pre vdda 0 rimdet_averager
xcmp va vr signal icmp pd pdb vdda 0 rimdet_comparator
cload signal 0 30f

* controls held active
vpd pd 0 0
vpdb pdb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}

* tap at the clear level unless altered
vclear clear 0 {vdd}

* currents into and out of V_a for the comparator trips, swept in DC and then ramped slowly in a
* transient (start + slope * time)
iup 0 va 0
idown va 0 0
vupstart upstart 0 0
vupslope upslope 0 0
vdownstart downstart 0 0
vdownslope downslope 0 0
bup 0 va i = v(upstart) + v(upslope)*time
bdown va 0 i = v(downstart) + v(downslope)*time
vhalf half 0 {vdd/2}

* 62.5 MHz sine through 50 ohm, amplitude stepped every 2 us (peak differential at the source)
venv envelope 0 pwl(0 0
+ 2u 0 2.02u 0.018 4u 0.018 4.02u 0.026 6u 0.026 6.02u 0.034
+ 8u 0.034 8.02u 0.042 10u 0.042 10.02u 0.050 12u 0.050
+ 12.02u 0.060 14u 0.060 14.02u 0.072 16u 0.072 16.02u 0.086
+ 18u 0.086)
vcm common 0 {cmdrive}
vsine sine 0 1
bsp sourcep common v = 0.5*v(sine)*v(envelope)*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*v(sine)*v(envelope)*sin(2*pi*frequency*time)
vap sourcep ap 0 ac 0.5
van sourcen an 0 ac 0.5 180
rsp ap inp 50
rsn an inn 50

.control
set num_threads=1
set wr_singlescale
option noinit klu

* sine sweep, tap at the clear level
* The pin amplitude comes from the ac run below, not from the peaks of the transient: read on 1 ns
* steps the peaks of a 16 ns sine come out up to 2 % low, while the averaged V_a is already exact.
tran 0.5n 18u 0 1n
wrdata sweep.txt v(va) v(envelope)

* comparator trips with no signal
* A coarse DC sweep finds the trip current within one step, then a transient ramps the current
* through it, starting 50 nA (10 mV at V_a) short, outside the comparator's own hysteresis. The ramp
* follows the comparator's branch as the circuit does. A fine DC sweep did not. In the
* HSPICE-compatible mode that signoff runs ngspice in, most of its points fail Newton from the
* previous point and restart with gmin stepping, which can land on either branch.
* The ramp moves V_a by 25 uV a microsecond. The comparator's delay near its trip, a few
* microseconds, makes it read about 0.1 mV past the static trip, which a DC sweep that holds its
* branch gives (tt).
alter vsine dc=0

* clear tap, current into V_a rising
dc iup 0 1.2u 40n
let current = 40n*vector(length(v(va)))
let high = v(signal) gt v(half)
let first = vecmin(current + 2u*(1 - high))
let start = first - 50n
let slope = 0.125e-9/1e-6
alter vupstart dc=$&start
alter vupslope dc=$&slope
tran 0.5u 480u 0 0.5u
wrdata trip_clear.txt v(va) v(signal) v(vr)
alter vupstart dc=0
alter vupslope dc=0

* set tap, 1.2 uA in, then a rising current out of V_a
alter vclear dc=0
alter iup dc=1.2u
dc idown 0 1.2u 40n
let current = 40n*vector(length(v(va)))
let low = v(signal) lt v(half)
let first = vecmin(current + 2u*(1 - low))
let start = first - 50n
let slope = 0.125e-9/1e-6
alter vdownstart dc=$&start
alter vdownslope dc=$&slope
tran 0.5u 480u 0 0.5u
wrdata trip_set.txt v(va) v(signal) v(vr)

* pin amplitude against the source's at 62.5 MHz, for 1 V differential at the source, with the
* trip currents off again
alter iup dc=0
alter vdownstart dc=0
alter vdownslope dc=0
ac lin 1 62.5e6 62.5e6
let ratio = mag(v(inp) - v(inn))
echo "pin_ratio = $&ratio"
quit
.endc
.end
