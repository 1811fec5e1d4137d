.subckt switch_sample VDD VSS VNW A B CLK
XM1 gate_p CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM5 B gate_p A VNW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4
.ends
