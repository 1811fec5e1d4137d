* a 470 ohm resistor in the pins of a switch cell, written here as the switch sweep's known answer;
* its NMOS gate follows the clock at 0.9 of its level and its PMOS gate sits at VSS
.subckt resistor_switch VDD VSS VNW A B CLK
r1 A B 470
rtop CLK gate_n 100k
rbottom gate_n VSS 900k
rgate gate_p VSS 1k
.ends
