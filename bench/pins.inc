* Pin drive and loads shared by the macro benches
* CLKREF, EN and TRIM come through 1 kOhm with 1 ns edges; CLK and READY each drive a
* clkbuf_4 input and 20 fF.

* CLKREF
* Every deck sets tref (250 ns) and tref_delay.
vclkref clkref_src 0 pulse(0 {vdd} {tref_delay} 1n 1n {tref/2-1n} {tref})
rclkref clkref_src clkref 1k

* TRIM
vtrim5 trim5_src 0 {vdd*floor(code/32)}
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* LOADS
* The loads have their own supply, so that the macro's supply carries the macro alone.
vload vdd_load 0 {vdd}
xlclk clk 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__clkbuf_4
clclk clk 0 20f
xlrdy ready 0 0 vdd_load vdd_load ready_load sky130_fd_sc_hd__clkbuf_4
clrdy ready 0 20f
