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

The cells built in this commit are listed below, with their widths from the library's LEF. 10 more
cells of the cell list come with later releases. A cell drawn at the release gate lengths is inside
the 3.3 V condition of the process specification.

========  ======================  ==========  ==========  ===================  ===============
cell      function                width (um)  area (um2)  pins                 3.3 V condition
========  ======================  ==========  ==========  ===================  ===============
INVX1     ``!A``                        1.50        8.19  A Y VDD VNB VSS      inside
NAND2X1   ``!(A & B)``                  4.50       24.57  A B Y VDD VNB VSS    inside
AOI21X1   ``!(A & B | C)``              7.50       40.95  A B C Y VDD VNB VSS  inside
TAPBB     none, tub and well tie        1.00        5.46  VDD VNB VSS          inside
FILL      none, filler                  0.50        2.73  VDD VNB VSS          inside
ENDCAP    none, row end                 2.00       10.92  VDD VNB VSS          inside
INVX2     ``!A``                        2.50       13.65  A Y VDD VNB VSS      inside
INVX4     ``!A``                        4.50       24.57  A Y VDD VNB VSS      inside
BUFX2     ``A``                         3.50       19.11  A Y VDD VNB VSS      inside
NOR2X1    ``!(A | B)``                  8.50       46.41  A B Y VDD VNB VSS    inside
TIEHI     ``1``                         2.50       13.65  Y VDD VNB VSS        inside
TIELO     ``0``                         1.50        8.19  Y VDD VNB VSS        inside
NAND2X2   ``!(A & B)``                  8.50       46.41  A B Y VDD VNB VSS    inside
INVX1L10  ``!A``                        2.00       10.92  A Y VDD VNB VSS      inside
========  ======================  ==========  ==========  ===================  ===============

Each cell is compared below with the kit's own 1.2 V cell of the same function. Areas come from the
SIZE lines of the two LEF files. For the inverters and the buffer, the fanout-of-four delays are the
means of rise and fall at tt from the ngspice run of section 8. Ratios are ours over the kit's. The
kit's rows are lower and its thin-oxide devices shorter, so the 3.3 V cells take more area and time.

=======  ==============  ==========  ==============  ==========  ========  ============  =========
cell     kit cell        area (um2)  kit area (um2)  area ratio  FO4 (ps)  kit FO4 (ps)  FO4 ratio
=======  ==============  ==========  ==============  ==========  ========  ============  =========
INVX1    sg13g2_inv_1          8.19            5.44        1.50     197.9          70.2       2.82
NAND2X1  sg13g2_nand2_1       24.57            7.26        3.39         -             -          -
AOI21X1  sg13g2_a21oi_1       40.95            9.07        4.51         -             -          -
INVX2    sg13g2_inv_2         13.65            7.26        1.88     189.4          61.9       3.06
INVX4    sg13g2_inv_4         24.57           10.89        2.26     188.8          58.5       3.23
BUFX2    sg13g2_buf_2         19.11            9.07        2.11     217.4          77.3       2.81
NOR2X1   sg13g2_nor2_1        46.41            7.26        6.39         -             -          -
TIEHI    sg13g2_tiehi         13.65            7.26        1.88         -             -          -
TIELO    sg13g2_tielo          8.19            7.26        1.13         -             -          -
=======  ==============  ==========  ==============  ==========  ========  ============  =========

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

The forward bias that the tub rows of section 11 allow is given below for the process, supply and
temperature of each forward-biased corner. The forward peak must stay within 0.5 V and the tub
conduction within 1 uA. The limit is the largest VNB at which they hold, searched from 0 to +0.5 V
in steps of 0.1 V and then 0.05 V by the transient of the tub bench alone (``char/fbb.tcl``, run by
``make datasheet`` into ``build/char/fbb/fbb.txt`` on the headers and netlists of the sign-off run
of section 13). Points at the bias of a sign-off corner are taken from that run. The search takes
both rows to fail at every VNB above one at which they fail, and stops once it has bracketed the
limit. The limit of the forward peak alone, searched in the same way, is given beside it. The
corners keep their own bias.

At none of these corners do both rows hold at any VNB from 0 V up, as the tub conduction already
exceeds its limit at 0 V (1.1 to 17.1 uA).

==========  =======  =======  ===============  =======  =========  ======================
corner      process  VDD (V)  temperature (C)  VNB (V)  limit (V)  forward peak alone (V)
==========  =======  =======  ===============  =======  =========  ======================
tt_fbb      tt          3.30               25    +0.30       none                   +0.25
ss_fbb      ss          3.00              125    +0.30       none                   +0.30
ff_fbb      ff          3.60              -40    +0.30       none                   +0.20
ff_hot_fbb  ff          3.60              125    +0.30       none                   +0.20
==========  =======  =======  ===============  =======  =========  ======================

4. Pin capacitance and leakage
==============================

The input capacitance of each logic cell at every corner is as follows, in fF. It is the charge that
the pin draws over an input edge in which the output switches, divided by the supply, at an input
slew of 200 ps and an output load of 25 fF, the fanout-of-four point of INVX1. Where several states
of the other inputs let the output switch, the largest charge is taken. The figure is the mean of
the rising and the falling edge.

==========  =====  =====  ======  ======  ======  ======  ======  ==========
pin         tt     ss     tt_rbb  tt_fbb  ss_rbb  ss_fbb  ff_fbb  ff_hot_fbb
==========  =====  =====  ======  ======  ======  ======  ======  ==========
INVX1 A      6.20   5.95    6.08    6.25    5.81    6.02    6.54        6.62
NAND2X1 A   12.67  12.18   12.43   12.78   11.89   12.31   13.36       13.51
NAND2X1 B   12.08  11.59   11.83   12.19   11.30   11.72   12.78       12.93
AOI21X1 A   12.42  11.92   12.17   12.53   11.63   12.06   13.11       13.27
AOI21X1 B   13.21  12.71   12.96   13.31   12.42   12.85   13.90       14.06
AOI21X1 C   15.63  15.00   15.39   15.74   14.72   15.14   16.49       16.70
INVX2 A     12.07  11.58   11.83   12.18   11.30   11.72   12.76       12.91
INVX4 A     24.05  23.06   23.57   24.27   22.49   23.33   25.42       25.73
BUFX2 A      6.29   6.04    6.17    6.34    5.90    6.11    6.63        6.71
NOR2X1 A    25.80  24.93   25.44   25.97   24.50   25.14   27.01       27.29
NOR2X1 B    22.59  21.72   22.23   22.76   21.29   21.93   23.80       24.08
NAND2X2 A   25.89  24.90   25.40   26.11   24.33   25.18   27.26       27.57
NAND2X2 B   26.54  25.54   26.04   26.76   24.96   25.82   27.93       28.24
INVX1L10 A  11.30  10.87   11.07   11.39   10.61   10.98   11.93       12.13
==========  =====  =====  ======  ======  ======  ======  ======  ==========

The leakage power of each logic cell is given below in pW, as the Liberty's cell leakage, which is
the mean over the input states. A tie cell has a single state. A state whose power lies within 1e-16
A times the sum of the supply voltages, the resolution of the operating point, is written as 0 in
the Liberty.

============  =====  =====  ======  ======  ======  ======  ======  ==========
cell leakage  tt     ss     tt_rbb  tt_fbb  ss_rbb  ss_fbb  ff_fbb  ff_hot_fbb
============  =====  =====  ======  ======  ======  ======  ======  ==========
INVX1         0.329   51.4   0.326    1.66    47.2     245    1.89        2118
NAND2X1       0.665    103   0.683    3.48    94.0     493    3.78        4414
AOI21X1        1.05    203    1.04    4.49     192     742    5.81        5832
INVX2         0.651    102   0.619    3.32    93.0     477    3.78        4223
INVX4          1.30    204    1.24    6.63     186     930    7.56        8422
BUFX2         0.979    153   0.945    4.98     140     698    5.67        6317
NOR2X1         1.38    306    1.34    5.42     293     943    7.84        7105
TIEHI         0.000  0.000   0.001   0.028   0.088    81.7   0.013        81.7
TIELO         0.000  0.000   0.001   0.015   0.059    52.9   0.007        53.0
NAND2X2        1.32    206    1.32    6.96     187     979    7.57        8821
INVX1L10      0.224   33.6   0.229    1.01    29.8     215    1.87        1080
============  =====  =====  ======  ======  ======  ======  ======  ==========

The leakage of the input state that leaks most is as follows.

=============  =====  =====  ======  ======  ======  ======  ======  ==========
highest state  tt     ss     tt_rbb  tt_fbb  ss_rbb  ss_fbb  ff_fbb  ff_hot_fbb
=============  =====  =====  ======  ======  ======  ======  ======  ==========
INVX1          0.594   93.5   0.595    2.71    93.6     344    3.71        3506
NAND2X1         2.37    371    2.38    5.45     371     720    14.9        7044
AOI21X1         1.78    497    1.78    10.4     497    1307    11.2       13387
INVX2           1.19    185    1.19    5.42     185     687    7.43        7011
INVX4           2.37    371    2.38    10.8     371    1350    14.9       13998
BUFX2           1.25    195    1.24    6.03     186     809    7.49        7718
NOR2X1          1.75    464    1.75    16.3     464    2012    14.8       20984
TIEHI          0.000  0.000   0.001   0.028   0.088    81.7   0.013        81.7
TIELO          0.000  0.000   0.001   0.015   0.059    52.9   0.007        53.0
NAND2X2         4.75    742    4.75    10.9     742    1441    29.7       14088
INVX1L10       0.402   58.9   0.402    1.60    58.9     319    3.71        1861
=============  =====  =====  ======  ======  ======  ======  ======  ==========

The cell leakage above leaves out the tub and nBuLay junctions under the cells. Magic extracts no
well junction, so the extracted netlists hold none, and the Liberty is kept equal to what sign-off
re-simulates from those netlists. The rails bench models both junctions with the kit's dpwdnw and
ddnwpsub. Their leakage per um of row is given below at every corner, as the current from VDD and as
that current times VDD. It is the difference between lone row pieces of 10 and 20 um, over the
difference of their lengths, so that the ends of a piece cancel. To the leakage of a cell in a row,
its width times this figure must be added.

===============  ========  ====  ========  ========  ======  ======  ========  ==========
row junctions    tt        ss    tt_rbb    tt_fbb    ss_rbb  ss_fbb  ff_fbb    ff_hot_fbb
===============  ========  ====  ========  ========  ======  ======  ========  ==========
current (pA/um)    0.0001  11.3  0.000134  9.27e-05    11.3    11.3  3.13e-07        11.3
power (pW/um)    0.000331  33.8  0.000442  0.000306    33.9    33.8  1.13e-06        40.6
===============  ========  ====  ========  ========  ======  ======  ========  ==========

