===========================
tub-smith library datasheet
===========================

1. Design
=========

tub-smith is a library of 3.3 V standard cells for IHP SG13G2, built from the kit's thick-oxide
devices sg13_hv_nmos and sg13_hv_pmos. Every NMOS sits in an isolated p-tub, a PWell over nBuLay
closed by an NWell ring, so that its back gate is biased through the net VNB to trim speed and
leakage. The PMOS bodies are tied to VDD inside every cell.

Cells stand on rows of 5.46 um with sites of 0.50 um (TubSite). The X1 devices are 0.81 um wide for
the NMOS and 1.89 um for the PMOS, a ratio of 2.33, at the release gate lengths of 0.60 um and 0.50
um, which meet the 3.3 V condition of the process specification.

2. Cells
========

The cells built in this commit are listed below, with their widths from the library's LEF. 14 more
cells of the cell list come with later releases. A cell drawn at the release gate lengths is inside
the 3.3 V condition of the process specification.

=======  ======================  ==========  ==========  ===================  ===============
cell     function                width (um)  area (um2)  pins                 3.3 V condition
=======  ======================  ==========  ==========  ===================  ===============
INVX1    ``!A``                        1.50        8.19  A Y VDD VNB VSS      inside
NAND2X1  ``!(A & B)``                  4.50       24.57  A B Y VDD VNB VSS    inside
AOI21X1  ``!(A & B | C)``              7.50       40.95  A B C Y VDD VNB VSS  inside
TAPBB    none, tub and well tie        1.00        5.46  VDD VNB VSS          inside
FILL     none, filler                  0.50        2.73  VDD VNB VSS          inside
ENDCAP   none, row end                 2.00       10.92  VDD VNB VSS          inside
=======  ======================  ==========  ==========  ===================  ===============

For comparison, the kit's own 1.2 V cells of the same functions have the sizes below, from the SIZE
lines of the kit's LEF. Their rows are lower and their thin-oxide devices shorter, so the 3.3 V
cells take more area.

==============  ==========  ===========  ==========  ==============  ==========  ==========
kit cell        width (um)  height (um)  area (um2)  tub-smith cell  area (um2)  area ratio
==============  ==========  ===========  ==========  ==============  ==========  ==========
sg13g2_inv_1          1.44         3.78        5.44  INVX1                 8.19        1.50
sg13g2_nand2_1        1.92         3.78        7.26  NAND2X1              24.57        3.39
sg13g2_a21oi_1        2.40         3.78        9.07  AOI21X1              40.95        4.51
==============  ==========  ===========  ==========  ==============  ==========  ==========

3. Corners
==========

The library is characterised and signed off at the corners below. Each corner has its own Liberty
file, whose name gives the process, the supply, the temperature and the tub bias VNB. The corners at
one supply and temperature differ in VNB alone. Section 6 gives the delay and leakage between these
bias points.

==========  =======  =======  ===============  =======  =======================================
corner      process  VDD (V)  temperature (C)  VNB (V)  Liberty file
==========  =======  =======  ===============  =======  =======================================
tt          tt          3.30               25      0.0  ``tubsmith_tt_3p30V_25C_0p00VNB.lib``
ss          ss          3.00              125      0.0  ``tubsmith_ss_3p00V_125C_0p00VNB.lib``
tt_rbb      tt          3.30               25     -1.0  ``tubsmith_tt_3p30V_25C_m1p00VNB.lib``
tt_fbb      tt          3.30               25     +0.3  ``tubsmith_tt_3p30V_25C_0p30VNB.lib``
ss_rbb      ss          3.00              125     -1.0  ``tubsmith_ss_3p00V_125C_m1p00VNB.lib``
ss_fbb      ss          3.00              125     +0.3  ``tubsmith_ss_3p00V_125C_0p30VNB.lib``
ff_fbb      ff          3.60              -40     +0.3  ``tubsmith_ff_3p60V_m40C_0p30VNB.lib``
ff_hot_fbb  ff          3.60              125     +0.3  ``tubsmith_ff_3p60V_125C_0p30VNB.lib``
==========  =======  =======  ===============  =======  =======================================

4. Pin capacitance and leakage
==============================

The input capacitance of each logic cell at every corner is as follows, in fF. It is the charge that
the pin draws over an input edge in which the output switches, divided by the supply, at an input
slew of 200 ps and an output load of 25 fF, the fanout-of-four point of INVX1. Where several states
of the other inputs let the output switch, the largest charge is taken. The figure is the mean of
the rising and the falling edge.

==========  =======  =========  =========  =========  =========  =========
corner      INVX1 A  NAND2X1 A  NAND2X1 B  AOI21X1 A  AOI21X1 B  AOI21X1 C
==========  =======  =========  =========  =========  =========  =========
tt             6.20      12.67      12.08      12.42      13.21      15.63
ss             5.95      12.18      11.59      11.92      12.71      15.00
tt_rbb         6.08      12.43      11.83      12.17      12.96      15.39
tt_fbb         6.25      12.78      12.19      12.53      13.31      15.74
ss_rbb         5.81      11.89      11.30      11.63      12.42      14.72
ss_fbb         6.02      12.31      11.72      12.06      12.85      15.14
ff_fbb         6.54      13.36      12.78      13.11      13.90      16.49
ff_hot_fbb     6.62      13.51      12.93      13.27      14.06      16.70
==========  =======  =========  =========  =========  =========  =========

The leakage power of each logic cell is given below in pW, first the Liberty's cell leakage, which
is the mean over the input states, and then that of the input state that leaks most.

==========  ==========  =============  ============  ===============  ============  ===============
corner      INVX1 cell  INVX1 highest  NAND2X1 cell  NAND2X1 highest  AOI21X1 cell  AOI21X1 highest
==========  ==========  =============  ============  ===============  ============  ===============
tt               0.329          0.594         0.665             2.37          1.05             1.78
ss                51.4           93.5           103              371           203              497
tt_rbb           0.326          0.595         0.683             2.38          1.04             1.78
tt_fbb            1.66           2.71          3.48             5.45          4.49             10.4
ss_rbb            47.2           93.6          94.0              371           192              497
ss_fbb             245            344           493              720           742             1307
ff_fbb            1.89           3.71          3.78             14.9          5.81             11.2
ff_hot_fbb        2118           3506          4414             7044          5832            13387
==========  ==========  =============  ============  ===============  ============  ===============

5. Timing
=========

Delays are the cell_rise and cell_fall tables of the Liberty files, from 50 % of the input to 50 %
of the output, in ps. The input slew is in ns and the load in fF. The tables are given whole at tt.

The other corners share one excerpt table for each arc, at the middle slew of the table and at its
first, middle and last load.

Beside each arc stand, for comparison only, the linear model t = p + k C_L and the RC prediction at
no load and at the largest load. Neither is used for timing.

The linear model is fitted at the input slew that the cell itself gives at a fanout of four. This
slew is the fixed point of the arc's rise_transition and fall_transition tables at a load of four
times the capacitance of the input pin, with both tables interpolated linearly. In a negative unate
arc the rise delay is taken at the fall slew and the fall delay at the rise slew, and in a positive
unate arc each at its own edge. The delay table is interpolated along slew to that slew, and p and k
are then fitted by least squares over every load of the table.

