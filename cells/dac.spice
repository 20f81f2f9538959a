* dac: segmented 8-bit current-steering DAC

.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout idump vdd vss

* switch-on gate level
* The switches turn on at vlow (about 0.18 V at slow, 0 C) instead of vss. With
* the gate at vss the switch source would sit only one threshold above ground,
* too low to keep the switch saturated over a 0.55 V output. Each switch that
* turns on dumps its gate charge into vlow, about 1 uA at one code a cycle, so
* the level is held by a 20 uA diode stack and 20 pF.
* The switch's gate-source drop falls by about 50 mV from 0 to 85 C, so vlow must
* rise with temperature. A single long PMOS diode in strong inversion fell
* instead and left the switches 27 mV into triode at slow, 85 C, 1.08 V. A PMOS
* and an NMOS diode in weak inversion rise with temperature.
XMlowcopy lowcopy vbc vdd vdd sg13_lv_pmos w=2u l=2u m=8 ; copies the 2.5 uA vbc diode
XMlowdiode lowcopy lowcopy vss vss sg13_lv_nmos w=2u l=2u m=8
XMlowsink vlow lowcopy vss vss sg13_lv_nmos w=2u l=2u m=8
XMlow middle middle vdd vdd sg13_lv_pmos w=8u l=5.2u m=8 ; weak inversion, so vlow rises with temperature
XMlowstack middle middle vlow vss sg13_lv_nmos w=4u l=1u m=8 ; second diode, brings vlow down to the switch level
XClow vdd vlow cap_cmim w=115u l=115u ; 20 pF, 3 mV step for the 127 to 128 carry

* predecode
* Element k is steered when code[7:4] >= k. With k = 4 kh + kl this is
* high(kh + 1) or (high(kh) and low(kl)), where high and low are the
* thermometer codes of code[7:6] and code[5:4]. Every output then comes from
* the same aoi21, which keeps the element delays equal.
Xhigh1n code7 code6 high1n vdd vss dac_nor2
Xhigh1 high1n high1 vdd vss dac_inv ; fans out to seven aoi21 inputs
Xhigh2n code7 vss high2n vdd vss dac_nor2 ; dummy input matches the delay of the others
Xhigh2 high2n high2 vdd vss dac_inv
Xhigh3n code7 code6 high3n vdd vss dac_nand2
Xhigh3 high3n high3 vdd vss dac_inv
Xlow1n code5 code4 low1n vdd vss dac_nor2
Xlow1 low1n low1 vdd vss dac_inv
Xlow2n code5 vss low2n vdd vss dac_nor2
Xlow2 low2n low2 vdd vss dac_inv
Xlow3n code5 code4 low3n vdd vss dac_nand2
Xlow3 low3n low3 vdd vss dac_inv

* thermometer code, active low
Xselect1 high1 vdd low1 select1n vdd vss dac_aoi21
Xselect2 high1 vdd low2 select2n vdd vss dac_aoi21
Xselect3 high1 vdd low3 select3n vdd vss dac_aoi21
Xselect4 high1 vss vss select4n vdd vss dac_aoi21
Xselect5 high2 high1 low1 select5n vdd vss dac_aoi21
Xselect6 high2 high1 low2 select6n vdd vss dac_aoi21
Xselect7 high2 high1 low3 select7n vdd vss dac_aoi21
Xselect8 high2 vss vss select8n vdd vss dac_aoi21
Xselect9 high3 high2 low1 select9n vdd vss dac_aoi21
Xselect10 high3 high2 low2 select10n vdd vss dac_aoi21
Xselect11 high3 high2 low3 select11n vdd vss dac_aoi21
Xselect12 high3 vss vss select12n vdd vss dac_aoi21
Xselect13 vss high3 low1 select13n vdd vss dac_aoi21
Xselect14 vss high3 low2 select14n vdd vss dac_aoi21
Xselect15 vss high3 low3 select15n vdd vss dac_aoi21

