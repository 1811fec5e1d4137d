* the three clock phases and the converter's P2E, period 100 ns, 200 ps edges
vp1 p1_drv 0 pulse({vdd} 0 49.8n 0.2n 0.2n 49.8n 100n)
vp1e p1e_drv 0 pulse({vdd} 0 49.3n 0.2n 0.2n 50.3n 100n)
vp2 p2_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 45.3n 100n)
vp2e p2e_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 44.8n 100n)
