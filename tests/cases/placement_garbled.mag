magic
tech sky130A
magscale 1 2
timestamp 0
use half  xpa9_1
timestamp 0
transform 1 0 110 0 1 3200
box -73 -1088 73 1088
use half  xpb9_1
timestamp 0
transform 1 0 330 0 1 3200
box -73 -1088 73 1088
use half  xpb9_2
timestamp 0
transform 1 0 550 0 1 3200
box -73 -1088 73 1088
use half  xpa9_2
timestamp 0
transform 1 0 770 0 1 3200
box -73 -1088 73 1088
use tail  xt9
timestamp 0
transform 1 0 440 0 1 1100
box -187 -888 187 888
use half  xpa0_1
timestamp 0
transform 1 0 990 0 1 3200
box -73 -1088 73 1088
use half  xpb0_1
timestamp 0
transform 1 0 1210 0 1 3200
box -73 -1088 73 1088
use half  xpb0_2
timestamp 0
transform 1 0 1430 0 1 3200
box -73 -1088 73 1088
use half  xpa0_2
timestamp 0
transform 1 0 1650 0 1 3200
box -73 -1088 73 1088
use tail  xt0
timestamp 0
transform 1 0 1320 0 1 1100
box -187 -888 187 888
use half  xpa8_1
timestamp 0
transform 1 0 1870 0 1 3200
box -73 -1088 73 1088
use half  xpb8_1
timestamp 0
transform 1 0 2090 0 1 3200
box -73 -1088 73 1088
use half  xpb8_2
timestamp 0
transform 1 0 2310 0 1 3200
box -73 -1088 73 1088
use half  xpa8_2
timestamp 0
transform 1 0 2530 0 1 3200
box -73 -1088 73 1088
use tail  xt8
timestamp 0
transform 1 0 2200 0 1 1100
box -187 -888 187 888
use half  xpa3_1
timestamp 0
transform 1 0 2750 0 1 3200
box -73 -1088 73 1088
use half  xpb3_1
timestamp 0
transform 1 0 2970 0 1 3200
box -73 -1088 73 1088
use half  xpb3_2
timestamp 0
transform 1 0 3190 0 1 3200
box -73 -1088 73 1088
use half  xpa3_2
timestamp 0
transform 1 0 3410 0 1 3200
box -73 -1088 73 1088
use tail  xt3
timestamp 0
transform 1 0 3080 0 1 1100
box -187 -888 187 888
use half  xpa11_1
timestamp 0
transform 1 0 3630 0 1 3200
box -73 -1088 73 1088
use half  xpb11_1
timestamp 0
transform 1 0 3850 0 1 3200
box -73 -1088 73 1088
use half  xpb11_2
timestamp 0
transform 1 0 4070 0 1 3200
box -73 -1088 73 1088
use half  xpa11_2
timestamp 0
transform 1 0 4290 0 1 3200
box -73 -1088 73 1088
use tail  xt11
timestamp 0
transform 1 0 3960 0 1 1100
box -187 -888 187 888
use half  xpa1_1
timestamp 0
transform 1 0 4510 0 1 3200
box -73 -1088 73 1088
use half  xpb1_1
timestamp 0
transform 1 0 4730 0 1 3200
box -73 -1088 73 1088
use half  xpb1_2
timestamp 0
transform 1 0 4950 0 1 3200
box -73 -1088 73 1088
use half  xpa1_2
timestamp 0
transform 1 0 5170 0 1 3200
box -73 -1088 73 1088
use tail  xt1
timestamp 0
transform 1 0 4840 0 1 1100
box -187 -888 187 888
use half  xpa4_1
timestamp 0
transform 1 0 5390 0 1 3200
box -73 -1088 73 1088
use half  xpb4_1
timestamp 0
transform 1 0 5610 0 1 3200
box -73 -1088 73 1088
use half  xpb4_2
timestamp 0
transform 1 0 5830 0 1 3200
box -73 -1088 73 1088
use half  xpa4_2
timestamp 0
transform 1 0 6050 0 1 3200
box -73 -1088 73 1088
use tail  xt4
timestamp 0
transform 1 0 5720 0 1 1100
box -187 -888 187 888
use half  xpa10_1
timestamp 0
transform 1 0 6270 0 1 3200
box -73 -1088 73 1088
use half  xpb10_1
timestamp 0
transform 1 0 6490 0 1 3200
box -73 -1088 73 1088
use half  xpb10_2
timestamp 0
transform 1 0 6710 0 1 3200
box -73 -1088 73 1088
use half  xpa10_2
timestamp 0
transform 1 0 6930 0 1 3200
box -73 -1088 73 1088
use tail  xt10
timestamp 0
transform 1 0 6600 0 1 1100
box -187 -888 187 888
use half  xpa2_1
timestamp 0
transform 1 0 7480 0 1
box -73 -1088 73 1088
use half  xpb2_1
timestamp 0
transform 1 0 7370 0 1 3200
box -73 -1088 73 1088
use half  xpb2_2
timestamp 0
transform 1 0 7590 0 1 3200
box -73 -1088 73 1088
use half  xpa2_2
timestamp 0
transform 1 0 7810 0 1 3200
box -73 -1088 73 1088
use tail  xt2
timestamp 0
transform 1 0 7480 0 1 1100
box -187 -888 187 888
use half  xpa7_1
timestamp 0
transform 1 0 8030 0 1 3200
box -73 -1088 73 1088
use half  xpb7_1
timestamp 0
transform 1 0 8250 0 1 3200
box -73 -1088 73 1088
use half  xpb7_2
timestamp 0
transform 1 0 8470 0 1 3200
box -73 -1088 73 1088
use half  xpa7_2
timestamp 0
transform 1 0 8690 0 1 3200
box -73 -1088 73 1088
use tail  xt7
timestamp 0
transform 1 0 8360 0 1 1100
box -187 -888 187 888
use half  xpa5_1
timestamp 0
transform 1 0 8910 0 1 3200
box -73 -1088 73 1088
use half  xpb5_1
timestamp 0
transform 1 0 9130 0 1 3200
box -73 -1088 73 1088
use half  xpb5_2
timestamp 0
transform 1 0 9350 0 1 3200
box -73 -1088 73 1088
use half  xpa5_2
timestamp 0
transform 1 0 9570 0 1 3200
box -73 -1088 73 1088
use tail  xt5
timestamp 0
transform 1 0 9240 0 1 1100
box -187 -888 187 888
use half  xpa6_1
timestamp 0
transform 1 0 9790 0 1 3200
box -73 -1088 73 1088
use half  xpb6_1
timestamp 0
transform 1 0 10010 0 1 3200
box -73 -1088 73 1088
use half  xpb6_2
timestamp 0
transform 1 0 10230 0 1 3200
box -73 -1088 73 1088
use half  xpa6_2
timestamp 0
transform 1 0 10450 0 1 3200
box -73 -1088 73 1088
use tail  xt6
timestamp 0
transform 1 0 10120 0 1 1100
box -187 -888 187 888
<< end >>
