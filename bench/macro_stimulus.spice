* Typed out by python3 -m sumac.macro_program; edit the program, not this file.

* clock, stopped low after the last strobe
Vclk clk_src 0 pwl(
+ 0n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd}
+ 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd}
+ 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd}
+ 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd}
+ 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n {vdd}
+ 200.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 240n {vdd}
+ 240.1n 0 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd}
+ 280.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 360n {vdd}
+ 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0 390n 0 390.1n {vdd} 400n {vdd}
+ 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 440n {vdd}
+ 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 480n {vdd}
+ 480.1n 0 490n 0 490.1n {vdd} 500n {vdd} 500.1n 0 510n 0 510.1n {vdd} 520n {vdd}
+ 520.1n 0 530n 0 530.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd}
+ 560.1n 0 570n 0 570.1n {vdd} 580n {vdd} 580.1n 0 590n 0 590.1n {vdd} 600n {vdd}
+ 600.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 640n {vdd}
+ 640.1n 0 650n 0 650.1n {vdd} 660n {vdd} 660.1n 0 670n 0 670.1n {vdd} 680n {vdd}
+ 680.1n 0 690n 0 690.1n {vdd} 700n {vdd} 700.1n 0 710n 0 710.1n {vdd} 720n {vdd}
+ 720.1n 0 730n 0 730.1n {vdd} 740n {vdd} 740.1n 0 750n 0 750.1n {vdd} 760n {vdd}
+ 760.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 800n {vdd}
+ 800.1n 0 810n 0 810.1n {vdd} 820n {vdd} 820.1n 0 830n 0 830.1n {vdd} 840n {vdd}
+ 840.1n 0 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0 870n 0 870.1n {vdd} 880n {vdd}
+ 880.1n 0 890n 0 890.1n {vdd} 900n {vdd} 900.1n 0 910n 0 910.1n {vdd} 920n {vdd}
+ 920.1n 0 930n 0 930.1n {vdd} 940n {vdd} 940.1n 0 950n 0 950.1n {vdd} 960n {vdd}
+ 960.1n 0 970n 0 970.1n {vdd} 980n {vdd} 980.1n 0 990n 0 990.1n {vdd} 1000n {vdd}
+ 1000.1n 0 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1030n 0 1030.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1050n 0 1050.1n {vdd} 1060n {vdd} 1060.1n 0 1070n 0 1070.1n {vdd} 1080n {vdd}
+ 1080.1n 0 1090n 0 1090.1n {vdd} 1100n {vdd} 1100.1n 0 1110n 0 1110.1n {vdd} 1120n {vdd}
+ 1120.1n 0 1130n 0 1130.1n {vdd} 1140n {vdd} 1140.1n 0 1150n 0 1150.1n {vdd} 1160n {vdd}
+ 1160.1n 0 1170n 0 1170.1n {vdd} 1180n {vdd} 1180.1n 0 1190n 0 1190.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1210n 0 1210.1n {vdd} 1220n {vdd} 1220.1n 0 1230n 0 1230.1n {vdd} 1240n {vdd}
+ 1240.1n 0 1250n 0 1250.1n {vdd} 1260n {vdd} 1260.1n 0 1270n 0 1270.1n {vdd} 1280n {vdd}
+ 1280.1n 0 1290n 0 1290.1n {vdd} 1300n {vdd} 1300.1n 0 1310n 0 1310.1n {vdd} 1320n {vdd}
+ 1320.1n 0 1330n 0 1330.1n {vdd} 1340n {vdd} 1340.1n 0 1350n 0 1350.1n {vdd} 1360n {vdd}
+ 1360.1n 0 1370n 0 1370.1n {vdd} 1380n {vdd} 1380.1n 0 1390n 0 1390.1n {vdd} 1400n {vdd}
+ 1400.1n 0 1410n 0 1410.1n {vdd} 1420n {vdd} 1420.1n 0 1430n 0 1430.1n {vdd} 1440n {vdd}
+ 1440.1n 0 1450n 0 1450.1n {vdd} 1460n {vdd} 1460.1n 0 1470n 0 1470.1n {vdd} 1480n {vdd}
+ 1480.1n 0 1490n 0 1490.1n {vdd} 1500n {vdd} 1500.1n 0 1510n 0 1510.1n {vdd} 1520n {vdd}
+ 1520.1n 0 1530n 0 1530.1n {vdd} 1540n {vdd} 1540.1n 0 1550n 0 1550.1n {vdd} 1560n {vdd}
+ 1560.1n 0 1570n 0 1570.1n {vdd} 1580n {vdd} 1580.1n 0 1590n 0 1590.1n {vdd} 1600n {vdd}
+ 1600.1n 0 1610n 0 1610.1n {vdd} 1620n {vdd} 1620.1n 0 1630n 0 1630.1n {vdd} 1640n {vdd}
+ 1640.1n 0 1650n 0 1650.1n {vdd} 1660n {vdd} 1660.1n 0 1670n 0 1670.1n {vdd} 1680n {vdd}
+ 1680.1n 0 1690n 0 1690.1n {vdd} 1700n {vdd} 1700.1n 0 1710n 0 1710.1n {vdd} 1720n {vdd}
+ 1720.1n 0 1730n 0 1730.1n {vdd} 1740n {vdd} 1740.1n 0 1750n 0 1750.1n {vdd} 1760n {vdd}
+ 1760.1n 0 1770n 0 1770.1n {vdd} 1780n {vdd} 1780.1n 0 1790n 0 1790.1n {vdd} 1800n {vdd}
+ 1800.1n 0 1810n 0 1810.1n {vdd} 1820n {vdd} 1820.1n 0 1830n 0 1830.1n {vdd} 1840n {vdd}
+ 1840.1n 0 1850n 0 1850.1n {vdd} 1860n {vdd} 1860.1n 0 1870n 0 1870.1n {vdd} 1880n {vdd}
+ 1880.1n 0 1890n 0 1890.1n {vdd} 1900n {vdd} 1900.1n 0 1910n 0 1910.1n {vdd} 1920n {vdd}
+ 1920.1n 0 1930n 0 1930.1n {vdd} 1940n {vdd} 1940.1n 0 1950n 0 1950.1n {vdd} 1960n {vdd}
+ 1960.1n 0 1970n 0 1970.1n {vdd} 1980n {vdd} 1980.1n 0 1990n 0 1990.1n {vdd} 2000n {vdd}
+ 2000.1n 0 2010n 0 2010.1n {vdd} 2020n {vdd} 2020.1n 0 2030n 0 2030.1n {vdd} 2040n {vdd}
+ 2040.1n 0 2050n 0 2050.1n {vdd} 2060n {vdd} 2060.1n 0 2070n 0 2070.1n {vdd} 2080n {vdd}
+ 2080.1n 0 2090n 0 2090.1n {vdd} 2100n {vdd} 2100.1n 0 2110n 0 2110.1n {vdd} 2120n {vdd}
+ 2120.1n 0 2130n 0 2130.1n {vdd} 2140n {vdd} 2140.1n 0 2150n 0 2150.1n {vdd} 2160n {vdd}
+ 2160.1n 0 2170n 0 2170.1n {vdd} 2180n {vdd} 2180.1n 0 2190n 0 2190.1n {vdd} 2200n {vdd}
+ 2200.1n 0 2210n 0 2210.1n {vdd} 2220n {vdd} 2220.1n 0 2230n 0 2230.1n {vdd} 2240n {vdd}
+ 2240.1n 0 2250n 0 2250.1n {vdd} 2260n {vdd} 2260.1n 0 2270n 0 2270.1n {vdd} 2280n {vdd}
+ 2280.1n 0 2290n 0 2290.1n {vdd} 2300n {vdd} 2300.1n 0 2310n 0 2310.1n {vdd} 2320n {vdd}
+ 2320.1n 0 2330n 0 2330.1n {vdd} 2340n {vdd} 2340.1n 0 2350n 0 2350.1n {vdd} 2360n {vdd}
+ 2360.1n 0 2370n 0 2370.1n {vdd} 2380n {vdd} 2380.1n 0 2390n 0 2390.1n {vdd} 2400n {vdd}
+ 2400.1n 0 2410n 0 2410.1n {vdd} 2420n {vdd} 2420.1n 0 2430n 0 2430.1n {vdd} 2440n {vdd}
+ 2440.1n 0 2450n 0 2450.1n {vdd} 2460n {vdd} 2460.1n 0 2470n 0 2470.1n {vdd} 2480n {vdd}
+ 2480.1n 0 2490n 0 2490.1n {vdd} 2500n {vdd} 2500.1n 0 2510n 0 2510.1n {vdd} 2520n {vdd}
+ 2520.1n 0 2530n 0 2530.1n {vdd} 2540n {vdd} 2540.1n 0 2550n 0 2550.1n {vdd} 2560n {vdd}
+ 2560.1n 0 2570n 0 2570.1n {vdd} 2580n {vdd} 2580.1n 0 2590n 0 2590.1n {vdd} 2600n {vdd}
+ 2600.1n 0 2610n 0 2610.1n {vdd} 2620n {vdd} 2620.1n 0 2630n 0 2630.1n {vdd} 2640n {vdd}
+ 2640.1n 0 2650n 0 2650.1n {vdd} 2660n {vdd} 2660.1n 0 2670n 0 2670.1n {vdd} 2680n {vdd}
+ 2680.1n 0 2690n 0 2690.1n {vdd} 2700n {vdd} 2700.1n 0 2710n 0 2710.1n {vdd} 2720n {vdd}
+ 2720.1n 0 2730n 0 2730.1n {vdd} 2740n {vdd} 2740.1n 0 2750n 0 2750.1n {vdd} 2760n {vdd}
+ 2760.1n 0 2770n 0 2770.1n {vdd} 2780n {vdd} 2780.1n 0 2790n 0 2790.1n {vdd} 2800n {vdd}
+ 2800.1n 0 2810n 0 2810.1n {vdd} 2820n {vdd} 2820.1n 0 2830n 0 2830.1n {vdd} 2840n {vdd}
+ 2840.1n 0 2850n 0 2850.1n {vdd} 2860n {vdd} 2860.1n 0 2870n 0 2870.1n {vdd} 2880n {vdd}
+ 2880.1n 0 2890n 0 2890.1n {vdd} 2900n {vdd} 2900.1n 0 2910n 0 2910.1n {vdd} 2920n {vdd}
+ 2920.1n 0 2930n 0 2930.1n {vdd} 2940n {vdd} 2940.1n 0 2950n 0 2950.1n {vdd} 2960n {vdd}
+ 2960.1n 0 2970n 0 2970.1n {vdd} 2980n {vdd} 2980.1n 0 2990n 0 2990.1n {vdd} 3000n {vdd}
+ 3000.1n 0 3010n 0 3010.1n {vdd} 3020n {vdd} 3020.1n 0 3030n 0 3030.1n {vdd} 3040n {vdd}
+ 3040.1n 0 3050n 0 3050.1n {vdd} 3060n {vdd} 3060.1n 0 3170n 0)
Rclk clk_src clk {rsource}

