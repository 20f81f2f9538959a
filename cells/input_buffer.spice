* porspread input buffer

.subckt input_buffer clk_in ckp ckn clk_logic vdd vddd vss

* input inverter
XM0n inverted clk_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ about 17 fF at the pin with the logic buffer
XM0p inverted clk_in vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 $ 2.25x evens rise and fall from clk_in

* ckp branch
* The always-on pass gate stands in for one inverter delay. Its width sets the skew
* between ckp and ckn, so it has to be resized whenever the drivers or loads change.
XMpassn inverted vdd passed vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ pulls low, sets ckp rise
XMpassp inverted vss passed vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls high, sets ckp fall
XM2pn ckp passed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 20 fF line input
XM2pp ckp passed vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x for equal edges

* ckn branch
XM1n restored inverted vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to the pass gate delay
XM1p restored inverted vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x for equal edges
XM2nn ckn restored vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as ckp driver
XM2np ckn restored vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ same as ckp driver

* phase alignment
XMalignpn ckp ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the driver, still overridden
XMalignpp ckp ckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ half the driver
XMalignnn ckn ckp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of ckp side
XMalignnp ckn ckp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of ckp side

* generator clock on vddd
XML1n logic_inverted clk_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, keeps the pin light
XML1p logic_inverted clk_in vddd vddd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ mid-rail trip
XML2n clk_logic logic_inverted vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 60 fF of flip-flop clocks
XML2p clk_logic logic_inverted vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 $ 60 fF of flip-flop clocks

Cwin clk_in vss 2f $ estimated wire
Cwinverted inverted vss 2f $ estimated wire
Cwpassed passed vss 1f $ estimated wire
Cwrestored restored vss 1f $ estimated wire
Cwlogic logic_inverted vss 1f $ estimated wire

.ends
