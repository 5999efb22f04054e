* capmon capacitor pair under test
.subckt capmon_pair VDD VSS S PH1 PH1B PH2 PH2B SEL

* select latch, transparent in PH1
xmla1 SEL PH1 LD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmla2 SEL PH1B LD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmli1 LQB LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmli2 LQB LD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmlf1 LQ LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmlf2 LQ LQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmlk1 LQ PH1B LD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed out of PH1
xmlk2 LQ PH1 LD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed out of PH1

* equal select drivers
xmsa1 SELB_I LQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmsa2 SELB_I LQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmsb1 SEL_I LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmsb2 SEL_I LQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum

* C1 and C2, two 25 fF units each
xc1a T1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ (3.39+0.15)^2 x 2 fF/um2 = 25.06 fF
xc1b T1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2a T2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2b T2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* select gates
xmt1n T1 SELB_I X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half idle, X stays near VDD
xmt1p T1 SEL_I X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, Ron about 9 kOhm
xmt2n T2 SEL_I X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half idle, X stays near VDD
xmt2p T2 SELB_I X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, Ron about 9 kOhm

* park the idle plate at VDD
* A plate left floating behind its open gate leaks towards X for tens of microseconds at
* ff_hot, and that leakage is charge C does not set. Held at VDD it matches X in PH1.
xmk1 T1 SELB_I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xmk2 T2 SEL_I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* phase switches
xmp1 X PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 9 kOhm, about 1 ns with the select gate into 50 fF
xmp2 X PH2B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 9 kOhm, about 1 ns with the select gate into 50 fF

* wire loads (estimate)
cw_x X VSS 2f
cw_t1 T1 VSS 1f
cw_t2 T2 VSS 1f
cw_ld LD VSS 0.5f
cw_sel SEL_I VSS 1f
cw_selb SELB_I VSS 1f
.ends capmon_pair
