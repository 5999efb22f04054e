* capmon bias core
.include capmon_bias.spice
.include capmon_pair.spice

.subckt capmon_core VDD VSS PH1 PH1B PH2 PH2B SEL VBP VBN
xbias VDD VSS S VBP VBN capmon_bias
xpair VDD VSS S PH1 PH1B PH2 PH2B SEL capmon_pair

.ends capmon_core
