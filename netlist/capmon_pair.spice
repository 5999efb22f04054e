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
* The PMOS halves are wider than minimum. At minimum size each had 15 kOhm at ss_cold and
* left the plate 1% short of its final voltage at the end of each phase, so the threshold
* mismatch between the two gates read as offset. L is 0.18 so that the gate that is off
* leaks 0.1 nA at ff_hot, against 0.5 nA at minimum size.
xmt1n T1 SELB_I X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half idle, X stays near VDD
xmt1p T1 SEL_I X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 4.7 kOhm at tt and 6.3 kOhm at ss_cold
xmt2n T2 SEL_I X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half idle, X stays near VDD
xmt2p T2 SELB_I X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 4.7 kOhm at tt and 6.3 kOhm at ss_cold

* park the idle plate at VDD
* A plate left floating behind its open gate leaks towards X for tens of microseconds at
* ff_hot, and that leakage is charge C does not set. Held at VDD it matches X in PH1.
* The park device of the selected plate is off and leaks into it in PH2. At minimum length
* that leakage was 0.5 nA at ff_hot, and its mismatch between the sides read as offset.
xmk1 T1 SELB_I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, long for low leakage
xmk2 T2 SEL_I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, long for low leakage

* phase switches
xmp1 X PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 9 kOhm at tt and 12 kOhm at ss_cold
xmp2 X PH2B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 10 kOhm at tt and 15 kOhm at ss_cold

.ends capmon_pair
