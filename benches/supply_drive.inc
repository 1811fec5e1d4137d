* supply bench drive, written by python3 -m maisa.drive
* 44 cycles; cases are marked by v(cases)
.csparam stop_time=4400e-9
vsquare square 0 pwl(
+ 0n -0.0500 1248.9n -0.0500 1249.9n 0.0500 1348.9n 0.0500 1349.9n -0.0500 1448.9n -0.0500
+ 1449.9n 0.0500 1648.9n 0.0500 1649.9n -0.0500 1748.9n -0.0500 1749.9n 0.0500 1848.9n 0.0500
+ 1849.9n -0.0500 2043.9n -0.0500 2044.9n 0.0500 2143.9n 0.0500 2144.9n -0.0500 2243.9n -0.0500
+ 2244.9n 0.0500 2443.9n 0.0500 2444.9n -0.0500 2543.9n -0.0500 2544.9n 0.0500 2643.9n 0.0500
+ 2644.9n -0.0500 2896.4n -0.0500 2897.4n 0.0500 2996.4n 0.0500 2997.4n -0.0500 3096.4n -0.0500
+ 3097.4n 0.0500 3296.4n 0.0500 3297.4n -0.0500 3396.4n -0.0500 3397.4n 0.0500 3496.4n 0.0500
+ 3497.4n -0.0500 3691.4n -0.0500 3692.4n 0.0500 3791.4n 0.0500 3792.4n -0.0500 3891.4n -0.0500
+ 3892.4n 0.0500 4091.4n 0.0500 4092.4n -0.0500 4191.4n -0.0500 4192.4n 0.0500 4291.4n 0.0500
+ 4292.4n -0.0500)
vinp vinp 0 pwl(
+ 0n 1.0500 70n 1.0500 71n 0.6500 170n 0.6500 171n 1.0500 270n 1.0500
+ 271n 0.6500 370n 0.6500 371n 1.0500 470n 1.0500 471n 0.6500 570n 0.6500
+ 571n 1.0500 670n 1.0500 671n 0.6500 770n 0.6500 771n 1.0500 870n 1.0500
+ 871n 0.6500 970n 0.6500 971n 1.0500 1070n 1.0500 1071n 0.6500 1170n 0.6500
+ 1171n 1.0500 1270n 1.0500 1271n 0.6500 1370n 0.6500 1371n 0.8500 1470n 0.8500
+ 1471n 0.6500 1570n 0.6500 1571n 1.0500 1670n 1.0500 1671n 0.6500 1770n 0.6500
+ 1771n 0.8500 1870n 0.8500 1871n 0.6500 1970n 0.6500 1971n 1.0500 2070n 1.0500
+ 2071n 0.6500 2170n 0.6500 2171n 0.8500 2270n 0.8500 2271n 0.6500 2370n 0.6500
+ 2371n 1.0500 2470n 1.0500 2471n 0.6500 2570n 0.6500 2571n 0.8500 2670n 0.8500
+ 2671n 0.6500 2770n 0.6500 2771n 1.0500 2870n 1.0500 2871n 0.6500 2970n 0.6500
+ 2971n 0.8500 3070n 0.8500 3071n 0.6500 3170n 0.6500 3171n 1.0500 3270n 1.0500
+ 3271n 0.6500 3370n 0.6500 3371n 0.8500 3470n 0.8500 3471n 0.6500 3570n 0.6500
+ 3571n 1.0500 3670n 1.0500 3671n 0.6500 3770n 0.6500 3771n 0.8500 3870n 0.8500
+ 3871n 0.6500 3970n 0.6500 3971n 1.0500 4070n 1.0500 4071n 0.6500 4170n 0.6500
+ 4171n 0.8500 4270n 0.8500 4271n 0.6500)
vinn vinn 0 pwl(
+ 0n 0.6500 70n 0.6500 71n 1.0500 170n 1.0500 171n 0.6500 270n 0.6500
+ 271n 1.0500 370n 1.0500 371n 0.6500 470n 0.6500 471n 1.0500 570n 1.0500
+ 571n 0.6500 670n 0.6500 671n 1.0500 770n 1.0500 771n 0.6500 870n 0.6500
+ 871n 1.0500 970n 1.0500 971n 0.6500 1070n 0.6500 1071n 1.0500 1170n 1.0500
+ 1171n 0.6500 1270n 0.6500 1271n 1.0500 1370n 1.0500 1371n 0.8500 1470n 0.8500
+ 1471n 1.0500 1570n 1.0500 1571n 0.6500 1670n 0.6500 1671n 1.0500 1770n 1.0500
+ 1771n 0.8500 1870n 0.8500 1871n 1.0500 1970n 1.0500 1971n 0.6500 2070n 0.6500
+ 2071n 1.0500 2170n 1.0500 2171n 0.8500 2270n 0.8500 2271n 1.0500 2370n 1.0500
+ 2371n 0.6500 2470n 0.6500 2471n 1.0500 2570n 1.0500 2571n 0.8500 2670n 0.8500
+ 2671n 1.0500 2770n 1.0500 2771n 0.6500 2870n 0.6500 2871n 1.0500 2970n 1.0500
+ 2971n 0.8500 3070n 0.8500 3071n 1.0500 3170n 1.0500 3171n 0.6500 3270n 0.6500
+ 3271n 1.0500 3370n 1.0500 3371n 0.8500 3470n 0.8500 3471n 1.0500 3570n 1.0500
+ 3571n 0.6500 3670n 0.6500 3671n 1.0500 3770n 1.0500 3771n 0.8500 3870n 0.8500
+ 3871n 1.0500 3970n 1.0500 3971n 0.6500 4070n 0.6500 4071n 1.0500 4170n 1.0500
+ 4171n 0.8500 4270n 0.8500 4271n 1.0500)
vcases cases 0 pwl(
+ 0n 0.0000 1205n 0.0000 1206n 1.0000 1260n 1.0000 1261n 0.0000 1305n 0.0000
+ 1306n 1.0000 1360n 1.0000 1361n 0.0000 1405n 0.0000 1406n 1.0000 1460n 1.0000
+ 1461n 0.0000 1605n 0.0000 1606n 1.0000 1660n 1.0000 1661n 0.0000 1705n 0.0000
+ 1706n 1.0000 1760n 1.0000 1761n 0.0000 1805n 0.0000 1806n 1.0000 1860n 1.0000
+ 1861n 0.0000 2005n 0.0000 2006n 1.0000 2060n 1.0000 2061n 0.0000 2105n 0.0000
+ 2106n 1.0000 2160n 1.0000 2161n 0.0000 2205n 0.0000 2206n 1.0000 2260n 1.0000
+ 2261n 0.0000 2405n 0.0000 2406n 1.0000 2460n 1.0000 2461n 0.0000 2505n 0.0000
+ 2506n 1.0000 2560n 1.0000 2561n 0.0000 2605n 0.0000 2606n 1.0000 2660n 1.0000
+ 2661n 0.0000 2805n 0.0000 2806n 1.0000 2860n 1.0000 2861n 0.0000 2905n 0.0000
+ 2906n 1.0000 2960n 1.0000 2961n 0.0000 3005n 0.0000 3006n 1.0000 3060n 1.0000
+ 3061n 0.0000 3205n 0.0000 3206n 1.0000 3260n 1.0000 3261n 0.0000 3305n 0.0000
+ 3306n 1.0000 3360n 1.0000 3361n 0.0000 3405n 0.0000 3406n 1.0000 3460n 1.0000
+ 3461n 0.0000 3605n 0.0000 3606n 1.0000 3660n 1.0000 3661n 0.0000 3705n 0.0000
+ 3706n 1.0000 3760n 1.0000 3761n 0.0000 3805n 0.0000 3806n 1.0000 3860n 1.0000
+ 3861n 0.0000 4005n 0.0000 4006n 1.0000 4060n 1.0000 4061n 0.0000 4105n 0.0000
+ 4106n 1.0000 4160n 1.0000 4161n 0.0000 4205n 0.0000 4206n 1.0000 4260n 1.0000
+ 4261n 0.0000)
