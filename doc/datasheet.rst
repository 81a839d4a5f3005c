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
AOI21X1  ``!(A & B | C)``              6.50       35.49  A B C Y VDD VNB VSS  inside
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
sg13g2_a21oi_1        2.40         3.78        9.07  AOI21X1              35.49        3.91
==============  ==========  ===========  ==========  ==============  ==========  ==========

3. Pin capacitance and leakage
==============================

The input capacitance of each logic cell, from the Liberty files of the tt and ss corners, is as
follows, in fF. It is the charge that the pin draws over an input edge in which the output switches,
divided by the supply, at an input slew of 200 ps and an output load of 25 fF, the fanout-of-four
point of INVX1. Where several states of the other inputs let the output switch, the largest charge
is taken. The figure is the mean of the rising and the falling edge.

=======  ===  =======  =======
cell     pin  tt (fF)  ss (fF)
=======  ===  =======  =======
INVX1    A       6.20     5.95
NAND2X1  A      12.67    12.18
NAND2X1  B      12.08    11.59
AOI21X1  A      12.56    12.07
AOI21X1  B      12.02    11.52
AOI21X1  C       9.60     9.22
=======  ===  =======  =======

The leakage power of each logic cell is given below in pW, first the Liberty's cell leakage and then
that of the input state that leaks most. The tt corner is at 3.30 V and 25 C. The ss corner is at
3.00 V and 125 C.

=======  =======  ================  =======  ================
cell     tt cell  tt highest state  ss cell  ss highest state
=======  =======  ================  =======  ================
INVX1      0.329             0.594     51.4              93.5
NAND2X1    0.665              2.37      103               371
AOI21X1    0.752              1.19      150               439
=======  =======  ================  =======  ================

4. Timing
=========

Delays are the cell_rise and cell_fall tables of the Liberty files, from 50 % of the input to 50 %
of the output, in ps. The input slew is in ns and the load in fF. The tables are given whole at tt.
At ss they are cut to an excerpt of 3 x 3 entries, at the first, middle and last slew and load.

Beside each arc stand, for comparison only, the linear model t = p + k C_L and the RC prediction at
no load and at the largest load. Neither is used for timing.

The linear model is fitted at the input slew that the cell itself gives at a fanout of four. This
slew is the fixed point of the arc's rise_transition and fall_transition tables at a load of four
times the capacitance of the input pin, with both tables interpolated linearly. In a negative unate
arc the rise delay is taken at the fall slew and the fall delay at the rise slew, and in a positive
unate arc each at its own edge. The delay table is interpolated along slew to that slew, and p and k
are then fitted by least squares over every load of the table.

The RC prediction takes the dc resistance per um of section 5 and the worst driving stack of the
cell.

4.1 INVX1
---------

The delay of Y after A at tt (3.30 V, 25 C) is as follows, in ps.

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

An excerpt of the delay of Y after A at ss (3.00 V, 125 C) follows, in ps.

====  =========  =====  ======  ======
edge  slew (ns)  2 fF   30 fF   300 fF
====  =========  =====  ======  ======
rise       0.03   56.3   271.7  2295.8
rise       0.45  128.6   411.0  2433.2
rise          4  299.2  1001.7  3656.7
fall       0.03   59.1   277.1  2318.9
fall       0.45  128.8   409.5  2447.9
fall          4  273.4   972.5  3628.0
====  =========  =====  ======  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

======  ====  =========  ======  =========  ============  ============  ==================  =====================
corner  edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
======  ====  =========  ======  =========  ============  ============  ==================  =====================
tt      rise      0.184    76.2       4.85          30.7           300              1518.7                 1527.4
tt      fall      0.191    69.4       4.92          31.3           300              1545.9                 1543.0
ss      rise      0.282   113.9       7.57          46.0           300              2364.7                 2377.9
ss      fall      0.292   116.2       7.63          46.5           300              2390.2                 2399.1
======  ====  =========  ======  =========  ============  ============  ==================  =====================

4.2 NAND2X1
-----------

The delay of Y after A at tt (3.30 V, 25 C) is as follows, in ps.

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

An excerpt of the delay of Y after A at ss (3.00 V, 125 C) follows, in ps.

====  =========  =====  ======  ======
edge  slew (ns)  2 fF   30 fF   300 fF
====  =========  =====  ======  ======
rise       0.03   54.3   165.2  1178.5
rise       0.45  111.9   292.6  1316.3
rise          4  117.4   592.5  2423.1
fall       0.03   85.3   277.8  2034.0
fall       0.45  165.9   391.7  2142.0
fall          4  495.0  1005.9  3246.9
====  =========  =====  ======  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

