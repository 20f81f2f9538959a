* ref_mirror: trimmed reference diode and DAC bias

.subckt ref_mirror iref trim0 trim1 trim2 trim3 vbp vbc vdd vss

* reference diode
XMbase top iref vdd vdd sg13_lv_pmos w=5u l=6u m=24 ; DAC unit source, 24 of them
XMtrim0 top gate0 vdd vdd sg13_lv_pmos w=5u l=6u m=1 ; trim finger of 1 unit
XMtrim1 top gate1 vdd vdd sg13_lv_pmos w=5u l=6u m=2 ; 2 units
XMtrim2 top gate2 vdd vdd sg13_lv_pmos w=5u l=6u m=4 ; 4 units
XMtrim3 top gate3 vdd vdd sg13_lv_pmos w=5u l=6u m=8 ; 8 units
XMcascode iref vbc top vdd sg13_lv_pmos w=4u l=0.5u m=32 ; DAC cascode density at w = 8

* finger gate switches
Xswitch0 trim0 iref gate0 vdd vss ref_mirror_trim
Xswitch1 trim1 iref gate1 vdd vss ref_mirror_trim
Xswitch2 trim2 iref gate2 vdd vss ref_mirror_trim
Xswitch3 trim3 iref gate3 vdd vss ref_mirror_trim

* gate filter
* The DAC gates leak about 6 nA through this resistor, which lowers the DAC
* current by about 5 % at tt (2 to 9 % over process, under 1 % drift with
* supply and temperature). We accept it because the trim takes it out, and a
* smaller resistor would need far more capacitance for the same noise.
XRfilter1 iref filter1 vss rppd w=0.5u l=240u b=0 ; four segments, 490 kohm in all
XRfilter2 filter1 filter2 vss rppd w=0.5u l=240u b=0
XRfilter3 filter2 filter3 vss rppd w=0.5u l=240u b=0
XRfilter4 filter3 vbp vss rppd w=0.5u l=240u b=0
XCfilter vdd vbp cap_cmim w=100u l=100u ; 15 pF beside 100 pF of DAC gates, pole near 2.8 kHz

* cascode bias
* The copy repeats the trimmed diode at quarter scale, so the bias current and
* vbc stay put when the trim word changes.
XMcopybase copy iref vdd vdd sg13_lv_pmos w=5u l=6u m=6 ; quarter of the 24 units
XMcopy0 copy gate0 vdd vdd sg13_lv_pmos w=1.25u l=6u ; quarter unit
XMcopy1 copy gate1 vdd vdd sg13_lv_pmos w=2.5u l=6u ; half unit
XMcopy2 copy gate2 vdd vdd sg13_lv_pmos w=5u l=6u
XMcopy3 copy gate3 vdd vdd sg13_lv_pmos w=5u l=6u m=2
XMsinkdiode copy copy vss vss sg13_lv_nmos w=2u l=2u
XMsink bias copy vss vss sg13_lv_nmos w=2u l=2u
XMbias bias bias vdd vdd sg13_lv_pmos w=2u l=2u ; unit source vds at vdsat + 60 mV, slow, 0 C
XRbias1 bias bias1 vss rppd w=0.5u l=240u b=0 ; 490 kohm against the bias flicker noise
XRbias2 bias1 bias2 vss rppd w=0.5u l=240u b=0
XRbias3 bias2 bias3 vss rppd w=0.5u l=240u b=0
XRbias4 bias3 vbc vss rppd w=0.5u l=240u b=0
XCbias vdd vbc cap_cmim w=50u l=50u ; 3.8 pF beside the cascode gates

.ends ref_mirror

* trim bit high puts the finger in the diode, low pulls its gate to vdd
.subckt ref_mirror_trim bit diode gate vdd vss
XMinvp bitn bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinvn bitn bit vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpassn gate bit diode vss sg13_lv_nmos w=0.5u l=0.13u ; static, carries no current
XMpassp gate bitn diode vdd sg13_lv_pmos w=0.5u l=0.13u
XMoff gate bit vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; long to keep its leakage off the diode
.ends ref_mirror_trim
