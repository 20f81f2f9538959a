* porspread delay line

* current-starved inverter
.subckt delay_line_inverter in out nstarve pstarve vdd vss
XMpstarve ptop pstarve vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; high overdrive for low gm/I, small ptop charge
XMpswitch out in ptop vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 ; sized to center rise and fall
XMnswitch out in nbottom vss sg13_lv_nmos w=8u l=0.13u ng=4 ; small drop at 390 uA
XMnstarve nbottom nstarve vss vss sg13_lv_nmos w=48u l=1u ng=24 ; twice the bias diode
.ends delay_line_inverter

* one differential cell
.subckt delay_line_cell inp inn outp outn nstarve pstarve vdd vss
Xp inp outp nstarve pstarve vdd vss delay_line_inverter
Xn inn outn nstarve pstarve vdd vss delay_line_inverter

* keeper at a quarter of the main current
XMkeeper_pstarve ktop pstarve vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; quarter of main starve
XMkeeper_p_outp outp outn ktop vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_p_outn outn outp ktop vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_n_outp outp outn kbottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_n_outn outn outp kbottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of main switch
XMkeeper_nstarve kbottom nstarve vss vss sg13_lv_nmos w=12u l=1u ng=6 ; quarter of main starve

* node load
XCloadp outp vss cap_cmim w=8.55u l=8.55u ; 4.47 ns range at tt, word 8
XCloadn outn vss cap_cmim w=8.55u l=8.55u ; 4.47 ns range at tt, word 8
.ends delay_line_cell

.subckt delay_line_bias iout idump nstarve pstarve vdd vss

* bias and dump diodes
XMbias iout iout vss vss sg13_lv_nmos w=24u l=1u ng=12 ; 0.53 V at 212 uA, slow 0 C
XMdump idump idump vss vss sg13_lv_nmos w=12u l=1u ng=6 ; half the bias diode, for the dump switch headroom at code 255

* PMOS bias copy
* A plain copy of iout into a PMOS diode. It replaces a trim loop whose noise was
* most of the jitter figure. Duty and skew hold without it at every corner and code.
XMcopy pdiode iout vss vss sg13_lv_nmos w=48u l=1u ng=24 ; twice the bias diode, halves the copy's relative noise
XMpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=37u l=0.5u ng=8 ; PMOS current a little above NMOS, centres rise and fall at the output

* bias filters
* Both time constants count the starving gates and match within 6 % at every
* corner and code, 93 to 132 ns from the diode node to the gates. Two capacitors a rail halve
* the resistors' kT/C noise power, which the jitter estimate charges to the bias.
XRn iout nstarve vss rppd w=2u l=18u b=0 ; 2.4 kohm
XCn1 nstarve vss cap_cmim w=100u l=100u ; 15 pF
XCn2 nstarve vss cap_cmim w=100u l=100u ; 15 pF
XRp pdiode pstarve vss rppd w=2u l=22u b=0 ; 3.0 kohm, same time constant as the NMOS side
XCp1 pstarve vdd cap_cmim w=100u l=100u ; to vdd, follows supply
XCp2 pstarve vdd cap_cmim w=100u l=100u ; to vdd, follows supply
.ends delay_line_bias

.subckt delay_line ckp ckn iout idump dp dn vdd vss

* bias diodes, PMOS copy and filters
Xbias iout idump nstarve pstarve vdd vss delay_line_bias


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
