* isolbox case: schematic of a core with one isolbox
.subckt core VDD VSS TP PW
XM1 TP TP VSS PW sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD1 PW VDD VSS isolbox l=44.66u w=7.96u
.ends
