* RIMDET enpulse: one-period EN pulses in power-down, LOS must stay set and the blocks down
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* EN low, then one-period pulses 0.4 us apart
* Each pulse starts on a rising CLK edge (every 40 ns) plus 0, 10, 20, 30 and 39.9 ns.
ven en 0 pwl(0 0 0.4u 0 0.4002u {vddd} 0.44u {vddd} 0.4402u 0
+ 0.81u 0 0.8102u {vddd} 0.85u {vddd} 0.8502u 0
+ 1.22u 0 1.2202u {vddd} 1.26u {vddd} 1.2602u 0
+ 1.63u 0 1.6302u {vddd} 1.67u {vddd} 1.6702u 0
+ 2.0399u 0 2.0401u {vddd} 2.0799u {vddd} 2.0801u 0)
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* no input
vcm common 0 {cmdrive}
rsp common inp 50
rsn common inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
option noinit method=gear klu
save v(los) v(vddd) v(vdda) v(xdut.pd) v(xdut.pre) v(xdut.xseq.en_meta)
tran 1n 2.5u 0 1n
let half = v(vddd)[0]/2
let vdd_half = v(vdda)[0]/2
let points = length(time)
let cleared = v(los) lt half
let falls = (1 - cleared[0,points-2]) * cleared[1,points-1]
let pulse_count = floor(mean(falls)*length(falls) + 0.5)

* pd read on the VDDA side before each next pulse and at the end
meas tran pd_a find v(xdut.pd) at=0.78u
meas tran pd_b find v(xdut.pd) at=1.18u
meas tran pd_c find v(xdut.pd) at=1.58u
meas tran pd_d find v(xdut.pd) at=1.98u
meas tran pd_e find v(xdut.pd) at=2.5u
meas tran pd_lowest min v(xdut.pd) from=0.2u to=2.5u
meas tran pre_highest max v(xdut.pre) from=0.2u to=2.5u
meas tran pulse_lowest min v(los) from=0 to=2.5u

* how many pulses the synchroniser's first flop caught, so that the case is not held by the first flop alone
meas tran meta_a max v(xdut.xseq.en_meta) from=0.4u to=0.78u
meas tran meta_b max v(xdut.xseq.en_meta) from=0.81u to=1.18u
meas tran meta_c max v(xdut.xseq.en_meta) from=1.22u to=1.58u
meas tran meta_d max v(xdut.xseq.en_meta) from=1.63u to=1.98u
meas tran meta_e max v(xdut.xseq.en_meta) from=2.03u to=2.5u
let caught = (meta_a gt half) + (meta_b gt half) + (meta_c gt half) + (meta_d gt half) + (meta_e gt half)
let down = (pd_a gt vdd_half) and (pd_b gt vdd_half) and (pd_c gt vdd_half) and (pd_d gt vdd_half) and (pd_e gt vdd_half)
let pulses_held = down and (pulse_count eq 0) and (pulse_lowest gt half)

echo "pulses_held = $&pulses_held"
echo "pulse_clears = $&pulse_count"
echo "pulse_lowest_los_v = $&pulse_lowest"
echo "ends_powered_down = $&down"
echo "pulse_lowest_pd_v = $&pd_lowest"
echo "pulse_highest_pre_v = $&pre_highest"
echo "pulses_caught_by_first_flop = $&caught"
.endc
.end