The row leaks most at ss_rbb, where 0.5 um of row carries 5.64 pA by this figure. FILL, which is 0.5
um wide, reads 6.93 pA at ss_rbb in the same sign-off run (section 11). The difference of 1.29 pA is
carried by the capacitance elements of the kit's ddnwpsub, which conduct the same current whatever
the size of the junction, so it stands once for each separate nBuLay and not per um.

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
rise       0.03   39.0   55.0   90.3  178.2   371.1   756.1  1477.6
rise       0.08   53.7   71.2  105.8  193.8   387.0   772.3  1493.8
rise        0.2   75.1  100.4  145.6  234.2   426.8   811.7  1533.2
rise       0.45  106.3  141.3  202.8  318.5   513.5   896.4  1616.5
rise          1  155.4  204.7  290.4  448.0   701.1  1089.6  1805.3
rise          2  222.6  289.3  405.2  616.0   946.8  1435.7  2158.8
rise          4  329.4  419.5  576.5  861.6  1303.2  1942.1  2851.0
fall       0.03   40.0   56.2   92.2  181.4   377.4   768.2  1500.4
fall       0.08   51.6   69.4  104.7  194.0   390.3   781.3  1513.7
fall        0.2   65.5   91.2  137.1  227.6   422.9   813.5  1545.8
fall       0.45   80.5  115.7  178.3  296.6   495.8   883.9  1614.4
fall          1   94.4  143.6  230.0  390.5   649.8  1047.3  1772.0
fall          2   98.2  164.3  280.0  492.9   830.5  1332.3  2071.9
fall          4   78.8  167.5  323.1  608.5  1055.6  1708.2  2641.4
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  128.6  411.0  2433.5
ss          fall  128.7  409.5  2448.1
tt_rbb      rise   88.9  312.2  1615.1
tt_rbb      fall  107.3  332.8  1776.1
tt_fbb      rise  113.0  321.5  1617.3
tt_fbb      fall   71.0  284.2  1565.5
ss_rbb      rise  110.7  406.7  2431.8
ss_rbb      fall  164.4  462.6  2776.0
ss_fbb      rise  136.1  413.3  2434.3
ss_fbb      fall  115.9  392.3  2352.5
ff_fbb      rise   98.9  261.5  1155.9
ff_fbb      fall   42.9  213.0  1142.2
ff_hot_fbb  rise   96.9  305.3  1543.2
ff_hot_fbb  fall   86.7  304.9  1695.4
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.184    76.3       4.85          30.7           300              1518.7                 1528.0
tt          fall      0.191    69.4       4.93          31.3           300              1545.9                 1543.4
ss          rise      0.282   114.0       7.57          46.0           300              2364.7                 2378.2
ss          fall      0.292   116.2       7.63          46.5           300              2390.2                 2399.3
tt_rbb      rise      0.194    75.6       4.87          30.1           300              1518.0                 1530.5
tt_rbb      fall      0.189    79.4       5.39          33.6           300              1694.1                 1694.2
tt_fbb      rise      0.182    77.1       4.84          31.0           300              1518.9                 1527.5
tt_fbb      fall      0.192    65.8       4.79          30.7           300              1502.8                 1498.7
ss_rbb      rise      0.304   113.2       7.60          44.9           300              2363.6                 2384.1
ss_rbb      fall      0.291   135.6       8.63          51.4           300              2706.4                 2719.4
ss_fbb      rise      0.277   115.3       7.56          46.5           300              2365.3                 2377.1
ss_fbb      fall      0.294   109.2       7.35          45.3           300              2300.8                 2307.3
ff_fbb      rise      0.137    55.9       3.33          22.3           300              1043.7                 1052.0
ff_fbb      fall      0.139    42.9       3.44          23.1           300              1081.3                 1072.4
ff_hot_fbb  rise      0.212    80.2       4.64          31.4           300              1453.3                 1468.8
ff_hot_fbb  fall      0.199    72.1       5.21          35.4           300              1640.3                 1632.4
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.2 NAND2X1
-----------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   38.0   46.4   65.0  110.0   207.3   400.4   761.7
rise       0.08   51.6   62.0   80.5  125.5   223.1   416.5   777.7
rise        0.2   67.7   82.8  111.1  165.5   262.7   455.8   817.1
rise       0.45   86.7  108.0  148.0  224.5   346.9   540.6   900.7
rise          1  108.6  138.9  195.7  303.7   475.1   724.5  1089.8
rise          2  126.2  167.5  244.8  391.8   623.8   957.5  1422.6
rise          4  133.5  189.6  294.7  495.0   811.0  1263.3  1885.7
fall       0.03   53.1   66.7   97.1  171.2   331.3   648.4  1241.7
fall       0.08   64.7   77.5  106.7  180.4   341.1   658.8  1252.6
fall        0.2   83.6  101.6  136.9  210.9   369.4   686.5  1280.0
fall       0.45  111.7  135.4  181.1  274.4   438.6   750.9  1341.5
fall          1  155.5  187.9  249.7  371.7   579.2   908.9  1489.4
fall          2  213.0  256.4  338.6  498.5   761.2  1167.0  1781.6
fall          4  300.0  358.2  468.4  681.4  1025.9  1539.4  2296.6
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  111.9  292.5  1316.7
ss          fall  165.8  391.7  2142.3
tt_rbb      rise   71.8  216.0   898.6
tt_rbb      fall  137.1  310.5  1497.5
tt_fbb      rise   92.4  228.2   901.6
tt_fbb      fall  102.8  262.1  1293.0
ss_rbb      rise   96.4  286.5  1314.6
ss_rbb      fall  201.2  446.8  2477.5
ss_fbb      rise  118.4  295.7  1318.0
ss_fbb      fall  153.3  373.7  2040.9
ff_fbb      rise   75.0  183.0   665.5
ff_fbb      fall   73.6  196.0   909.0
ff_hot_fbb  rise   71.9  210.6   859.8
ff_hot_fbb  fall  127.6  294.2  1456.3
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.313    96.8       2.57          31.4           300               775.4                  854.7
tt          fall      0.219    88.9       4.00          64.0           300              1578.6                 1284.8
ss          rise      0.497   148.2       4.02          47.1           300              1206.4                 1332.3
ss          fall      0.335   149.2       6.56          95.1           300              2438.9                 2112.1
tt_rbb      rise      0.336    92.6       2.62          30.8           300               774.8                  861.1
tt_rbb      fall      0.223   102.0       4.45          68.8           300              1729.2                 1433.4
tt_fbb      rise      0.306    98.6       2.55          31.7           300               775.6                  853.1
tt_fbb      fall      0.219    84.5       3.86          62.7           300              1534.8                 1239.5
ss_rbb      rise      0.550   139.6       4.12          46.0           300              1205.3                 1347.6
ss_rbb      fall      0.344   175.7       7.58         105.3           300              2760.3                 2444.9
ss_fbb      rise      0.482   152.0       3.99          47.6           300              1207.0                 1328.9
ss_fbb      fall      0.334   140.3       6.26          92.6           300              2348.1                 2012.4
ff_fbb      rise      0.218    70.3       1.75          22.7           300               533.4                  587.5
ff_fbb      fall      0.155    55.7       2.64          47.1           300              1105.3                  846.3
ff_hot_fbb  rise      0.378    97.3       2.53          32.0           300               743.0                  837.2
ff_hot_fbb  fall      0.241    99.2       4.38          72.3           300              1677.1                 1409.9
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   47.9   55.9   73.9  118.2  215.2   408.1   769.1
rise       0.08   64.1   72.0   89.7  134.1  231.2   424.1   785.4
rise        0.2   89.2  101.3  125.6  175.1  271.4   463.9   825.0
rise       0.45  123.6  140.1  173.4  241.9  357.9   549.4   909.0
rise          1  175.4  198.4  244.3  338.4  497.0   737.5  1099.4
rise          2  243.8  274.3  335.8  460.9  670.3   985.3  1438.4
rise          4  348.5  389.3  471.2  638.5  917.5  1333.5  1926.6
fall       0.03   62.9   76.7  107.2  181.3  341.2   658.3  1251.4
fall       0.08   68.2   81.5  111.3  185.7  346.7   664.6  1258.5
fall        0.2   78.0   94.4  127.6  202.5  361.8   679.5  1273.3
fall       0.45   93.2  113.8  154.6  240.5  404.1   717.2  1308.4
fall          1  111.7  139.4  193.3  302.0  492.0   817.3  1398.5
fall          2  124.3  160.9  232.0  373.1  608.9   981.0  1586.4
fall          4  121.8  170.2  264.8  452.1  759.4  1222.0  1916.2
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after B at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  152.5  311.7  1329.2
ss          fall  149.4  365.6  2120.2
tt_rbb      rise  107.4  232.6   906.5
tt_rbb      fall  120.3  279.3  1469.4
tt_fbb      rise  129.9  246.1   910.2
tt_fbb      fall   83.7  227.4  1258.1
ss_rbb      rise  136.1  304.6  1326.5
ss_rbb      fall  188.0  428.6  2462.9
ss_fbb      rise  159.7  315.5  1330.8
ss_fbb      fall  135.9  344.3  2016.2
ff_fbb      rise  111.1  201.0   671.6
ff_fbb      fall   53.1  161.7   868.2
ff_hot_fbb  rise  110.3  229.0   867.7
ff_hot_fbb  fall  105.6  258.3  1421.2
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.300   114.6       2.51          30.0           300               773.9                  858.6
tt          fall      0.222    80.1       4.00          61.0           300              1575.6                 1276.4
ss          rise      0.476   176.2       3.92          44.8           300              1204.1                 1337.8
ss          fall      0.337   137.4       6.56          90.5           300              2434.3                 2101.5
tt_rbb      rise      0.322   110.9       2.55          29.3           300               773.3                  864.0
tt_rbb      fall      0.223    94.8       4.45          65.5           300              1725.9                 1427.0
tt_fbb      rise      0.294   116.4       2.49          30.2           300               774.2                  857.1
tt_fbb      fall      0.222    75.1       3.86          59.8           300              1531.9                 1230.1
ss_rbb      rise      0.526   168.7       4.01          43.7           300              1203.0                 1351.5
ss_rbb      fall      0.342   167.2       7.59         100.0           300              2755.0                 2438.7
ss_fbb      rise      0.462   179.9       3.89          45.3           300              1204.7                 1335.0
ss_fbb      fall      0.336   127.1       6.26          88.1           300              2343.7                 1999.9
ff_fbb      rise      0.210    83.7       1.70          21.8           300               532.5                  590.0
ff_fbb      fall      0.158    49.1       2.64          45.1           300              1103.3                  839.1
ff_hot_fbb  rise      0.365   119.1       2.45          30.6           300               741.6                  840.8
ff_hot_fbb  fall      0.246    88.3       4.38          69.2           300              1674.0                 1399.0
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.3 AOI21X1
-----------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   98.3  111.4  140.7  213.3  372.0   687.8  1278.8
rise       0.08  108.3  121.4  151.2  224.8  384.5   700.8  1292.2
rise        0.2  126.4  141.8  174.4  248.0  407.9   724.7  1316.7
rise       0.45  151.3  170.4  209.9  296.4  460.2   774.8  1365.5
rise          1  194.6  219.8  271.1  378.9  571.6   899.1  1482.4
rise          2  253.5  286.2  352.8  490.9  728.3  1107.1  1717.0
rise          4  337.2  380.1  467.9  649.8  957.5  1427.8  2135.4
fall       0.03  121.1  134.4  164.5  238.7  399.5   717.4  1311.1
fall       0.08  127.8  141.2  171.5  246.2  407.4   725.6  1319.5
fall        0.2  151.8  165.4  194.7  268.5  429.0   747.0  1340.8
fall       0.45  189.5  206.0  241.6  322.7  482.2   796.9  1388.5
fall          1  243.5  264.7  309.8  410.3  598.5   921.1  1504.4
fall          2  304.8  332.0  389.9  517.2  748.0  1127.5  1736.3
fall          4  377.6  413.4  489.3  655.2  950.9  1419.8  2139.0
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  204.1  410.7  2092.2
ss          fall  283.7  478.8  2236.9
tt_rbb      rise  137.6  288.8  1362.7
tt_rbb      fall  224.7  367.1  1555.3
tt_fbb      rise  157.1  300.2  1366.9
tt_fbb      fall  177.4  307.7  1336.7
ss_rbb      rise  192.9  405.7  2089.0
ss_rbb      fall  336.2  557.2  2593.2
ss_fbb      rise  209.9  413.8  2094.1
ss_fbb      fall  265.6  453.6  2129.0
ff_fbb      rise  127.8  233.5   956.2
ff_fbb      fall  125.5  223.0   928.9
ff_hot_fbb  rise  142.3  283.0  1287.5
ff_hot_fbb  fall  207.1  345.3  1509.3
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.374   150.2       4.02          51.3           300              1291.2                 1350.7
tt          fall      0.353   175.2       3.99          62.7           300              1577.3                 1370.0
ss          rise      0.590   224.4       6.35          76.8           300              2009.0                 2119.0
ss          fall      0.540   296.2       6.55          93.1           300              2436.9                 2257.6
tt_rbb      rise      0.400   144.9       4.06          50.3           300              1290.2                 1353.2
tt_rbb      fall      0.351   202.1       4.44          67.4           300              1727.8                 1531.9
tt_fbb      rise      0.367   152.9       4.01          51.8           300              1291.7                 1350.4
tt_fbb      fall      0.355   165.9       3.86          61.5           300              1533.6                 1320.0
ss_rbb      rise      0.651   214.6       6.43          74.9           300              2007.2                 2125.9
ss_rbb      fall      0.539   350.6       7.57         102.9           300              2758.0                 2618.1
ss_fbb      rise      0.574   229.4       6.33          77.7           300              2009.9                 2118.5
ss_fbb      fall      0.543   277.6       6.25          90.6           300              2346.2                 2148.4
ff_fbb      rise      0.262   108.1       2.71          37.2           300               888.4                  918.2
ff_fbb      fall      0.252   109.6       2.64          46.2           300              1104.5                  898.7
ff_hot_fbb  rise      0.454   154.1       3.81          52.4           300              1237.4                 1288.3
ff_hot_fbb  fall      0.374   192.1       4.36          71.0           300              1675.9                 1497.1
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03  100.4  113.8  143.4  216.3  375.2   691.0  1282.2
rise       0.08  109.9  123.3  153.4  227.4  387.3   703.9  1295.5
rise        0.2  127.9  143.5  176.2  250.2  410.5   727.6  1319.8
rise       0.45  152.4  171.6  211.3  298.2  462.4   777.5  1368.4
rise          1  195.7  220.9  272.2  380.2  573.3   901.3  1485.0
rise          2  254.6  287.2  353.9  492.0  729.6  1108.7  1719.3
rise          4  338.2  381.2  469.0  650.9  958.8  1429.0  2137.0
fall       0.03  124.0  137.4  167.5  241.9  402.7   720.6  1314.5
fall       0.08  130.3  143.8  174.1  249.1  410.4   728.8  1322.8
fall        0.2  154.0  167.7  197.0  270.9  431.8   749.9  1343.9
fall       0.45  191.1  207.7  243.4  324.9  484.6   799.7  1391.5
fall          1  244.9  266.0  311.2  411.9  600.4   923.5  1507.0
fall          2  305.9  333.2  391.1  518.5  749.5  1129.3  1738.7
fall          4  378.7  414.5  490.4  656.4  952.1  1421.3  2140.8
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after B at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  206.2  414.1  2097.1
ss          fall  286.8  482.6  2241.9
tt_rbb      rise  138.8  290.7  1365.6
tt_rbb      fall  226.4  369.5  1558.5
tt_fbb      rise  158.2  302.0  1369.8
tt_fbb      fall  178.9  309.7  1339.5
ss_rbb      rise  195.2  409.4  2094.0
ss_rbb      fall  339.8  561.4  2599.0
ss_fbb      rise  212.0  417.1  2098.8
ss_fbb      fall  268.5  457.2  2133.8
ff_fbb      rise  128.5  234.4   958.3
ff_fbb      fall  126.4  224.1   930.8
ff_hot_fbb  rise  143.5  284.8  1290.2
ff_hot_fbb  fall  208.9  347.6  1512.5
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.392   154.3       4.03          54.6           300              1294.5                 1357.1
tt          fall      0.371   180.4       4.00          66.7           300              1581.3                 1376.3
ss          rise      0.621   230.4       6.37          81.8           300              2014.1                 2129.7
ss          fall      0.569   305.3       6.57          99.3           300              2443.0                 2269.2
tt_rbb      rise      0.419   148.6       4.07          53.6           300              1293.5                 1359.8
tt_rbb      fall      0.368   208.4       4.45          71.7           300              1732.2                 1539.4
tt_fbb      rise      0.385   157.1       4.02          55.0           300              1295.0                 1356.8
tt_fbb      fall      0.372   170.7       3.87          65.3           300              1537.5                 1326.0
ss_rbb      rise      0.685   219.7       6.45          80.0           300              2012.3                 2137.1
ss_rbb      fall      0.569   362.3       7.58         109.9           300              2764.9                 2632.1
ss_fbb      rise      0.604   235.8       6.35          82.7           300              2015.0                 2128.9
ss_fbb      fall      0.572   285.8       6.27          96.6           300              2352.1                 2159.2
ff_fbb      rise      0.275   111.1       2.72          39.4           300               890.6                  922.7
ff_fbb      fall      0.265   112.4       2.64          49.0           300              1107.3                  902.6
ff_hot_fbb  rise      0.474   157.4       3.82          55.5           300              1240.5                 1294.9
ff_hot_fbb  fall      0.392   197.8       4.36          75.2           300              1680.1                 1503.3
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after C at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF   150 fF  300 fF
====  =========  =====  =====  =====  =====  ======  ======  ======
rise       0.03   67.9   81.3  111.2  185.0   344.6   660.9  1252.4
rise       0.08   79.6   92.1  121.2  194.7   354.9   671.7  1263.6
rise        0.2  107.0  122.5  155.4  227.0   384.9   700.9  1292.5
rise       0.45  150.6  170.2  210.5  297.8   458.1   769.1  1357.4
rise          1  224.7  251.4  305.1  416.3   613.5   936.1  1513.9
rise          2  331.6  367.2  438.4  583.8   830.2  1219.9  1822.5
rise          4  509.0  556.8  652.3  846.3  1169.3  1657.6  2388.1
fall       0.03   48.8   57.6   77.3  124.7   225.1   421.7   788.3
fall       0.08   62.9   71.4   90.1  137.1   238.0   435.2   802.3
fall        0.2   79.1   92.3  118.2  170.5   270.3   467.3   834.5
fall       0.45   94.0  112.1  147.8  220.9   342.0   538.4   903.8
fall          1  115.8  141.4  191.1  289.3   450.9   695.5  1064.9
fall          2  133.6  168.4  235.6  367.4   581.4   898.3  1356.0
fall          4  141.4  188.7  279.8  458.2   745.7  1165.5  1758.1
====  =========  =====  =====  =====  =====  ======  ======  ======