* reset, released between edges
Vrst_n rst_n_src 0 pwl(
+ 0n 0 84n 0 84.1n {vdd} 3170n {vdd})
Rrst_n rst_n_src rst_n {rsource}

* access program, from the latest cycle at which calibration can have ended
Vce ce_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 3044n {vdd} 3044.1n 0 3170n 0)
Rce ce_src ce {rsource}
Vwe we_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2224n 0
+ 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2264n 0 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2384n 0
+ 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2424n 0 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2544n 0
+ 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2584n 0 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 2704n 0
+ 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rwe we_src we {rsource}
Vaddr0 addr0_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2124n 0
+ 2124.1n {vdd} 2164n {vdd} 2164.1n 0 2204n 0 2204.1n {vdd} 2244n {vdd} 2244.1n 0 2284n 0
+ 2284.1n {vdd} 2324n {vdd} 2324.1n 0 2364n 0 2364.1n {vdd} 2404n {vdd} 2404.1n 0 2444n 0
+ 2444.1n {vdd} 2484n {vdd} 2484.1n 0 2524n 0 2524.1n {vdd} 2564n {vdd} 2564.1n 0 2604n 0
+ 2604.1n {vdd} 2644n {vdd} 2644.1n 0 2684n 0 2684.1n {vdd} 2724n {vdd} 2724.1n 0 2744n 0
+ 2744.1n {vdd} 2764n {vdd} 2764.1n 0 2784n 0 2784.1n {vdd} 2804n {vdd} 2804.1n 0 2824n 0
+ 2824.1n {vdd} 2844n {vdd} 2844.1n 0 2864n 0 2864.1n {vdd} 2884n {vdd} 2884.1n 0 2904n 0
+ 2904.1n {vdd} 2924n {vdd} 2924.1n 0 2944n 0 2944.1n {vdd} 2964n {vdd} 2964.1n 0 2984n 0
+ 2984.1n {vdd} 3004n {vdd} 3004.1n 0 3024n 0 3024.1n {vdd} 3044n {vdd} 3044.1n 0 3170n 0)
Raddr0 addr0_src addr0 {rsource}
Vaddr1 addr1_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1804n 0
+ 1804.1n {vdd} 1844n {vdd} 1844.1n 0 1884n 0 1884.1n {vdd} 1924n {vdd} 1924.1n 0 1964n 0
+ 1964.1n {vdd} 2004n {vdd} 2004.1n 0 2044n 0 2044.1n {vdd} 2084n {vdd} 2084.1n 0 2164n 0
+ 2164.1n {vdd} 2244n {vdd} 2244.1n 0 2324n 0 2324.1n {vdd} 2404n {vdd} 2404.1n 0 2484n 0
+ 2484.1n {vdd} 2564n {vdd} 2564.1n 0 2644n 0 2644.1n {vdd} 2724n {vdd} 2724.1n 0 2764n 0
+ 2764.1n {vdd} 2804n {vdd} 2804.1n 0 2844n 0 2844.1n {vdd} 2884n {vdd} 2884.1n 0 2924n 0
+ 2924.1n {vdd} 2964n {vdd} 2964.1n 0 3004n 0 3004.1n {vdd} 3044n {vdd} 3044.1n 0 3170n 0)
Raddr1 addr1_src addr1 {rsource}
Vaddr2 addr2_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1844n 0
+ 1844.1n {vdd} 1924n {vdd} 1924.1n 0 2004n 0 2004.1n {vdd} 2084n {vdd} 2084.1n 0 2244n 0
+ 2244.1n {vdd} 2404n {vdd} 2404.1n 0 2564n 0 2564.1n {vdd} 2724n {vdd} 2724.1n 0 2804n 0
+ 2804.1n {vdd} 2884n {vdd} 2884.1n 0 2964n 0 2964.1n {vdd} 3044n {vdd} 3044.1n 0 3170n 0)
Raddr2 addr2_src addr2 {rsource}
Vaddr3 addr3_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1924n 0
+ 1924.1n {vdd} 2084n {vdd} 2084.1n 0 2404n 0 2404.1n {vdd} 2724n {vdd} 2724.1n 0 2884n 0
+ 2884.1n {vdd} 3044n {vdd} 3044.1n 0 3170n 0)
Raddr3 addr3_src addr3 {rsource}
Vdin0 din0_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin0 din0_src din0 {rsource}
Vdin1 din1_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin1 din1_src din1 {rsource}
Vdin2 din2_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin2 din2_src din2 {rsource}
Vdin3 din3_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin3 din3_src din3 {rsource}
Vdin4 din4_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin4 din4_src din4 {rsource}
Vdin5 din5_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin5 din5_src din5 {rsource}
Vdin6 din6_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin6 din6_src din6 {rsource}
Vdin7 din7_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin7 din7_src din7 {rsource}
Vdin8 din8_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin8 din8_src din8 {rsource}
Vdin9 din9_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin9 din9_src din9 {rsource}
Vdin10 din10_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin10 din10_src din10 {rsource}
Vdin11 din11_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin11 din11_src din11 {rsource}
Vdin12 din12_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin12 din12_src din12 {rsource}
Vdin13 din13_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin13 din13_src din13 {rsource}
Vdin14 din14_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1784n 0
+ 1784.1n {vdd} 1804n {vdd} 1804.1n 0 1824n 0 1824.1n {vdd} 1844n {vdd} 1844.1n 0 1864n 0
+ 1864.1n {vdd} 1884n {vdd} 1884.1n 0 1904n 0 1904.1n {vdd} 1924n {vdd} 1924.1n 0 1944n 0
+ 1944.1n {vdd} 1964n {vdd} 1964.1n 0 1984n 0 1984.1n {vdd} 2004n {vdd} 2004.1n 0 2024n 0
+ 2024.1n {vdd} 2044n {vdd} 2044.1n 0 2064n 0 2064.1n {vdd} 2084n {vdd} 2084.1n 0 2104n 0
+ 2104.1n {vdd} 2124n {vdd} 2124.1n 0 2184n 0 2184.1n {vdd} 2204n {vdd} 2204.1n 0 2264n 0
+ 2264.1n {vdd} 2284n {vdd} 2284.1n 0 2344n 0 2344.1n {vdd} 2364n {vdd} 2364.1n 0 2424n 0
+ 2424.1n {vdd} 2444n {vdd} 2444.1n 0 2504n 0 2504.1n {vdd} 2524n {vdd} 2524.1n 0 2584n 0
+ 2584.1n {vdd} 2604n {vdd} 2604.1n 0 2664n 0 2664.1n {vdd} 2684n {vdd} 2684.1n 0 3170n 0)
Rdin14 din14_src din14 {rsource}
Vdin15 din15_src 0 pwl(
+ 0n 0 364n 0 364.1n 0 564n 0 564.1n 0 764n 0 764.1n 0 964n 0
+ 964.1n 0 1164n 0 1164.1n 0 1364n 0 1364.1n 0 1564n 0 1564.1n 0 1764n 0
+ 1764.1n {vdd} 1784n {vdd} 1784.1n 0 1804n 0 1804.1n {vdd} 1824n {vdd} 1824.1n 0 1844n 0
+ 1844.1n {vdd} 1864n {vdd} 1864.1n 0 1884n 0 1884.1n {vdd} 1904n {vdd} 1904.1n 0 1924n 0
+ 1924.1n {vdd} 1944n {vdd} 1944.1n 0 1964n 0 1964.1n {vdd} 1984n {vdd} 1984.1n 0 2004n 0
+ 2004.1n {vdd} 2024n {vdd} 2024.1n 0 2044n 0 2044.1n {vdd} 2064n {vdd} 2064.1n 0 2144n 0
+ 2144.1n {vdd} 2164n {vdd} 2164.1n 0 2224n 0 2224.1n {vdd} 2244n {vdd} 2244.1n 0 2304n 0
+ 2304.1n {vdd} 2324n {vdd} 2324.1n 0 2384n 0 2384.1n {vdd} 2404n {vdd} 2404.1n 0 2464n 0
+ 2464.1n {vdd} 2484n {vdd} 2484.1n 0 2544n 0 2544.1n {vdd} 2564n {vdd} 2564.1n 0 2624n 0
+ 2624.1n {vdd} 2644n {vdd} 2644.1n 0 2704n 0 2704.1n {vdd} 2724n {vdd} 2724.1n 0 3170n 0)
Rdin15 din15_src din15 {rsource}

* measurement windows
.param t_release=84n t_alternate=2090n t_alternate_end=2730n
.param t_standby=3110n t_end=3170n t_period=20n
.param program_start=88