* binary bits
* These pass through the same three gate types as the unary ones, so the
* skew at major carries stays near 0.15 ns.
Xbit0inv code0 vss bit0inv vdd vss dac_nor2
Xbit0buf bit0inv bit0buf vdd vss dac_inv
Xbit0select bit0buf vss vss bit0n vdd vss dac_aoi21
Xbit1inv code1 vss bit1inv vdd vss dac_nor2
Xbit1buf bit1inv bit1buf vdd vss dac_inv
Xbit1select bit1buf vss vss bit1n vdd vss dac_aoi21
Xbit2inv code2 vss bit2inv vdd vss dac_nor2
Xbit2buf bit2inv bit2buf vdd vss dac_inv
Xbit2select bit2buf vss vss bit2n vdd vss dac_aoi21
Xbit3inv code3 vss bit3inv vdd vss dac_nor2
Xbit3buf bit3inv bit3buf vdd vss dac_inv
Xbit3select bit3buf vss vss bit3n vdd vss dac_aoi21

* drivers
Xdrive1 select1n out1 dump1 vdd vlow vss dac_driver ; default drive 2 for 16 units
Xdrive2 select2n out2 dump2 vdd vlow vss dac_driver
Xdrive3 select3n out3 dump3 vdd vlow vss dac_driver
Xdrive4 select4n out4 dump4 vdd vlow vss dac_driver
Xdrive5 select5n out5 dump5 vdd vlow vss dac_driver
Xdrive6 select6n out6 dump6 vdd vlow vss dac_driver
Xdrive7 select7n out7 dump7 vdd vlow vss dac_driver
Xdrive8 select8n out8 dump8 vdd vlow vss dac_driver
Xdrive9 select9n out9 dump9 vdd vlow vss dac_driver
Xdrive10 select10n out10 dump10 vdd vlow vss dac_driver
Xdrive11 select11n out11 dump11 vdd vlow vss dac_driver
Xdrive12 select12n out12 dump12 vdd vlow vss dac_driver
Xdrive13 select13n out13 dump13 vdd vlow vss dac_driver
Xdrive14 select14n out14 dump14 vdd vlow vss dac_driver
Xdrive15 select15n out15 dump15 vdd vlow vss dac_driver
Xdrivebit0 bit0n outbit0 dumpbit0 vdd vlow vss dac_driver drive=1 ; smallest output stage
Xdrivebit1 bit1n outbit1 dumpbit1 vdd vlow vss dac_driver drive=1
Xdrivebit2 bit2n outbit2 dumpbit2 vdd vlow vss dac_driver drive=1
Xdrivebit3 bit3n outbit3 dumpbit3 vdd vlow vss dac_driver drive=1

* unary elements
Xunit1 vbp vbc out1 dump1 iout idump vdd dac_cell units=16 ; one instance per element
Xunit2 vbp vbc out2 dump2 iout idump vdd dac_cell units=16
Xunit3 vbp vbc out3 dump3 iout idump vdd dac_cell units=16
Xunit4 vbp vbc out4 dump4 iout idump vdd dac_cell units=16
Xunit5 vbp vbc out5 dump5 iout idump vdd dac_cell units=16
Xunit6 vbp vbc out6 dump6 iout idump vdd dac_cell units=16
Xunit7 vbp vbc out7 dump7 iout idump vdd dac_cell units=16
Xunit8 vbp vbc out8 dump8 iout idump vdd dac_cell units=16
Xunit9 vbp vbc out9 dump9 iout idump vdd dac_cell units=16
Xunit10 vbp vbc out10 dump10 iout idump vdd dac_cell units=16
Xunit11 vbp vbc out11 dump11 iout idump vdd dac_cell units=16
Xunit12 vbp vbc out12 dump12 iout idump vdd dac_cell units=16
Xunit13 vbp vbc out13 dump13 iout idump vdd dac_cell units=16
Xunit14 vbp vbc out14 dump14 iout idump vdd dac_cell units=16
Xunit15 vbp vbc out15 dump15 iout idump vdd dac_cell units=16

* binary elements
Xbit0 vbp vbc outbit0 dumpbit0 iout idump vdd dac_cell units=1
Xbit1 vbp vbc outbit1 dumpbit1 iout idump vdd dac_cell units=2
Xbit2 vbp vbc outbit2 dumpbit2 iout idump vdd dac_cell units=4
Xbit3 vbp vbc outbit3 dumpbit3 iout idump vdd dac_cell units=8