An excerpt of the delay of Y after C at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  186.2  394.5  2067.9
ss          fall  148.1  313.2  1345.4
tt_rbb      rise  129.6  285.7  1353.6
tt_rbb      fall  120.4  253.2   995.6
tt_fbb      rise  158.9  303.3  1359.3
tt_fbb      fall   84.5  209.5   875.4
ss_rbb      rise  164.9  385.6  2063.9
ss_rbb      fall  183.7  356.7  1525.1
ss_fbb      rise  195.9  399.4  2070.2
ss_fbb      fall  135.1  297.9  1291.7
ff_fbb      rise  139.1  246.8   960.9
ff_fbb      fall   55.2  153.9   648.8
ff_hot_fbb  rise  142.3  283.6  1277.8
ff_hot_fbb  fall  102.7  229.6   944.1
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after C are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.270   120.7       3.98          64.6           300              1304.5                 1310.6
tt          fall      0.411   114.3       2.65          78.9           300              1593.5                  892.9
ss          rise      0.406   181.5       6.27          96.6           300              2028.9                 2056.9
ss          fall      0.620   195.2       4.09         117.2           300              2461.0                 1399.9
tt_rbb      rise      0.279   113.9       4.01          63.6           300              1303.5                 1310.5
tt_rbb      fall      0.406   136.3       2.87          85.2           300              1745.6                  981.7
tt_fbb      rise      0.268   124.0       3.97          65.1           300              1305.0                 1311.3
tt_fbb      fall      0.413   106.1       2.59          77.2           300              1549.4                  865.6
ss_rbb      rise      0.427   172.1       6.32          94.8           300              2027.1                 2058.2
ss_rbb      fall      0.610   236.7       4.55         130.3           300              2785.3                 1583.4
ss_fbb      rise      0.403   187.2       6.25          97.5           300              2029.8                 2058.2
ss_fbb      fall      0.625   179.5       3.97         113.8           300              2369.4                 1344.7
ff_fbb      rise      0.196    90.3       2.67          46.8           300               898.0                  891.5
ff_fbb      fall      0.291    67.9       1.85          58.2           300              1116.4                  611.4
ff_hot_fbb  rise      0.307   124.4       3.75          66.0           300              1250.9                 1244.5
ff_hot_fbb  fall      0.423   122.0       2.77          89.3           300              1694.2                  937.0
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.4 INVX2
---------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   30.4   38.6   57.0  102.1  199.4   392.2   753.8
rise       0.08   41.7   53.1   73.1  117.6  215.1   408.4   769.9
rise        0.2   58.2   74.3  103.5  158.7  255.3   448.1   809.4
rise       0.45   82.7  105.3  145.5  220.8  342.1   534.6   893.9
rise          1  122.1  154.1  210.8  315.2  480.3   724.5  1086.9
rise          2  177.7  220.8  297.6  438.6  658.5   977.8  1432.0
rise          4  269.1  327.1  430.8  621.9  918.9  1343.9  1937.4
fall       0.03   30.8   39.2   58.1  103.9  202.8   398.6   765.1
fall       0.08   39.5   50.8   71.2  116.4  215.4   411.7   778.3
fall        0.2   48.2   64.4   94.0  150.2  248.8   444.2   810.7
fall       0.45   56.6   79.2  119.7  196.3  320.6   516.8   880.9
fall          1   61.1   92.7  149.3  254.8  423.1   673.7  1043.7
fall          2   53.4   96.0  172.0  313.2  535.9   861.9  1328.1
fall          4   19.1   76.0  178.1  367.9  666.0  1096.9  1702.9
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise   96.5  281.5  1304.8
ss          fall   96.4  280.0  1309.4
tt_rbb      rise   64.3  209.9   891.7
tt_rbb      fall   82.3  228.6   971.0
tt_fbb      rise   89.7  225.5   895.2
tt_fbb      fall   47.5  185.1   853.1
ss_rbb      rise   76.6  273.8  1302.9
ss_rbb      fall  130.1  323.8  1485.2
ss_fbb      rise  104.7  285.5  1305.8
ss_fbb      fall   84.2  264.6  1257.0
ff_fbb      rise   80.7  187.5   662.4
ff_fbb      fall   24.5  134.1   633.1
ff_hot_fbb  rise   73.8  210.3   853.7
ff_hot_fbb  fall   63.1  203.5   918.4
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.177    65.3       2.47          29.9           300               773.9                  801.9
tt          fall      0.184    58.0       2.51          30.5           300               787.8                  806.3
ss          rise      0.269    95.8       3.86          44.8           300              1204.1                 1244.8
ss          fall      0.279    97.5       3.89          45.2           300              1217.1                 1256.1
tt_rbb      rise      0.186    63.1       2.49          29.3           300               773.3                  804.0
tt_rbb      fall      0.182    67.8       2.74          32.7           300               863.0                  885.7
tt_fbb      rise      0.175    66.4       2.47          30.2           300               774.2                  801.4
tt_fbb      fall      0.185    54.5       2.45          29.9           300               765.9                  782.4
ss_rbb      rise      0.289    92.3       3.90          43.7           300              1203.0                 1250.4
ss_rbb      fall      0.278   116.5       4.38          50.0           300              1377.5                 1423.7
ss_fbb      rise      0.265    98.0       3.85          45.3           300              1204.7                 1244.2
ss_fbb      fall      0.281    90.7       3.75          44.1           300              1171.8                 1207.3
ff_fbb      rise      0.132    48.5       1.70          21.7           300               532.4                  553.9
ff_fbb      fall      0.134    35.2       1.76          22.5           300               551.6                  558.4
ff_hot_fbb  rise      0.205    68.7       2.38          30.6           300               741.6                  775.1
ff_hot_fbb  fall      0.192    61.2       2.65          34.5           300               837.0                  851.1
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.5 INVX4
---------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   27.7   31.8   41.4   64.8  114.5   212.0   393.4
rise       0.08   37.3   43.9   56.6   80.6  130.0   227.4   409.4
rise        0.2   52.0   61.4   79.2  114.2  171.3   267.5   449.1
rise       0.45   74.0   87.2  112.1  160.2  238.4   355.1   534.7
rise          1  109.8  128.4  163.6  231.2  339.2   498.0   724.6
rise          2  161.1  186.2  233.8  325.4  470.9   681.4   977.9
rise          4  247.1  280.6  344.5  468.3  665.8   950.0  1343.3
fall       0.03   28.1   32.3   42.1   66.0  116.5   215.3   399.4
fall       0.08   35.2   41.7   54.2   78.8  129.0   228.1   412.2
fall        0.2   42.1   51.4   69.3  104.9  163.5   261.2   445.1
fall       0.45   48.0   61.1   85.9  134.5  214.4   334.1   517.2
fall          1   48.9   67.2  102.1  169.7  279.3   441.3   673.8
fall          2   37.2   61.8  108.7  199.6  345.7   559.1   861.9
fall          4   -2.5   30.3   93.0  215.3  411.8   697.0  1095.8
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise   85.0  200.0   743.4
ss          fall   85.1  199.1   743.4
tt_rbb      rise   55.1  145.8   531.7
tt_rbb      fall   73.2  163.9   571.2
tt_fbb      rise   81.2  165.9   536.4
tt_fbb      fall   39.0  124.2   499.9
ss_rbb      rise   64.2  187.6   741.2
ss_rbb      fall  118.0  239.0   843.1
ss_fbb      rise   93.4  205.8   744.6
ss_fbb      fall   73.1  184.8   712.6
ff_fbb      rise   73.8  141.2   418.4
ff_fbb      fall   17.8   85.7   381.9
ff_hot_fbb  rise   65.3  150.6   512.0
ff_hot_fbb  fall   54.5  141.2   534.6
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.176    59.5       1.29          29.8           300               401.8                  441.3
tt          fall      0.183    52.1       1.32          30.4           300               409.0                  440.4
ss          rise      0.268    86.9       2.02          44.6           300               624.2                  682.6
ss          fall      0.278    88.7       2.04          45.0           300               631.0                  688.8
tt_rbb      rise      0.186    56.3       1.32          29.2           300               401.2                  442.8
tt_rbb      fall      0.181    62.2       1.43          32.6           300               447.7                  484.0
tt_fbb      rise      0.174    61.2       1.28          30.1           300               402.1                  440.4
tt_fbb      fall      0.184    48.4       1.29          29.8           300               397.8                  426.8
ss_rbb      rise      0.288    80.8       2.07          43.5           300               623.1                  688.2
ss_rbb      fall      0.277   108.4       2.27          49.8           300               713.5                  780.5
ss_fbb      rise      0.263    89.8       2.01          45.1           300               624.8                  681.9
ss_fbb      fall      0.279    81.5       1.97          43.9           300               607.7                  661.8
ff_fbb      rise      0.131    44.8       0.89          21.6           300               277.0                  305.8
ff_fbb      fall      0.133    30.9       0.92          22.4           300               287.0                  302.9
ff_hot_fbb  rise      0.204    62.1       1.26          30.5           300               386.0                  430.2
ff_hot_fbb  fall      0.191    55.7       1.38          34.4           300               435.6                  462.7
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.6 BUFX2
---------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03  126.4  138.6  161.5  210.2  308.9   502.4   864.1
rise       0.08  139.1  151.3  174.1  222.7  321.4   515.1   876.6
rise        0.2  173.2  185.3  207.9  256.1  354.5   548.1   909.9
rise       0.45  219.5  233.0  257.6  307.3  406.1   599.5   961.1
rise          1  279.9  295.3  323.0  376.6  476.6   669.7  1031.0
rise          2  341.9  359.7  391.3  451.3  556.5   752.4  1114.5
rise          4  402.6  423.5  460.5  529.6  644.9   848.4  1221.5
fall       0.03  127.2  139.9  163.8  214.1  314.6   511.0   877.7
fall       0.08  142.9  155.5  179.3  229.4  330.0   526.4   893.1
fall        0.2  183.6  196.1  219.5  269.2  369.5   565.9   932.9
fall       0.45  244.9  258.6  284.0  335.2  435.9   631.9   998.8
fall          1  339.2  354.7  382.7  437.5  539.2   735.1  1101.5
fall          2  462.8  480.6  512.4  573.6  680.3   877.8  1244.0
fall          4  646.6  667.3  704.2  774.2  891.3  1096.3  1471.9
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  308.4  441.9  1459.5
ss          fall  319.8  456.1  1483.9
tt_rbb      rise  245.1  336.1   990.3
tt_rbb      fall  238.5  335.7  1063.9
tt_fbb      rise  210.8  297.6   950.7
tt_fbb      fall  248.4  336.6   981.1
ss_rbb      rise  343.4  481.0  1499.7
ss_rbb      fall  320.7  471.3  1636.2
ss_fbb      rise  296.6  428.5  1446.0
ss_fbb      fall  321.6  453.7  1442.5
ff_fbb      rise  158.3  219.4   666.9
ff_fbb      fall  205.7  269.7   731.4
ff_hot_fbb  rise  232.7  321.2   946.6
ff_hot_fbb  fall  244.7  337.6  1038.6
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.105   150.3       2.46          15.6           300               759.6                  883.6
tt          fall      0.101   155.1       2.50          15.9           300               773.2                  900.2
ss          rise      0.160   232.6       3.83          23.4           300              1182.7                 1374.8
ss          fall      0.155   240.9       3.87          23.6           300              1195.5                 1395.6
tt_rbb      rise      0.105   160.2       2.46          15.3           300               759.3                  895.0
tt_rbb      fall      0.107   160.0       2.73          17.1           300               847.3                  976.2
tt_fbb      rise      0.106   147.2       2.45          15.7           300               759.7                  880.2
tt_fbb      fall      0.100   153.9       2.43          15.6           300               751.6                  878.2
ss_rbb      rise      0.159   252.7       3.84          22.8           300              1182.2                 1397.4
ss_rbb      fall      0.168   251.7       4.38          26.1           300              1353.6                 1557.9
ss_fbb      rise      0.160   226.7       3.82          23.6           300              1183.0                 1367.9
ss_fbb      fall      0.152   238.4       3.73          23.0           300              1150.7                 1350.1
ff_fbb      rise      0.075   105.3       1.68          11.3           300               522.0                  608.5
ff_fbb      fall      0.073   108.3       1.74          11.7           300               540.8                  628.2
ff_hot_fbb  rise      0.112   163.1       2.36          15.9           300               726.9                  867.1
ff_hot_fbb  fall      0.116   161.7       2.64          17.9           300               820.4                  950.8
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.7 NOR2X1
----------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   63.8   72.3   91.2  136.6  232.8   421.7   773.7
rise       0.08   74.4   82.4  100.3  145.2  242.1   431.8   784.9
rise        0.2   89.2   99.9  122.3  172.2  267.1   456.1   809.2
rise       0.45  114.3  127.9  156.0  216.0  326.5   514.8   864.5
rise          1  156.8  175.3  212.9  291.1  426.8   647.8  1002.1
rise          2  213.6  238.2  288.1  391.0  565.1   833.3  1245.0
rise          4  299.9  332.5  399.0  536.2  766.7  1112.8  1616.2
fall       0.03   58.2   64.3   77.6  109.6  177.0   308.6   553.5
fall       0.08   70.9   76.4   89.3  121.1  188.9   321.1   566.3
fall        0.2   92.2  100.4  117.6  154.4  221.6   353.2   598.3
fall       0.45  115.6  126.7  150.0  200.2  288.4   426.2   669.0
fall          1  143.1  158.3  190.4  258.9  378.4   563.6   834.7
fall          2  166.7  186.9  229.6  320.6  478.3   719.8  1071.2
fall          4  180.8  207.9  264.7  386.2  596.4   915.9  1374.7
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  146.0  290.2  1296.6
ss          fall  175.4  286.0   980.7
tt_rbb      rise   96.4  202.9   861.0
tt_rbb      fall  145.0  232.8   738.1
tt_fbb      rise  121.4  221.7   866.4
tt_fbb      fall  105.0  188.7   647.2
ss_rbb      rise  129.2  281.2  1294.2
ss_rbb      fall  214.8  330.2  1112.5
ss_fbb      rise  153.7  295.2  1298.3
ss_fbb      fall  161.3  270.5   940.9
ff_fbb      rise  103.9  180.4   624.2
ff_fbb      fall   69.9  136.6   486.4
ff_hot_fbb  rise  106.0  205.3   816.1
ff_hot_fbb  fall  123.5  208.5   695.2
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.289   105.8       2.43          64.0           300               807.9                  829.0
tt          fall      0.389   124.1       1.80          43.4           300               548.3                  651.8
ss          rise      0.437   157.5       3.82          96.3           300              1255.7                 1294.0
ss          fall      0.590   211.0       2.78          64.9           300               846.2                 1026.4
tt_rbb      rise      0.302    98.9       2.47          63.1           300               807.0                  829.7
tt_rbb      fall      0.387   148.3       1.94          46.9           300               600.4                  718.0
tt_fbb      rise      0.287   108.9       2.42          64.4           300               808.3                  829.4
tt_fbb      fall      0.391   115.4       1.76          42.5           300               533.2                  631.3
ss_rbb      rise      0.468   147.1       3.88          94.7           300              1254.1                 1297.9
ss_rbb      fall      0.586   256.6       3.07          72.3           300               957.3                 1162.5
ss_fbb      rise      0.431   162.6       3.80          97.1           300              1256.5                 1294.4
ss_fbb      fall      0.594   194.4       2.70          63.0           300               814.8                  985.3
ff_fbb      rise      0.211    79.2       1.64          46.0           300               556.7                  565.9
ff_fbb      fall      0.275    74.2       1.26          31.8           300               384.5                  443.3
ff_hot_fbb  rise      0.330   106.3       2.31          64.7           300               775.6                  791.9
ff_hot_fbb  fall      0.400   131.7       1.87          48.7           300               583.6                  681.8
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   60.1   68.2   86.3  130.7  226.2   414.5   766.6
rise       0.08   70.9   78.7   96.4  140.4  236.4   425.5   778.1
rise        0.2   86.3   96.8  118.8  168.0  262.3   450.5   802.8
rise       0.45  111.7  125.3  153.1  212.7  322.3   509.9   859.0
rise          1  154.3  172.8  210.4  288.4  423.5   643.8   997.3
rise          2  211.2  235.8  285.6  388.4  562.3   829.9  1241.0
rise          4  297.6  330.1  396.6  533.8  764.1  1109.9  1612.7
fall       0.03   54.7   60.6   73.7  105.3  172.3   303.7   548.6
fall       0.08   67.8   73.2   85.9  117.3  184.6   316.4   561.5
fall        0.2   89.1   97.3  114.4  150.9  217.9   349.0   593.8
fall       0.45  112.8  123.9  147.2  197.2  285.0   422.4   664.8
fall          1  140.5  155.8  187.8  256.2  375.5   560.3   831.0
fall          2  164.2  184.5  227.1  318.1  475.6   716.9  1067.9
fall          4  178.3  205.5  262.3  383.8  593.9   913.1  1371.7
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after B at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  141.6  283.9  1287.2
ss          fall  170.9  280.9   974.0
tt_rbb      rise   93.7  199.4   855.1
tt_rbb      fall  142.1  229.6   733.6
tt_fbb      rise  118.8  218.5   861.0
tt_fbb      fall  102.3  185.8   643.2
ss_rbb      rise  124.4  274.3  1284.3
ss_rbb      fall  209.9  324.6  1104.9
ss_fbb      rise  149.3  289.1  1288.9
ss_fbb      fall  156.8  265.5   934.4
ff_fbb      rise  102.3  178.5   620.7
ff_fbb      fall   68.0  134.7   483.6
ff_hot_fbb  rise  103.3  202.1   811.1
ff_hot_fbb  fall  120.5  205.3   690.9
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.258    97.9       2.41          56.0           300               800.0                  815.8
tt          fall      0.345   114.8       1.77          38.0           300               542.9                  635.1
ss          rise      0.385   144.8       3.79          83.9           300              1243.3                 1273.7
ss          fall      0.523   196.6       2.72          56.6           300               837.8                  998.0
tt_rbb      rise      0.269    92.1       2.44          55.1           300               799.1                  816.4
tt_rbb      fall      0.343   136.2       1.91          41.0           300               594.5                  699.2
tt_fbb      rise      0.256   100.7       2.40          56.4           300               800.4                  816.4
tt_fbb      fall      0.347   107.2       1.73          37.2           300               527.9                  615.4
ss_rbb      rise      0.411   136.6       3.84          82.3           300              1241.7                 1276.3
ss_rbb      fall      0.517   236.4       3.02          62.8           300               947.8                 1129.9
ss_fbb      rise      0.380   149.2       3.77          84.7           300              1244.1                 1274.1
ss_fbb      fall      0.527   181.9       2.64          55.0           300               806.8                  958.3
ff_fbb      rise      0.188    73.1       1.62          40.5           300               551.2                  556.9
ff_fbb      fall      0.245    70.2       1.23          28.0           300               380.7                  433.1
ff_hot_fbb  rise      0.297    98.9       2.29          57.1           300               768.0                  779.4
ff_hot_fbb  fall      0.358   122.1       1.85          42.9           300               577.9                  666.1
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.8 TIEHI
---------

