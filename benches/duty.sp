porspread duty cycle at a held code

.include benches/fixture.spice

* trim word 8 and the held code as logic levels
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vddd}
Vcode0 code0 0 {vddd*(code-2*floor(code/2))}
Vcode1 code1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vcode5 code5 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vcode6 code6 0 {vddd*(floor(code/64)-2*floor(code/128))}
Vcode7 code7 0 {vddd*(floor(code/128))}

xcore clk_in clk_out clk_logic iref trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vddd 0 porspread_core
Clogic clk_logic 0 60f

.include cells/porspread_core.spice

* same accuracy settings as the command benches (porspread/macro.py)
.options method=gear reltol=1e-3 trtol=30
.save v(clk_in) v(clk_out) v(tree)
.tran 100p 90n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata duty.txt v(clk_in) v(clk_out) v(tree)
echo run done
.endc
.end
