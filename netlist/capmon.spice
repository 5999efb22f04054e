* capmon top level
* The blocks capmon_clkgen, capmon_core and capmon_ring come from their own files, which the
* testbench or the sign-off run loads ahead of this one, so that an extracted core can replace
* the schematic one.
.subckt capmon VDD VSS CLK SEL OUT
xclk VDD VSS CLK PH1 PH1B PH2 PH2B capmon_clkgen
xcore VDD VSS PH1 PH1B PH2 PH2B SEL VBP VBN capmon_core
xring VDD VSS VBP VBN OUT capmon_ring

* wire loads (estimate)
cw_ph1 PH1 VSS 8f
cw_ph1b PH1B VSS 8f
cw_ph2 PH2 VSS 8f
cw_ph2b PH2B VSS 8f
cw_vbp VBP VSS 4f
cw_vbn VBN VSS 4f
.ends capmon
