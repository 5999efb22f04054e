* capmon start-up testbench
.include netlist/capmon.spice
.param vdd=1.8 ramp_us=1 clk_start_us=0
.param run_us={max(ramp_us, clk_start_us) + 6}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 chgtol=3e-16 klu
save v(pad)
let tstop = run_us * 1u
* a 0.5 ns step is fine for a 10% band and costs a fifth less than 0.2 ns
tran 0.1n $&tstop 0 0.5n
wrdata startup.dat v(pad)
echo "startup_ramp_us = $&ramp_us"
echo "startup_clk_start_us = $&clk_start_us"

* Rerun the same sample with a fast ramp and the clock from the start, for the final frequency
* A bias stuck low after one start-up sequence would otherwise read as its own final value.
echo "startup: final run"
alterparam ramp_us=0.01
alterparam clk_start_us=0
reset
tran 0.1n 10u 0 0.5n
wrdata final.dat v(pad)
.endc
.end