The RC prediction takes the dc resistance per um of section 7 and the worst driving stack of the
cell.

5.1 INVX1
---------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   39.0   55.0   90.3  178.1   371.0   755.9  1477.1
rise       0.08   53.7   71.2  105.8  193.7   386.9   772.0  1493.4
rise        0.2   75.1  100.4  145.6  234.2   426.7   811.5  1532.7
rise       0.45  106.4  141.3  202.9  318.6   513.5   896.2  1616.2
rise          1  155.5  204.8  290.5  448.1   701.2  1089.7  1804.9
rise          2  222.7  289.4  405.4  616.1   946.9  1435.9  2158.9
rise          4  329.6  419.6  576.6  861.7  1303.3  1942.2  2851.4
fall       0.03   40.0   56.2   92.2  181.4   377.3   768.0  1500.2
fall       0.08   51.6   69.4  104.7  194.0   390.2   781.1  1513.4
fall        0.2   65.5   91.2  137.1  227.7   422.9   813.4  1545.5
fall       0.45   80.6  115.8  178.4  296.7   495.9   883.9  1614.2
fall          1   94.5  143.7  230.1  390.6   649.9  1047.5  1772.0
fall          2   98.3  164.4  280.2  493.0   830.6  1332.5  2072.2
fall          4   79.0  167.6  323.3  608.7  1055.9  1708.4  2642.0
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  128.6  411.0  2433.2
ss          fall  128.8  409.5  2447.9
tt_rbb      rise   89.0  312.2  1614.5
tt_rbb      fall  107.3  332.8  1775.9
tt_fbb      rise  113.1  321.6  1616.9
tt_fbb      fall   71.1  284.2  1565.3
ss_rbb      rise  110.8  406.7  2431.6
ss_rbb      fall  164.5  462.6  2776.0
ss_fbb      rise  136.2  413.4  2434.0
ss_fbb      fall  115.9  392.3  2352.3
ff_fbb      rise   99.0  261.5  1155.4
ff_fbb      fall   43.0  213.1  1142.0
ff_hot_fbb  rise   97.0  305.3  1542.7
ff_hot_fbb  fall   86.7  305.0  1695.2
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.184    76.2       4.85          30.7           300              1518.7                 1527.4
tt          fall      0.191    69.4       4.92          31.3           300              1545.9                 1543.0
ss          rise      0.282   113.9       7.57          46.0           300              2364.7                 2377.9
ss          fall      0.292   116.2       7.63          46.5           300              2390.2                 2399.1
tt_rbb      rise      0.194    75.5       4.86          30.1           300              1518.0                 1529.9
tt_rbb      fall      0.189    79.4       5.39          33.6           300              1694.1                 1693.8
tt_fbb      rise      0.182    77.0       4.84          31.0           300              1518.9                 1527.0
tt_fbb      fall      0.192    65.8       4.79          30.7           300              1502.8                 1498.3
ss_rbb      rise      0.304   113.2       7.60          44.9           300              2363.6                 2383.8
ss_rbb      fall      0.291   135.5       8.63          51.4           300              2706.4                 2719.2
ss_fbb      rise      0.276   115.3       7.56          46.5           300              2365.3                 2376.8
ss_fbb      fall      0.294   109.3       7.35          45.3           300              2300.8                 2307.0
ff_fbb      rise      0.136    55.9       3.33          22.3           300              1043.7                 1051.3
ff_fbb      fall      0.139    42.8       3.44          23.1           300              1081.3                 1072.0
ff_hot_fbb  rise      0.212    80.2       4.64          31.4           300              1453.3                 1468.2
ff_hot_fbb  fall      0.198    72.1       5.21          35.4           300              1640.3                 1632.1
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.2 NAND2X1
-----------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   38.0   46.4   64.9  110.0   207.1   399.9   760.8
rise       0.08   51.6   62.0   80.5  125.4   223.0   416.1   777.1
rise        0.2   67.8   82.8  111.2  165.5   262.6   455.5   816.4
rise       0.45   86.8  108.1  148.1  224.5   346.9   540.3   900.2
rise          1  108.7  139.0  195.8  303.9   475.3   724.6  1089.3
rise          2  126.3  167.6  244.9  392.0   624.1   957.8  1423.1
rise          4  133.8  189.8  294.9  495.2   811.3  1263.7  1886.3
fall       0.03   53.0   66.7   97.0  171.2   331.1   648.2  1241.3
fall       0.08   64.7   77.5  106.6  180.3   340.9   658.6  1252.1
fall        0.2   83.7  101.6  136.9  210.9   369.3   686.2  1279.5
fall       0.45  111.8  135.4  181.2  274.5   438.7   750.9  1341.0
fall          1  155.5  188.0  249.8  371.8   579.4   909.1  1489.4
fall          2  213.1  256.5  338.8  498.6   761.4  1167.4  1781.9
fall          4  300.1  358.4  468.6  681.6  1026.1  1539.7  2297.1
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  111.9  292.6  1316.3
ss          fall  165.9  391.7  2142.0
tt_rbb      rise   71.9  216.0   898.1
tt_rbb      fall  137.1  310.5  1497.0
tt_fbb      rise   92.5  228.2   901.2
tt_fbb      fall  102.9  262.2  1292.5
ss_rbb      rise   96.5  286.6  1314.2
ss_rbb      fall  201.2  446.8  2477.3
ss_fbb      rise  118.4  295.8  1317.4
ss_fbb      fall  153.4  373.7  2040.6
ff_fbb      rise   75.1  183.1   664.7
ff_fbb      fall   73.7  196.1   908.4
ff_hot_fbb  rise   72.0  210.7   859.0
ff_hot_fbb  fall  127.6  294.2  1455.8
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.312    96.8       2.57          62.8           300              1550.7                  854.0
tt          fall      0.219    88.9       4.00          64.0           300              1578.6                 1284.2
ss          rise      0.496   148.3       4.01          94.1           300              2412.8                 1331.8
ss          fall      0.335   149.2       6.56          95.1           300              2438.9                 2111.7
tt_rbb      rise      0.336    92.6       2.61          61.6           300              1549.5                  860.4
tt_rbb      fall      0.222   101.9       4.45          68.8           300              1729.2                 1432.8
tt_fbb      rise      0.305    98.6       2.55          63.4           300              1551.3                  852.5
tt_fbb      fall      0.219    84.4       3.86          62.7           300              1534.8                 1238.9
ss_rbb      rise      0.550   139.6       4.12          91.9           300              2410.7                 1347.1
ss_rbb      fall      0.344   175.6       7.58         105.3           300              2760.3                 2444.6
ss_fbb      rise      0.482   152.0       3.98          95.2           300              2413.9                 1328.1
ss_fbb      fall      0.333   140.3       6.26          92.6           300              2348.1                 2012.0
ff_fbb      rise      0.218    70.2       1.75          45.5           300              1066.9                  586.7
ff_fbb      fall      0.154    55.7       2.64          47.1           300              1105.3                  845.7
ff_hot_fbb  rise      0.378    97.4       2.52          64.0           300              1486.0                  836.3
ff_hot_fbb  fall      0.240    99.2       4.37          72.3           300              1677.1                 1409.1
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   47.9   55.9   73.8  118.2  215.0   407.7   768.5
rise       0.08   64.1   72.0   89.7  134.1  231.0   423.8   784.6
rise        0.2   89.3  101.4  125.7  175.1  271.3   463.6   824.2
rise       0.45  123.7  140.2  173.5  242.0  358.0   549.3   908.4
rise          1  175.5  198.5  244.4  338.5  497.1   737.7  1099.1
rise          2  244.0  274.5  335.8  461.1  670.5   985.5  1439.0
rise          4  348.8  389.5  471.4  638.7  917.9  1334.0  1927.0
fall       0.03   62.9   76.7  107.1  181.2  341.0   658.0  1251.0
fall       0.08   68.2   81.6  111.3  185.6  346.5   664.4  1257.9
fall        0.2   78.0   94.4  127.6  202.5  361.8   679.2  1272.9
fall       0.45   93.3  113.8  154.6  240.6  404.1   717.1  1307.8
fall          1  111.7  139.4  193.4  302.1  492.0   817.4  1398.4
fall          2  124.4  160.9  232.1  373.2  609.0   981.1  1586.8
fall          4  121.9  170.4  265.0  452.3  759.6  1222.1  1916.2
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after B at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  152.6  311.8  1328.8
ss          fall  149.4  365.6  2119.9
tt_rbb      rise  107.5  232.7   906.1
tt_rbb      fall  120.3  279.4  1469.1
tt_fbb      rise  130.0  246.2   909.7
tt_fbb      fall   83.8  227.5  1257.6
ss_rbb      rise  136.1  304.6  1326.2
ss_rbb      fall  188.0  428.6  2462.6
ss_fbb      rise  159.8  315.5  1330.2
ss_fbb      fall  135.9  344.4  2015.8
ff_fbb      rise  111.2  201.2   670.9
ff_fbb      fall   53.2  161.8   867.6
ff_hot_fbb  rise  110.3  229.0   866.9
ff_hot_fbb  fall  105.7  258.3  1420.7
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.299   114.6       2.50          59.9           300              1547.8                  857.6
tt          fall      0.222    80.1       4.00          61.0           300              1575.6                 1275.9
ss          rise      0.475   176.2       3.92          89.5           300              2408.3                 1337.3
ss          fall      0.336   137.3       6.56          90.5           300              2434.3                 2101.1
tt_rbb      rise      0.322   110.8       2.55          58.7           300              1546.6                  863.5
tt_rbb      fall      0.223    94.7       4.45          65.5           300              1725.9                 1426.7
tt_fbb      rise      0.293   116.4       2.49          60.5           300              1548.4                  856.4
tt_fbb      fall      0.222    75.1       3.86          59.8           300              1531.9                 1229.6
ss_rbb      rise      0.525   168.7       4.01          87.3           300              2406.0                 1351.1
ss_rbb      fall      0.342   167.1       7.59         100.0           300              2755.0                 2438.4
ss_fbb      rise      0.462   179.9       3.89          90.6           300              2409.3                 1334.3
ss_fbb      fall      0.336   127.1       6.26          88.1           300              2343.7                 1999.6
ff_fbb      rise      0.209    83.7       1.70          43.5           300              1064.9                  589.3
ff_fbb      fall      0.157    49.1       2.64          45.1           300              1103.3                  838.6
ff_hot_fbb  rise      0.365   119.2       2.44          61.3           300              1483.2                  839.9
ff_hot_fbb  fall      0.245    88.2       4.38          69.2           300              1674.0                 1398.5
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.3 AOI21X1
-----------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   98.2  111.4  140.6  213.3  371.9   687.5  1278.5
rise       0.08  108.2  121.4  151.1  224.7  384.3   700.5  1291.8
rise        0.2  126.4  141.7  174.4  248.0  407.8   724.5  1316.2
rise       0.45  151.3  170.4  210.0  296.5  460.1   774.6  1365.1
rise          1  194.6  219.8  271.1  379.0  571.7   899.1  1482.1
rise          2  253.5  286.2  352.8  491.0  728.5  1107.3  1717.2
rise          4  337.2  380.2  468.1  650.0  957.8  1428.0  2135.8
fall       0.03  121.1  134.4  164.4  238.7  399.4   717.2  1310.8
fall       0.08  127.8  141.2  171.5  246.1  407.3   725.4  1319.2
fall        0.2  151.8  165.5  194.7  268.5  429.0   746.8  1340.5
fall       0.45  189.6  206.0  241.7  322.8  482.2   796.8  1388.3
fall          1  243.6  264.7  309.8  410.4  598.6   921.2  1504.2
fall          2  304.9  332.1  389.9  517.3  748.1  1127.7  1736.5
fall          4  377.7  413.4  489.3  655.3  951.1  1420.1  2139.3
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  204.0  410.7  2092.0
ss          fall  283.7  478.8  2236.7
tt_rbb      rise  137.6  288.8  1362.3
tt_rbb      fall  224.7  367.2  1555.0
tt_fbb      rise  157.1  300.3  1366.4
tt_fbb      fall  177.4  307.8  1336.4
ss_rbb      rise  192.8  405.7  2088.7
ss_rbb      fall  336.2  557.2  2593.0
ss_fbb      rise  209.9  413.8  2093.8
ss_fbb      fall  265.6  453.6  2128.8
ff_fbb      rise  127.8  233.5   956.0
ff_fbb      fall  125.5  223.0   928.7
ff_hot_fbb  rise  142.3  283.0  1286.9
ff_hot_fbb  fall  207.2  345.3  1508.9
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.374   150.2       4.02          61.6           300              1549.5                 1350.2
tt          fall      0.353   175.2       3.99          62.7           300              1577.3                 1369.7
ss          rise      0.590   224.3       6.35          92.1           300              2410.9                 2118.7
ss          fall      0.540   296.2       6.55          93.1           300              2436.9                 2257.3
tt_rbb      rise      0.400   144.9       4.06          60.4           300              1548.3                 1352.8
tt_rbb      fall      0.350   202.1       4.44          67.4           300              1727.8                 1531.6
tt_fbb      rise      0.367   152.9       4.01          62.1           300              1550.0                 1350.0
tt_fbb      fall      0.355   165.9       3.86          61.5           300              1533.6                 1319.7
ss_rbb      rise      0.651   214.5       6.43          89.9           300              2408.6                 2125.6
ss_rbb      fall      0.539   350.6       7.57         102.9           300              2758.0                 2617.9
ss_fbb      rise      0.574   229.4       6.33          93.2           300              2411.9                 2118.1
ss_fbb      fall      0.542   277.5       6.25          90.6           300              2346.2                 2148.2
ff_fbb      rise      0.262   108.1       2.71          44.6           300              1066.0                  917.7
ff_fbb      fall      0.252   109.6       2.64          46.2           300              1104.5                  898.4
ff_hot_fbb  rise      0.454   154.1       3.81          62.9           300              1484.8                 1287.6
ff_hot_fbb  fall      0.374   192.1       4.35          71.0           300              1675.9                 1496.7
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03  100.4  113.8  143.4  216.3  375.1   690.8  1281.7
rise       0.08  109.9  123.3  153.3  227.3  387.3   703.7  1295.0
rise        0.2  127.9  143.4  176.3  250.1  410.4   727.4  1319.3
rise       0.45  152.4  171.6  211.3  298.3  462.3   777.2  1368.0
rise          1  195.7  220.9  272.3  380.3  573.4   901.3  1484.6
rise          2  254.6  287.3  353.9  492.2  729.8  1109.0  1719.5
rise          4  338.3  381.3  469.1  651.1  959.0  1429.4  2137.5
fall       0.03  124.0  137.4  167.5  241.9  402.7   720.5  1314.2
fall       0.08  130.3  143.8  174.1  249.0  410.4   728.6  1322.5
fall        0.2  154.0  167.7  197.0  270.9  431.7   749.8  1343.6
fall       0.45  191.1  207.7  243.4  324.9  484.6   799.5  1391.2
fall          1  244.9  266.0  311.2  411.9  600.5   923.5  1506.9
fall          2  306.0  333.2  391.2  518.6  749.6  1129.5  1738.9
fall          4  378.8  414.5  490.5  656.5  952.3  1421.5  2141.1
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after B at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  206.2  414.1  2096.8
ss          fall  286.8  482.6  2241.7
tt_rbb      rise  138.8  290.7  1365.3
tt_rbb      fall  226.4  369.6  1558.2
tt_fbb      rise  158.2  302.0  1369.3
tt_fbb      fall  178.9  309.8  1339.2
ss_rbb      rise  195.1  409.3  2093.6
ss_rbb      fall  339.9  561.4  2598.9
ss_fbb      rise  211.9  417.1  2098.5
ss_fbb      fall  268.6  457.3  2133.5
ff_fbb      rise  128.5  234.5   957.7
ff_fbb      fall  126.5  224.2   930.6
ff_hot_fbb  rise  143.5  284.8  1289.6
ff_hot_fbb  fall  208.9  347.7  1512.0
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.392   154.3       4.03          65.5           300              1553.4                 1356.6
tt          fall      0.370   180.4       4.00          66.7           300              1581.3                 1376.1
ss          rise      0.620   230.4       6.37          98.2           300              2417.0                 2129.3
ss          fall      0.569   305.3       6.56          99.3           300              2443.0                 2269.0
tt_rbb      rise      0.419   148.6       4.07          64.3           300              1552.2                 1359.4
tt_rbb      fall      0.368   208.4       4.45          71.7           300              1732.2                 1539.1
tt_fbb      rise      0.384   157.1       4.02          66.0           300              1554.0                 1356.4
tt_fbb      fall      0.372   170.7       3.86          65.3           300              1537.5                 1325.7
ss_rbb      rise      0.685   219.7       6.45          96.0           300              2414.7                 2136.7
ss_rbb      fall      0.568   362.2       7.58         109.9           300              2764.9                 2631.9
ss_fbb      rise      0.603   235.8       6.35          99.3           300              2418.0                 2128.6
ss_fbb      fall      0.572   285.8       6.26          96.6           300              2352.1                 2159.0
ff_fbb      rise      0.275   111.1       2.72          47.3           300              1068.7                  922.2
ff_fbb      fall      0.265   112.4       2.64          49.0           300              1107.3                  902.3
ff_hot_fbb  rise      0.474   157.4       3.82          66.6           300              1488.6                 1294.3
ff_hot_fbb  fall      0.392   197.8       4.36          75.2           300              1680.1                 1502.8
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after C at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   67.8   81.2  111.2  185.0   344.5   660.7  1251.9
rise       0.08   79.6   92.1  121.2  194.6   354.7   671.5  1263.2
rise        0.2  107.0  122.6  155.5  226.9   384.8   700.6  1292.1
rise       0.45  150.6  170.3  210.6  297.9   458.2   768.9  1357.0
rise          1  224.8  251.4  305.1  416.4   613.6   936.3  1513.5
rise          2  331.7  367.3  438.5  583.9   830.3  1220.2  1823.2
rise          4  509.2  556.9  652.5  846.5  1169.6  1657.9  2388.6
fall       0.03   48.8   57.6   77.3  124.7   225.1   421.7   788.3
fall       0.08   62.9   71.3   90.1  137.1   238.0   435.2   802.3
fall        0.2   79.1   92.3  118.2  170.5   270.3   467.3   834.5
fall       0.45   94.0  112.2  147.8  221.0   342.0   538.4   903.9
fall          1  115.9  141.5  191.2  289.4   451.1   695.7  1064.9
fall          2  133.7  168.5  235.8  367.6   581.7   898.7  1356.2
fall          4  141.6  188.8  280.0  458.3   746.0  1166.0  1758.9
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after C at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  186.3  394.6  2067.6
ss          fall  148.1  313.3  1345.3
tt_rbb      rise  129.6  285.8  1353.1
tt_rbb      fall  120.5  253.3   995.6
tt_fbb      rise  159.0  303.4  1358.9
tt_fbb      fall   84.6  209.5   875.4
ss_rbb      rise  164.9  385.6  2063.6
ss_rbb      fall  183.8  356.7  1525.0
ss_fbb      rise  195.9  399.4  2069.8
ss_fbb      fall  135.1  297.9  1291.7
ff_fbb      rise  139.1  246.9   960.6
ff_fbb      fall   55.2  154.1   648.8
ff_hot_fbb  rise  142.3  283.7  1277.2
ff_hot_fbb  fall  102.8  229.7   944.0
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after C are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.269   120.7       3.98          77.5           300              1565.4                 1310.0
tt          fall      0.410   114.3       2.65          78.9           300              1593.5                  892.9
ss          rise      0.405   181.5       6.27         116.0           300              2434.7                 2056.5
ss          fall      0.620   195.2       4.09         117.2           300              2461.0                 1399.8
tt_rbb      rise      0.278   113.8       4.00          76.3           300              1564.2                 1310.0
tt_rbb      fall      0.406   136.3       2.87          85.2           300              1745.6                  981.6
tt_fbb      rise      0.268   124.0       3.96          78.1           300              1566.0                 1310.8
tt_fbb      fall      0.413   106.2       2.59          77.2           300              1549.4                  865.6
ss_rbb      rise      0.427   172.0       6.31         113.8           300              2432.5                 2057.9
ss_rbb      fall      0.610   236.7       4.55         130.3           300              2785.3                 1583.4
ss_fbb      rise      0.402   187.2       6.25         117.0           300              2435.8                 2057.7
ss_fbb      fall      0.625   179.5       3.97         113.8           300              2369.4                 1344.7
ff_fbb      rise      0.196    90.3       2.67          56.2           300              1077.6                  891.0
ff_fbb      fall      0.291    68.0       1.85          58.2           300              1116.4                  611.3
ff_hot_fbb  rise      0.307   124.4       3.74          79.1           300              1501.1                 1243.8
ff_hot_fbb  fall      0.422   122.1       2.77          89.3           300              1694.2                  936.9
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

