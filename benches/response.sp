* RIMDET response: whole circuit, sine stepped from below the set level to above the clear level and back
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../spice/rimdet.spice
.include chip_bias.inc

.param low=0.021 high=0.068 cmdrive={vdd/2} frequency=62.5e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
* The clock stops after 150 cycles (6 us), once the wake-up is done and the sequencer has gated it
* off. Its edges would only cost time points here. The detect bench keeps it running.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 150)

* peak differential at the source: low until 8 us, high until 16 us, then low
vsine sineamp 0 pwl(0 {low} 8u {low} 8.002u {high} 16u {high} 16.002u {low})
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
save v(los) v(vddd)
* The largest step is 2 ns: the case reads when LOS crosses after a step to 3 dB past either level,
* against a 3 us limit. A 2 ns step moved the averaged V_a by 0.5 % with a 90 mV sine.
tran 1n 22u 0 2n
let half = v(vddd)[0]/2
meas tran held min v(los) from=5u to=8u
meas tran cleared when v(los)=half fall=1 from=8u
meas tran reset when v(los)=half rise=1 from=16u
let up = 1e6*(cleared - 8u)
let down = 1e6*(reset - 16u)

* LOS edges after wake-up, on the raw time points
* The step is at most 2 ns, and ngspice's truncation-error control shortens it where LOS switches.
let points = length(time)
let above = v(los) gt half
let change = abs(above[1,points-1] - above[0,points-2]) * (time[1,points-1] ge 5u)
let edges = floor(mean(change)*length(change) + 0.5)

echo "held_v = $&held"
echo "up_us = $&up"
echo "down_us = $&down"
echo "los_edges = $&edges"
.endc
.end
