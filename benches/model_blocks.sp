* RIMDET model parameters: replica law, coupling, averager, comparator trips and the gates' return
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param vref=0.0286 gstep=0.4
.param cmdrive={vdd/2} frequency=62.5e6

* supply, bias and floating reference levels
vdda vdda 0 {vdd}
ibias vdda ibias 1u
vrefn refnp refnm {vref}
vrefp refpp refpm {vref}

* blocks, wired as in threshold.sp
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
vclear clear 0 {vdd}

* test current into V_a: ac for the averager, a slow ramp (start + slope * time) for the trips
iprobe 0 va 0
vstart start 0 0
vslope slope 0 0
bramp 0 va i = v(start) + v(slope)*time
vhalf half 0 {vdd/2}

* 62.5 MHz sine through 50 ohm, a 3 us burst once enabled (peak differential at the source)
vcm common 0 {cmdrive}
vburst burst 0 pwl(0 0 0.5u 0 0.52u {gstep} 3.5u {gstep} 3.52u 0)
vsine sine 0 0
bsp sourcep common v = 0.5*v(sine)*v(burst)*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*v(sine)*v(burst)*sin(2*pi*frequency*time)
vap sourcep ap 0 ac 0.5
van sourcen an 0 ac 0.5 180
rsp ap inp 50
rsn an inn 50

.control
set num_threads=1
set wr_singlescale
option noinit klu

* resting levels and taps at both tap settings
op
let supply = v(vdda)
set supply = $&supply
let va_rest = v(va)
let vr_clear = v(vr)
let tap_n_clear = (v(bnp) - v(bnm))/(v(refnp) - v(refnm))
let tap_p_clear = (v(bpp) - v(bpm))/(v(refpp) - v(refpm))
echo "va_rest = $&va_rest"
echo "vr_clear = $&vr_clear"
echo "tap_n_clear = $&tap_n_clear"
echo "tap_p_clear = $&tap_p_clear"
alter vclear dc=0
op
let vr_set = v(vr)
let tap_n_set = (v(bnp) - v(bnm))/(v(refnp) - v(refnm))
let tap_p_set = (v(bpp) - v(bpm))/(v(refpp) - v(refpm))
echo "vr_set = $&vr_set"
echo "tap_n_set = $&tap_n_set"
echo "tap_p_set = $&tap_p_set"
alter vclear dc=$supply

* replica law of each ladder alone, clear tap
let reference = v(refnp) - v(refnm)
set reference = $&reference
echo "reference = $&reference"
alter vrefp dc=0
dc vrefn 0 0.1 0.005
wrdata law_n.txt v(vr)
alter vrefp dc=$reference
alter vrefn dc=0
dc vrefp 0 0.1 0.005
wrdata law_p.txt v(vr)
alter vrefn dc=$reference

* coupling from the pins to the signal squarer gates and, through the common mode, to the replica
* gates, and the averager seen from V_a
ac lin 1 62.5e6 62.5e6
let pins = mag(v(inp) - v(inn))
let beta_n = mag(v(GATE_N_P) - v(GATE_N_N))/pins
let beta_p = mag(v(GATE_P_P) - v(GATE_P_N))/pins
echo "pin_ratio = $&pins"
echo "beta_n = $&beta_n"
let feed_n = 0.5*mag(v(GATE_R_N_P) + v(GATE_R_N_N))/pins
let feed_p = 0.5*mag(v(GATE_R_P_P) + v(GATE_R_P_N))/pins
echo "beta_p = $&beta_p"
echo "feed_n = $&feed_n"
echo "feed_p = $&feed_p"
alter vap acmag=0
alter van acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e8
wrdata averager.txt mag(v(va)) ph(v(va))
alter iprobe acmag=0

* comparator trips: a slow current ramp into V_a from 2 mV short of V_r, clear tap rising, set tap
* falling. The ramp moves V_a by 25 uV a microsecond, as in the threshold bench.
let resistance = abs(v(va)[0])
set resistance = $&resistance
op
let start = (v(vr) - v(va) - 0.002)/$resistance
let slope = 25e-6/($resistance*1e-6)
alter vstart dc=$&start
alter vslope dc=$&slope
tran 0.5u 160u 0 0.5u
wrdata rise.txt v(va) v(signal) v(vr)
alter vstart dc=0
alter vslope dc=0
alter vclear dc=0
op
let start = (v(vr) - v(va) + 0.002)/$resistance
let slope = -25e-6/($resistance*1e-6)
alter vstart dc=$&start
alter vslope dc=$&slope
tran 0.5u 160u 0 0.5u
wrdata fall.txt v(va) v(signal) v(vr)
alter vstart dc=0
alter vslope dc=0
alter vclear dc=$supply

* the gates' return: a large sine for 3 us, then none
alter vsine dc=1
tran 0.5n 12u 0 2n
wrdata burst.txt v(va)
quit
.endc
.end
