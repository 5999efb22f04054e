* capmon_core as a hierarchy of schematic cells
.subckt capmon_bias VDD VSS S VBP VBN
xmp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xmp2a VBN VBP S VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsa S VDD sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
xmss SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense
xmsp SU VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector
cw_su SU VSS 0.5f
.ends capmon_bias

.subckt capmon_pair VDD VSS S PH1 PH1B PH2 PH2B SEL
xmsa1 SELB_I LQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsb1 SEL_I LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a T1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF
xc1b T1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2a T2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2b T2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xmt1p T1 SEL_I X VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmt2p T2 SELB_I X VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2 X PH2B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_t1 T1 VSS 1f
cw_t2 T2 VSS 1f
.ends capmon_pair

.subckt capmon_core VDD VSS PH1 PH1B PH2 PH2B SEL VBP VBN
xbias VDD VSS S VBP VBN capmon_bias
xpair VDD VSS S PH1 PH1B PH2 PH2B SEL capmon_pair
cw_s S VSS 2f
.ends capmon_core
