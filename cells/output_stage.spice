* porspread output stage

.subckt output_stage dp dn clk_out vdd vss

* mid-rail sense
XMsense1n latch_p dp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ about 10 fF on each line output
XMsense1p latch_p dp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ 1.5x trips at vdd/2 at every corner
XMsense2n latch_n dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matched to dp side
XMsense2p latch_n dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ matched to dp side

* latch
XMlatch1n latch_p latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the sense inverter
XMlatch1p latch_p latch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ a quarter of the sense inverter
XMlatch2n latch_n latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ mirror of latch_p side
XMlatch2p latch_n latch_p vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ mirror of latch_p side

* differential first driver stage
* Whenever the sense threshold sits off vdd/2, the latch node that falls leads the one
* that rises. We buffer both latch nodes and tie the buffers with a half-strength pair,
* so drive1 switches where the two sides cross rather than at its own threshold.
XMdrive1n drive1 latch_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the latch
XMdrive1p drive1 latch_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ light load on the latch
XMcopy1n copy1 latch_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ copy of drive1
XMcopy1p copy1 latch_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ copy of drive1
XMalign1n drive1 copy1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of drive1
XMalign1p drive1 copy1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ half of drive1
XMalign2n copy1 drive1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of drive1
XMalign2p copy1 drive1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ half of drive1
XMcopy2n copy2 copy1 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 $ load copy of drive2
XMcopy2p copy2 copy1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 $ load copy of drive2

* output driver
XMdrive2n drive2 drive1 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 $ NMOS 10 % wider to even clk_out rise and fall
XMdrive2p drive2 drive1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 $ fanout 3
XMdrive3n clk_out drive2 vss vss sg13_lv_nmos w=9u l=0.13u ng=2 $ buf_16 input and 100 fF wire
XMdrive3p clk_out drive2 vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=3 $ buf_16 input and 100 fF wire

* idle pulls
* With the line unbiased, dp and dn float and the sense inverters can hold the latch off
* the rails, so 0.3 to 1.3 uA pulls dp low and dn high and clk_out sits low. The current is
* mirrored because long pull devices would load dp and dn enough to move the duty by 0.1 %.
XMbiasp bias_p bias_p vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ mirror diode for the dn pull
XMbiasr bias_p vdd bias_n vss sg13_lv_nmos w=0.15u l=10u ng=1 $ sets the pull current
XMbiasn bias_n bias_n vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ mirror diode for the dp pull
XMpulln dp bias_n vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ 1:1 copy, small drain load
XMpullp dn bias_p vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ 1:1 copy, small drain load

Cwlatchp latch_p vss 2f $ estimated wire
Cwlatchn latch_n vss 2f $ estimated wire
Cwdrive1 drive1 vss 2f $ estimated wire
Cwcopy1 copy1 vss 2f $ estimated wire
Cwdrive2 drive2 vss 2f $ estimated wire
Cwcopy2 copy2 vss 1f $ estimated wire

.ends
