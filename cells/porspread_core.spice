* porspread analog core: the five blocks of the macro, code from the generator
.subckt porspread_core clk_in clk_out clk_logic iref trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vddd vss

xinput clk_in ckp ckn clk_logic vdd vddd vss input_buffer

xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd vss ref_mirror

xdac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout idump vdd vss dac

xline ckp ckn iout idump dp dn vdd vss delay_line

xoutput dp dn clk_out vdd vss output_stage

* estimated wire between blocks
Cwckp ckp vss 8f
Cwckn ckn vss 8f
Cwiout iout vss 15f
Cwdp dp vss 6f
Cwdn dn vss 6f
.ends porspread_core