======  ====  =========  ======  =========  ============  ============  ==================  =====================
corner  edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
======  ====  =========  ======  =========  ============  ============  ==================  =====================
tt      rise      0.312    96.8       2.57          62.8           300              1550.7                  854.0
tt      fall      0.219    88.9       4.00          64.0           300              1578.6                 1284.2
ss      rise      0.496   148.3       4.01          94.1           300              2412.8                 1331.8
ss      fall      0.335   149.2       6.56          95.1           300              2438.9                 2111.7
======  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C) is as follows, in ps.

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

An excerpt of the delay of Y after B at ss (3.00 V, 125 C) follows, in ps.

====  =========  =====  =====  ======
edge  slew (ns)  2 fF   30 fF  300 fF
====  =========  =====  =====  ======
rise       0.03   69.1  178.0  1191.3
rise       0.45  152.6  311.8  1328.8
rise          4  328.6  719.7  2453.6
fall       0.03  100.5  292.9  2048.6
fall       0.45  149.4  365.6  2119.9
fall          4  324.1  771.5  2872.0
====  =========  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

======  ====  =========  ======  =========  ============  ============  ==================  =====================
corner  edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
======  ====  =========  ======  =========  ============  ============  ==================  =====================
tt      rise      0.299   114.6       2.50          59.9           300              1547.8                  857.6
tt      fall      0.222    80.1       4.00          61.0           300              1575.6                 1275.9
ss      rise      0.475   176.2       3.92          89.5           300              2408.3                 1337.3
ss      fall      0.336   137.3       6.56          90.5           300              2434.3                 2101.1
======  ====  =========  ======  =========  ============  ============  ==================  =====================

4.3 AOI21X1
-----------

The delay of Y after A at tt (3.30 V, 25 C) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   83.0  100.5  137.4  225.1   414.3   789.8  1492.6
rise       0.08   92.1  108.6  145.1  234.3   425.3   801.8  1505.2
rise        0.2  103.9  123.1  163.2  252.0   443.1   820.6  1524.7
rise       0.45  118.5  142.8  190.2  290.8   484.1   859.0  1561.8
rise          1  141.5  173.9  236.1  360.2   578.7   959.6  1654.0
rise          2  167.9  210.5  291.9  451.1   716.8  1141.6  1847.2
rise          4  192.7  249.2  357.4  568.3   911.4  1429.8  2218.8
fall       0.03   90.1  104.0  134.7  209.4   370.2   688.0  1281.5
fall       0.08   99.2  113.1  143.8  218.8   379.9   697.9  1291.6
fall        0.2  128.5  143.6  174.7  248.0   408.2   725.6  1319.0
fall       0.45  168.3  187.7  227.9  314.6   474.9   788.9  1379.8
fall          1  226.4  252.0  304.5  416.4   616.3   941.4  1524.1
fall          2  298.5  331.7  399.7  543.2   794.2  1193.9  1806.0
fall          4  400.2  443.9  533.4  720.9  1044.4  1546.6  2301.1
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after A at ss (3.00 V, 125 C) follows, in ps.

====  =========  =====  ======  ======
edge  slew (ns)  2 fF   30 fF   300 fF
====  =========  =====  ======  ======
rise       0.03  124.3   345.2  2336.9
rise       0.45  163.4   411.2  2409.6
rise          4  178.9   679.8  3015.7
fall       0.03  146.2   341.0  2101.6
fall       0.45  246.9   451.4  2207.0
fall          4  653.0  1086.4  3281.7
====  =========  =====  ======  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

