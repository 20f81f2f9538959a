* porspread bench fixture: supplies, reference, input clock and clock-tree load

* supplies
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* 10 uA drawn out of the iref pin
Iref iref 0 10u

* 100 MHz clock through 50 ohm; a 4.9 ns top with 100 ps edges reads 50.00 %
Vclock clock_source 0 pulse(0 {vddd} 1n 100p 100p 4.9n 10n)
Rsource clock_source clk_in 50

* clock-tree root
xtree tree clk_out vddd 0 sg13g2_buf_16
Cwire clk_out 0 100f
Ctree tree 0 100f