5.9 TIELO
---------

5.10 NAND2X2
------------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   36.2   40.5   50.1   73.6  123.4   220.7   401.7
rise       0.08   49.2   54.8   66.1   89.0  138.7   236.6   418.2
rise        0.2   64.2   72.4   88.9  122.7  178.6   275.6   457.7
rise       0.45   81.8   93.3  116.7  164.3  243.5   360.8   541.2
rise          1  101.6  118.0  151.3  218.8  330.4   494.6   725.3
rise          2  116.6  139.1  184.4  276.4  428.1   649.6   958.7
rise          4  120.6  151.1  212.5  337.9  544.5   846.3  1264.2
fall       0.03   50.2   57.1   72.8  111.3  193.0   352.8   650.3
fall       0.08   61.6   68.6   83.2  120.6  202.3   362.6   660.6
fall        0.2   79.6   89.2  109.1  152.1  232.2   390.8   688.6
fall       0.45  106.4  119.1  145.2  200.5  298.9   459.5   753.0
fall          1  148.1  165.6  201.4  275.5  402.9   603.7   910.2
fall          2  203.2  226.7  274.4  372.8  538.6   791.6  1168.2
fall          4  286.8  318.3  382.4  514.1  734.8  1065.2  1540.9
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  105.2  213.6   756.4
ss          fall  158.4  288.5  1171.1
tt_rbb      rise   66.7  153.2   539.1
tt_rbb      fall  131.5  231.7   840.6
tt_fbb      rise   87.5  168.8   543.0
tt_fbb      fall   97.5  189.8   725.4
ss_rbb      rise   89.5  204.2   753.9
ss_rbb      fall  193.3  334.4  1353.0
ss_fbb      rise  111.7  218.0   757.7
ss_fbb      fall  146.1  272.6  1115.1
ff_fbb      rise   71.1  136.0   420.0
ff_fbb      fall   69.6  141.1   523.8
ff_hot_fbb  rise   66.9  150.2   517.5
ff_hot_fbb  fall  122.2  218.3   810.8
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.321    89.0       1.41          32.1           300               404.1                  498.2
tt          fall      0.226    88.1       2.04          65.4           300               822.7                  695.3
ss          rise      0.510   134.6       2.22          48.1           300               627.8                  776.6
ss          fall      0.345   148.7       3.34          97.3           300              1269.1                 1142.8
tt_rbb      rise      0.346    82.5       1.46          31.5           300               403.5                  504.6
tt_rbb      fall      0.230   102.0       2.26          70.3           300               900.5                  776.4
tt_fbb      rise      0.315    91.6       1.39          32.4           300               404.3                  496.6
tt_fbb      fall      0.226    83.4       1.97          64.1           300               800.1                  670.2
ss_rbb      rise      0.566   121.0       2.33          47.0           300               626.7                  791.8
ss_rbb      fall      0.355   176.9       3.84         107.7           300              1435.2                 1323.6
ss_fbb      rise      0.495   139.8       2.18          48.7           300               628.3                  773.1
ss_fbb      fall      0.343   139.4       3.19          94.6           300              1222.4                 1088.1
ff_fbb      rise      0.224    65.4       0.95          23.2           300               278.6                  342.3
ff_fbb      fall      0.159    54.9       1.35          48.1           300               577.2                  456.2
ff_hot_fbb  rise      0.389    85.9       1.44          32.7           300               388.2                  497.7
ff_hot_fbb  fall      0.247    99.5       2.22          73.7           300               876.2                  761.5
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

The delay of Y after B at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  =====  =====  =====  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF  30 fF  70 fF  150 fF  300 fF
====  =========  =====  =====  =====  =====  =====  ======  ======
rise       0.03   47.5   51.7   61.0   83.9  133.0   230.0   410.8
rise       0.08   63.5   67.8   76.8   99.5  148.7   245.8   426.8
rise        0.2   87.7   94.1  107.7  137.4  189.4   285.8   466.5
rise       0.45  120.9  129.6  148.2  188.8  260.9   372.7   551.8
rise          1  171.3  183.4  209.1  264.9  363.5   516.5   739.8
rise          2  238.1  254.1  288.3  362.9  493.8   695.3   987.4
rise          4  340.5  361.9  407.5  507.2  682.2   950.5  1335.8
fall       0.03   61.6   68.8   84.9  123.9  205.8   365.8   663.1
fall       0.08   67.0   73.9   89.2  127.5  210.1   371.1   669.6
fall        0.2   75.6   84.4  102.8  144.3  226.0   385.9   684.2
fall       0.45   89.7  100.7  123.6  173.4  265.4   427.1   721.7
fall          1  106.5  121.3  152.0  217.2  331.4   516.6   820.9
fall          2  117.1  136.6  177.2  262.9  410.1   637.6   983.8
fall          4  112.0  137.8  191.6  305.6  500.5   795.6  1224.4
====  =========  =====  =====  =====  =====  =====  ======  ======

