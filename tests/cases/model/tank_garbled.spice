* tank_garbled.spice  line model whose inductance is not in nH
.subckt tank_line TP TN VDD VSS
.param lhalf = 209.4p
L1 TP VDD {lhalf}
L2 TN VDD {lhalf}
.ends tank_line