6. Body bias
============

VNB biases the back gate of every NMOS and so trims the speed and the leakage of the cells. Its
effect is measured by a sweep of VNB from -1.0 V to +0.3 V in steps of 0.1 V on the extracted
netlists of the logic cells, at the supply and temperature of each corner. The delay of every arc is
taken at an input slew of 200 ps and a load of 25 fF, the fanout-of-four point of INVX1, in the side
state with the longest delay. The leakage of every input state is the power drawn from VDD and VNB
at a gmin of 1e-15 S. Both are taken as in the Liberty files.

The Liberty file of each corner, read at the same slew and load by linear interpolation of its
tables, is compared with the sweep at the corner's own VNB. The characterisation fails when a delay
differs from the sweep by more than 2 % or a leakage by more than 5 %. The largest difference of
each kind at every corner is given below, in % of the sweep, with the arc or state where it occurs.

==========  =======  ======  =========  ==============  ===========  ====================
corner      VNB (V)  points  delay (%)  delay arc       leakage (%)  leakage state
==========  =======  ======  =========  ==============  ===========  ====================
tt              0.0      26      -1.10  NAND2X1 A rise         0.00  INVX1 ``!A``
ss              0.0      26      -0.40  NAND2X1 A rise         0.00  AOI21X1 ``A&B&C``
tt_rbb         -1.0      26      -1.24  NAND2X1 A rise         0.00  AOI21X1 ``!A&!B&!C``
tt_fbb         +0.3      26      -1.04  NAND2X1 A rise         0.00  NAND2X1 ``!A&!B``
ss_rbb         -1.0      26      -0.49  NAND2X1 A rise         0.00  AOI21X1 ``A&B&C``
ss_fbb         +0.3      26      -0.34  NAND2X1 A rise         0.00  INVX1 ``!A``
ff_fbb         +0.3      26      -1.27  INVX1 A fall           0.00  INVX1 ``!A``
ff_hot_fbb     +0.3      26      -1.16  NAND2X1 A rise         0.00  INVX1 ``!A``
==========  =======  ======  =========  ==============  ===========  ====================