An excerpt of the delay of Y after B at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  149.1  241.1   771.4
ss          fall  144.7  265.1  1152.6
tt_rbb      rise  104.6  176.6   548.6
tt_rbb      fall  116.5  206.7   814.6
tt_fbb      rise  127.3  193.9   553.5
tt_fbb      fall   80.3  162.0   692.1
ss_rbb      rise  132.6  230.9   768.1
ss_rbb      fall  182.9  316.7  1342.7
ss_fbb      rise  156.4  246.2   773.2
ss_fbb      fall  131.3  247.7  1093.5
ff_fbb      rise  109.0  160.6   428.3
ff_fbb      fall   50.4  112.9   484.0
ff_hot_fbb  rise  107.6  176.0   527.3
ff_hot_fbb  fall  102.2  188.2   777.8
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after B are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.330   115.5       1.35          32.9           300               404.9                  510.7
tt          fall      0.242    82.0       2.04          67.0           300               824.3                  690.6
ss          rise      0.522   174.3       2.13          49.4           300               629.0                  796.0
ss          fall      0.369   142.2       3.34          99.8           300              1271.6                 1139.0
tt_rbb      rise      0.354   109.2       1.40          32.3           300               404.3                  516.7
tt_rbb      fall      0.244    98.2       2.27          72.1           300               902.3                  774.9
tt_fbb      rise      0.322   118.1       1.34          33.2           300               405.2                  509.4
tt_fbb      fall      0.242    76.5       1.97          65.6           300               801.7                  664.3
ss_rbb      rise      0.579   161.3       2.24          48.2           300               627.9                  810.9
ss_rbb      fall      0.376   175.0       3.86         110.5           300              1438.0                 1326.3
ss_fbb      rise      0.507   179.7       2.10          49.9           300               629.6                  792.9
ss_fbb      fall      0.368   131.1       3.19          97.1           300              1224.8                 1081.6
ff_fbb      rise      0.228    84.6       0.91          23.8           300               279.1                  351.0
ff_fbb      fall      0.171    50.1       1.35          49.3           300               578.4                  450.9
ff_hot_fbb  rise      0.398   116.9       1.36          33.5           300               388.9                  510.5
ff_hot_fbb  fall      0.266    91.4       2.22          75.5           300               878.0                  754.2
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

5.11 INVX1L10
-------------

The delay of Y after A at tt (3.30 V, 25 C, VNB 0.0 V) is as follows, in ps.

====  =========  =====  =====  ======  ======  ======  ======  ======
edge  slew (ns)  2 fF   5 fF   12 fF   30 fF   70 fF   150 fF  300 fF
====  =========  =====  =====  ======  ======  ======  ======  ======
rise       0.03   85.6  123.0   198.5   379.6   775.1  1563.2  3040.1
rise       0.08   99.6  134.3   210.2   393.7   790.9  1580.0  3057.2
rise        0.2  137.5  175.9   248.5   431.5   830.1  1620.4  3098.3
rise       0.45  188.2  242.3   337.7   520.5   916.9  1706.9  3185.1
rise          1  277.2  350.7   480.0   721.1  1120.7  1904.9  3380.3
rise          2  411.1  509.4   680.0   994.8  1498.2  2281.7  3746.1
rise          4  640.7  773.5  1002.6  1419.5  2078.5  3048.0  4505.9
fall       0.03   73.3   99.8   153.8   284.1   568.4  1134.9  2196.3
fall       0.08   84.9  109.9   164.4   296.5   582.0  1149.1  2210.8
fall        0.2  108.2  140.1   196.8   329.0   615.6  1183.5  2245.7
fall       0.45  123.7  171.4   254.0   403.2   689.1  1256.8  2319.0
fall          1  129.2  196.7   314.3   528.5   858.7  1423.9  2483.9
fall          2  109.3  201.2   360.3   649.4  1097.9  1737.4  2792.4
fall          4   30.9  156.4   372.9   764.3  1369.2  2233.6  3423.9
====  =========  =====  =====  ======  ======  ======  ======  ======

An excerpt of the delay of Y after A at the other corners and an input slew of 0.45 ns follows, in
ps.

==========  ====  =====  =====  ======
corner      edge  2 fF   30 fF  300 fF
==========  ====  =====  =====  ======
ss          rise  243.0  717.9  4856.2
ss          fall  204.0  594.9  3825.6
tt_rbb      rise  171.7  517.0  3182.8
tt_rbb      fall  160.5  453.7  2613.3
tt_fbb      rise  195.1  522.3  3186.2
tt_fbb      fall  110.9  387.3  2234.5
ss_rbb      rise  229.7  715.5  4852.4
ss_rbb      fall  251.4  689.9  4470.4
ss_fbb      rise  249.6  719.5  4857.9
ss_fbb      fall  187.0  566.3  3646.3
ff_fbb      rise  166.9  415.4  2269.6
ff_fbb      fall   59.6  277.9  1495.3
ff_hot_fbb  rise  193.2  530.0  3279.0
ff_hot_fbb  fall  134.4  434.6  2622.9
==========  ====  =====  =====  ======

For comparison only, the linear model and the RC prediction of Y after A are as follows.

==========  ====  =========  ======  =========  ============  ============  ==================  =====================
corner      edge  slew (ns)  p (ps)  k (ps/fF)  RC at 0 (ps)  C_L max (fF)  RC at C_L max (ps)  table at C_L max (ps)
==========  ====  =========  ======  =========  ============  ============  ==================  =====================
tt          rise      0.511   219.3      10.00          56.0           300              1544.0                 3206.9
tt          fall      0.660   180.0       7.44          57.0           300              1571.6                 2382.0
ss          rise      0.803   339.1      15.54          84.0           300              2402.7                 4981.3
ss          fall      0.989   321.8      12.38          84.9           300              2428.6                 3999.3
tt_rbb      rise      0.542   214.1      10.06          54.9           300              1542.8                 3215.1
tt_rbb      fall      0.654   224.0       8.28          61.3           300              1721.7                 2683.3
tt_fbb      rise      0.504   222.6       9.98          56.5           300              1544.4                 3205.6
tt_fbb      fall      0.664   164.2       7.20          55.9           300              1528.0                 2295.1
ss_rbb      rise      0.877   336.6      15.65          82.0           300              2400.7                 5002.8
ss_rbb      fall      0.975   398.5      14.33          93.9           300              2748.9                 4667.5
ss_fbb      rise      0.788   344.2      15.51          84.9           300              2403.6                 4978.0
ss_fbb      fall      0.996   293.0      11.86          82.5           300              2338.1                 3811.0
ff_fbb      rise      0.351   155.0       6.96          40.6           300              1062.0                 2236.3
ff_fbb      fall      0.490   100.2       4.76          42.1           300              1100.3                 1505.6
ff_hot_fbb  rise      0.637   253.2      10.34          57.5           300              1479.4                 3340.9
ff_hot_fbb  fall      0.753   195.9       8.47          64.9           300              1669.7                 2704.3
==========  ====  =========  ======  =========  ============  ============  ==================  =====================

6. Body bias
============

VNB biases the back gate of every NMOS and so trims the speed and the leakage of the cells. Its
effect is measured by a sweep of VNB from -1.0 V to +0.3 V in steps of 0.1 V on the extracted
netlists of the logic cells, at the supply and temperature of each corner. The delay of every arc is
taken at an input slew of 200 ps and a load of 25 fF, the fanout-of-four point of INVX1, in the side
state with the longest delay. The leakage of every input state is the power drawn from VDD and VNB
at a gmin of 1e-15 S and a current tolerance of 1e-17 A. Both are taken as in the Liberty files.

The Liberty file of each corner, read at the same slew and load by linear interpolation of its
tables, is compared with the sweep at the corner's own VNB. The characterisation fails when a delay
differs from the sweep by more than 2 % or a leakage by more than 5 %. The largest difference of
each kind at every corner is given below, in % of the sweep, with the arc or state where it occurs.

==========  =======  ======  =========  ============  ===========  ====================
corner      VNB (V)  points  delay (%)  delay arc     leakage (%)  leakage state
==========  =======  ======  =========  ============  ===========  ====================
tt              0.0      58      -1.22  INVX2 A fall         0.00  INVX1 ``!A``
ss              0.0      58      -0.95  INVX4 A rise         0.00  AOI21X1 ``A&B&C``
tt_rbb         -1.0      58      -1.31  INVX2 A rise         0.00  AOI21X1 ``!A&!B&!C``
tt_fbb         +0.3      58      -1.24  INVX2 A fall         0.00  NAND2X1 ``!A&!B``
ss_rbb         -1.0      58      -1.12  INVX4 A rise         0.00  AOI21X1 ``A&B&C``
ss_fbb         +0.3      58      -0.97  INVX4 A fall         0.00  INVX1 ``!A``
ff_fbb         +0.3      58      -1.29  INVX1 A fall         0.00  INVX1 ``!A``
ff_hot_fbb     +0.3      58      -1.22  INVX2 A rise         0.00  INVX1L10 ``!A``
==========  =======  ======  =========  ============  ===========  ====================

The change in delay from VNB = -1.0 V to +0.3 V is given below for every arc and output edge at each
supply and temperature, in % of the delay at 0 V.

========  =====  ===========  ==============  ===============  ===============  ===============
cell      input  output edge  tt 3.30 V 25 C  ss 3.00 V 125 C  ff 3.60 V -40 C  ff 3.60 V 125 C
========  =====  ===========  ==============  ===============  ===============  ===============
INVX1     A      rise                   +1.2             +0.7             +2.0             +1.4
INVX1     A      fall                  -13.5            -17.2            -11.7            -11.5
NAND2X1   A      rise                   +2.0             +1.3             +3.7             +2.4
NAND2X1   A      fall                  -14.6            -19.3            -12.8            -12.5
NAND2X1   B      rise                   +2.3             +1.9             +3.8             +2.7
NAND2X1   B      fall                  -17.2            -21.5            -15.4            -14.6
AOI21X1   A      rise                   +1.1             +0.9             +2.2             +1.5
AOI21X1   A      fall                  -16.5            -21.2            -13.2            -14.3
AOI21X1   B      rise                   +1.0             +0.8             +2.1             +1.4
AOI21X1   B      fall                  -16.5            -21.2            -13.1            -14.3
AOI21X1   C      rise                   +2.5             +1.8             +4.0             +2.9
AOI21X1   C      fall                  -13.3            -16.0            -13.3            -10.7
INVX2     A      rise                   +2.7             +1.4             +4.9             +3.3
INVX2     A      fall                  -15.9            -16.7            -15.8            -12.9
INVX4     A      rise                   +6.2             +3.4             +8.6             +6.5
INVX4     A      fall                  -20.5            -19.4            -21.0            -16.4
BUFX2     A      rise                   -8.1             -8.9             -7.7             -6.5
BUFX2     A      fall                   -3.5             -6.5             -0.9             -2.8
NOR2X1    A      rise                   +2.6             +0.9             +5.5             +3.3
NOR2X1    A      fall                  -15.2            -16.8            -15.2            -12.2
NOR2X1    B      rise                   +3.0             +1.3             +5.8             +3.7
NOR2X1    B      fall                  -15.4            -16.9            -15.4            -12.4
NAND2X2   A      rise                   +4.2             +2.3             +6.4             +4.5
NAND2X2   A      fall                  -16.3            -18.3            -15.1            -12.9
NAND2X2   B      rise                   +4.1             +2.5             +6.1             +4.5
NAND2X2   B      fall                  -19.5            -21.3            -18.0            -15.8
INVX1L10  A      rise                   +0.3             +0.3             +0.7             +0.4
INVX1L10  A      fall                  -16.2            -20.9            -13.0            -13.7
========  =====  ===========  ==============  ===============  ===============  ===============

The delay of the falling outputs changes by -21.5 to -0.9 %, and 55 of the 56 change by more than
the 2 % to which the Liberty is held. The delay of the rising outputs changes by -8.9 to +8.6 %, and
36 of the 56 change by more than the 2 % to which the Liberty is held.

The leakage of every input state at VNB = +0.3 V is given below at each supply and temperature as a
ratio to that at -1.0 V. The network that is off in the state, and so sets its leakage, stands
beside it.

