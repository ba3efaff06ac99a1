* RIMDET load: admittance of INP and INN seen by the limiting amplifier, analog blocks active
.param vref=0.0286

* supply, bias and floating reference levels
vdda vdda 0 {vdd}
ibias vdda ibias 1u
vrefn refnp refnm {vref}
vrefp refpp refpm {vref}

* pins driven straight from the common mode, AC set per run below
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0

* blocks
xvtx ibias vbn vbp vbnpre vbppre icmp pd pdb pre preb vdda 0 rimdet_vtx
xlad inp inn cm refnp refnm refpp refpm vbn vbp vbnpre vbppre clear bnp bnm bpp bpm vbn_core vbp_core pre preb vdda 0 rimdet_ladder
xcore inp inn cm bnp bnm bpp bpm vbn_core vbp_core va vr pre preb pd pdb vdda 0 rimdet_core
xavg va vr pd pre vdda 0 rimdet_averager
xcmp va vr signal icmp pd pdb vdda 0 rimdet_comparator
cload signal 0 30f

* controls held active, tap at the clear level
vpd pd 0 0
vpdb pdb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vclear clear 0 {vdd}

.control
set num_threads=1

* INP alone, INN held
alter vinp acmag=1
ac lin 1 62.5e6 62.5e6
let c = 1e12*imag(-i(vinp)/v(inp))/(2*pi*frequency)
set cp_fast = "$&c"
ac lin 1 1e6 1e6
let c = 1e12*imag(-i(vinp)/v(inp))/(2*pi*frequency)
set cp_slow = "$&c"

* INN alone, INP held
alter vinp acmag=0
alter vinn acmag=1
ac lin 1 62.5e6 62.5e6
let c = 1e12*imag(-i(vinn)/v(inn))/(2*pi*frequency)
set cn_fast = "$&c"
ac lin 1 1e6 1e6
let c = 1e12*imag(-i(vinn)/v(inn))/(2*pi*frequency)
set cn_slow = "$&c"

* The pins should match, and the larger of the two is reported.
let fast = ($cp_fast + $cn_fast + abs($cp_fast - $cn_fast))/2
let slow = ($cp_slow + $cn_slow + abs($cp_slow - $cn_slow))/2
echo "pin_capacitance_pf = $&fast"
echo "pin_capacitance_1mhz_pf = $&slow"
echo "INP $cp_fast pF, INN $cn_fast pF at 62.5 MHz; INP $cp_slow pF, INN $cn_slow pF at 1 MHz"

* differential drive
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac lin 1 1e6 1e6
let r = 1/real(0.5*(i(vinn) - i(vinp))/(v(inp) - v(inn)))
echo "differential resistance at 1 MHz $&r ohm"

* Taken at 62.5 MHz, the fundamental of the 125 Mb/s data, where the pin loss matters. The squarers'
* gate capacitance in series with their power-down switches adds loss there, so the 1 MHz figure is
* about 9 % higher and nearly the common-mode divider alone.
ac lin 1 62.5e6 62.5e6
let r = 1/real(0.5*(i(vinn) - i(vinp))/(v(inp) - v(inn)))
echo "differential_resistance_ohm = $&r"
.endc
.end
