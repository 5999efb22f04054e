* capmon power testbench
.include netlist/capmon.spice
.param vdd=1.8

* supplies through a small series resistance
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
vdrv drv 0 pwl(0 0 1u {vdd})
vpad vpad 0 {vdd}

* clock and select through kit buffers
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xbclk clk_src 0 0 drv drv clk sky130_fd_sc_hd__buf_2
vsel sel_src 0 0
xbsel sel_src 0 0 drv drv sel sky130_fd_sc_hd__buf_2

* macro and pad buffer into 2 pF
xdut vdd 0 clk sel out capmon
xpad out 0 0 vpad vpad pad sky130_fd_sc_hd__buf_16
cpad pad 0 2p

.control
set num_threads=1
option reltol=1e-3 chgtol=3e-16 klu
save v(vdd) i(vsup) v(pad)
tran 0.1n 8u 0 0.2n

* average over whole clock periods once settled
let supply_power = -v(vdd) * i(vsup)
meas tran power_avg avg supply_power from=6u to=8u
let power_uw = power_avg * 1e6
echo "power_uw = $&power_uw"
.endc
.end