========  ============  ===========  ==============  ===============  ===============  ===============
cell      state         off network  tt 3.30 V 25 C  ss 3.00 V 125 C  ff 3.60 V -40 C  ff 3.60 V 125 C
========  ============  ===========  ==============  ===============  ===============  ===============
INVX1     ``!A``        NMOS                   48.0              462             3.34             3948
INVX1     ``A``         PMOS                   1.02             1.57             1.00             1.08
NAND2X1   ``!A&!B``     NMOS                   14.6              106             1.25             1142
NAND2X1   ``!A&B``      NMOS                   47.8              476             3.67             3903
NAND2X1   ``A&!B``      NMOS                   33.3              270             2.86             2338
NAND2X1   ``A&B``       PMOS                   1.02             1.38             1.00             1.05
AOI21X1   ``!A&!B&!C``  NMOS                   44.2              388             2.86             3499
AOI21X1   ``!A&!B&C``   PMOS                   1.04             1.61             1.00             1.09
AOI21X1   ``!A&B&!C``   NMOS                   59.3              558             3.72             4544
AOI21X1   ``!A&B&C``    PMOS                   1.04             1.70             1.00             1.10
AOI21X1   ``A&!B&!C``   NMOS                   59.3              558             3.72             4544
AOI21X1   ``A&!B&C``    PMOS                   1.04             1.70             1.00             1.10
AOI21X1   ``A&B&!C``    PMOS                   1.07             1.40             1.03             1.07
AOI21X1   ``A&B&C``     PMOS                   1.05             2.01             1.00             1.17
INVX2     ``!A``        NMOS                    106             1221             4.27             8335
INVX2     ``A``         PMOS                   1.02             1.44             1.00             1.06
INVX4     ``!A``        NMOS                    107             1233             4.27             8465
INVX4     ``A``         PMOS                   1.02             1.38             1.00             1.05
BUFX2     ``!A``        PMOS                   3.16             3.15             1.01             3.63
BUFX2     ``A``         NMOS                   9.33             8.60             1.03             11.4
NOR2X1    ``!A&!B``     NMOS                    107             1237             4.27             8510
NOR2X1    ``!A&B``      PMOS                   1.04             1.42             1.00             1.07
NOR2X1    ``A&!B``      PMOS                   1.04             1.42             1.00             1.07
NOR2X1    ``A&B``       PMOS                   1.04             1.81             1.00             1.14
NAND2X2   ``!A&!B``     NMOS                   20.5              149             1.48             1556
NAND2X2   ``!A&B``      NMOS                   65.7              685             4.11             5267
NAND2X2   ``A&!B``      NMOS                   43.2              346             3.23             2885
NAND2X2   ``A&B``       PMOS                   1.02             1.34             1.00             1.05
INVX1L10  ``!A``        NMOS                   28.2              430             1.77             2307
INVX1L10  ``A``         PMOS                   1.04             1.90             1.00             1.21
========  ============  ===========  ==============  ===============  ===============  ===============

With the NMOS off, the leakage at +0.3 V is 1.03 to 8510 times that at -1.0 V. The least leakage of
49 of these 60 states lies inside the sweep, at VNB = -0.9 to 0.0 V, so reverse bias beyond that
point raises the leakage again. With the PMOS off, the power drawn from VDD changes by at most 230 %
over the whole sweep, as the PMOS sets it. Such a state gains only the power drawn from VNB itself,
VNB times the current of the table below, which makes its leakage at +0.3 V 1.00 to 3.34 times that
at 0 V.

The leakage of each cell, the mean over its input states as in the Liberty's cell leakage, is given
below in pW at both ends of the sweep and at 0 V, with the least value of the sweep and the VNB
where it occurs.

===============  ========  ===========  ========  ===========  ==========  ==========
condition        cell      -1.0 V (pW)  0 V (pW)  +0.3 V (pW)  least (pW)  at VNB (V)
===============  ========  ===========  ========  ===========  ==========  ==========
tt 3.30 V 25 C   INVX1           0.326     0.329         1.66       0.311        -0.3
tt 3.30 V 25 C   NAND2X1         0.683     0.665         3.48       0.635        -0.2
tt 3.30 V 25 C   AOI21X1          1.04      1.05         4.49        1.01        -0.3
tt 3.30 V 25 C   INVX2           0.619     0.651         3.32       0.612        -0.4
tt 3.30 V 25 C   INVX4            1.24      1.30         6.63        1.22        -0.4
tt 3.30 V 25 C   BUFX2           0.945     0.979         4.98       0.923        -0.3
tt 3.30 V 25 C   NOR2X1           1.34      1.38         5.42        1.33        -0.4
tt 3.30 V 25 C   NAND2X2          1.32      1.32         6.96        1.26        -0.3
tt 3.30 V 25 C   INVX1L10        0.229     0.224         1.01       0.214        -0.2
ss 3.00 V 125 C  INVX1            47.2      51.4          245        47.0        -0.6
ss 3.00 V 125 C  NAND2X1          94.0       103          493        93.7        -0.5
ss 3.00 V 125 C  AOI21X1           192       203          742         192        -0.6
ss 3.00 V 125 C  INVX2            93.0       102          477        93.0        -0.7
ss 3.00 V 125 C  INVX4             186       204          930         186        -0.7
ss 3.00 V 125 C  BUFX2             140       153          698         140        -0.6
ss 3.00 V 125 C  NOR2X1            293       306          943         293        -0.7
ss 3.00 V 125 C  NAND2X2           187       206          979         187        -0.6
ss 3.00 V 125 C  INVX1L10         29.8      33.6          215        29.7        -0.6
ff 3.60 V -40 C  INVX1            1.86      1.86         1.89        1.86        -0.1
ff 3.60 V -40 C  NAND2X1          3.73      3.73         3.78        3.73        -0.1
ff 3.60 V -40 C  AOI21X1          5.73      5.73         5.81        5.73        -0.1
ff 3.60 V -40 C  INVX2            3.72      3.72         3.78        3.72        -0.2
ff 3.60 V -40 C  INVX4            7.45      7.44         7.56        7.44        -0.2
ff 3.60 V -40 C  BUFX2            5.59      5.58         5.67        5.58        -0.1
ff 3.60 V -40 C  NOR2X1           7.73      7.73         7.84        7.73        -0.2
ff 3.60 V -40 C  NAND2X2          7.46      7.45         7.57        7.45        -0.1
ff 3.60 V -40 C  INVX1L10         1.86      1.86         1.87        1.86         0.0
ff 3.60 V 125 C  INVX1             339       397         2118         339        -1.0
ff 3.60 V 125 C  NAND2X1           678       801         4414         678        -0.9
ff 3.60 V 125 C  AOI21X1          1240      1389         5832        1240        -1.0
ff 3.60 V 125 C  INVX2             677       794         4223         677        -1.0
ff 3.60 V 125 C  INVX4            1354      1587         8422        1354        -1.0
ff 3.60 V 125 C  BUFX2            1016      1191         6317        1016        -1.0
ff 3.60 V 125 C  NOR2X1           1712      1886         7105        1712        -1.0
ff 3.60 V 125 C  NAND2X2          1356      1602         8821        1356        -1.0
ff 3.60 V 125 C  INVX1L10          124       155         1080         124        -0.9
===============  ========  ===========  ========  ===========  ==========  ==========

The current that the VNB source delivers into each cell, the mean over its input states, is as
follows in pA. A negative current flows from the cell into the source. The extracted netlists hold
no junction between the tub and nBuLay, so this is the current of the NMOS junctions alone. The tub
current of section 11 includes the tub junction.

===============  ========  ===========  =========  ===========
condition        cell      -1.0 V (pA)  0 V (pA)   +0.3 V (pA)
===============  ========  ===========  =========  ===========
tt 3.30 V 25 C   INVX1        -0.00577   -0.00164       0.0258
tt 3.30 V 25 C   NAND2X1        -0.019   -0.00537       0.0889
tt 3.30 V 25 C   AOI21X1       -0.0139   -0.00375        0.185
tt 3.30 V 25 C   INVX2        -0.00424   -0.00142       0.0492
tt 3.30 V 25 C   INVX4        -0.00833   -0.00283       0.0912
tt 3.30 V 25 C   BUFX2        -0.00986   -0.00305       0.0678
tt 3.30 V 25 C   NOR2X1       -0.00784   -0.00212        0.197
tt 3.30 V 25 C   NAND2X2       -0.0272   -0.00795        0.178
tt 3.30 V 25 C   INVX1L10     -0.00577   -0.00158       0.0303
ss 3.00 V 125 C  INVX1          -0.132    -0.0591          132
ss 3.00 V 125 C  NAND2X1        -0.389     -0.184          245
ss 3.00 V 125 C  AOI21X1        -0.358     -0.139          498
ss 3.00 V 125 C  INVX2          -0.133    -0.0633          223
ss 3.00 V 125 C  INVX4          -0.235     -0.127          366
ss 3.00 V 125 C  BUFX2          -0.234     -0.122          274
ss 3.00 V 125 C  NOR2X1          -0.27     -0.095          582
ss 3.00 V 125 C  NAND2X2        -0.597     -0.285          470
ss 3.00 V 125 C  INVX1L10       -0.132    -0.0571          132
ff 3.60 V -40 C  INVX1       -0.000717   -0.00013       0.0158
ff 3.60 V -40 C  NAND2X1      -0.00235  -0.000486       0.0479
ff 3.60 V -40 C  AOI21X1      -0.00171   -0.00033       0.0975
ff 3.60 V -40 C  INVX2       -0.000514  -0.000115       0.0316
ff 3.60 V -40 C  INVX4        -0.00103  -0.000231       0.0631
ff 3.60 V -40 C  BUFX2        -0.00123  -0.000246       0.0473
ff 3.60 V -40 C  NOR2X1      -0.000951  -0.000173        0.112
ff 3.60 V -40 C  NAND2X2      -0.00332  -0.000756       0.0959
ff 3.60 V -40 C  INVX1L10    -0.000717  -0.000128        0.016
ff 3.60 V 125 C  INVX1          -0.122     -0.692          110
ff 3.60 V 125 C  NAND2X1        -0.365       -1.1          218
ff 3.60 V 125 C  AOI21X1        -0.343      -1.55          461
ff 3.60 V 125 C  INVX2          -0.128      -1.33          180
ff 3.60 V 125 C  INVX4          -0.228      -2.66          279
ff 3.60 V 125 C  BUFX2          -0.222      -2.02          209
ff 3.60 V 125 C  NOR2X1         -0.265      -1.99          517
ff 3.60 V 125 C  NAND2X2        -0.571      -2.12          416
ff 3.60 V 125 C  INVX1L10       -0.122     -0.377          121
===============  ========  ===========  =========  ===========

The arc and the input state that the bias moves most in each cell are as follows, with the same
measures as above.

===============  ========  ======  ================  ===========  =============
condition        cell      arc     delay change (%)  state        leakage ratio
===============  ========  ======  ================  ===========  =============
tt 3.30 V 25 C   INVX1     A fall             -13.5  ``!A``                48.0
tt 3.30 V 25 C   NAND2X1   B fall             -17.2  ``!A&B``              47.8
tt 3.30 V 25 C   AOI21X1   A fall             -16.5  ``A&!B&!C``           59.3
tt 3.30 V 25 C   INVX2     A fall             -15.9  ``!A``                 106
tt 3.30 V 25 C   INVX4     A fall             -20.5  ``!A``                 107
tt 3.30 V 25 C   BUFX2     A rise              -8.1  ``A``                 9.33
tt 3.30 V 25 C   NOR2X1    B fall             -15.4  ``!A&!B``              107
tt 3.30 V 25 C   NAND2X2   B fall             -19.5  ``!A&B``              65.7
tt 3.30 V 25 C   INVX1L10  A fall             -16.2  ``!A``                28.2
ss 3.00 V 125 C  INVX1     A fall             -17.2  ``!A``                 462
ss 3.00 V 125 C  NAND2X1   B fall             -21.5  ``!A&B``               476
ss 3.00 V 125 C  AOI21X1   A fall             -21.2  ``A&!B&!C``            558
ss 3.00 V 125 C  INVX2     A fall             -16.7  ``!A``                1221
ss 3.00 V 125 C  INVX4     A fall             -19.4  ``!A``                1233
ss 3.00 V 125 C  BUFX2     A rise              -8.9  ``A``                 8.60
ss 3.00 V 125 C  NOR2X1    B fall             -16.9  ``!A&!B``             1237
ss 3.00 V 125 C  NAND2X2   B fall             -21.3  ``!A&B``               685
ss 3.00 V 125 C  INVX1L10  A fall             -20.9  ``!A``                 430
ff 3.60 V -40 C  INVX1     A fall             -11.7  ``!A``                3.34
ff 3.60 V -40 C  NAND2X1   B fall             -15.4  ``!A&B``              3.67
ff 3.60 V -40 C  AOI21X1   C fall             -13.3  ``A&!B&!C``           3.72
ff 3.60 V -40 C  INVX2     A fall             -15.8  ``!A``                4.27
ff 3.60 V -40 C  INVX4     A fall             -21.0  ``!A``                4.27
ff 3.60 V -40 C  BUFX2     A rise              -7.7  ``A``                 1.03
ff 3.60 V -40 C  NOR2X1    B fall             -15.4  ``!A&!B``             4.27
ff 3.60 V -40 C  NAND2X2   B fall             -18.0  ``!A&B``              4.11
ff 3.60 V -40 C  INVX1L10  A fall             -13.0  ``!A``                1.77
ff 3.60 V 125 C  INVX1     A fall             -11.5  ``!A``                3948
ff 3.60 V 125 C  NAND2X1   B fall             -14.6  ``!A&B``              3903
ff 3.60 V 125 C  AOI21X1   A fall             -14.3  ``!A&B&!C``           4544
ff 3.60 V 125 C  INVX2     A fall             -12.9  ``!A``                8335
ff 3.60 V 125 C  INVX4     A fall             -16.4  ``!A``                8465
ff 3.60 V 125 C  BUFX2     A rise              -6.5  ``A``                 11.4
ff 3.60 V 125 C  NOR2X1    B fall             -12.4  ``!A&!B``             8510
ff 3.60 V 125 C  NAND2X2   B fall             -15.8  ``!A&B``              5267
ff 3.60 V 125 C  INVX1L10  A fall             -13.7  ``!A``                2307
===============  ========  ======  ================  ===========  =============

