* RIMDET wakeup: whole circuit from EN low, one input case a run
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../spice/rimdet.spice
.include chip_bias.inc
.include prbs7.inc

.param amp=0 word=0 phase=0 enable=0.2u duration=8u cmdrive={vdd/2} frequency=62.5e6
* The PRBS cases start the pattern at zero. In the others it would only add breakpoints.
.param prbs_start=1
.csparam tran_stop={duration}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 {enable} 0 {enable+0.2n} {vddd})
* The clock stops after 150 cycles (6 us), once the sequencer has gated it off. The latest
* wake-up, from EN at 0.72 us, is done near 5.2 us.
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n 150)

* input present from the start, peak differential at the source
vcm common 0 {cmdrive}
bsp sourcep common v = 0.5*{amp}*sin(2*pi*frequency*time + {phase}*pi/180) + 0.5*{word}*v(prbs)
bsn sourcen common v = -0.5*{amp}*sin(2*pi*frequency*time + {phase}*pi/180) - 0.5*{word}*v(prbs)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
* only the vectors that the measures read
save v(los) v(vddd) v(xdut.xseq.ready)
* The largest step is 2 ns, not the 1 ns of the decks that time LOS against a signal level: each case
* here only asks whether and when LOS clears, with the input 2 dB below or 3 dB above the clear level,
* and the 0.12 % by which a 2 ns step raised the clear level in the threshold sweep is far inside that.
* Every case reads the sequencer's ready, so that a miscounted wake-up shows.
tran 5n $&tran_stop 0 2n

* the sequencer's first ready; a case whose wake-up never ends voids the run
let half = v(vddd)[0]/2
meas tran ready_at when v(xdut.xseq.ready)=half rise=1
let ready = 1e6*ready_at
echo "ready_us = $&ready"

* clearings and the first one, on a 5 ns grid
linearize v(los) v(vddd)
let half = v(vddd)[0]/2
let count = 0
let first = -1
let index = 1
let last = length(time) - 1
while index <= last
  if v(los)[index] lt half
    if v(los)[index - 1] ge half
      let count = count + 1
      if first lt 0
        let first = 1e6*time[index]
      end
    end
  end
  let index = index + 1
end
echo "clears = $&count"
echo "first_clear_us = $&first"
.endc
.end