The change in delay from VNB = -1.0 V to +0.3 V is given below for every arc and output edge at each
supply and temperature, in % of the delay at 0 V.

=======  =====  ===========  ==============  ===============  ===============  ===============
cell     input  output edge  tt 3.30 V 25 C  ss 3.00 V 125 C  ff 3.60 V -40 C  ff 3.60 V 125 C
=======  =====  ===========  ==============  ===============  ===============  ===============
INVX1    A      rise                   +1.2             +0.7             +2.0             +1.4
INVX1    A      fall                  -13.5            -17.2            -11.7            -11.5
NAND2X1  A      rise                   +2.0             +1.3             +3.7             +2.4
NAND2X1  A      fall                  -14.6            -19.3            -12.8            -12.5
NAND2X1  B      rise                   +2.3             +1.9             +3.8             +2.7
NAND2X1  B      fall                  -17.2            -21.5            -15.4            -14.6
AOI21X1  A      rise                   +1.1             +0.9             +2.2             +1.5
AOI21X1  A      fall                  -16.5            -21.2            -13.2            -14.3
AOI21X1  B      rise                   +1.0             +0.8             +2.1             +1.4
AOI21X1  B      fall                  -16.5            -21.2            -13.1            -14.3
AOI21X1  C      rise                   +2.5             +1.8             +4.0             +2.9
AOI21X1  C      fall                  -13.3            -16.0            -13.3            -10.7
=======  =====  ===========  ==============  ===============  ===============  ===============

