* capmon switched-capacitor beta-multiplier
.subckt capmon_bias VDD VSS S VBP VBN

* K-ratio pair, K = 4
xmp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ W/L 1/6 toward strong inversion, 0.43 uA on the schematic and 0.58 uA extracted at tt; narrow, since the pair row takes no device longer than l=4.5
xmp2a VBN VBP S VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ a quarter of the current each
xmp2b VBN VBP S VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xmp2c VBN VBP S VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xmp2d VBN VBP S VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9

* NMOS mirror
xmn1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12, long for matching to the ring legs
xmn2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 12, diode

* S reservoir, split for stability
* A reservoir from S to VDD alone lets the loop gain rise to gm2/gm1 > 1 above its corner, and
* the bias then relaxes at about 0.5 MHz. The part across MP2's gate-source puts a zero in the loop.
xcsa S VDD sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 0.75 pF, ripple on S near 5 mV
xcsb S VBP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, loop zero, damping 0.8
xcp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.15 pF on VBP beside the pair's gates

* switched start-up leg
xmss SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense, copy of the bias current
xmsp SU VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long so that the sense copy wins once the bias runs
xmsi VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector, off once SU falls

.ends capmon_bias
