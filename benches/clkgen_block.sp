* capmon_clkgen block testbench

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/capmon_clkgen.spice

* feed the supply
vsupply supply 0 {vdd}
rsupply supply vdd 10
vsense vdd vdd_block 0

* drive CLK through a kit buffer
vref clk_ref 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
xbuf clk_ref 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xclkgen vdd_block 0 clk ph1 ph1b ph2 ph2b capmon_clkgen

* load the phases
cload_ph1 ph1 0 15f
cload_ph1b ph1b 0 15f
cload_ph2 ph2 0 15f
cload_ph2b ph2b 0 15f

.control
set num_threads=1
save clk ph1 ph1b ph2 ph2b vdd_block i(vsense) supply

* run past start-up
echo "running 13 clock periods"
tran 20p 261n
echo "measuring the period after 200 ns"
let half = v(supply)[0]/2

* find the edges of one period
* The window opens 1 ns before CLK rises, so every first crossing after 200 ns
* belongs to the same period. The second PH2 fall is searched from 210 ns.
meas tran ph1_fall when v(ph1)=$&half fall=1 from=200n
meas tran ph1_rise when v(ph1)=$&half rise=1 from=200n
meas tran ph2_fall when v(ph2)=$&half fall=1 from=200n
meas tran ph2_rise when v(ph2)=$&half rise=1 from=200n
meas tran ph2_fall_next when v(ph2)=$&half fall=1 from=210n
meas tran ph1b_fall when v(ph1b)=$&half fall=1 from=200n
meas tran ph1b_rise when v(ph1b)=$&half rise=1 from=200n
meas tran ph2b_fall when v(ph2b)=$&half fall=1 from=200n
meas tran ph2b_rise when v(ph2b)=$&half rise=1 from=200n

* combine non-overlaps and high times
let nonoverlap_ph12_ns = (ph2_rise - ph1_fall)*1e9
let nonoverlap_ph21_ns = (ph1_rise - ph2_fall)*1e9
let nonoverlap_phb12_ns = (ph2b_fall - ph1b_rise)*1e9
let nonoverlap_phb21_ns = (ph1b_fall - ph2b_rise)*1e9
let nonoverlap_ns = vector(4)
let nonoverlap_ns[0] = nonoverlap_ph12_ns
let nonoverlap_ns[1] = nonoverlap_ph21_ns
let nonoverlap_ns[2] = nonoverlap_phb12_ns
let nonoverlap_ns[3] = nonoverlap_phb21_ns
let nonoverlap_min_ns = vecmin(nonoverlap_ns)
let nonoverlap_max_ns = vecmax(nonoverlap_ns)
let ph1_high_ns = (ph1_fall - ph1_rise)*1e9
let ph2_high_ns = (ph2_fall_next - ph2_rise)*1e9

* find the slowest output edge
let low_level = v(supply)[0]*0.1
let high_level = v(supply)[0]*0.9
let edges = vector(8)
let index = 0
foreach node ph1 ph1b ph2 ph2b
  meas tran edge_rise trig v($node) val=$&low_level rise=1 from=200n targ v($node) val=$&high_level rise=1 from=200n
  meas tran edge_fall trig v($node) val=$&high_level fall=1 from=200n targ v($node) val=$&low_level fall=1 from=200n
  let edges[index] = edge_rise
  let edges[index+1] = edge_fall
  let index = index + 2
end
let output_edge_max_ps = vecmax(edges)*1e12

* average block power over ten periods
let block_power = v(vdd_block)*i(vsense)
meas tran power_avg avg block_power from=61n to=261n
let clkgen_power_uw = power_avg*1e6

print nonoverlap_ph12_ns nonoverlap_ph21_ns nonoverlap_phb12_ns nonoverlap_phb21_ns
print nonoverlap_min_ns nonoverlap_max_ns ph1_high_ns ph2_high_ns output_edge_max_ps clkgen_power_uw
.endc
.end