The delay of the falling outputs changes by -21.5 to -10.7 %, and all 24 change by more than the 2 %
to which the Liberty is held. The delay of the rising outputs changes by +0.7 to +4.0 %, and 11 of
the 24 change by more than the 2 % to which the Liberty is held. The bias thus trims the falling
edges. The rising outputs are pulled up by the PMOS, whose body is tied to VDD, and move far less.

The leakage of every input state at VNB = +0.3 V is given below at each supply and temperature as a
ratio to that at -1.0 V. The network that is off in the state, and so sets its leakage, stands
beside it.

=======  ============  ===========  ==============  ===============  ===============  ===============
cell     state         off network  tt 3.30 V 25 C  ss 3.00 V 125 C  ff 3.60 V -40 C  ff 3.60 V 125 C
=======  ============  ===========  ==============  ===============  ===============  ===============
INVX1    ``!A``        NMOS                   48.0              462             3.34             3948
INVX1    ``A``         PMOS                   1.02             1.57             1.00             1.08
NAND2X1  ``!A&!B``     NMOS                   14.6              106             1.25             1142
NAND2X1  ``!A&B``      NMOS                   47.8              476             3.67             3903
NAND2X1  ``A&!B``      NMOS                   33.3              270             2.86             2338
NAND2X1  ``A&B``       PMOS                   1.02             1.38             1.00             1.05
AOI21X1  ``!A&!B&!C``  NMOS                   44.2              388             2.86             3499
AOI21X1  ``!A&!B&C``   PMOS                   1.04             1.61             1.00             1.09
AOI21X1  ``!A&B&!C``   NMOS                   59.3              558             3.72             4544
AOI21X1  ``!A&B&C``    PMOS                   1.04             1.70             1.00             1.10
AOI21X1  ``A&!B&!C``   NMOS                   59.3              558             3.72             4544
AOI21X1  ``A&!B&C``    PMOS                   1.04             1.70             1.00             1.10
AOI21X1  ``A&B&!C``    PMOS                   1.07             1.40             1.03             1.07
AOI21X1  ``A&B&C``     PMOS                   1.05             2.01             1.00             1.17
=======  ============  ===========  ==============  ===============  ===============  ===============

With the NMOS off, the leakage at +0.3 V is 1.25 to 4544 times that at -1.0 V. The least leakage of
23 of these 28 states lies inside the sweep, at VNB = -0.9 to 0.0 V, so reverse bias beyond that
point raises the leakage again. With the PMOS off, the power drawn from VDD changes by at most 0.007
% over the whole sweep, as the PMOS sets it. Such a state gains only the power drawn from VNB
itself, VNB times the current of the table below, which makes its leakage at +0.3 V 1.00 to 2.01
times that at 0 V.

The leakage of each cell, the mean over its input states as in the Liberty's cell leakage, is given
below in pW at both ends of the sweep and at 0 V, with the least value of the sweep and the VNB
where it occurs.

