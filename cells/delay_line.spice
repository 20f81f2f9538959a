* porspread delay line

* current-starved inverter
.subckt delay_line_inverter in out nstarve pstarve vdd vss
XMpstarve ptop pstarve vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 ; wide for slow 1.08 V headroom
XMpswitch out in ptop vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 ; sized to center rise and fall
XMnswitch out in nbottom vss sg13_lv_nmos w=8u l=0.13u ng=4 ; small drop at 390 uA
XMnstarve nbottom nstarve vss vss sg13_lv_nmos w=48u l=1u ng=24 ; twice the bias diode
.ends delay_line_inverter

* one differential cell
.subckt delay_line_cell inp inn outp outn nstarve pstarve vdd vss
Xp inp outp nstarve pstarve vdd vss delay_line_inverter
Xn inn outn nstarve pstarve vdd vss delay_line_inverter

* keeper at a quarter of the main current
XMkeeper_pstarve ktop pstarve vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; quarter of main starve
XMkeeper_p_outp outp outn ktop vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_p_outn outn outp ktop vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_n_outp outp outn kbottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_n_outn outn outp kbottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_nstarve kbottom nstarve vss vss sg13_lv_nmos w=12u l=1u ng=6 ; quarter of main starve

* node load
XCloadp outp vss cap_cmim w=8.6u l=8.6u ; sets 5.0 ns range at tt
XCloadn outn vss cap_cmim w=8.6u l=8.6u ; sets 5.0 ns range at tt
Cwoutp outp vss 4f ; estimated wire
Cwoutn outn vss 4f ; estimated wire
.ends delay_line_cell

.subckt delay_line_bias iout idump nstarve pstarve vdd vss

* bias and dump diodes
XMbias iout iout vss vss sg13_lv_nmos w=24u l=1u ng=12 ; 0.53 V at 212 uA, slow 0 C
XMdump idump idump vss vss sg13_lv_nmos w=8u l=1u ng=4 ; one third, matches at code 128

* PMOS bias copy
* The PMOS diode carries a fixed 1/12 of iout plus a trimmed share of a 1/4 tail.
* A quarter-size replica inverter, its switches driven from 1/8 and 7/8 of vdd
* as in mid-transition, is held at vdd/2 by the trim pair. We need this because
* a plain mirror let the PMOS to NMOS current ratio move by 20 % over corners and
* codes (channel-length modulation at low overdrive), and the rising and falling
* edges moved apart with it.
XMcopy pdiode iout vss vss sg13_lv_nmos w=2u l=1u ng=1 ; fixed 1/12 of iout
XMtail tail iout vss vss sg13_lv_nmos w=6u l=1u ng=3 ; trim range 1/4 of iout
XMtrim pdiode reference tail vss sg13_lv_nmos w=16u l=0.5u ng=4 ; wide, keeps tail saturated
XMsense vdd replica tail vss sg13_lv_nmos w=16u l=0.5u ng=4 ; matches trim device
XMpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=7.3u l=0.5u ng=2 ; trim near mid-range at tt
XMreplica_pstarve replica_top pstarve vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; quarter of main starve
XMreplica_pswitch replica lower replica_top vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; quarter of main switch
XMreplica_nswitch replica upper replica_bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of main switch
XMreplica_nstarve replica_bottom nstarve vss vss sg13_lv_nmos w=12u l=1u ng=6 ; quarter of main starve

* reference taps at 7/8, 1/2 and 1/8 of vdd
XRtop vdd upper vss rppd w=0.5u l=37.5u b=0 ; 8 uA divider
XRupper upper reference vss rppd w=0.5u l=112.5u b=0 ; three times the end legs
XRlower reference lower vss rppd w=0.5u l=112.5u b=0 ; three times the end legs
XRbottom lower vss vss rppd w=0.5u l=37.5u b=0 ; 8 uA divider

* bias filters
* Both time constants count the starving gates (15 to 18 pF a rail) and come
* out between 140 and 180 ns at every corner and code.
XRn iout nstarve vss rppd w=2u l=30u b=0 ; 4 kohm
XCn nstarve vss cap_cmim w=100u l=100u ; 15 pF
XRp pdiode pstarve vss rppd w=2u l=30u b=0 ; 4 kohm, same as NMOS side
XCp pstarve vdd cap_cmim w=100u l=100u ; to vdd, follows supply
Cwiout iout vss 50f ; estimated wire
Cwidump idump vss 50f ; estimated wire
Cwpdiode pdiode vss 50f ; estimated wire
Cwnstarve nstarve vss 200f ; estimated wire
Cwpstarve pstarve vss 200f ; estimated wire
.ends delay_line_bias

.subckt delay_line ckp ckn iout idump dp dn vdd vss

* bias diodes, PMOS copy and filters
Xbias iout idump nstarve pstarve vdd vss delay_line_bias

Cwckp ckp vss 5f ; estimated wire
Cwckn ckn vss 5f ; estimated wire
Cwdp dp vss 5f ; estimated wire
Cwdn dn vss 5f ; estimated wire

* sixteen cells
X1 ckp ckn p1 n1 nstarve pstarve vdd vss delay_line_cell
X2 p1 n1 p2 n2 nstarve pstarve vdd vss delay_line_cell
X3 p2 n2 p3 n3 nstarve pstarve vdd vss delay_line_cell
X4 p3 n3 p4 n4 nstarve pstarve vdd vss delay_line_cell
X5 p4 n4 p5 n5 nstarve pstarve vdd vss delay_line_cell
X6 p5 n5 p6 n6 nstarve pstarve vdd vss delay_line_cell
X7 p6 n6 p7 n7 nstarve pstarve vdd vss delay_line_cell
X8 p7 n7 p8 n8 nstarve pstarve vdd vss delay_line_cell
X9 p8 n8 p9 n9 nstarve pstarve vdd vss delay_line_cell
X10 p9 n9 p10 n10 nstarve pstarve vdd vss delay_line_cell
X11 p10 n10 p11 n11 nstarve pstarve vdd vss delay_line_cell
X12 p11 n11 p12 n12 nstarve pstarve vdd vss delay_line_cell
X13 p12 n12 p13 n13 nstarve pstarve vdd vss delay_line_cell
X14 p13 n13 p14 n14 nstarve pstarve vdd vss delay_line_cell
X15 p14 n14 p15 n15 nstarve pstarve vdd vss delay_line_cell
X16 p15 n15 dp dn nstarve pstarve vdd vss delay_line_cell
.ends delay_line
