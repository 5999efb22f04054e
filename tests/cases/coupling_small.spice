* capmon_core coupling, small flat extraction with known line differences
.subckt capmon_core VDD VSS PH1 PH1B PH2 PH2B SEL VBP VBN
X15 xpair_t1 VSS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X17 xpair_t2 VSS sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X6 xpair_x xpair_selb_i xpair_t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X46 xpair_t2 xpair_sel_i xpair_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 PH2B xpair_t1 1e-17
C1 xpair_t2 PH2B 20a
C2 PH2B xpair_t2__2 0.01f
C3 PH1 xpair_t1 5e-18
C4 xpair_sel_i xpair_t1 3.5e-16
C5 xpair_t2 xpair_sel_i 340aF
C6 xpair_t1 xpair_selb_i 3.4e-16
C7 xpair_selb_i xpair_t2 0.352fF
C8 PH1B PH2B 83a
C9 VSS xpair_t1 11.2f
C10 xpair_t2 VSS 11.3f
.ends capmon_core
