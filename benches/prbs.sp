* RIMDET prbs: LOS must stay set with a 15 mV PRBS7 input
.include ../spice/rimdet.spice
.include chip_bias.inc
.include prbs7.inc

.param cmdrive={vdd/2} prbs_start=4.9u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
* The clock stops after 150 cycles (6 us), once the wake-up is done and the sequencer has gated it
* off. Its edges would only cost time points here. The detect bench keeps it running.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 150)

* 15 mV peak differential PRBS7 from 5 us
vword wordamp 0 pwl(0 0 5u 0 5.02u 0.015)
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
tran 1n 12u 0 1n

* count the clearings on a 1 ns grid
linearize v(los) v(vddd)
let half = v(vddd)[0]/2
meas tran lowest min v(los) from=4.5u to=12u
let low = v(los) lt half
let count = 0
let index = 1
let last = length(low) - 1
while index <= last
  if time[index] gt 4.5u
    if low[index] gt low[index - 1]
      let count = count + 1
    end
  end
  let index = index + 1
end
echo "false_clears = $&count"
echo "lowest_los_v = $&lowest"
.endc
.end
