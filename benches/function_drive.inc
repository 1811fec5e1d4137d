* function bench drive, written by python3 -m maisa.drive
* 55 cycles; cases are marked by v(cases)
.csparam stop_time=5500e-9
vsquare square 0 pwl(
+ 0n 0.0000 2105n 0.0000 2106n -0.0500 2248.9n -0.0500 2249.9n 0.0500 2348.9n 0.0500
+ 2349.9n -0.0500 2447.9n -0.0500 2448.9n 0.0500 2547.9n 0.0500 2548.9n -0.0500 2645.9n -0.0500
+ 2646.9n 0.0500 2745.9n 0.0500 2746.9n -0.0500 2838.9n -0.0500 2839.9n 0.0500 2938.9n 0.0500
+ 2939.9n -0.0500 3096.4n -0.0500 3097.4n 0.0500 3196.4n 0.0500 3197.4n -0.0500 3295.4n -0.0500
+ 3296.4n 0.0500 3395.4n 0.0500 3396.4n -0.0500 3493.4n -0.0500 3494.4n 0.0500 3593.4n 0.0500
+ 3594.4n -0.0500 3686.4n -0.0500 3687.4n 0.0500 3786.4n 0.0500 3787.4n -0.0500 3948.9n -0.0500
+ 3949.9n 0.0500 4048.9n 0.0500 4049.9n -0.0500 4147.9n -0.0500 4148.9n 0.0500 4247.9n 0.0500
+ 4248.9n -0.0500 4345.9n -0.0500 4346.9n 0.0500 4445.9n 0.0500 4446.9n -0.0500 4538.9n -0.0500
+ 4539.9n 0.0500 4638.9n 0.0500 4639.9n -0.0500 4796.4n -0.0500 4797.4n 0.0500 4896.4n 0.0500
+ 4897.4n -0.0500 4995.4n -0.0500 4996.4n 0.0500 5095.4n 0.0500 5096.4n -0.0500 5193.4n -0.0500
+ 5194.4n 0.0500 5293.4n 0.0500 5294.4n -0.0500 5386.4n -0.0500 5387.4n 0.0500 5486.4n 0.0500
+ 5487.4n -0.0500)
vinp vinp 0 pwl(
+ 0n 0.6500 70n 0.6500 71n 1.0500 170n 1.0500 171n 0.6500 270n 0.6500
+ 271n 1.0500 370n 1.0500 371n 0.6500 470n 0.6500 471n 1.0500 570n 1.0500
+ 571n 0.6500 670n 0.6500 671n 1.0500 770n 1.0500 771n 0.6500 870n 0.6500
+ 871n 1.0500 970n 1.0500 971n 0.6500 1070n 0.6500 1071n 1.0500 1170n 1.0500
+ 1171n 0.6500 1270n 0.6500 1271n 1.0500 1370n 1.0500 1371n 0.7000 1470n 0.7000
+ 1471n 1.0000 1570n 1.0000 1571n 0.7500 1670n 0.7500 1671n 0.9500 1770n 0.9500
+ 1771n 0.8000 1870n 0.8000 1871n 0.9000 1970n 0.9000 1971n 0.8500 2070n 0.8500
+ 2071n 1.0500 2170n 1.0500 2171n 0.6500 2270n 0.6500 2271n 1.0500 2370n 1.0500
+ 2371n 0.6500 2470n 0.6500 2471n 1.0500 2570n 1.0500 2571n 0.6500 2670n 0.6500
+ 2671n 1.0500 2770n 1.0500 2771n 0.6500 2870n 0.6500 2871n 1.0500 2970n 1.0500
+ 2971n 0.6500 3070n 0.6500 3071n 1.0500 3170n 1.0500 3171n 0.6500 3270n 0.6500
+ 3271n 1.0500 3370n 1.0500 3371n 0.6500 3470n 0.6500 3471n 1.0500 3570n 1.0500
+ 3571n 0.6500 3670n 0.6500 3671n 1.0500 3770n 1.0500 3771n 0.6500 3870n 0.6500
+ 3871n 1.0500 3970n 1.0500 3971n 0.6500 4070n 0.6500 4071n 1.0500 4170n 1.0500
+ 4171n 0.6500 4270n 0.6500 4271n 1.0500 4370n 1.0500 4371n 0.6500 4470n 0.6500
+ 4471n 1.0500 4570n 1.0500 4571n 0.6500 4670n 0.6500 4671n 1.0500 4770n 1.0500
+ 4771n 0.6500 4870n 0.6500 4871n 1.0500 4970n 1.0500 4971n 0.6500 5070n 0.6500
+ 5071n 1.0500 5170n 1.0500 5171n 0.6500 5270n 0.6500 5271n 1.0500 5370n 1.0500
+ 5371n 0.6500)
vinn vinn 0 pwl(
+ 0n 1.0500 70n 1.0500 71n 0.6500 170n 0.6500 171n 1.0500 270n 1.0500
+ 271n 0.6500 370n 0.6500 371n 1.0500 470n 1.0500 471n 0.6500 570n 0.6500
+ 571n 1.0500 670n 1.0500 671n 0.6500 770n 0.6500 771n 1.0500 870n 1.0500
+ 871n 0.6500 970n 0.6500 971n 1.0500 1070n 1.0500 1071n 0.6500 1170n 0.6500
+ 1171n 1.0500 1270n 1.0500 1271n 0.6500 1370n 0.6500 1371n 1.0000 1470n 1.0000
+ 1471n 0.7000 1570n 0.7000 1571n 0.9500 1670n 0.9500 1671n 0.7500 1770n 0.7500
+ 1771n 0.9000 1870n 0.9000 1871n 0.8000 1970n 0.8000 1971n 0.8500 2070n 0.8500
+ 2071n 0.6500 2170n 0.6500 2171n 1.0500 2270n 1.0500 2271n 0.6500 2370n 0.6500
+ 2371n 1.0500 2470n 1.0500 2471n 0.6500 2570n 0.6500 2571n 1.0500 2670n 1.0500
+ 2671n 0.6500 2770n 0.6500 2771n 1.0500 2870n 1.0500 2871n 0.6500 2970n 0.6500
+ 2971n 1.0500 3070n 1.0500 3071n 0.6500 3170n 0.6500 3171n 1.0500 3270n 1.0500
+ 3271n 0.6500 3370n 0.6500 3371n 1.0500 3470n 1.0500 3471n 0.6500 3570n 0.6500
+ 3571n 1.0500 3670n 1.0500 3671n 0.6500 3770n 0.6500 3771n 1.0500 3870n 1.0500
+ 3871n 0.6500 3970n 0.6500 3971n 1.0500 4070n 1.0500 4071n 0.6500 4170n 0.6500
+ 4171n 1.0500 4270n 1.0500 4271n 0.6500 4370n 0.6500 4371n 1.0500 4470n 1.0500
+ 4471n 0.6500 4570n 0.6500 4571n 1.0500 4670n 1.0500 4671n 0.6500 4770n 0.6500
+ 4771n 1.0500 4870n 1.0500 4871n 0.6500 4970n 0.6500 4971n 1.0500 5070n 1.0500
+ 5071n 0.6500 5170n 0.6500 5171n 1.0500 5270n 1.0500 5271n 0.6500 5370n 0.6500
+ 5371n 1.0500)
vcases cases 0 pwl(
+ 0n 0.0000 1205n 0.0000 1206n 1.0000 1260n 1.0000 1261n 0.0000 1305n 0.0000
+ 1306n 1.0000 1360n 1.0000 1361n 0.0000 1405n 0.0000 1406n 1.0000 1460n 1.0000
+ 1461n 0.0000 1505n 0.0000 1506n 1.0000 1560n 1.0000 1561n 0.0000 1605n 0.0000
+ 1606n 1.0000 1660n 1.0000 1661n 0.0000 1705n 0.0000 1706n 1.0000 1760n 1.0000
+ 1761n 0.0000 1805n 0.0000 1806n 1.0000 1860n 1.0000 1861n 0.0000 1905n 0.0000
+ 1906n 1.0000 1960n 1.0000 1961n 0.0000 2005n 0.0000 2006n 1.0000 2060n 1.0000
+ 2061n 0.0000 2205n 0.0000 2206n 1.0000 2260n 1.0000 2261n 0.0000 2305n 0.0000
+ 2306n 1.0000 2360n 1.0000 2361n 0.0000 2405n 0.0000 2406n 1.0000 2460n 1.0000
+ 2461n 0.0000 2505n 0.0000 2506n 1.0000 2560n 1.0000 2561n 0.0000 2605n 0.0000
+ 2606n 1.0000 2660n 1.0000 2661n 0.0000 2705n 0.0000 2706n 1.0000 2760n 1.0000
+ 2761n 0.0000 2805n 0.0000 2806n 1.0000 2860n 1.0000 2861n 0.0000 2905n 0.0000
+ 2906n 1.0000 2960n 1.0000 2961n 0.0000 3005n 0.0000 3006n 1.0000 3060n 1.0000
+ 3061n 0.0000 3105n 0.0000 3106n 1.0000 3160n 1.0000 3161n 0.0000 3205n 0.0000
+ 3206n 1.0000 3260n 1.0000 3261n 0.0000 3305n 0.0000 3306n 1.0000 3360n 1.0000
+ 3361n 0.0000 3405n 0.0000 3406n 1.0000 3460n 1.0000 3461n 0.0000 3505n 0.0000
+ 3506n 1.0000 3560n 1.0000 3561n 0.0000 3605n 0.0000 3606n 1.0000 3660n 1.0000
+ 3661n 0.0000 3705n 0.0000 3706n 1.0000 3760n 1.0000 3761n 0.0000 3905n 0.0000
+ 3906n 1.0000 3960n 1.0000 3961n 0.0000 4005n 0.0000 4006n 1.0000 4060n 1.0000
+ 4061n 0.0000 4105n 0.0000 4106n 1.0000 4160n 1.0000 4161n 0.0000 4205n 0.0000
+ 4206n 1.0000 4260n 1.0000 4261n 0.0000 4305n 0.0000 4306n 1.0000 4360n 1.0000
+ 4361n 0.0000 4405n 0.0000 4406n 1.0000 4460n 1.0000 4461n 0.0000 4505n 0.0000
+ 4506n 1.0000 4560n 1.0000 4561n 0.0000 4605n 0.0000 4606n 1.0000 4660n 1.0000
+ 4661n 0.0000 4705n 0.0000 4706n 1.0000 4760n 1.0000 4761n 0.0000 4805n 0.0000
+ 4806n 1.0000 4860n 1.0000 4861n 0.0000 4905n 0.0000 4906n 1.0000 4960n 1.0000
+ 4961n 0.0000 5005n 0.0000 5006n 1.0000 5060n 1.0000 5061n 0.0000 5105n 0.0000
+ 5106n 1.0000 5160n 1.0000 5161n 0.0000 5205n 0.0000 5206n 1.0000 5260n 1.0000
+ 5261n 0.0000 5305n 0.0000 5306n 1.0000 5360n 1.0000 5361n 0.0000 5405n 0.0000
+ 5406n 1.0000 5460n 1.0000 5461n 0.0000)
