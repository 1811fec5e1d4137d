* model bench drive of the transistor stage's steps, written by python3 -m maisa.drive
* 18 cycles, the last two with 999 ns amplify phases; cases are marked by v(cases)
.csparam stop_time=3708e-9
vp1 p1_drv 0 pwl(
+ 0n {vdd} 49.8n {vdd} 50n 0.0000 99.8n 0.0000 100n {vdd} 149.8n {vdd}
+ 150n 0.0000 199.8n 0.0000 200n {vdd} 249.8n {vdd} 250n 0.0000 299.8n 0.0000
+ 300n {vdd} 349.8n {vdd} 350n 0.0000 399.8n 0.0000 400n {vdd} 449.8n {vdd}
+ 450n 0.0000 499.8n 0.0000 500n {vdd} 549.8n {vdd} 550n 0.0000 599.8n 0.0000
+ 600n {vdd} 649.8n {vdd} 650n 0.0000 699.8n 0.0000 700n {vdd} 749.8n {vdd}
+ 750n 0.0000 799.8n 0.0000 800n {vdd} 849.8n {vdd} 850n 0.0000 899.8n 0.0000
+ 900n {vdd} 949.8n {vdd} 950n 0.0000 999.8n 0.0000 1000n {vdd} 1049.8n {vdd}
+ 1050n 0.0000 1099.8n 0.0000 1100n {vdd} 1149.8n {vdd} 1150n 0.0000 1199.8n 0.0000
+ 1200n {vdd} 1249.8n {vdd} 1250n 0.0000 1299.8n 0.0000 1300n {vdd} 1349.8n {vdd}
+ 1350n 0.0000 1399.8n 0.0000 1400n {vdd} 1449.8n {vdd} 1450n 0.0000 1499.8n 0.0000
+ 1500n {vdd} 1549.8n {vdd} 1550n 0.0000 1599.8n 0.0000 1600n {vdd} 1649.8n {vdd}
+ 1650n 0.0000 2653.8n 0.0000 2654n {vdd} 2703.8n {vdd} 2704n 0.0000)
vp1e p1e_drv 0 pwl(
+ 0n {vdd} 49.3n {vdd} 49.5n 0.0000 99.8n 0.0000 100n {vdd} 149.3n {vdd}
+ 149.5n 0.0000 199.8n 0.0000 200n {vdd} 249.3n {vdd} 249.5n 0.0000 299.8n 0.0000
+ 300n {vdd} 349.3n {vdd} 349.5n 0.0000 399.8n 0.0000 400n {vdd} 449.3n {vdd}
+ 449.5n 0.0000 499.8n 0.0000 500n {vdd} 549.3n {vdd} 549.5n 0.0000 599.8n 0.0000
+ 600n {vdd} 649.3n {vdd} 649.5n 0.0000 699.8n 0.0000 700n {vdd} 749.3n {vdd}
+ 749.5n 0.0000 799.8n 0.0000 800n {vdd} 849.3n {vdd} 849.5n 0.0000 899.8n 0.0000
+ 900n {vdd} 949.3n {vdd} 949.5n 0.0000 999.8n 0.0000 1000n {vdd} 1049.3n {vdd}
+ 1049.5n 0.0000 1099.8n 0.0000 1100n {vdd} 1149.3n {vdd} 1149.5n 0.0000 1199.8n 0.0000
+ 1200n {vdd} 1249.3n {vdd} 1249.5n 0.0000 1299.8n 0.0000 1300n {vdd} 1349.3n {vdd}
+ 1349.5n 0.0000 1399.8n 0.0000 1400n {vdd} 1449.3n {vdd} 1449.5n 0.0000 1499.8n 0.0000
+ 1500n {vdd} 1549.3n {vdd} 1549.5n 0.0000 1599.8n 0.0000 1600n {vdd} 1649.3n {vdd}
+ 1649.5n 0.0000 2653.8n 0.0000 2654n {vdd} 2703.3n {vdd} 2703.5n 0.0000)
vp2 p2_drv 0 pwl(
+ 0n 0.0000 51.8n 0.0000 52n {vdd} 97.3n {vdd} 97.5n 0.0000 151.8n 0.0000
+ 152n {vdd} 197.3n {vdd} 197.5n 0.0000 251.8n 0.0000 252n {vdd} 297.3n {vdd}
+ 297.5n 0.0000 351.8n 0.0000 352n {vdd} 397.3n {vdd} 397.5n 0.0000 451.8n 0.0000
+ 452n {vdd} 497.3n {vdd} 497.5n 0.0000 551.8n 0.0000 552n {vdd} 597.3n {vdd}
+ 597.5n 0.0000 651.8n 0.0000 652n {vdd} 697.3n {vdd} 697.5n 0.0000 751.8n 0.0000
+ 752n {vdd} 797.3n {vdd} 797.5n 0.0000 851.8n 0.0000 852n {vdd} 897.3n {vdd}
+ 897.5n 0.0000 951.8n 0.0000 952n {vdd} 997.3n {vdd} 997.5n 0.0000 1051.8n 0.0000
+ 1052n {vdd} 1097.3n {vdd} 1097.5n 0.0000 1151.8n 0.0000 1152n {vdd} 1197.3n {vdd}
+ 1197.5n 0.0000 1251.8n 0.0000 1252n {vdd} 1297.3n {vdd} 1297.5n 0.0000 1351.8n 0.0000
+ 1352n {vdd} 1397.3n {vdd} 1397.5n 0.0000 1451.8n 0.0000 1452n {vdd} 1497.3n {vdd}
+ 1497.5n 0.0000 1551.8n 0.0000 1552n {vdd} 1597.3n {vdd} 1597.5n 0.0000 1651.8n 0.0000
+ 1652n {vdd} 2651.3n {vdd} 2651.5n 0.0000 2705.8n 0.0000 2706n {vdd} 3705.3n {vdd}
+ 3705.5n 0.0000)
vp2e p2e_drv 0 pwl(
+ 0n 0.0000 51.8n 0.0000 52n {vdd} 96.8n {vdd} 97n 0.0000 151.8n 0.0000
+ 152n {vdd} 196.8n {vdd} 197n 0.0000 251.8n 0.0000 252n {vdd} 296.8n {vdd}
+ 297n 0.0000 351.8n 0.0000 352n {vdd} 396.8n {vdd} 397n 0.0000 451.8n 0.0000
+ 452n {vdd} 496.8n {vdd} 497n 0.0000 551.8n 0.0000 552n {vdd} 596.8n {vdd}
+ 597n 0.0000 651.8n 0.0000 652n {vdd} 696.8n {vdd} 697n 0.0000 751.8n 0.0000
+ 752n {vdd} 796.8n {vdd} 797n 0.0000 851.8n 0.0000 852n {vdd} 896.8n {vdd}
+ 897n 0.0000 951.8n 0.0000 952n {vdd} 996.8n {vdd} 997n 0.0000 1051.8n 0.0000
+ 1052n {vdd} 1096.8n {vdd} 1097n 0.0000 1151.8n 0.0000 1152n {vdd} 1196.8n {vdd}
+ 1197n 0.0000 1251.8n 0.0000 1252n {vdd} 1296.8n {vdd} 1297n 0.0000 1351.8n 0.0000
+ 1352n {vdd} 1396.8n {vdd} 1397n 0.0000 1451.8n 0.0000 1452n {vdd} 1496.8n {vdd}
+ 1497n 0.0000 1551.8n 0.0000 1552n {vdd} 1596.8n {vdd} 1597n 0.0000 1651.8n 0.0000
+ 1652n {vdd} 2650.8n {vdd} 2651n 0.0000 2705.8n 0.0000 2706n {vdd} 3704.8n {vdd}
+ 3705n 0.0000)
vinp vinp 0 pwl(
+ 0n 1.0500 70n 1.0500 71n 0.6500 170n 0.6500 171n 1.0500 270n 1.0500
+ 271n 0.6500 370n 0.6500 371n 1.0500 470n 1.0500 471n 0.6500 570n 0.6500
+ 571n 1.0500 670n 1.0500 671n 0.6500 770n 0.6500 771n 1.0500 870n 1.0500
+ 871n 0.6500 970n 0.6500 971n 1.0500 1070n 1.0500 1071n 0.6500 1170n 0.6500
+ 1171n 1.0500 1270n 1.0500 1271n 0.6500 1370n 0.6500 1371n 0.8500 1470n 0.8500
+ 1471n 0.6500 1570n 0.6500 1571n 1.0500 1670n 1.0500 1671n 0.6500)
vinn vinn 0 pwl(
+ 0n 0.6500 70n 0.6500 71n 1.0500 170n 1.0500 171n 0.6500 270n 0.6500
+ 271n 1.0500 370n 1.0500 371n 0.6500 470n 0.6500 471n 1.0500 570n 1.0500
+ 571n 0.6500 670n 0.6500 671n 1.0500 770n 1.0500 771n 0.6500 870n 0.6500
+ 871n 1.0500 970n 1.0500 971n 0.6500 1070n 0.6500 1071n 1.0500 1170n 1.0500
+ 1171n 0.6500 1270n 0.6500 1271n 1.0500 1370n 1.0500 1371n 0.8500 1470n 0.8500
+ 1471n 1.0500 1570n 1.0500 1571n 0.6500 1670n 0.6500 1671n 1.0500)
vcases cases 0 pwl(
+ 0n 0.0000 1205n 0.0000 1206n 1.0000 1260n 1.0000 1261n 0.0000 1305n 0.0000
+ 1306n 1.0000 1360n 1.0000 1361n 0.0000 1405n 0.0000 1406n 1.0000 1460n 1.0000
+ 1461n 0.0000)