===============  =======  ===========  ========  ===========  ==========  ==========
condition        cell     -1.0 V (pW)  0 V (pW)  +0.3 V (pW)  least (pW)  at VNB (V)
===============  =======  ===========  ========  ===========  ==========  ==========
tt 3.30 V 25 C   INVX1          0.326     0.329         1.66       0.311        -0.3
tt 3.30 V 25 C   NAND2X1        0.683     0.665         3.48       0.635        -0.2
tt 3.30 V 25 C   AOI21X1         1.04      1.05         4.49        1.01        -0.3
ss 3.00 V 125 C  INVX1           47.2      51.4          245        47.0        -0.6
ss 3.00 V 125 C  NAND2X1         94.0       103          493        93.7        -0.5
ss 3.00 V 125 C  AOI21X1          192       203          742         192        -0.6
ff 3.60 V -40 C  INVX1           1.86      1.86         1.89        1.86        -0.1
ff 3.60 V -40 C  NAND2X1         3.73      3.73         3.78        3.73        -0.1
ff 3.60 V -40 C  AOI21X1         5.73      5.73         5.81        5.73        -0.1
ff 3.60 V 125 C  INVX1            339       397         2118         339        -1.0
ff 3.60 V 125 C  NAND2X1          678       801         4414         678        -0.9
ff 3.60 V 125 C  AOI21X1         1240      1389         5832        1240        -1.0
===============  =======  ===========  ========  ===========  ==========  ==========

The current that the VNB source delivers into each cell, the mean over its input states, is as
follows in pA. A negative current flows from the cell into the source. The extracted netlists hold
no junction between the tub and nBuLay, so this is the current of the NMOS junctions alone. The tub
current of section 10 includes the tub junction.

===============  =======  ===========  =========  ===========
condition        cell     -1.0 V (pA)  0 V (pA)   +0.3 V (pA)
===============  =======  ===========  =========  ===========
tt 3.30 V 25 C   INVX1       -0.00577   -0.00164       0.0258
tt 3.30 V 25 C   NAND2X1       -0.019   -0.00537       0.0889
tt 3.30 V 25 C   AOI21X1      -0.0139   -0.00375        0.185
ss 3.00 V 125 C  INVX1         -0.132    -0.0591          132
ss 3.00 V 125 C  NAND2X1       -0.389     -0.184          245
ss 3.00 V 125 C  AOI21X1       -0.358     -0.139          498
ff 3.60 V -40 C  INVX1      -0.000717   -0.00013       0.0158
ff 3.60 V -40 C  NAND2X1     -0.00235  -0.000486       0.0479
ff 3.60 V -40 C  AOI21X1     -0.00171   -0.00033       0.0975
ff 3.60 V 125 C  INVX1         -0.122     -0.692          110
ff 3.60 V 125 C  NAND2X1       -0.365       -1.1          218
ff 3.60 V 125 C  AOI21X1       -0.343      -1.55          461
===============  =======  ===========  =========  ===========

The arc and the input state that the bias moves most in each cell are as follows, with the same
measures as above.

===============  =======  ======  ================  ===========  =============
condition        cell     arc     delay change (%)  state        leakage ratio
===============  =======  ======  ================  ===========  =============
tt 3.30 V 25 C   INVX1    A fall             -13.5  ``!A``                48.0
tt 3.30 V 25 C   NAND2X1  B fall             -17.2  ``!A&B``              47.8
tt 3.30 V 25 C   AOI21X1  A fall             -16.5  ``A&!B&!C``           59.3
ss 3.00 V 125 C  INVX1    A fall             -17.2  ``!A``                 462
ss 3.00 V 125 C  NAND2X1  B fall             -21.5  ``!A&B``               476
ss 3.00 V 125 C  AOI21X1  A fall             -21.2  ``A&!B&!C``            558
ff 3.60 V -40 C  INVX1    A fall             -11.7  ``!A``                3.34
ff 3.60 V -40 C  NAND2X1  B fall             -15.4  ``!A&B``              3.67
ff 3.60 V -40 C  AOI21X1  C fall             -13.3  ``A&!B&!C``           3.72
ff 3.60 V 125 C  INVX1    A fall             -11.5  ``!A``                3948
ff 3.60 V 125 C  NAND2X1  B fall             -14.6  ``!A&B``              3903
ff 3.60 V 125 C  AOI21X1  A fall             -14.3  ``!A&B&!C``           4544
===============  =======  ======  ================  ===========  =============

The delay and the leakage of each cell are plotted below against VNB, with one panel for each supply
and temperature. Lines are the sweep and circles the Liberty at its own VNB.

.. figure:: bias_delay_INVX1.svg
   :width: 700px
   :alt: delay of INVX1 versus VNB

   Delay of INVX1 versus VNB, drawn by char/bias.tcl from the sweep of commit ab1d0a8.

.. figure:: bias_leakage_INVX1.svg
   :width: 700px
   :alt: leakage of INVX1 versus VNB

   Leakage of INVX1 versus VNB, drawn by char/bias.tcl from the sweep of commit ab1d0a8.

.. figure:: bias_delay_NAND2X1.svg
   :width: 700px
   :alt: delay of NAND2X1 versus VNB

   Delay of NAND2X1 versus VNB, drawn by char/bias.tcl from the sweep of commit ab1d0a8.

.. figure:: bias_leakage_NAND2X1.svg
   :width: 700px
   :alt: leakage of NAND2X1 versus VNB

   Leakage of NAND2X1 versus VNB, drawn by char/bias.tcl from the sweep of commit ab1d0a8.

.. figure:: bias_delay_AOI21X1.svg
   :width: 700px
   :alt: delay of AOI21X1 versus VNB

   Delay of AOI21X1 versus VNB, drawn by char/bias.tcl from the sweep of commit ab1d0a8.

.. figure:: bias_leakage_AOI21X1.svg
   :width: 700px
   :alt: leakage of AOI21X1 versus VNB

   Leakage of AOI21X1 versus VNB, drawn by char/bias.tcl from the sweep of commit ab1d0a8.

7. Sizing study
===============

The effective resistance of the unit NMOS and PMOS, 0.81 um by 0.60 um and 1.89 um by 0.50 um, is
given below per um of width, in ohm um. The dc method averages VDS/ID over VDS from VDD/2 to VDD at
VGS = VDD. The step method takes t50 / (C ln 2) for a gate step into a 100 fF load. The P/N ratio
Wp/Wn = Rp / Rn gives equal rise and fall resistance.

==========  ======  ===============  ===============  =====
corner      method  R NMOS (ohm um)  R PMOS (ohm um)  Wp/Wn
==========  ======  ===============  ===============  =====
tt          dc                 5900            13524   2.29
tt          step               5817            13513   2.32
ss          dc                 9130            21075   2.31
ss          step               8999            21047   2.34
tt_rbb      dc                 6468            13524   2.09
tt_rbb      step               6370            13513   2.12
tt_fbb      dc                 5734            13524   2.36
tt_fbb      step               5657            13513   2.39
ss_rbb      dc                10342            21075   2.04
ss_rbb      step              10182            21047   2.07
ss_fbb      dc                 8786            21075   2.40
ss_fbb      step               8666            21047   2.43
ff_fbb      dc                 4122             9284   2.25
ff_fbb      step               4069             9288   2.28
ff_hot_fbb  dc                 6251            12924   2.07
ff_hot_fbb  step               6182            12952   2.10
==========  ======  ===============  ===============  =====

