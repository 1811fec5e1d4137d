* a 470 ohm resistor in the pins of a switch cell, written here as the switch sweep's known answer
.subckt resistor_switch VDD VSS A B CLK
r1 A B 470
.ends