* fixed bank of 255 units
* No switch here, so the fixed bank feeds iout directly and is not disturbed
* by vlow when other elements switch.
Xfixed1 vbp vbc iout vdd dac_fixed units=16
Xfixed2 vbp vbc iout vdd dac_fixed units=16
Xfixed3 vbp vbc iout vdd dac_fixed units=16
Xfixed4 vbp vbc iout vdd dac_fixed units=16
Xfixed5 vbp vbc iout vdd dac_fixed units=16
Xfixed6 vbp vbc iout vdd dac_fixed units=16
Xfixed7 vbp vbc iout vdd dac_fixed units=16
Xfixed8 vbp vbc iout vdd dac_fixed units=16
Xfixed9 vbp vbc iout vdd dac_fixed units=16
Xfixed10 vbp vbc iout vdd dac_fixed units=16
Xfixed11 vbp vbc iout vdd dac_fixed units=16
Xfixed12 vbp vbc iout vdd dac_fixed units=16
Xfixed13 vbp vbc iout vdd dac_fixed units=16
Xfixed14 vbp vbc iout vdd dac_fixed units=16
Xfixed15 vbp vbc iout vdd dac_fixed units=16
Xfixed16 vbp vbc iout vdd dac_fixed units=8
Xfixed17 vbp vbc iout vdd dac_fixed units=4
Xfixed18 vbp vbc iout vdd dac_fixed units=2
Xfixed19 vbp vbc iout vdd dac_fixed units=1

Cwout iout vss 200f ; estimated wire
Cwdump idump vss 200f ; estimated wire

.ends dac

* steering element of one or more units
.subckt dac_cell vbp vbc gout gdump iout idump vdd units=1
XMsource drain vbp vdd vdd sg13_lv_pmos w=5u l=6u m={units} ; 0.65 % unit sigma, vdsat 0.13 V at slow
XMcascode steer vbc drain vdd sg13_lv_pmos w=4u l=0.5u m={units} ; weak inversion for a 0.1 V vdsat
XMout iout gout steer vdd sg13_lv_pmos w=1u l=0.13u m={units} ; small gate charge into vlow
XMdump idump gdump steer vdd sg13_lv_pmos w=1u l=0.13u m={units}
.ends dac_cell

* fixed element, same source and cascode
.subckt dac_fixed vbp vbc iout vdd units=1
XMsource drain vbp vdd vdd sg13_lv_pmos w=5u l=6u m={units}
XMcascode iout vbc drain vdd sg13_lv_pmos w=4u l=0.5u m={units}
.ends dac_fixed

* in low steers the element to idump
.subckt dac_driver in gout gdump vdd vlow vss drive=2
* true and complement
XMinvp true in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinvn true in vss vss sg13_lv_nmos w=1u l=0.13u
XMpassp delayed vss in vdd sg13_lv_pmos w=2u l=0.13u ; always on, matches the inverter delay
XMpassn delayed vdd in vss sg13_lv_nmos w=1u l=0.13u

* output stages from vdd to vlow
* Weak pull-ups turn a switch off later than the other one turns on, so the
* element current is never interrupted.
XMoutp gout delayed vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={drive} ; weak, also limits crowbar into vlow
XMoutn gout delayed vlow vss sg13_lv_nmos w=0.5u l=0.13u m={drive}
XMdumpp gdump true vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={drive}
XMdumpn gdump true vlow vss sg13_lv_nmos w=0.5u l=0.13u m={drive}
Cwout gout vss 5f ; estimated wire
Cwdump gdump vss 5f ; estimated wire
.ends dac_driver

* logic gates, minimum length
.subckt dac_inv in out vdd vss
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ; sized for the predecode fanout of seven
XMn out in vss vss sg13_lv_nmos w=2u l=0.13u
.ends dac_inv

.subckt dac_nor2 a b out vdd vss
XMpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMpb out b mid vdd sg13_lv_pmos w=2u l=0.13u
XMna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dac_nor2

.subckt dac_nand2 a b out vdd vss
XMpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMna out a mid vss sg13_lv_nmos w=1u l=0.13u
XMnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends dac_nand2

* out = not (a or (b and c))
.subckt dac_aoi21 a b c out vdd vss
XMpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMpb out b mid vdd sg13_lv_pmos w=2u l=0.13u
XMpc out c mid vdd sg13_lv_pmos w=2u l=0.13u
XMna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnb out b series vss sg13_lv_nmos w=1u l=0.13u
XMnc series c vss vss sg13_lv_nmos w=1u l=0.13u
.ends dac_aoi21