The X1 cells are drawn at a ratio of 2.33.

As a check of the device models, the saturation current per um of width at \|VGS\| = \|VDS\| = 3.3
V, 27 C, tt is held against the limits of the SG13G2 Process Specification, sections 2.4 (HV-NMOS)
and 2.5 (HV-PMOS). Currents are in uA/um.

=========  ======  ======  ======  ==========  ====  ====  ====  ======
parameter  device  W (um)  L (um)  ID (uA/um)  typ   min   max   result
=========  ======  ======  ======  ==========  ====  ====  ====  ======
IDSNHV045  nmos     10.00    0.45       550.4   560   480   640  inside
IDSPHV04   pmos     10.00    0.40      -233.9  -240  -290  -190  inside
=========  ======  ======  ======  ==========  ====  ====  ====  ======

8. Fanout of four
=================

The fanout-of-four delay of INVX1 at tt is given beside that of the kit's sg13g2_inv_1 at 1.2 V,
both from one ngspice run. The kit's cell is simulated from its schematic netlist and INVX1 from its
extracted one, so only INVX1 carries its wiring capacitance.

Each inverter is measured in a chain of 6 stages of its own cell, driven by an ideal ramp of 100 ps.
Every inverter of the chain drives four copies of the cell, the next stage and three side loads, and
every side load in turn drives four copies, so that each load is itself loaded as in the chain. The
delay is taken at stage 4, from 50 % of its input to 50 % of its output, and is named by the output
edge. Delays are in ps.

============  ==========  ======  =========  =========  =========
cell          supply (V)  corner  fall (ps)  rise (ps)  mean (ps)
============  ==========  ======  =========  =========  =========
INVX1               3.30  tt          192.9      202.9      197.9
sg13g2_inv_1        1.20  tt           70.2       70.1       70.2
============  ==========  ======  =========  =========  =========

INVX1 is 2.8 times slower than the kit's inverter, which is the price of its thick oxide and longer
gates.

The 20 % to 80 % slews at the input and the output of the measured stage show that the chain has
settled. Each edge is compared with the same edge, and the run fails when the output slew differs
from the input slew by more than 10 % of the input slew. Slews are in ps.

============  ====  ===============  ================  ==========
cell          edge  input slew (ps)  output slew (ps)  change (%)
============  ====  ===============  ================  ==========
INVX1         fall            191.4             191.5        +0.1
INVX1         rise            203.9             204.0        +0.0
sg13g2_inv_1  fall             56.7              56.8        +0.2
sg13g2_inv_1  rise             66.4              66.5        +0.2
============  ====  ===============  ================  ==========

The linear model of section 5 gives p + 4 k C_in = 194.0 ps for INVX1 at tt, the mean of rise and
fall with C_in = 6.20 fF, which is 0.980 times the measured mean. The characterisation fails when
the two differ by more than 10 %.

9. Noise margins and spread
===========================

The noise margins come from the DC transfer curve of every input, with the other inputs at each of
their non-controlling levels, taken at the unity-gain points. The worst input and state of each cell
is given below at every corner, in V.

==========  =========  =========  ===========  ===========  ===========  ===========
corner      INVX1 NML  INVX1 NMH  NAND2X1 NML  NAND2X1 NMH  AOI21X1 NML  AOI21X1 NMH
==========  =========  =========  ===========  ===========  ===========  ===========
tt              1.097      1.226        1.068        1.088        1.021        1.095
ss              1.070      1.070        1.055        0.955        1.004        0.948
tt_rbb          1.232      1.172        1.213        1.047        1.173        1.055
tt_fbb          1.048      1.245        1.016        1.103        0.966        1.108
ss_rbb          1.219      1.009        1.213        0.908        1.173        0.906
ss_fbb          1.015      1.092        0.996        0.971        0.941        0.962
ff_fbb          1.075      1.364        1.021        1.196        0.974        1.208
ff_hot_fbb      1.141      1.185        1.117        0.989        1.048        0.976
==========  =========  =========  ===========  ===========  ===========  ===========

The spread of the switching threshold of input A and of its delay into a fanout of four, driven by
INVX1, comes from 100 mismatch samples at tt with the kit's mismatch models. The probe mismatch is
the mean relative current difference of two unit NMOS beside the cell, which shows that the samples
carry mismatch. The vm room is the smallest noise margin of all corners less three sigma of the
threshold. The figures are as follows.

=======  =============  ==================  ==================  ===========
cell     sigma vm (mV)  sigma/mean tpd (%)  probe mismatch (%)  vm room (V)
=======  =============  ==================  ==================  ===========
INVX1             6.56                0.67                0.99        0.989
NAND2X1           4.27                0.38                1.01        0.896
AOI21X1           4.81                0.37                1.04        0.892
=======  =============  ==================  ==================  ===========

10. Tub and rails
=================

The tub bounce is the peak excursion of the tub midway between two ties 12 um apart, when every cell
of the segment switches together, each driven by its own INVX1. One segment holds INVX1 and one
holds NAND2X1 with both inputs switching. The tub is a resistor ladder of 3 kOhm/sq with the kit's
tub junction at every cell. The tub current is the current out of the VNB source with VNB at -1.0, 0
and +0.3 V. Bounce is in V, current in pA.

==========  =========  ===========  =========  =============  ==========  =============
corner      INVX1 (V)  NAND2X1 (V)  worst (V)  VNB -1.0 (pA)  VNB 0 (pA)  VNB +0.3 (pA)
==========  =========  ===========  =========  =============  ==========  =============
tt              0.214        0.234      0.234         -0.259      -0.163          0.316
ss              0.171        0.193      0.193          -3.43       -2.55       1.23e+03
tt_rbb          0.215        0.233      0.233         -0.259      -0.163          0.316
tt_fbb          0.218        0.237      0.237         -0.259      -0.163          0.316
ss_rbb          0.170        0.191      0.191          -3.43       -2.55       1.23e+03
ss_fbb          0.176        0.198      0.198          -3.43       -2.55       1.23e+03
ff_fbb          0.264        0.264      0.264         -0.203      -0.153          0.133
ff_hot_fbb      0.251        0.270      0.270          -3.52       -11.6       1.23e+03
==========  =========  ===========  =========  =============  ==========  =============

Forward bias conducts. At 125 C a VNB of +0.3 V is about 9 kT/q across every NMOS source junction,
and the tub bounce adds to it during an edge. The parasitic NPN formed by an NMOS source, the tub
and the nBuLay at VDD is modelled by no model of the kit, so no figure of this datasheet contains
the current it would carry. A design that forward-biases the tub at 125 C must allow for that
current, which is not given here.

The leakage of FILL and ENDCAP is the largest current of the VDD, VSS and VNB sources through the
modelled tub and nBuLay junctions alone, with the nBuLay edge counted where it ends in a row. Magic
extracts no well junction, so only these modelled junctions are judged. Currents are in pA.

