* dac: segmented 8-bit current-steering DAC (15 unary elements of 16 units, binary 8-4-2-1)

.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout idump vdd vss

* switch-on gate level
XMlowcopy lowcopy vbc vdd vdd sg13_lv_pmos w=2u l=2u m=8
XMlowdiode lowcopy lowcopy vss vss sg13_lv_nmos w=2u l=2u m=8
XMlowsink vlow lowcopy vss vss sg13_lv_nmos w=2u l=2u m=8
XMlow vlow vlow vdd vdd sg13_lv_pmos w=1u l=5.2u m=8
XClow vdd vlow cap_cmim w=115u l=115u

* predecode of code7..code4
Xhigh1n code7 code6 high1n vdd vss dac_nor2
Xhigh1 high1n high1 vdd vss dac_buf
Xhigh2n code7 vss high2n vdd vss dac_nor2
Xhigh2 high2n high2 vdd vss dac_buf
Xhigh3n code7 code6 high3n vdd vss dac_nand2
Xhigh3 high3n high3 vdd vss dac_buf
Xlow1n code5 code4 low1n vdd vss dac_nor2
Xlow1 low1n low1 vdd vss dac_buf
Xlow2n code5 vss low2n vdd vss dac_nor2
Xlow2 low2n low2 vdd vss dac_buf
Xlow3n code5 code4 low3n vdd vss dac_nand2
Xlow3 low3n low3 vdd vss dac_buf

* thermometer code, active low
Xtherm1 high1 vdd low1 therm1n vdd vss dac_aoi21
Xtherm2 high1 vdd low2 therm2n vdd vss dac_aoi21
Xtherm3 high1 vdd low3 therm3n vdd vss dac_aoi21
Xtherm4 high1 vss vss therm4n vdd vss dac_aoi21
Xtherm5 high2 high1 low1 therm5n vdd vss dac_aoi21
Xtherm6 high2 high1 low2 therm6n vdd vss dac_aoi21
Xtherm7 high2 high1 low3 therm7n vdd vss dac_aoi21
Xtherm8 high2 vss vss therm8n vdd vss dac_aoi21
Xtherm9 high3 high2 low1 therm9n vdd vss dac_aoi21
Xtherm10 high3 high2 low2 therm10n vdd vss dac_aoi21
Xtherm11 high3 high2 low3 therm11n vdd vss dac_aoi21
Xtherm12 high3 vss vss therm12n vdd vss dac_aoi21
Xtherm13 vss high3 low1 therm13n vdd vss dac_aoi21
Xtherm14 vss high3 low2 therm14n vdd vss dac_aoi21
Xtherm15 vss high3 low3 therm15n vdd vss dac_aoi21

* binary bits through the same three gate stages as the unary ones
Xbit0a code0 vss bit0a vdd vss dac_nor2
Xbit0b bit0a bit0b vdd vss dac_buf
Xbit0n bit0b vss vss bit0n vdd vss dac_aoi21
Xbit1a code1 vss bit1a vdd vss dac_nor2
Xbit1b bit1a bit1b vdd vss dac_buf
Xbit1n bit1b vss vss bit1n vdd vss dac_aoi21
Xbit2a code2 vss bit2a vdd vss dac_nor2
Xbit2b bit2a bit2b vdd vss dac_buf
Xbit2n bit2b vss vss bit2n vdd vss dac_aoi21
Xbit3a code3 vss bit3a vdd vss dac_nor2
Xbit3b bit3a bit3b vdd vss dac_buf
Xbit3n bit3b vss vss bit3n vdd vss dac_aoi21

* drivers
Xdrive1 therm1n out1 dump1 vdd vlow vss dac_driver
Xdrive2 therm2n out2 dump2 vdd vlow vss dac_driver
Xdrive3 therm3n out3 dump3 vdd vlow vss dac_driver
Xdrive4 therm4n out4 dump4 vdd vlow vss dac_driver
Xdrive5 therm5n out5 dump5 vdd vlow vss dac_driver
Xdrive6 therm6n out6 dump6 vdd vlow vss dac_driver
Xdrive7 therm7n out7 dump7 vdd vlow vss dac_driver
Xdrive8 therm8n out8 dump8 vdd vlow vss dac_driver
Xdrive9 therm9n out9 dump9 vdd vlow vss dac_driver
Xdrive10 therm10n out10 dump10 vdd vlow vss dac_driver
Xdrive11 therm11n out11 dump11 vdd vlow vss dac_driver
Xdrive12 therm12n out12 dump12 vdd vlow vss dac_driver
Xdrive13 therm13n out13 dump13 vdd vlow vss dac_driver
Xdrive14 therm14n out14 dump14 vdd vlow vss dac_driver
Xdrive15 therm15n out15 dump15 vdd vlow vss dac_driver
Xdrivebit0 bit0n outbit0 dumpbit0 vdd vlow vss dac_driver drive=1
Xdrivebit1 bit1n outbit1 dumpbit1 vdd vlow vss dac_driver drive=1
Xdrivebit2 bit2n outbit2 dumpbit2 vdd vlow vss dac_driver drive=1
Xdrivebit3 bit3n outbit3 dumpbit3 vdd vlow vss dac_driver drive=1

* unary elements
Xunit1 vbp vbc out1 dump1 iout idump vdd dac_cell units=16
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

.subckt dac_cell vbp vbc gout gdump iout idump vdd units=1
XMsource drain vbp vdd vdd sg13_lv_pmos w=5u l=6u m={units}
XMcascode steer vbc drain vdd sg13_lv_pmos w=4u l=0.5u m={units}
XMout iout gout steer vdd sg13_lv_pmos w=1u l=0.13u m={units}
XMdump idump gdump steer vdd sg13_lv_pmos w=1u l=0.13u m={units}
.ends dac_cell

.subckt dac_fixed vbp vbc iout vdd units=1
XMsource drain vbp vdd vdd sg13_lv_pmos w=5u l=6u m={units}
XMcascode iout vbc drain vdd sg13_lv_pmos w=4u l=0.5u m={units}
.ends dac_fixed

.subckt dac_driver in gout gdump vdd vlow vss drive=2
XMinvp true in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinvn true in vss vss sg13_lv_nmos w=1u l=0.13u
XMpassp delayed vss in vdd sg13_lv_pmos w=2u l=0.13u
XMpassn delayed vdd in vss sg13_lv_nmos w=1u l=0.13u

* outputs swing from vdd to vlow
XMoutp gout delayed vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={drive}
XMoutn gout delayed vlow vss sg13_lv_nmos w=0.5u l=0.13u m={drive}
XMdumpp gdump true vdd vdd sg13_lv_pmos w=0.3u l=0.13u m={drive}
XMdumpn gdump true vlow vss sg13_lv_nmos w=0.5u l=0.13u m={drive}
Cwout gout vss 5f ; estimated wire
Cwdump gdump vss 5f ; estimated wire
.ends dac_driver

.subckt dac_inv in out vdd vss
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dac_inv

.subckt dac_buf in out vdd vss
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
XMn out in vss vss sg13_lv_nmos w=2u l=0.13u
.ends dac_buf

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
