porspread DAC transfer and headroom

* supplies and reference
Vvdd vdd 0 {vdd}
Iref iref 0 10u

* trim word, 8 for the transfer
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}

* code as logic levels from one swept value
Vsweep sweep 0 0
Bcode0 code0 0 v = {vdd} * (floor((v(sweep) + 0.5) / 1) - 2 * floor((v(sweep) + 0.5) / 2))
Bcode1 code1 0 v = {vdd} * (floor((v(sweep) + 0.5) / 2) - 2 * floor((v(sweep) + 0.5) / 4))
Bcode2 code2 0 v = {vdd} * (floor((v(sweep) + 0.5) / 4) - 2 * floor((v(sweep) + 0.5) / 8))
Bcode3 code3 0 v = {vdd} * (floor((v(sweep) + 0.5) / 8) - 2 * floor((v(sweep) + 0.5) / 16))
Bcode4 code4 0 v = {vdd} * (floor((v(sweep) + 0.5) / 16) - 2 * floor((v(sweep) + 0.5) / 32))
Bcode5 code5 0 v = {vdd} * (floor((v(sweep) + 0.5) / 32) - 2 * floor((v(sweep) + 0.5) / 64))
Bcode6 code6 0 v = {vdd} * (floor((v(sweep) + 0.5) / 64) - 2 * floor((v(sweep) + 0.5) / 128))
Bcode7 code7 0 v = {vdd} * (floor((v(sweep) + 0.5) / 128) - 2 * floor((v(sweep) + 0.5) / 256))

* mirror, DAC and the line's bias diodes, clocks held
xmirror iref trim0 trim1 trim2 trim3 vbp vbc vdd 0 ref_mirror
xdac code0 code1 code2 code3 code4 code5 code6 code7 vbp vbc iout_dac idump vdd 0 dac
Viout iout_dac iout 0
xline 0 vdd iout idump dp dn vdd 0 delay_line

.dc Vsweep 0 255 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata dac.txt i(viout)
let supply = v(vdd)[0]

* headroom at the trim ends and code ends
foreach word 0 15
  if $word = 0
    alter vtrim3 dc = 0
  else
    alter vtrim0 dc = $&supply
    alter vtrim1 dc = $&supply
    alter vtrim2 dc = $&supply
    alter vtrim3 dc = $&supply
  end
  foreach code 0 255
    alter vsweep dc = $code
    op
    echo "condition $word $code"
