* ref_mirror: trimmed PMOS reference with gate filter and cascode bias for the DAC

.subckt ref_mirror iref trim0 trim1 trim2 trim3 vbp vbc vdd vss

* reference diode, 24 fixed units plus trim fingers
XMbase top iref vdd vdd sg13_lv_pmos w=5u l=6u m=24
XMtrim0 top gate0 vdd vdd sg13_lv_pmos w=5u l=6u m=1
XMtrim1 top gate1 vdd vdd sg13_lv_pmos w=5u l=6u m=2
XMtrim2 top gate2 vdd vdd sg13_lv_pmos w=5u l=6u m=4
XMtrim3 top gate3 vdd vdd sg13_lv_pmos w=5u l=6u m=8
XMcascode iref vbc top vdd sg13_lv_pmos w=4u l=0.5u m=32

* finger gate switches
Xswitch0 trim0 iref gate0 vdd vss ref_mirror_trim
Xswitch1 trim1 iref gate1 vdd vss ref_mirror_trim
Xswitch2 trim2 iref gate2 vdd vss ref_mirror_trim
Xswitch3 trim3 iref gate3 vdd vss ref_mirror_trim

* gate filter
XRfilter1 iref filter1 vss rppd w=0.5u l=240u b=0
XRfilter2 filter1 filter2 vss rppd w=0.5u l=240u b=0
XRfilter3 filter2 filter3 vss rppd w=0.5u l=240u b=0
XRfilter4 filter3 vbp vss rppd w=0.5u l=240u b=0
XCfilter vdd vbp cap_cmim w=100u l=100u

* cascode bias
XMcopybase copy iref vdd vdd sg13_lv_pmos w=5u l=6u m=6
XMcopy0 copy gate0 vdd vdd sg13_lv_pmos w=1.25u l=6u
XMcopy1 copy gate1 vdd vdd sg13_lv_pmos w=2.5u l=6u
XMcopy2 copy gate2 vdd vdd sg13_lv_pmos w=5u l=6u
XMcopy3 copy gate3 vdd vdd sg13_lv_pmos w=5u l=6u m=2
XMsinkdiode copy copy vss vss sg13_lv_nmos w=2u l=2u
XMsink bias copy vss vss sg13_lv_nmos w=2u l=2u
XMbias bias bias vdd vdd sg13_lv_pmos w=2u l=2u
XRbias1 bias bias1 vss rppd w=0.5u l=240u b=0
XRbias2 bias1 bias2 vss rppd w=0.5u l=240u b=0
XRbias3 bias2 bias3 vss rppd w=0.5u l=240u b=0
XRbias4 bias3 vbc vss rppd w=0.5u l=240u b=0
XCbias vdd vbc cap_cmim w=50u l=50u

.ends ref_mirror

.subckt ref_mirror_trim bit diode gate vdd vss
XMinvp bitn bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinvn bitn bit vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpassn gate bit diode vss sg13_lv_nmos w=0.5u l=0.13u
XMpassp gate bitn diode vdd sg13_lv_pmos w=0.5u l=0.13u
XMoff gate bit vdd vdd sg13_lv_pmos w=0.3u l=0.5u
.ends ref_mirror_trim