The delay and the leakage of each cell are plotted below against VNB, with one panel for each supply
and temperature. Lines are the sweep and circles the Liberty at its own VNB.

.. figure:: bias_delay_INVX1.svg
   :width: 700px
   :alt: delay of INVX1 versus VNB

   Delay of INVX1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_INVX1.svg
   :width: 700px
   :alt: leakage of INVX1 versus VNB

   Leakage of INVX1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_NAND2X1.svg
   :width: 700px
   :alt: delay of NAND2X1 versus VNB

   Delay of NAND2X1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_NAND2X1.svg
   :width: 700px
   :alt: leakage of NAND2X1 versus VNB

   Leakage of NAND2X1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_AOI21X1.svg
   :width: 700px
   :alt: delay of AOI21X1 versus VNB

   Delay of AOI21X1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_AOI21X1.svg
   :width: 700px
   :alt: leakage of AOI21X1 versus VNB

   Leakage of AOI21X1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_INVX2.svg
   :width: 700px
   :alt: delay of INVX2 versus VNB

   Delay of INVX2 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_INVX2.svg
   :width: 700px
   :alt: leakage of INVX2 versus VNB

   Leakage of INVX2 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_INVX4.svg
   :width: 700px
   :alt: delay of INVX4 versus VNB

   Delay of INVX4 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_INVX4.svg
   :width: 700px
   :alt: leakage of INVX4 versus VNB

   Leakage of INVX4 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_BUFX2.svg
   :width: 700px
   :alt: delay of BUFX2 versus VNB

   Delay of BUFX2 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_BUFX2.svg
   :width: 700px
   :alt: leakage of BUFX2 versus VNB

   Leakage of BUFX2 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_NOR2X1.svg
   :width: 700px
   :alt: delay of NOR2X1 versus VNB

   Delay of NOR2X1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_NOR2X1.svg
   :width: 700px
   :alt: leakage of NOR2X1 versus VNB

   Leakage of NOR2X1 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_NAND2X2.svg
   :width: 700px
   :alt: delay of NAND2X2 versus VNB

   Delay of NAND2X2 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_NAND2X2.svg
   :width: 700px
   :alt: leakage of NAND2X2 versus VNB

   Leakage of NAND2X2 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_delay_INVX1L10.svg
   :width: 700px
   :alt: delay of INVX1L10 versus VNB

   Delay of INVX1L10 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

.. figure:: bias_leakage_INVX1L10.svg
   :width: 700px
   :alt: leakage of INVX1L10 versus VNB

   Leakage of INVX1L10 versus VNB, drawn by char/bias.tcl from the sweep of commit 28d3e6f.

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

The fanout-of-four delays of our cells at tt are given beside those of the kit's cells at 1.2 V.
Each of our cells runs in one ngspice run with the kit's cell of its function. The kit's cells are
simulated from their schematic netlist and ours from their extracted ones, so only our cells carry
their wiring capacitance. Section 2 gives the ratio of each cell to the kit's cell of the same
function.

Each cell is measured in a chain of 6 stages of its own cell, driven by an ideal ramp of 100 ps.
Every cell of the chain drives four copies of the cell, the next stage and three side loads, and
every side load in turn drives four copies, so that each load is itself loaded as in the chain. The
delay is taken at stage 4, from 50 % of its input to 50 % of its output, and is named by the output
edge. A buffer chain switches every stage the same way, so its delays pair like edges. Just before
the ramp falls again, the input and output of the measured stage must lie within 10 % of the supply
of the levels that the function of the cell gives, or the run fails, so every delay pairs the edges
it is named by. Delays are in ps.

============  ==========  ======  =========  =========  =========
cell          supply (V)  corner  fall (ps)  rise (ps)  mean (ps)
============  ==========  ======  =========  =========  =========
INVX1               3.30  tt          192.9      202.9      197.9
sg13g2_inv_1        1.20  tt           70.2       70.1       70.2
INVX2               3.30  tt          184.5      194.4      189.4
sg13g2_inv_2        1.20  tt           62.0       61.9       61.9
INVX4               3.30  tt          183.9      193.7      188.8
sg13g2_inv_4        1.20  tt           58.5       58.4       58.5
BUFX2               3.30  tt          217.2      217.6      217.4
sg13g2_buf_2        1.20  tt           77.0       77.5       77.3
============  ==========  ======  =========  =========  =========

The 20 % to 80 % slews at the input and the output of the measured stage show that the chain has
settled. Each edge is compared with the same edge, and the run fails when the output slew differs
from the input slew by more than 10 % of the input slew. Slews are in ps.

============  ====  ===============  ================  ==========
cell          edge  input slew (ps)  output slew (ps)  change (%)
============  ====  ===============  ================  ==========
INVX1         fall            191.4             191.5        +0.1
INVX1         rise            203.9             204.0        +0.0
sg13g2_inv_1  fall             56.7              56.9        +0.4
sg13g2_inv_1  rise             66.4              66.5        +0.2
INVX2         fall            182.9             183.0        +0.1
INVX2         rise            195.1             195.2        +0.1
sg13g2_inv_2  fall             49.8              49.9        +0.2
sg13g2_inv_2  rise             58.5              58.6        +0.2
INVX4         fall            182.3             182.4        +0.1
INVX4         rise            194.4             194.6        +0.1
sg13g2_inv_4  fall             46.9              47.0        +0.2
sg13g2_inv_4  rise             55.1              55.2        +0.2
BUFX2         fall             98.3              98.3        +0.0
BUFX2         rise            106.3             106.3        +0.0
sg13g2_buf_2  fall             27.8              27.8        +0.0
sg13g2_buf_2  rise             31.9              31.9        +0.0
============  ====  ===============  ================  ==========

The linear model of section 5 gives p + 4 k C_in = 194.0 ps for INVX1 at tt, the mean of rise and
fall with C_in = 6.20 fF, which is 0.980 times the measured mean. The characterisation fails when
the two differ by more than 10 %.

9. Noise margins and spread
===========================

The noise margins come from the DC transfer curve of every input, with the other inputs at each of
their non-controlling levels, taken at the unity-gain points. The worst input and state of each gate
is given below at every corner, in V.

============  =====  =====  ======  ======  ======  ======  ======  ==========
margin        tt     ss     tt_rbb  tt_fbb  ss_rbb  ss_fbb  ff_fbb  ff_hot_fbb
============  =====  =====  ======  ======  ======  ======  ======  ==========
INVX1 NML     1.097  1.070   1.232   1.048   1.219   1.015   1.075       1.141
INVX1 NMH     1.226  1.070   1.172   1.245   1.009   1.092   1.364       1.185
NAND2X1 NML   1.068  1.055   1.213   1.016   1.213   0.996   1.021       1.117
NAND2X1 NMH   1.088  0.955   1.047   1.103   0.908   0.971   1.196       0.989
AOI21X1 NML   1.021  1.004   1.173   0.966   1.173   0.941   0.974       1.048
AOI21X1 NMH   1.095  0.948   1.055   1.108   0.906   0.962   1.208       0.976
INVX2 NML     1.097  1.070   1.232   1.048   1.219   1.015   1.075       1.141
INVX2 NMH     1.226  1.070   1.172   1.245   1.009   1.092   1.364       1.185
INVX4 NML     1.097  1.070   1.232   1.048   1.219   1.015   1.075       1.141
INVX4 NMH     1.226  1.070   1.172   1.245   1.009   1.092   1.364       1.185
BUFX2 NML     1.540  1.451   1.641   1.503   1.563   1.408   1.598       1.665
BUFX2 NMH     1.660  1.463   1.585   1.683   1.377   1.491   1.853       1.714
NOR2X1 NML    1.074  1.055   1.219   1.021   1.215   0.995   1.038       1.119
NOR2X1 NMH    1.164  1.011   1.112   1.181   0.954   1.030   1.291       1.094
NAND2X2 NML   1.068  1.055   1.213   1.016   1.213   0.996   1.021       1.117
NAND2X2 NMH   1.088  0.955   1.047   1.103   0.908   0.971   1.196       0.989
INVX1L10 NML  1.018  0.996   1.185   0.958   1.176   0.929   0.943       1.018
INVX1L10 NMH  1.363  1.182   1.285   1.389   1.099   1.212   1.562       1.370
============  =====  =====  ======  ======  ======  ======  ======  ==========

A tie cell is judged by its output level while it holds ten INVX4 inputs and 1 uA of leakage, as the
distance of its output from the rail in mV, and by how far the gate of its output device lies beyond
its own rail (hold, in mV, negative beyond the rail). The figures are as follows.

===========  ======  ========  ========  ========  =========  ========  ========  ==========
margin       tt      ss        tt_rbb    tt_fbb    ss_rbb     ss_fbb    ff_fbb    ff_hot_fbb
===========  ======  ========  ========  ========  =========  ========  ========  ==========
TIEHI level   2.929     4.752     2.929     2.929      4.752     4.752     1.979       2.813
TIEHI hold        0         0  -1.4e-09  1.02e-07  -1.28e-07  0.000368  3.57e-08    0.000285
TIELO level   2.478     4.004     2.698     2.399      4.470     3.836     1.662       2.972
TIELO hold   0.0114  2.92e-05  -0.00124  0.000421   2.92e-05  2.01e-05     0.691     3.4e-06
===========  ======  ========  ========  ========  =========  ========  ========  ==========

The spread of the switching threshold of input A and of its delay into a fanout of four, driven by
INVX1, comes from 100 mismatch samples at tt with the kit's mismatch models. The probe mismatch is
the mean relative current difference of two unit NMOS beside the cell, which shows that the samples
carry mismatch. The vm room is the smallest noise margin of all corners less three sigma of the
threshold. The figures are as follows.

========  =============  ==================  ==================  ===========
cell      sigma vm (mV)  sigma/mean tpd (%)  probe mismatch (%)  vm room (V)
========  =============  ==================  ==================  ===========
INVX1              6.56                0.67                0.99        0.989
NAND2X1            4.27                0.38                1.01        0.896
AOI21X1            4.81                0.37                1.04        0.892
INVX2              4.85                0.41                1.19        0.994
INVX4              3.27                0.31                1.01        0.999
BUFX2              7.44                0.48                0.99        1.354
NOR2X1             3.69                0.28                1.11        0.943
NAND2X2            3.12                0.28                1.08        0.899
INVX1L10           5.25                0.45                0.99        0.914
========  =============  ==================  ==================  ===========

10. Mismatch versus size
========================

By Pelgrom's law the sigma of the mismatch of a device is inversely proportional to the square root
of its gate area. The spread of the switching threshold vm and of the delay tpd of section 9 is
therefore compared between cells of one function and different sizes. A cell of multiplier m repeats
every device of its X1 cell m times, so its sigma is predicted as that of the X1 cell divided by
sqrt(m). The samples are the 100 mismatch samples at tt of each Monte Carlo bench in the sign-off
run of section 13 (tub-smith, signoff 1.6c), read by ``char/sigma.tcl``. Every cell is driven by
INVX1 and loads four copies of itself, so the input edge of a larger cell is slower and its delay is
not that of the X1 cell scaled alone.

Every measured sigma s carries the 95 % confidence interval of a sigma of 100 samples, from s
sqrt(99 / 128.42) to s sqrt(99 / 73.36), with the chi-square quantiles of 99 degrees of freedom. A
point misses when its prediction lies outside this interval. The interval of sigma/mean takes the
mean as exact. The sigma of the reference cell is taken as exact as well, so a point misses more
often than the confidence level alone would suggest.

INVX1L10 is INVX1 drawn at a gate length of 1.00 um on both devices with the widths of INVX1. Its
gate area is 1.67 times that of INVX1 for the NMOS and 2.00 times for the PMOS, so its prediction is
the band between the sigma of INVX1 times sqrt(0.60) and times sqrt(0.50). It misses when its
interval does not overlap the band.

The sigma of vm is given below in mV for every cell, with its interval and the prediction from its
reference.

========  =========  =  ================  ==========  ========  =========  ===============  =========
cell      reference  m  L NMOS/PMOS (um)  sigma (mV)  low (mV)  high (mV)  prediction (mV)  result
========  =========  =  ================  ==========  ========  =========  ===============  =========
INVX1     INVX1      1         0.60/0.50        6.56      5.76       7.62                -  reference
INVX2     INVX1      2         0.60/0.50        4.85      4.26       5.63             4.64  pass
INVX4     INVX1      4         0.60/0.50        3.27      2.87       3.80             3.28  pass
NAND2X1   NAND2X1    1         0.60/0.50        4.27      3.75       4.96                -  reference
NAND2X2   NAND2X1    2         0.60/0.50        3.12      2.74       3.62             3.02  pass
INVX1L10  INVX1      1         1.00/1.00        5.25      4.61       6.09     4.64 to 5.08  pass
========  =========  =  ================  ==========  ========  =========  ===============  =========

The sigma/mean of tpd is given below in % in the same way.

========  =========  =  ================  =========  =======  ========  ==============  =========
cell      reference  m  L NMOS/PMOS (um)  sigma (%)  low (%)  high (%)  prediction (%)  result
========  =========  =  ================  =========  =======  ========  ==============  =========
INVX1     INVX1      1         0.60/0.50      0.670    0.588     0.778               -  reference
INVX2     INVX1      2         0.60/0.50      0.414    0.364     0.481           0.473  pass
INVX4     INVX1      4         0.60/0.50      0.306    0.269     0.356           0.335  pass
NAND2X1   NAND2X1    1         0.60/0.50      0.381    0.334     0.442               -  reference
NAND2X2   NAND2X1    2         0.60/0.50      0.276    0.242     0.321           0.269  pass
INVX1L10  INVX1      1         1.00/1.00      0.450    0.395     0.523  0.473 to 0.519  pass
========  =========  =  ================  =========  =======  ========  ==============  =========

