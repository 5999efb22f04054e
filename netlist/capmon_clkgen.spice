* capmon two-phase clock generator
.subckt capmon_clkgen VDD VSS CLK PH1 PH1B PH2 PH2B

* invert the reference
xmn_in clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_in clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, minimum

* gate phase 1
* Each NAND takes the other phase's PHB output rather than an inner node,
* so the drivers and their load lie inside the non-overlap.
xmn_nand1a gate1 CLK nand1_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmn_nand1b nand1_mid PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_nand1a gate1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_nand1b gate1 PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum

* delay phase 1
* The pull-up of delay1a and the pull-down of delay1b are long, because only those
* edges lie on the path from the end of one phase to the start of the other. The
* opposite devices stay minimum to keep the phase end fast and the gate load small.
xmn_delay1a delay1a gate1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_delay1a delay1a gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, long L sets the non-overlap
xmn_delay1b delay1b delay1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, long L sets the non-overlap
xmp_delay1b delay1b delay1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmn_pre1a pre1a delay1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, drives one output stage
xmp_pre1a pre1a delay1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, drives one output stage
xmn_pre1b pre1b pre1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, drives one output stage
xmp_pre1b pre1b pre1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, drives one output stage

* drive phase 1 outputs
* PHB is taken one inverter earlier than PH, so it leads PH by about 100 ps at tt.
xmn_out1 PH1 pre1b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic, edges under 200 ps into 15 fF
xmp_out1 PH1 pre1b VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ logic, edges under 200 ps into 15 fF
xmn_out1b PH1B pre1a VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic, edges under 200 ps into 15 fF
xmp_out1b PH1B pre1a VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ logic, edges under 200 ps into 15 fF

* gate phase 2
xmn_nand2a gate2 clkb nand2_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmn_nand2b nand2_mid PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_nand2a gate2 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_nand2b gate2 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum

* delay phase 2
xmn_delay2a delay2a gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmp_delay2a delay2a gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, long L sets the non-overlap
xmn_delay2b delay2b delay2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, long L sets the non-overlap
xmp_delay2b delay2b delay2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum
xmn_pre2a pre2a delay2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, drives one output stage
xmp_pre2a pre2a delay2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, drives one output stage
xmn_pre2b pre2b pre2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, drives one output stage
xmp_pre2b pre2b pre2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, drives one output stage

* drive phase 2 outputs
xmn_out2 PH2 pre2b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic, edges under 200 ps into 15 fF
xmp_out2 PH2 pre2b VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ logic, edges under 200 ps into 15 fF
xmn_out2b PH2B pre2a VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ logic, edges under 200 ps into 15 fF
xmp_out2b PH2B pre2a VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ logic, edges under 200 ps into 15 fF

.ends capmon_clkgen
