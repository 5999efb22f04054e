* capmon start-up testbench
.include netlist/capmon.spice
.param vdd=1.8 ramp_us=1 clk_start_us=0
.param run_us={max(ramp_us, clk_start_us) + 7}
.csparam run_us={run_us}
.csparam ramp_us={ramp_us}
.csparam clk_start_us={clk_start_us}

* macro under test: supply ramp and late clock
vsup sup 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup sup vdd 10
vdrv drv 0 pwl(0 0 {ramp_us*1u} {vdd})
vclk clk_src 0 pulse(0 {vdd} {clk_start_us*1u} 100p 100p 9.9n 20n)
xbclk clk_src 0 0 drv drv clk sky130_fd_sc_hd__buf_2
vsel sel_src 0 0
xbsel sel_src 0 0 drv drv sel sky130_fd_sc_hd__buf_2
xdut vdd 0 clk sel out capmon
vpad vpad 0 {vdd}
xpad out 0 0 vpad vpad pad sky130_fd_sc_hd__buf_16
cpad pad 0 2p

* reference macro, started above its operating point
* Its bias is forced high at time zero, so it settles from above with the start-up leg idle.
* Its settled frequency is the final value for the macro under test.
vrsup rsup 0 {vdd}
rrsup rsup rvdd 10
vrclk rclk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xrbclk rclk_src 0 0 rsup rsup rclk sky130_fd_sc_hd__buf_2
xrbsel sel_src 0 0 rsup rsup rsel sky130_fd_sc_hd__buf_2
xref rvdd 0 rclk rsel rout capmon
xrpad rout 0 0 vpad vpad rpad sky130_fd_sc_hd__buf_16
crpad rpad 0 2p
.ic v(xref.vbn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 chgtol=3e-16 klu
save v(pad) v(rpad)
let tstop = run_us * 1u
tran 0.1n $&tstop 0 0.2n
wrdata startup.dat v(pad) v(rpad)
echo "startup_ramp_us = $&ramp_us"
echo "startup_clk_start_us = $&clk_start_us"
.endc
.end