======  ====  =========  ======  =========  ============  ============  ==================  =====================
corner  edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
======  ====  =========  ======  =========  ============  ============  ==================  =====================
tt      rise      0.361   121.2       4.78          62.3           300              1550.2                 1548.6
tt      fall      0.382   164.0       4.02          63.4           300              1578.0                 1363.1
ss      rise      0.569   179.6       7.53          93.3           300              2412.0                 2426.8
ss      fall      0.581   275.9       6.59          94.3           300              2438.0                 2243.6
======  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03  106.4  121.6  155.8  241.6   429.8   804.8  1507.4
rise       0.08  116.0  131.4  166.0  252.5   441.4   816.9  1519.7
rise        0.2  132.7  149.7  186.1  272.1   461.0   836.7  1539.7
rise       0.45  159.4  179.1  220.7  315.4   504.1   876.8  1578.0
rise          1  212.6  237.6  289.1  399.7   607.3   981.3  1672.7
rise          2  290.9  323.1  388.6  526.4   769.7  1177.4  1872.7
rise          4  415.7  457.6  543.2  721.6  1028.3  1510.4  2270.5
fall       0.03  100.2  114.1  144.7  219.3   380.0   697.7  1291.3
fall       0.08  104.4  118.4  149.3  224.5   385.7   703.7  1297.5
fall        0.2  119.6  134.4  166.2  240.3   401.0   718.7  1312.3
fall       0.45  141.1  158.8  196.0  278.8   440.6   755.3  1346.7
fall          1  167.1  189.9  237.1  339.2   525.6   849.5  1432.7
fall          2  185.9  215.0  275.5  404.7   633.1  1003.4  1609.6
fall          4  185.2  223.1  301.9  469.5   761.6  1218.6  1914.5
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after B at ss (3.00 V, 125 C) follows, in ps.

====  =========  =====  =====  ======
edge  slew (ns)  2 fF   30 fF  300 fF
====  =========  =====  =====  ======
rise       0.03  159.4  371.0  2361.8
rise       0.45  212.3  443.0  2434.2
rise          4  398.3  815.6  3060.3
fall       0.03  161.3  355.7  2116.2
fall       0.45  222.5  427.0  2185.1
fall          4  441.4  828.5  2904.5
====  =========  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

======  ====  =========  ======  =========  ============  ============  ==================  =====================
corner  edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
======  ====  =========  ======  =========  ============  ============  ==================  =====================
tt      rise      0.348   148.7       4.73          59.6           300              1547.5                 1562.4
tt      fall      0.391   140.1       4.01          60.7           300              1575.3                 1338.6
ss      rise      0.548   221.5       7.45          89.0           300              2407.8                 2448.8
ss      fall      0.592   242.0       6.59          90.0           300              2433.7                 2210.7
======  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after C at tt (3.30 V, 25 C) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   75.9   91.1  125.5  211.5   399.9   775.0  1477.7
rise       0.08   88.5  103.5  137.8  223.9   412.5   787.9  1490.7
rise        0.2  117.6  135.8  172.7  257.4   445.2   820.2  1522.8
rise       0.45  155.1  178.9  227.5  330.5   518.5   890.9  1591.8
rise          1  206.7  239.2  304.9  440.8   677.1  1055.8  1750.5
rise          2  262.5  306.1  393.8  573.3   876.2  1344.9  2053.7
rise          4  325.3  384.0  502.1  743.0  1144.3  1746.4  2627.7
fall       0.03   64.6   82.5  121.9  216.1   414.6   806.3  1538.9
fall       0.08   78.0   94.7  133.0  227.5   427.3   820.0  1553.1
fall        0.2  107.1  127.4  167.9  259.6   458.6   851.5  1585.0
fall       0.45  146.9  173.7  226.8  334.8   531.4   921.4  1653.4
fall          1  209.0  244.2  314.1  455.8   697.9  1088.4  1813.3
fall          2  286.6  333.0  426.3  614.2   921.1  1395.4  2123.2
fall          4  410.2  481.7  614.3  866.0  1268.3  1866.4  2748.4
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after C at ss (3.00 V, 125 C) follows, in ps.

====  =========  =====  ======  ======
edge  slew (ns)  2 fF   30 fF   300 fF
====  =========  =====  ======  ======
rise       0.03  112.6   325.0  2316.3
rise       0.45  201.1   441.4  2429.4
rise          4  356.7   915.6  3478.6
fall       0.03   94.9   325.4  2373.9
fall       0.45  199.3   453.4  2505.0
fall          4  600.6  1199.5  3709.9
====  =========  =====  ======  ======

For comparison only, the linear model and the RC prediction of Y after C are as follows.

======  ====  =========  ======  =========  ============  ============  ==================  =====================
corner  edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
======  ====  =========  ======  =========  ============  ============  ==================  =====================
tt      rise      0.325   141.0       4.74          47.6           300              1535.5                 1557.4
tt      fall      0.333   136.7       4.97          48.5           300              1563.1                 1621.4
ss      rise      0.486   211.8       7.45          71.3           300              2390.0                 2439.5
ss      fall      0.500   220.0       7.71          72.0           300              2415.8                 2520.7
======  ====  =========  ======  =========  ============  ============  ==================  =====================

