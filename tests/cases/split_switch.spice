.subckt switch_sample VDD VSS A B CLK
XM1 gate_p CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM2 gate_p CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM5 B gate_p A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20
+ nf=4
XM6 A gate_n B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=6 nf=2
.ends
