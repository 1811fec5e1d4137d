* the converter's 1 pF array per side on OUTP and OUTN; its fixed-potential switch is an NMOS
* driven by P2E itself, so the converter samples as P2E starts to fall (800 ohm at ss_cold)
xarrp topp outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xarrn topn outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xsarp topp p2e vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xsarn topn p2e vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwtopp topp 0 15f
cwtopn topn 0 15f