5. Sizing study
===============

The effective resistance of the unit NMOS and PMOS, 0.81 um by 0.60 um and 1.89 um by 0.50 um, is
given below per um of width, in ohm um. The dc method averages VDS/ID over VDS from VDD/2 to VDD at
VGS = VDD. The step method takes t50 / (C ln 2) for a gate step into a 100 fF load. The P/N ratio
Wp/Wn = Rp / Rn gives equal rise and fall resistance.

======  ======  ===============  ===============  =====
corner  method  R NMOS (ohm um)  R PMOS (ohm um)  Wp/Wn
======  ======  ===============  ===============  =====
tt      dc                 5900            13524   2.29
tt      step               5817            13513   2.32
ss      dc                 9130            21075   2.31
ss      step               8999            21047   2.34
======  ======  ===============  ===============  =====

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

6. Fanout of four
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

The linear model of section 4 gives p + 4 k C_in = 194.0 ps for INVX1 at tt, the mean of rise and
fall with C_in = 6.20 fF, which is 0.980 times the measured mean. The characterisation fails when
the two differ by more than 10 %.

7. Noise margins and spread
===========================

The noise margins come from the DC transfer curve of every input, with the other inputs at each of
their non-controlling levels, taken at the unity-gain points. The worst input and state is given.
The spread of the switching threshold of input A and of its delay into a fanout of four, driven by
INVX1, comes from 100 mismatch samples at tt with the kit's mismatch models. The probe mismatch is
the mean relative current difference of two unit NMOS beside the cell, which shows that the samples
carry mismatch. The vm room is the smaller noise margin less three sigma of the threshold.

=======  ==========  ==========  ==========  ==========  =============  ==================  ==================  ===========
cell     NML tt (V)  NML ss (V)  NMH tt (V)  NMH ss (V)  sigma vm (mV)  sigma/mean tpd (%)  probe mismatch (%)  vm room (V)
=======  ==========  ==========  ==========  ==========  =============  ==================  ==================  ===========
INVX1         1.097       1.070       1.226       1.070           6.56                0.67                0.99        1.050
NAND2X1       1.068       1.164       1.155       0.955           4.27                0.38                1.01        0.942
AOI21X1       0.945       1.102       1.149       0.901           4.49                0.36                0.99        0.887
=======  ==========  ==========  ==========  ==========  =============  ==================  ==================  ===========

8. Tub and rails
================

The tub bounce is the peak excursion of the tub midway between two ties 12 um apart, when every cell
of the segment switches together, each driven by its own INVX1. One segment holds INVX1 and one
holds NAND2X1 with both inputs switching. The tub is a resistor ladder of 3 kOhm/sq with the kit's
tub junction at every cell. The tub current is the current out of the VNB source with VNB at -1.0, 0
and +0.3 V. Bounce is in V, current in pA.

======  =========  ===========  =========  =============  ==========  =============
corner  INVX1 (V)  NAND2X1 (V)  worst (V)  VNB -1.0 (pA)  VNB 0 (pA)  VNB +0.3 (pA)
======  =========  ===========  =========  =============  ==========  =============
tt          0.214        0.234      0.234         -0.259      -0.163          0.316
ss          0.171        0.193      0.193          -3.43       -2.55       1.23e+03
======  =========  ===========  =========  =============  ==========  =============

The leakage of FILL and ENDCAP is the largest current of the VDD, VSS and VNB sources through the
modelled tub and nBuLay junctions alone, with the nBuLay edge counted where it ends in a row. Magic
extracts no well junction, so only these modelled junctions are judged. Currents are in pA.

======  =========  ===========
corner  FILL (pA)  ENDCAP (pA)
======  =========  ===========
tt         0.0344       0.0346
ss           7.05         47.3
======  =========  ===========

9. Routed block
===============

The test block ``sensor_if`` is built by ``make block`` in the same CI run as the sign-off run of
section 10, and its netlist is synthesised by Yosys onto the logic cells. OpenROAD places and routes
it on rows of the TubSite site. The figures are given as the flow, the tie check and the timing run
printed them.

The floorplan and the routed wiring of the block are as follows. The logic utilisation is the area
of the logic cells over the core area.

=================  ===============
quantity           value
=================  ===============
rows                            26
core (um)          144.50 x 141.96
die (um)           154.50 x 152.88
core area (um2)           20513.22
logic area (um2)          15419.04
logic utilisation            0.752
wire length (um)             15064
vias                          3905
=================  ===============