echo "headroom xunit1 source $&@n.xdac.xunit1.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit1.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit1 cascode $&@n.xdac.xunit1.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit1.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit1 out $&@n.xdac.xunit1.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit1.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit1 dump $&@n.xdac.xunit1.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit1.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit2 source $&@n.xdac.xunit2.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit2.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit2 cascode $&@n.xdac.xunit2.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit2.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit2 out $&@n.xdac.xunit2.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit2.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit2 dump $&@n.xdac.xunit2.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit2.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit3 source $&@n.xdac.xunit3.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit3.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit3 cascode $&@n.xdac.xunit3.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit3.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit3 out $&@n.xdac.xunit3.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit3.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit3 dump $&@n.xdac.xunit3.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit3.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit4 source $&@n.xdac.xunit4.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit4.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit4 cascode $&@n.xdac.xunit4.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit4.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit4 out $&@n.xdac.xunit4.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit4.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit4 dump $&@n.xdac.xunit4.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit4.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit5 source $&@n.xdac.xunit5.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit5.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit5 cascode $&@n.xdac.xunit5.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit5.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit5 out $&@n.xdac.xunit5.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit5.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit5 dump $&@n.xdac.xunit5.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit5.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit6 source $&@n.xdac.xunit6.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit6.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit6 cascode $&@n.xdac.xunit6.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit6.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit6 out $&@n.xdac.xunit6.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit6.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit6 dump $&@n.xdac.xunit6.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit6.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit7 source $&@n.xdac.xunit7.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit7.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit7 cascode $&@n.xdac.xunit7.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit7.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit7 out $&@n.xdac.xunit7.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit7.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit7 dump $&@n.xdac.xunit7.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit7.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit8 source $&@n.xdac.xunit8.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit8.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit8 cascode $&@n.xdac.xunit8.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit8.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit8 out $&@n.xdac.xunit8.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit8.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit8 dump $&@n.xdac.xunit8.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit8.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit9 source $&@n.xdac.xunit9.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit9.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit9 cascode $&@n.xdac.xunit9.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit9.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit9 out $&@n.xdac.xunit9.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit9.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit9 dump $&@n.xdac.xunit9.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit9.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit10 source $&@n.xdac.xunit10.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit10.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit10 cascode $&@n.xdac.xunit10.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit10.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit10 out $&@n.xdac.xunit10.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit10.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit10 dump $&@n.xdac.xunit10.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit10.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit11 source $&@n.xdac.xunit11.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit11.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit11 cascode $&@n.xdac.xunit11.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit11.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit11 out $&@n.xdac.xunit11.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit11.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit11 dump $&@n.xdac.xunit11.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit11.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit12 source $&@n.xdac.xunit12.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit12.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit12 cascode $&@n.xdac.xunit12.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit12.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit12 out $&@n.xdac.xunit12.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit12.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit12 dump $&@n.xdac.xunit12.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit12.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit13 source $&@n.xdac.xunit13.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit13.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit13 cascode $&@n.xdac.xunit13.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit13.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit13 out $&@n.xdac.xunit13.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit13.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit13 dump $&@n.xdac.xunit13.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit13.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit14 source $&@n.xdac.xunit14.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit14.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit14 cascode $&@n.xdac.xunit14.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit14.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit14 out $&@n.xdac.xunit14.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit14.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit14 dump $&@n.xdac.xunit14.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit14.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xunit15 source $&@n.xdac.xunit15.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xunit15.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xunit15 cascode $&@n.xdac.xunit15.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xunit15.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xunit15 out $&@n.xdac.xunit15.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xunit15.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xunit15 dump $&@n.xdac.xunit15.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xunit15.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xbit0 source $&@n.xdac.xbit0.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xbit0.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xbit0 cascode $&@n.xdac.xbit0.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xbit0.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xbit0 out $&@n.xdac.xbit0.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xbit0.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xbit0 dump $&@n.xdac.xbit0.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xbit0.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xbit1 source $&@n.xdac.xbit1.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xbit1.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xbit1 cascode $&@n.xdac.xbit1.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xbit1.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xbit1 out $&@n.xdac.xbit1.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xbit1.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xbit1 dump $&@n.xdac.xbit1.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xbit1.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xbit2 source $&@n.xdac.xbit2.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xbit2.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xbit2 cascode $&@n.xdac.xbit2.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xbit2.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xbit2 out $&@n.xdac.xbit2.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xbit2.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xbit2 dump $&@n.xdac.xbit2.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xbit2.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xbit3 source $&@n.xdac.xbit3.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xbit3.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xbit3 cascode $&@n.xdac.xbit3.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xbit3.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xbit3 out $&@n.xdac.xbit3.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xbit3.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xbit3 dump $&@n.xdac.xbit3.xmdump.nsg13_lv_pmos[vds] $&@n.xdac.xbit3.xmdump.nsg13_lv_pmos[vdss]"
echo "headroom xfixed1 source $&@n.xdac.xfixed1.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed1.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed1 cascode $&@n.xdac.xfixed1.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed1.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed1 out $&@n.xdac.xfixed1.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed1.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed2 source $&@n.xdac.xfixed2.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed2.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed2 cascode $&@n.xdac.xfixed2.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed2.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed2 out $&@n.xdac.xfixed2.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed2.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed3 source $&@n.xdac.xfixed3.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed3.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed3 cascode $&@n.xdac.xfixed3.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed3.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed3 out $&@n.xdac.xfixed3.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed3.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed4 source $&@n.xdac.xfixed4.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed4.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed4 cascode $&@n.xdac.xfixed4.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed4.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed4 out $&@n.xdac.xfixed4.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed4.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed5 source $&@n.xdac.xfixed5.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed5.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed5 cascode $&@n.xdac.xfixed5.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed5.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed5 out $&@n.xdac.xfixed5.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed5.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed6 source $&@n.xdac.xfixed6.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed6.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed6 cascode $&@n.xdac.xfixed6.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed6.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed6 out $&@n.xdac.xfixed6.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed6.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed7 source $&@n.xdac.xfixed7.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed7.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed7 cascode $&@n.xdac.xfixed7.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed7.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed7 out $&@n.xdac.xfixed7.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed7.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed8 source $&@n.xdac.xfixed8.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed8.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed8 cascode $&@n.xdac.xfixed8.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed8.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed8 out $&@n.xdac.xfixed8.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed8.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed9 source $&@n.xdac.xfixed9.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed9.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed9 cascode $&@n.xdac.xfixed9.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed9.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed9 out $&@n.xdac.xfixed9.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed9.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed10 source $&@n.xdac.xfixed10.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed10.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed10 cascode $&@n.xdac.xfixed10.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed10.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed10 out $&@n.xdac.xfixed10.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed10.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed11 source $&@n.xdac.xfixed11.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed11.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed11 cascode $&@n.xdac.xfixed11.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed11.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed11 out $&@n.xdac.xfixed11.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed11.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed12 source $&@n.xdac.xfixed12.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed12.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed12 cascode $&@n.xdac.xfixed12.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed12.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed12 out $&@n.xdac.xfixed12.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed12.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed13 source $&@n.xdac.xfixed13.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed13.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed13 cascode $&@n.xdac.xfixed13.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed13.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed13 out $&@n.xdac.xfixed13.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed13.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed14 source $&@n.xdac.xfixed14.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed14.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed14 cascode $&@n.xdac.xfixed14.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed14.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed14 out $&@n.xdac.xfixed14.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed14.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed15 source $&@n.xdac.xfixed15.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed15.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed15 cascode $&@n.xdac.xfixed15.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed15.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed15 out $&@n.xdac.xfixed15.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed15.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed16 source $&@n.xdac.xfixed16.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed16.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed16 cascode $&@n.xdac.xfixed16.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed16.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed16 out $&@n.xdac.xfixed16.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed16.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed17 source $&@n.xdac.xfixed17.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed17.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed17 cascode $&@n.xdac.xfixed17.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed17.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed17 out $&@n.xdac.xfixed17.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed17.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed18 source $&@n.xdac.xfixed18.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed18.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed18 cascode $&@n.xdac.xfixed18.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed18.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed18 out $&@n.xdac.xfixed18.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed18.xmout.nsg13_lv_pmos[vdss]"
echo "headroom xfixed19 source $&@n.xdac.xfixed19.xmsource.nsg13_lv_pmos[vds] $&@n.xdac.xfixed19.xmsource.nsg13_lv_pmos[vdss]"
echo "headroom xfixed19 cascode $&@n.xdac.xfixed19.xmcascode.nsg13_lv_pmos[vds] $&@n.xdac.xfixed19.xmcascode.nsg13_lv_pmos[vdss]"
echo "headroom xfixed19 out $&@n.xdac.xfixed19.xmout.nsg13_lv_pmos[vds] $&@n.xdac.xfixed19.xmout.nsg13_lv_pmos[vdss]"
  end
end
echo run done
.endc
.end
