* RIMDET sweep: LOS of the whole circuit against a sine stepped up and down across the threshold
.include ../spice/rimdet.spice
.include chip_bias.inc

.param cmdrive={vdd/2} frequency=62.5e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286
ven en 0 pwl(0 0 0.2u 0 0.2002u {vddd})
vclk clk 0 pulse(0 {vddd} 0 200p 200p 19.8n 40n)

* peak differential amplitude at the source: 20 to 70 mV and back in 2.5 mV steps of 2 us
vsine sineamp 0 pwl(
+ 0 0 5u 0 5.02u 0.0200 7u 0.0200 7.02u 0.0225 9u 0.0225 9.02u 0.0250 11u 0.0250 11.02u 0.0275
+ 13u 0.0275 13.02u 0.0300 15u 0.0300 15.02u 0.0325 17u 0.0325 17.02u 0.0350 19u 0.0350 19.02u 0.0375
+ 21u 0.0375 21.02u 0.0400 23u 0.0400 23.02u 0.0425 25u 0.0425 25.02u 0.0450 27u 0.0450 27.02u 0.0475
+ 29u 0.0475 29.02u 0.0500 31u 0.0500 31.02u 0.0525 33u 0.0525 33.02u 0.0550 35u 0.0550 35.02u 0.0575
+ 37u 0.0575 37.02u 0.0600 39u 0.0600 39.02u 0.0625 41u 0.0625 41.02u 0.0650 43u 0.0650 43.02u 0.0675
+ 45u 0.0675 45.02u 0.0700 47u 0.0700 47.02u 0.0675 49u 0.0675 49.02u 0.0650 51u 0.0650 51.02u 0.0625
+ 53u 0.0625 53.02u 0.0600 55u 0.0600 55.02u 0.0575 57u 0.0575 57.02u 0.0550 59u 0.0550 59.02u 0.0525
+ 61u 0.0525 61.02u 0.0500 63u 0.0500 63.02u 0.0475 65u 0.0475 65.02u 0.0450 67u 0.0450 67.02u 0.0425
+ 69u 0.0425 69.02u 0.0400 71u 0.0400 71.02u 0.0375 73u 0.0375 73.02u 0.0350 75u 0.0350 75.02u 0.0325
+ 77u 0.0325 77.02u 0.0300 79u 0.0300 79.02u 0.0275 81u 0.0275 81.02u 0.0250 83u 0.0250 83.02u 0.0225
+ 85u 0.0225 85.02u 0.0200 87u 0.0200)
vcm common 0 {cmdrive}
bsp sourcep common v = 0.5*v(sineamp)*sin(2*pi*frequency*time)
bsn sourcen common v = -0.5*v(sineamp)*sin(2*pi*frequency*time)
rsp sourcep inp 50
rsn sourcen inn 50

xdut inp inn refnp refnm refpp refpm ibias en clk los vdda 0 vddd 0 rimdet
cload los 0 20f

.control
set num_threads=1
set wr_singlescale
option noinit method=gear
tran 10n 87u 0 1n
linearize v(sineamp) v(los) v(xdut.va) v(xdut.vr)
wrdata sweep_los.txt v(sineamp) v(los) v(xdut.va) v(xdut.vr)
meas tran los_final find v(los) at=86.9u
.endc
.end
