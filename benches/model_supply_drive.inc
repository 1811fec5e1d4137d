* model bench drive of the supply-edge positions, written by python3 -m maisa.drive
* 26 cycles; cases are marked by v(cases)
.csparam stop_time=2600e-9
vsquare square 0 pwl(
+ 0n -0.0500 1251.4n -0.0500 1252.4n 0.0500 1319.5n 0.0500 1320.5n -0.0500 1456.4n -0.0500
+ 1457.4n 0.0500 1519.5n 0.0500 1520.5n -0.0500 1661.4n -0.0500 1662.4n 0.0500 1719.5n 0.0500
+ 1720.5n -0.0500 1871.4n -0.0500 1872.4n 0.0500 1919.5n 0.0500 1920.5n -0.0500 2081.4n -0.0500
+ 2082.4n 0.0500 2119.5n 0.0500 2120.5n -0.0500 2291.4n -0.0500 2292.4n 0.0500 2319.5n 0.0500
+ 2320.5n -0.0500 2495.4n -0.0500 2496.4n 0.0500)
vinp vinp 0 pwl(
+ 0n 1.0500 70n 1.0500 71n 0.6500 170n 0.6500 171n 1.0500 270n 1.0500
+ 271n 0.6500 370n 0.6500 371n 1.0500 470n 1.0500 471n 0.6500 570n 0.6500
+ 571n 1.0500 670n 1.0500 671n 0.6500 770n 0.6500 771n 1.0500 870n 1.0500
+ 871n 0.6500 970n 0.6500 971n 1.0500 1070n 1.0500 1071n 0.6500 1170n 0.6500
+ 1171n 1.0500 1270n 1.0500 1271n 0.6500 1370n 0.6500 1371n 1.0500 1470n 1.0500
+ 1471n 0.6500 1570n 0.6500 1571n 1.0500 1670n 1.0500 1671n 0.6500 1770n 0.6500
+ 1771n 1.0500 1870n 1.0500 1871n 0.6500 1970n 0.6500 1971n 1.0500 2070n 1.0500
+ 2071n 0.6500 2170n 0.6500 2171n 1.0500 2270n 1.0500 2271n 0.6500 2370n 0.6500
+ 2371n 1.0500 2470n 1.0500 2471n 0.6500)
vinn vinn 0 pwl(
+ 0n 0.6500 70n 0.6500 71n 1.0500 170n 1.0500 171n 0.6500 270n 0.6500
+ 271n 1.0500 370n 1.0500 371n 0.6500 470n 0.6500 471n 1.0500 570n 1.0500
+ 571n 0.6500 670n 0.6500 671n 1.0500 770n 1.0500 771n 0.6500 870n 0.6500
+ 871n 1.0500 970n 1.0500 971n 0.6500 1070n 0.6500 1071n 1.0500 1170n 1.0500
+ 1171n 0.6500 1270n 0.6500 1271n 1.0500 1370n 1.0500 1371n 0.6500 1470n 0.6500
+ 1471n 1.0500 1570n 1.0500 1571n 0.6500 1670n 0.6500 1671n 1.0500 1770n 1.0500
+ 1771n 0.6500 1870n 0.6500 1871n 1.0500 1970n 1.0500 1971n 0.6500 2070n 0.6500
+ 2071n 1.0500 2170n 1.0500 2171n 0.6500 2270n 0.6500 2271n 1.0500 2370n 1.0500
+ 2371n 0.6500 2470n 0.6500 2471n 1.0500)
vcases cases 0 pwl(
+ 0n 0.0000 1205n 0.0000 1206n 1.0000 1260n 1.0000 1261n 0.0000 1405n 0.0000
+ 1406n 1.0000 1460n 1.0000 1461n 0.0000 1605n 0.0000 1606n 1.0000 1660n 1.0000
+ 1661n 0.0000 1805n 0.0000 1806n 1.0000 1860n 1.0000 1861n 0.0000 2005n 0.0000
+ 2006n 1.0000 2060n 1.0000 2061n 0.0000 2205n 0.0000 2206n 1.0000 2260n 1.0000
+ 2261n 0.0000 2405n 0.0000 2406n 1.0000 2460n 1.0000 2461n 0.0000)
