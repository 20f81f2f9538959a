porspread delay line range at the trim point, line alone

* The DAC's output at trim word 8 (159 uA at code 0, 80 uA at code 255) drives
* two copies of the line, so one run gives both ends of the range.
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vckp ckp 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Vckn ckn 0 pulse({vdd} 0 1n 100p 100p 4.9n 10n)

Izero vdd iout0 159u
Ifull vdd iout255 80u
Idump0 vdd idump0 1u
Idump255 vdd idump255 1u

xzero ckp ckn iout0 idump0 dp0 dn0 vdd 0 delay_line
xfull ckp ckn iout255 idump255 dp255 dn255 vdd 0 delay_line

* output stage inputs
Cdp0 dp0 0 5f
Cdn0 dn0 0 5f
Cdp255 dp255 0 5f
Cdn255 dn255 0 5f

.options method=gear reltol=1e-3
.save v(ckp) v(dp0) v(dp255) v(half)
.tran 200p 18n

.control
set num_threads=1
run

* first rising edge after the operating point
meas tran clock when v(ckp)=v(half) rise=1
meas tran edge0 when v(dp0)=v(half) rise=1
meas tran edge255 when v(dp255)=v(half) rise=1
let delay0 = (edge0 - clock) * 1e9
let delay255 = (edge255 - clock) * 1e9
let range = delay255 - delay0
echo "delay0_ns = $&delay0"
echo "delay255_ns = $&delay255"
echo "range_ns = $&range"
.endc
.end
