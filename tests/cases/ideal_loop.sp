* ideal two-stage loop with the stability bench's probe pair at the second stage output
* low-frequency gain 100 * 8 = 800, poles at 1 kHz (m) and 1 MHz (out with gate)

* first stage, inverting
g1 m 0 gate 0 1m
r1 m 0 100k
c1 m 0 1.5915n

* second stage into the compensated node
g2 0 out m 0 1m
rout out 0 10k
cout out 0 15p

* probe pair, as the bench places it between the node and the gate
vloop gate out dc 0 ac 0
iloop 0 out dc 0 ac 0

* gate side
rin gate 0 40k
cin gate 0 4.894p

.control
op
alter @vloop[acmag] = 1
ac dec 40 10 1g
let node = v(out)
set voltage_run = $curplot
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 10 1g
let probe = i(vloop)
wrdata ideal_loop.txt {$voltage_run}.node probe
.endc
.end