The block holds the instances below, counted by cell.

=======  =========
cell     instances
=======  =========
INVX1          232
NAND2X1        374
AOI21X1        122
TAPBB          286
FILL          1086
ENDCAP          52
total         2152
=======  =========

Detailed routing left the design-rule violations below after each iteration.

=========  ==========
iteration  violations
=========  ==========
0                  50
1                   7
2                   7
3                   0
=========  ==========

The wall time of each step of the flow is as follows.

===================  =============
step                 wall time (s)
===================  =============
read                           0.0
floorplan and place            4.1
global route                   0.1
detailed route                 9.6
fill                           0.0
total                         13.8
===================  =============

The tie check reads the routed database. In every row it measures the gap between neighbouring tie
centres and the distance from each logic cell to the nearest tie centre. It passed on all 26 rows.
The row with the largest gap and the row with the farthest logic cell are given below against the
limits that the check prints.

================  ======  ======  ====  ===========  ==========  ==========  =============
figure            row     orient  ties  logic cells  value (um)  limit (um)  farthest cell
================  ======  ======  ====  ===========  ==========  ==========  =============
gap between ties  ROW_25  MX        13           30      12.000      12.000
cell to tie       ROW_25  MX        13           30       6.000       6.000  ``_1169_``
================  ======  ======  ====  ===========  ==========  ==========  =============

The critical path is found by OpenSTA in OpenROAD at each corner, with the parasitics of the routed
block from extract_parasitics with IHP_rcx_patterns.rules. The timing run states its constraint as
follows: virtual clock of 20.0 ns, input and output delays 0, inputs driven by INVX1, outputs loaded
with INVX1/A. The arrival is that of the longest path from an input to an output.

======  ============  ==========  =====  ===================  ============
corner  arrival (ns)  slack (ns)  cells  startpoint           endpoint
======  ============  ==========  =====  ===================  ============
tt            11.079       8.921     51  ``thermometer[22]``  ``check[2]``
ss            17.120       2.880     52  ``thermometer[22]``  ``check[2]``
======  ============  ==========  =====  ===================  ============

The routed block is shown below. The picture is written by ``block/merge.py`` from the merged GDS.

.. image:: block.png
   :width: 600px
   :alt: routed test block

10. Sign-off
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
logic     open       16      15        1       0
liberty   pass       59      59        0       0
arcs      pass       86      86        0       0
spec      open       44      23       21       0
rebuilt   pass        5       5        0       0
goals     open        7       3        4       0
faults    pass        4       4        0       0
========  ======  =====  ======  =======  ======

The pending list holds 34 open items. 10 of them are sign-off items of tub-smith, listed below with
their reasons.

==================================  =================================================================================================================================================================
key                                 reason
==================================  =================================================================================================================================================================
``tub-smith:logic:ENDCAP/*``        ENDCAP has no logic; its stand-in bench rails_ENDCAP misses ENDCAP_leakage (row tub-smith:spec:ENDCAP_leakage)
``tub-smith:spec:INVX2_*``          INVX2 is a release 0.2 cell, not built yet
``tub-smith:spec:INVX4_*``          INVX4 is a release 0.2 cell, not built yet
``tub-smith:spec:BUFX2_*``          BUFX2 is a release 0.2 cell, not built yet
``tub-smith:spec:NOR2X1_*``         NOR2X1 is a release 0.2 cell, not built yet
``tub-smith:goals:INVX2_vm_room``   INVX2 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:goals:INVX4_vm_room``   INVX4 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:goals:BUFX2_vm_room``   BUFX2 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:goals:NOR2X1_vm_room``  NOR2X1 is a release 0.2 cell; the rows that the goal reads are not measured yet
``tub-smith:spec:ENDCAP_leakage``   47.3 pA at ss against 10 pA; the nBuLay edge to the substrate at the row end (6.54 um, outer side) carries most of it in the kit's ddnwpsub model; 0.035 pA at tt
==================================  =================================================================================================================================================================

The other 24 rows are the project's own and cover later work. They are counted by group below.

===============  ====
group            rows
===============  ====
``release-0.2``    10
``release-0.3``     8
``review-r14``      1
``review-r15``      1
``review-r16``      1
``review-2``        3
===============  ====

11. Source of the figures
=========================

This datasheet describes the tub-smith library at commit 959bf1e. Every figure in it comes from the
sign-off run of section 10, made with signoff 1.6c, and from the characterisation and the routed
block of that commit.