==========  =========  ===========
corner      FILL (pA)  ENDCAP (pA)
==========  =========  ===========
tt             0.0344       0.0346
ss               7.05         47.3
tt_rbb         0.0404       0.0407
tt_fbb         0.0326       0.0328
ss_rbb           7.08         47.4
ss_fbb           7.04         47.3
ff_fbb         0.0342       0.0342
ff_hot_fbb       7.18         47.5
==========  =========  ===========

11. Routed block
================

The test block ``sensor_if`` is built by ``make block`` in the same CI run as the sign-off run of
section 12, and its netlist is synthesised by Yosys onto the logic cells. OpenROAD places and routes
it on rows of the TubSite site. The figures are given as the flow, the tie check and the timing run
printed them.

The floorplan and the routed wiring of the block are as follows. The logic utilisation is the area
of the logic cells over the core area.

=================  ===============
quantity           value
=================  ===============
rows                            27
core (um)          145.00 x 147.42
die (um)           155.00 x 158.34
core area (um2)           21375.90
logic area (um2)          16044.21
logic utilisation            0.751
wire length (um)             15931
vias                          3793
=================  ===============

The block holds the instances below, counted by cell.

=======  =========
cell     instances
=======  =========
INVX1          234
NAND2X1        375
AOI21X1        120
TAPBB          297
FILL          1143
ENDCAP          54
total         2223
=======  =========

Detailed routing left the design-rule violations below after each iteration.

=========  ==========
iteration  violations
=========  ==========
0                  97
1                   6
2                   2
3                   0
=========  ==========

The wall time of each step of the flow is as follows.

===================  =============
step                 wall time (s)
===================  =============
read                           0.0
floorplan and place            3.7
global route                   0.1
detailed route                 9.9
fill                           0.0
total                         13.7
===================  =============

The tie check reads the routed database. In every row it measures the gap between neighbouring tie
centres and the distance from each logic cell to the nearest tie centre. It passed on all 27 rows.
The row with the largest gap and the row with the farthest logic cell are given below against the
limits that the check prints.

================  ======  ======  ====  ===========  ==========  ==========  =============
figure            row     orient  ties  logic cells  value (um)  limit (um)  farthest cell
================  ======  ======  ====  ===========  ==========  ==========  =============
gap between ties  ROW_26  R0        13           30      12.000      12.000
cell to tie       ROW_26  R0        13           30       6.000       6.000  ``_1171_``
================  ======  ======  ====  ===========  ==========  ==========  =============

The critical path is found by OpenSTA in OpenROAD at the tt and ss corners, with the parasitics of
the routed block from extract_parasitics with IHP_rcx_patterns.rules. The timing run states its
constraint as follows: virtual clock of 20.0 ns, input and output delays 0, inputs driven by INVX1,
outputs loaded with INVX1/A. The arrival is that of the longest path from an input to an output.

======  ============  ==========  =====  ===================  ============
corner  arrival (ns)  slack (ns)  cells  startpoint           endpoint
======  ============  ==========  =====  ===================  ============
tt            11.395       8.605     53  ``thermometer[14]``  ``check[2]``
ss            17.749       2.251     53  ``thermometer[14]``  ``check[2]``
======  ============  ==========  =====  ===================  ============

The routed block is shown below. The picture is written by ``block/merge.py`` from the merged GDS.

.. image:: block.png
   :width: 600px
   :alt: routed test block

12. Sign-off
============

The sign-off run of tub-smith ended OPEN. The library is not signed off, but every item that failed
stands in the pending list. It was run without the release bars, under which nothing may be open. 11
of its 15 checks passed, namely drc, abutment, lvs, pex, lef, original, routed, liberty, arcs,
rebuilt and faults.

Each check of the run is given below with its items, those that passed, those open on the pending
list and those that failed otherwise.

========  ======  =====  ======  =======  ======
check     result  items  passed  pending  failed
========  ======  =====  ======  =======  ======
lock      n/a         0       0        0       0
drc       pass        6       6        0       0
abutment  pass        1       1        0       0
lvs       pass       12      12        0       0
pex       pass        6       6        0       0
lef       pass       18      18        0       0
original  pass        3       3        0       0
routed    pass        8       8        0       0
logic     open       52      50        2       0
liberty   pass      227     227        0       0
arcs      pass      348     348        0       0
spec      open       46      23       23       0
rebuilt   pass       11      11        0       0
goals     open        7       3        4       0
faults    pass        5       5        0       0
========  ======  =====  ======  =======  ======

The pending list holds 32 open items. 13 of them are sign-off items of tub-smith, listed below with
their reasons.

=========================================  ====================================================================================================================================================================================================================================
key                                        reason
=========================================  ====================================================================================================================================================================================================================================
``tub-smith:logic:ENDCAP/*``               ENDCAP has no logic; its stand-in bench rails_ENDCAP misses ENDCAP_leakage (row tub-smith:spec:ENDCAP_leakage)
``tub-smith:logic:TAPBB/*``                TAPBB has no logic; its stand-in bench tub misses TAPBB_forward_peak and TAPBB_tie_current_peak (rows below)
``tub-smith:spec:TAPBB_forward_peak``      0.570 V at ff_hot_fbb against 0.5 V (0.498 V at ss_fbb); a pitch short enough (7 um in one bench run) is narrower than AOI21X1 (7.50 um), and a lower forward bias (+0.2 V gave 0.461 V) waits for the client at the next review
``tub-smith:spec:TAPBB_tie_current_peak``  71.9 uA at ss_fbb and 103.1 uA at ff_hot_fbb against 1 uA; the peak is the charge that the switching edge couples into the tub, and no pitch from 7 to 12 um nor bias from +0.2 to +0.3 V brought it under 1 uA in bench runs
``tub-smith:spec:INVX2_*``                 INVX2 is a release 0.2 cell, not built yet
``tub-smith:spec:INVX4_*``                 INVX4 is a release 0.2 cell, not built yet
``tub-smith:spec:BUFX2_*``                 BUFX2 is a release 0.2 cell, not built yet
``tub-smith:spec:NOR2X1_*``                NOR2X1 is a release 0.2 cell, not built yet
``tub-smith:goals:INVX2_vm_room``          INVX2 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:goals:INVX4_vm_room``          INVX4 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:goals:BUFX2_vm_room``          BUFX2 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:goals:NOR2X1_vm_room``         NOR2X1 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:spec:ENDCAP_leakage``          47.45 pA at ff_hot_fbb against 10 pA, and over 10 pA at four of the eight corners; the nBuLay edge to the substrate at the row end (6.54 um, outer side) carries most of it in the kit's ddnwpsub model; 0.033 pA at the best corner
=========================================  ====================================================================================================================================================================================================================================

The other 19 rows are the project's own and cover later work. They are counted by group below.

===============  ====
group            rows
===============  ====
``release-0.2``     8
``release-0.3``     8
``review-r16``      1
``review-2``        2
===============  ====

13. Source of the figures
=========================

This datasheet describes the tub-smith library at commit ab1d0a8. Every figure in it comes from the
sign-off run of section 12, made with signoff 1.6c, and from the characterisation and the routed
block of that commit.