None of the 8 compared points misses its prediction. The vm point furthest from its prediction is
that of INVX2, at +4.5 % of the nearest predicted value. The tpd point furthest from its prediction
is that of INVX2, at -12.5 % of the nearest predicted value.

Both quantities are plotted below against the multiplier, with the interval of every point and the
curve sigma / sqrt(m) of each reference. A cell of another gate length stands at the multiplier of
equal gate area, with a bar across its two devices.

.. figure:: sigma.svg
   :width: 900px
   :alt: sigma of vm and tpd against the width multiplier

   Sigma of vm and sigma/mean of tpd against the width multiplier, drawn by char/sigma.tcl from the samples of the sign-off run of section 13.

11. Tub and rails
=================

The tub bounce is the peak excursion of the tub midway between two ties 10.5 um apart, when every
cell of the segment switches together. One segment holds INVX1 and one NAND2X1 with both inputs
switching, each driven by an INVX1, and one holds INVX4, each driven by an INVX4. The worst is taken
over both input edges. The tub is a resistor ladder of 3 kOhm/sq with the kit's tub junction at
every cell. The tub current is the current out of the VNB source with VNB at -1.0, 0 and +0.3 V.
Because ngspice puts its gmin across every diode element of the kit's tub junction, these DC runs
take a gmin of 1e-24 S and fail when the current that gmin carries reaches 0.1 % of a tub current.
Bounce is in V, current in pA.

==========  =========  =========  ===========  =========  =============  ==========  =============
corner      INVX1 (V)  INVX4 (V)  NAND2X1 (V)  worst (V)  VNB -1.0 (pA)  VNB 0 (pA)  VNB +0.3 (pA)
==========  =========  =========  ===========  =========  =============  ==========  =============
tt              0.183      0.236        0.213      0.236         -0.067     -0.0206          0.352
ss              0.146      0.189        0.173      0.189           -2.8       -2.08       1.06e+03
tt_rbb          0.183      0.236        0.212      0.236         -0.067     -0.0206          0.352
tt_fbb          0.187      0.239        0.217      0.239         -0.067     -0.0206          0.352
ss_rbb          0.144      0.188        0.169      0.188           -2.8       -2.08       1.06e+03
ss_fbb          0.151      0.193        0.180      0.193           -2.8       -2.08       1.06e+03
ff_fbb          0.228      0.290        0.242      0.290       -0.00826    -0.00157          0.172
ff_hot_fbb      0.215      0.278        0.246      0.278          -2.85       -11.7       1.06e+03
==========  =========  =========  ===========  =========  =============  ==========  =============

During the same edges the bench also records the peaks below, each the largest of the three segments
at the corner's own VNB. The forward peak is the highest tub potential of any cell against VSS. The
tie current is the largest current in the VNB ties of a segment, most of it the displacement current
that charges the tub through the NMOS gate, junction and wiring capacitance. The tub conduction
leaves that out. At every time point ngspice sums, over every NMOS on the segment's tub, the model's
DC bulk current (source and drain junctions, impact ionisation, GIDL and gate current, no charge
term), and over every tub junction the diode current less its charging current and its gmin
conductance. Current out of VNB into the tub counts positive. The junction part and the impact
ionisation part are summed apart. Impact ionisation drives current out of the tub while a forward
junction draws it in, so the net sum can cancel. The conduction is therefore the sum of the
magnitudes of the junction part, the impact ionisation part and the rest, and its peak is taken over
both edges. The net current is given beside it. The peaks of the parts fall at different instants,
so they need not add up to the peak of the whole. Currents are in uA.

==========  ================  ================  ===============  ========  =============  ======================
corner      forward peak (V)  tie current (uA)  conduction (uA)  net (uA)  junction (uA)  impact ionisation (uA)
==========  ================  ================  ===============  ========  =============  ======================
tt                     0.236               107             5.02      5.02       2.35e-06                    5.02
ss                     0.189              85.3              1.1       1.1        0.00145                     1.1
tt_rbb                -0.764               107             3.13      3.13       6.77e-08                    3.13
tt_fbb                 0.539               108             6.66      6.65        0.00258                    6.66
ss_rbb                -0.812              84.8            0.637     0.637       2.81e-06                   0.637
ss_fbb                 0.493              87.5             1.83      1.35          0.295                    1.59
ff_fbb                 0.591               131               22        22        0.00106                      22
ff_hot_fbb             0.578               126             14.4      10.9           3.83                    12.3
==========  ================  ================  ===============  ========  =============  ======================

The sum was checked at the peak of the net current of the INVX4 segment at ff_hot_fbb (+0.30 V VNB,
1.107 ns), where it gave -10.88 uA. A DC run with every tub piece, input and output of that
segment's cells held at the level of that instant gave -11.32 uA from the sources on the tub pieces,
4.1 % apart. The kit's NMOS model puts its junctions and channel bulk behind a bulk resistance
network, whose inner nodes lag the tub terminal during an edge and which the DC run holds at the
terminal, so the two are held to agree within 5 % (``build/char/fbb/static.txt``, from the sign-off
run of section 13).

Forward bias conducts. At 125 C a VNB of +0.3 V is about 9 kT/q across every NMOS source junction,
and the tub bounce adds to it during an edge. The parasitic NPN formed by an NMOS source, the tub
and the nBuLay at VDD is modelled by no model of the kit, so no figure of this datasheet contains
the current it would carry. A design that forward-biases the tub at 125 C must allow for that
current, which is not given here.

The leakage of FILL and ENDCAP is the largest current of the VDD, VSS and VNB sources through the
modelled tub and nBuLay junctions alone. In a row the tub and the nBuLay run on through the
neighbouring cells, so the edge of each junction is counted at the top and bottom of the cell and at
the outer side of ENDCAP. Magic extracts no well junction, so only these modelled junctions are
judged. Because ngspice puts its gmin across every diode element of the kit's models, the bench runs
at a gmin of 1e-24 S and fails when the current that gmin carries reaches 0.1 % of a figure.
Currents are in pA.

==========  =========  ===========
corner      FILL (pA)  ENDCAP (pA)
==========  =========  ===========
tt            0.00127      0.00154
ss               6.93         47.2
tt_rbb        0.00129      0.00161
tt_fbb        0.00127      0.00152
ss_rbb           6.93         47.3
ss_fbb           6.92         47.2
ff_fbb       7.27e-07     1.29e-06
ff_hot_fbb       7.04         47.4
==========  =========  ===========

12. Routed block
================

The test block ``sensor_if`` is built by ``make block`` in the same CI run as the sign-off run of
section 13, and its netlist is synthesised by Yosys onto the logic cells. OpenROAD places and routes
it on rows of the TubSite site. The figures are given as the flow, the tie check and the timing run
printed them.

The floorplan and the routed wiring of the block are as follows. The logic utilisation is the area
of the logic cells over the core area.

=================  ===============
quantity           value
=================  ===============
rows                            28
core (um)          155.50 x 152.88
die (um)           165.50 x 163.80
core area (um2)           23772.84
logic area (um2)          19052.67
logic utilisation            0.801
wire length (um)             17582
vias                          4098
=================  ===============

The block holds the instances below, counted by cell.

========  =========
cell      instances
========  =========
INVX1           125
NAND2X1         335
AOI21X1         120
TAPBB           392
FILL            721
ENDCAP           56
INVX2             1
INVX4             1
BUFX2            88
NOR2X1           66
TIEHI             2
TIELO             2
NAND2X2           1
INVX1L10          1
total          1911
========  =========

Detailed routing left the design-rule violations below after each iteration.

=========  ==========
iteration  violations
=========  ==========
0                 135
1                  56
2                  45
3                   0
=========  ==========

The wall time of each step of the flow is as follows.

===================  =============
step                 wall time (s)
===================  =============
read                           0.0
floorplan and place           34.4
global route                   0.2
detailed route                33.7
fill                           0.0
total                         68.3
===================  =============

The tie check reads the routed database. In every row it measures the gap between neighbouring tie
centres and the distance from each logic cell to the nearest tie centre. It passed on all 28 rows.
The row with the largest gap and the row with the farthest logic cell are given below against the
limits that the check prints.

================  =====  ======  ====  ===========  ==========  ==========  =============
figure            row    orient  ties  logic cells  value (um)  limit (um)  farthest cell
================  =====  ======  ====  ===========  ==========  ==========  =============
gap between ties  ROW_0  R0        16           30      10.500      10.500
cell to tie       ROW_0  R0        16           30       5.250       5.250  ``_0779_``
================  =====  ======  ====  ===========  ==========  ==========  =============

The critical path is found by OpenSTA in OpenROAD at the tt and ss corners, with the parasitics of
the routed block from extract_parasitics with IHP_rcx_patterns.rules. The timing run states its
constraint as follows: virtual clock of 20.0 ns, input and output delays 0, inputs driven by INVX1,
outputs loaded with INVX1/A. The arrival is that of the longest path from an input to an output.

======  ============  ==========  =====  ===================  ============
corner  arrival (ns)  slack (ns)  cells  startpoint           endpoint
======  ============  ==========  =====  ===================  ============
tt            13.606       6.394     55  ``thermometer[13]``  ``check[2]``
ss            21.240      -1.240     54  ``thermometer[16]``  ``check[2]``
======  ============  ==========  =====  ===================  ============

The routed block is shown below. The picture is written by ``block/merge.py`` from the merged GDS.

.. image:: block.png
   :width: 600px
   :alt: routed test block

13. Sign-off
============

The sign-off run of tub-smith ended OPEN. The library is not signed off, but every item that failed
stands in the pending list. It was run without the release bars, under which nothing may be open. 13
of its 15 checks passed, namely lock, drc, abutment, lvs, pex, lef, original, routed, liberty, arcs,
rebuilt, goals and faults.

Each check of the run is given below with its items, those that passed, those open on the pending
list and those that failed otherwise.

========  ======  =====  ======  =======  ======
check     result  items  passed  pending  failed
========  ======  =====  ======  =======  ======
lock      pass        2       2        0       0
drc       pass       14      14        0       0
abutment  pass        1       1        0       0
lvs       pass       28      28        0       0
pex       pass       14      14        0       0
lef       pass       42      42        0       0
original  pass       11      11        0       0
routed    pass       16      16        0       0
logic     open      180     178        2       0
liberty   pass      553     553        0       0
arcs      pass      896     896        0       0
spec      open       81      78        3       0
rebuilt   pass       11      11        0       0
goals     pass        9       9        0       0
faults    pass        6       6        0       0
========  ======  =====  ======  =======  ======

The pending list holds 18 open items. 5 of them are sign-off items of tub-smith, listed below with
their reasons.

============================================  ======================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
key                                           reason
============================================  ======================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
``tub-smith:logic:ENDCAP/*``                  ENDCAP has no logic; its stand-in bench rails_ENDCAP misses ENDCAP_leakage (row tub-smith:spec:ENDCAP_leakage)
``tub-smith:logic:TAPBB/*``                   TAPBB has no logic; its stand-in bench tub misses TAPBB_forward_peak and TAPBB_tub_conduction_peak (rows below)
``tub-smith:spec:TAPBB_forward_peak``         0.578 V at ff_hot_fbb against 0.5 V (0.493 V at ss_fbb), INVX4 segment at the 10.5 um pitch; the corners it does not judge reach 0.590 V at ff_fbb and 0.539 V at tt_fbb; the forward peak alone holds up to VNB +0.20 V at ff_fbb and ff_hot_fbb, +0.25 V at tt_fbb and +0.30 V at ss_fbb in the forward-bias study; a pitch short enough is narrower than AOI21X1 (7.50 um), and a lower forward bias waits for the client at the next review
``tub-smith:spec:TAPBB_tub_conduction_peak``  21.99 uA at ff_fbb and 14.45 uA at ff_hot_fbb against 1 uA, failing at every corner but ss_rbb (0.637 uA); impact ionisation in the switching NMOS carries nearly all of it (5.0 uA at tt with VNB at 0 V), so no VNB from 0 to +0.5 V meets the row at any forward-biased corner in the forward-bias study
``tub-smith:spec:ENDCAP_leakage``             tool: out_of_reach cannot be given to a row of the locked limits file from the configuration (a second [[spec]] of the same name is refused), so the three attempts stand in doc/endcap_attempts (41.6, 44.2 and 45.7 pA at ss); 47.4 pA at ff_hot_fbb and 47.2 pA at ss against 10 pA, over it at the four 125 C corners; of the 47.2 pA at ss the nBuLay outer side at the row end carries about half (23.4 pA), its top and bottom edges 14.3, its area 8.1 and the size-free elements of the kit's ddnwpsub 1.3, so no cap that closes the nBuLay reads below 24.7 pA at ss; 1.3e-6 pA at the best corner (ff_fbb)
============================================  ======================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================

The other 13 rows are the project's own and cover later work. They are counted by group below.

===============  ====
group            rows
===============  ====
``release-0.3``    10
``release-0.2``     2
``ci``              1
===============  ====

14. Source of the figures
=========================

This datasheet describes the tub-smith library at commit 28d3e6f. Every figure in it comes from the
sign-off run of section 13, made with signoff 1.6c, and from the characterisation and the routed
block of that commit.
