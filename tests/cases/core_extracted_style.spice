* capmon_core and a second cell, flat as Magic extracts them
.subckt capmon_core VDD VSS PH1 PH1B PH2 PH2B SEL VBP VBN
X0 xpair_t2 xpair_sel_i VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X6 xpair_x xpair_selb_i xpair_t1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 s PH2B xpair_x VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 xpair_t1 VSS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X17 xpair_t2 VSS
+ sky130_fd_pr__cap_mim_m3_1
* sizes on their own line
+ l=3.39 w=3.39 m=1
X19 xbias_su VBN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=16
X23 s VBP sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X26 xbias_su VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X29 xpair_t2 VSS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X30 xpair_t1 VSS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X40 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X44 s VDD sky130_fd_pr__cap_mim_m3_1 l=19.21 w=19.21
X46 xpair_t2 xpair_sel_i xpair_x VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X52 VBP xbias_su VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
Cw0 PH1B PH2B 8.306e-17
Cw1 PH2B xpair_t2 2.1e-17
Cw2 xpair_sel_i xpair_t1 3.4837e-16
Cw3 xpair_sel_i xpair_t2 3.4787e-16
Cw4 VSS xpair_t1 1.1239e-14
Cw5 VSS xpair_t2 1.12422e-14
.ends capmon_core

.subckt capmon_clkgen VDD VSS CLK PH1 PH1B PH2 PH2B
X17 PH1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X18 PH1 gate1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
.ends capmon_clkgen
