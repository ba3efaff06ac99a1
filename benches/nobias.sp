* RIMDET nobias: whole circuit with no current into IBIAS and a 90 mV sine, LOS must stay set
.include ../spice/rimdet.spice

.param cmdrive={vdd/2} frequency=62.5e6 amp=0.090

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})

* The clock stops after 120 cycles (4.8 us), once the wake-up is done and the sequencer has gated it off.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 120)

* chip bias source with its reference at zero
* The mirror stays in so that IBIAS sees the source's own leakage, which is what a dead reference leaves.
vchip vchip 0 {vdd}
ibref vbref 0 0
xpb1 vbref vbref vchip vchip sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 ibias vbref vchip vchip sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sine from the start, peak differential at the source
vcm common 0 {cmdrive}
bsp sourcep common v = 0.5*{amp}*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*{amp}*sin(2*pi*frequency*time)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
save v(los) v(vddd) v(ibias) v(xdut.signal) v(xdut.pd_seq) v(xdut.pre_seq) v(xdut.xseq.ready)
tran 1n 6u 0 1n
let half = v(vddd)[0]/2

* The wake-up must have completed, otherwise LOS is set by the sequencer and the case says nothing.
* The window is short because nothing changes in the comparator when the wake-up ends. Only its bleed
* reference creeps up on leakage for tens of microseconds at ff_hot, and an operating point of that
* state still finds the watch holding x high.
meas tran ready_lowest min v(xdut.xseq.ready) from=4.7u to=6u
meas tran pd_highest max v(xdut.pd_seq) from=4.7u to=6u
meas tran pre_highest max v(xdut.pre_seq) from=4.7u to=6u
let done = (ready_lowest gt half) and (pd_highest lt half) and (pre_highest lt half)

meas tran lowest min v(los) from=4.7u to=6u
meas tran signal_highest max v(xdut.signal) from=4.7u to=6u
meas tran bias_pin avg v(ibias) from=4.7u to=6u
let stays = lowest gt half
let held = done and stays
echo "los_held = $&held"
echo "sequencer_done = $&done"
echo "stays_set = $&stays"
echo "lowest_los_v = $&lowest"
echo "highest_signal_v = $&signal_highest"
echo "ibias_pin_v = $&bias_pin"
.endc
.end
