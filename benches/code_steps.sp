* lightstepdac code steps: the bench modulator on one fast sine period, elements driven from a table

.include circuits/dac_core.spice
.include benches/common/fixtures.spice
.include benches/common/long_run.spice

.param period=325.52n
.param cycles=184

* supply and clock
VDD VDD 0 {vdd}
VBENCH VBENCH 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk CLK_SOURCE CLK 50

* element bits under DWA, from python3 -m analysis.code_steps deck
Vb0 B0 0 pwl(0.000n {0*vdd} 180.760n {0*vdd} 181.760n {1*vdd} 506.280n {1*vdd} 507.280n {0*vdd} 831.800n {0*vdd} 832.800n {1*vdd} 1157.320n {1*vdd} 1158.320n {0*vdd} 1482.840n {0*vdd} 1483.840n {1*vdd} 1808.360n {1*vdd} 1809.360n {0*vdd} 2133.880n {0*vdd} 2134.880n {1*vdd} 2459.400n {1*vdd} 2460.400n {0*vdd} 2784.920n {0*vdd} 2785.920n {1*vdd} 3110.440n {1*vdd} 3111.440n {0*vdd} 3435.960n {0*vdd} 3436.960n {1*vdd} 3761.480n {1*vdd} 3762.480n {0*vdd} 4087.000n {0*vdd} 4088.000n {1*vdd} 4412.520n {1*vdd} 4413.520n {0*vdd} 4738.040n {0*vdd} 4739.040n {1*vdd} 5063.560n {1*vdd} 5064.560n {0*vdd} 5389.080n {0*vdd} 5390.080n {1*vdd} 5714.600n {1*vdd} 5715.600n {0*vdd} 6040.120n {0*vdd} 6041.120n {1*vdd} 6365.640n {1*vdd} 6366.640n {0*vdd} 7016.680n {0*vdd} 7017.680n {1*vdd} 7342.200n {1*vdd} 7343.200n {0*vdd} 7993.240n {0*vdd} 7994.240n {1*vdd} 8318.760n {1*vdd} 8319.760n {0*vdd} 8969.800n {0*vdd} 8970.800n {1*vdd} 9295.320n {1*vdd} 9296.320n {0*vdd} 9946.360n {0*vdd} 9947.360n {1*vdd} 10271.880n {1*vdd} 10272.880n {0*vdd} 11248.440n {0*vdd} 11249.440n {1*vdd} 11573.960n {1*vdd} 11574.960n {0*vdd} 13201.560n {0*vdd} 13202.560n {1*vdd} 13527.080n {1*vdd} 13528.080n {0*vdd} 15805.720n {0*vdd} 15806.720n {1*vdd} 16131.240n {1*vdd} 16132.240n {0*vdd} 20363.000n {0*vdd} 20364.000n {1*vdd} 20688.520n {1*vdd} 20689.520n {0*vdd} 22967.160n {0*vdd} 22968.160n {1*vdd} 23292.680n {1*vdd} 23293.680n {0*vdd} 24920.280n {0*vdd} 24921.280n {1*vdd} 25245.800n {1*vdd} 25246.800n {0*vdd} 26222.360n {0*vdd} 26223.360n {1*vdd} 26547.880n {1*vdd} 26548.880n {0*vdd} 27198.920n {0*vdd} 27199.920n {1*vdd} 27524.440n {1*vdd} 27525.440n {0*vdd} 28501.000n {0*vdd} 28502.000n {1*vdd} 28826.520n {1*vdd} 28827.520n {0*vdd} 29152.040n {0*vdd} 29153.040n {1*vdd} 29477.560n {1*vdd} 29478.560n {0*vdd} 30128.600n {0*vdd} 30129.600n {1*vdd} 30454.120n {1*vdd} 30455.120n {0*vdd} 30779.640n {0*vdd} 30780.640n {1*vdd} 31105.160n {1*vdd} 31106.160n {0*vdd} 31430.680n {0*vdd} 31431.680n {1*vdd} 32081.720n {1*vdd} 32082.720n {0*vdd} 32407.240n {0*vdd} 32408.240n {1*vdd} 32732.760n {1*vdd} 32733.760n {0*vdd} 33058.280n {0*vdd} 33059.280n {1*vdd} 33383.800n {1*vdd} 33384.800n {0*vdd} 33709.320n {0*vdd} 33710.320n {1*vdd} 34360.360n {1*vdd} 34361.360n {0*vdd} 34685.880n {0*vdd} 34686.880n {1*vdd} 35336.920n {1*vdd} 35337.920n {0*vdd} 35662.440n {0*vdd} 35663.440n {1*vdd} 36639.000n {1*vdd} 36640.000n {0*vdd} 36964.520n {0*vdd} 36965.520n {1*vdd} 38266.600n {1*vdd} 38267.600n {0*vdd} 38592.120n {0*vdd} 38593.120n {1*vdd} 40219.720n {1*vdd} 40220.720n {0*vdd} 40545.240n {0*vdd} 40546.240n {1*vdd} 44125.960n {1*vdd} 44126.960n {0*vdd} 44451.480n {0*vdd} 44452.480n {1*vdd} 47706.680n {1*vdd} 47707.680n {0*vdd} 48032.200n {0*vdd} 48033.200n {1*vdd} 49985.320n {1*vdd} 49986.320n {0*vdd} 50310.840n {0*vdd} 50311.840n {1*vdd} 51612.920n {1*vdd} 51613.920n {0*vdd} 51938.440n {0*vdd} 51939.440n {1*vdd} 52915.000n {1*vdd} 52916.000n {0*vdd} 53240.520n {0*vdd} 53241.520n {1*vdd} 53891.560n {1*vdd} 53892.560n {0*vdd} 54217.080n {0*vdd} 54218.080n {1*vdd} 54868.120n {1*vdd} 54869.120n {0*vdd} 55193.640n {0*vdd} 55194.640n {1*vdd} 55519.160n {1*vdd} 55520.160n {0*vdd} 55844.680n {0*vdd} 55845.680n {1*vdd} 56495.720n {1*vdd} 56496.720n {0*vdd} 56821.240n {0*vdd} 56822.240n {1*vdd} 57146.760n {1*vdd} 57147.760n {0*vdd} 57472.280n {0*vdd} 57473.280n {1*vdd} 57797.800n {1*vdd} 57798.800n {0*vdd} 58123.320n {0*vdd} 58124.320n {1*vdd} 58448.840n {1*vdd} 58449.840n {0*vdd} 59099.880n {0*vdd} 59100.880n {1*vdd} 59425.400n {1*vdd} 59426.400n {0*vdd})
Vb1 B1 0 pwl(0.000n {0*vdd} 180.760n {0*vdd} 181.760n {1*vdd} 506.280n {1*vdd} 507.280n {0*vdd} 831.800n {0*vdd} 832.800n {1*vdd} 1157.320n {1*vdd} 1158.320n {0*vdd} 1482.840n {0*vdd} 1483.840n {1*vdd} 1808.360n {1*vdd} 1809.360n {0*vdd} 2133.880n {0*vdd} 2134.880n {1*vdd} 2459.400n {1*vdd} 2460.400n {0*vdd} 2784.920n {0*vdd} 2785.920n {1*vdd} 3110.440n {1*vdd} 3111.440n {0*vdd} 3435.960n {0*vdd} 3436.960n {1*vdd} 3761.480n {1*vdd} 3762.480n {0*vdd} 4087.000n {0*vdd} 4088.000n {1*vdd} 4412.520n {1*vdd} 4413.520n {0*vdd} 4738.040n {0*vdd} 4739.040n {1*vdd} 5063.560n {1*vdd} 5064.560n {0*vdd} 5389.080n {0*vdd} 5390.080n {1*vdd} 5714.600n {1*vdd} 5715.600n {0*vdd} 6040.120n {0*vdd} 6041.120n {1*vdd} 6365.640n {1*vdd} 6366.640n {0*vdd} 7016.680n {0*vdd} 7017.680n {1*vdd} 7342.200n {1*vdd} 7343.200n {0*vdd} 7667.720n {0*vdd} 7668.720n {1*vdd} 7993.240n {1*vdd} 7994.240n {0*vdd} 8644.280n {0*vdd} 8645.280n {1*vdd} 8969.800n {1*vdd} 8970.800n {0*vdd} 9620.840n {0*vdd} 9621.840n {1*vdd} 9946.360n {1*vdd} 9947.360n {0*vdd} 11248.440n {0*vdd} 11249.440n {1*vdd} 11573.960n {1*vdd} 11574.960n {0*vdd} 12876.040n {0*vdd} 12877.040n {1*vdd} 13201.560n {1*vdd} 13202.560n {0*vdd} 15805.720n {0*vdd} 15806.720n {1*vdd} 16131.240n {1*vdd} 16132.240n {0*vdd} 19711.960n {0*vdd} 19712.960n {1*vdd} 20037.480n {1*vdd} 20038.480n {0*vdd} 22641.640n {0*vdd} 22642.640n {1*vdd} 22967.160n {1*vdd} 22968.160n {0*vdd} 24594.760n {0*vdd} 24595.760n {1*vdd} 24920.280n {1*vdd} 24921.280n {0*vdd} 26222.360n {0*vdd} 26223.360n {1*vdd} 26547.880n {1*vdd} 26548.880n {0*vdd} 27198.920n {0*vdd} 27199.920n {1*vdd} 27524.440n {1*vdd} 27525.440n {0*vdd} 28175.480n {0*vdd} 28176.480n {1*vdd} 28501.000n {1*vdd} 28502.000n {0*vdd} 29152.040n {0*vdd} 29153.040n {1*vdd} 29477.560n {1*vdd} 29478.560n {0*vdd} 29803.080n {0*vdd} 29804.080n {1*vdd} 30128.600n {1*vdd} 30129.600n {0*vdd} 30454.120n {0*vdd} 30455.120n {1*vdd} 30779.640n {1*vdd} 30780.640n {0*vdd} 31105.160n {0*vdd} 31106.160n {1*vdd} 31430.680n {1*vdd} 31431.680n {0*vdd} 31756.200n {0*vdd} 31757.200n {1*vdd} 32081.720n {1*vdd} 32082.720n {0*vdd} 32407.240n {0*vdd} 32408.240n {1*vdd} 32732.760n {1*vdd} 32733.760n {0*vdd} 33058.280n {0*vdd} 33059.280n {1*vdd} 33709.320n {1*vdd} 33710.320n {0*vdd} 34034.840n {0*vdd} 34035.840n {1*vdd} 34360.360n {1*vdd} 34361.360n {0*vdd} 34685.880n {0*vdd} 34686.880n {1*vdd} 35336.920n {1*vdd} 35337.920n {0*vdd} 35662.440n {0*vdd} 35663.440n {1*vdd} 36639.000n {1*vdd} 36640.000n {0*vdd} 36964.520n {0*vdd} 36965.520n {1*vdd} 38592.120n {1*vdd} 38593.120n {0*vdd} 38917.640n {0*vdd} 38918.640n {1*vdd} 40870.760n {1*vdd} 40871.760n {0*vdd} 41196.280n {0*vdd} 41197.280n {1*vdd} 44451.480n {1*vdd} 44452.480n {0*vdd} 44777.000n {0*vdd} 44778.000n {1*vdd} 48032.200n {1*vdd} 48033.200n {0*vdd} 48357.720n {0*vdd} 48358.720n {1*vdd} 50310.840n {1*vdd} 50311.840n {0*vdd} 50636.360n {0*vdd} 50637.360n {1*vdd} 51938.440n {1*vdd} 51939.440n {0*vdd} 52263.960n {0*vdd} 52264.960n {1*vdd} 52915.000n {1*vdd} 52916.000n {0*vdd} 53240.520n {0*vdd} 53241.520n {1*vdd} 53891.560n {1*vdd} 53892.560n {0*vdd} 54217.080n {0*vdd} 54218.080n {1*vdd} 54868.120n {1*vdd} 54869.120n {0*vdd} 55193.640n {0*vdd} 55194.640n {1*vdd} 55519.160n {1*vdd} 55520.160n {0*vdd} 55844.680n {0*vdd} 55845.680n {1*vdd} 56495.720n {1*vdd} 56496.720n {0*vdd} 56821.240n {0*vdd} 56822.240n {1*vdd} 57146.760n {1*vdd} 57147.760n {0*vdd} 57472.280n {0*vdd} 57473.280n {1*vdd} 57797.800n {1*vdd} 57798.800n {0*vdd} 58123.320n {0*vdd} 58124.320n {1*vdd} 58448.840n {1*vdd} 58449.840n {0*vdd} 59099.880n {0*vdd} 59100.880n {1*vdd} 59425.400n {1*vdd} 59426.400n {0*vdd})
Vb2 B2 0 pwl(0.000n {0*vdd} 180.760n {0*vdd} 181.760n {1*vdd} 506.280n {1*vdd} 507.280n {0*vdd} 831.800n {0*vdd} 832.800n {1*vdd} 1157.320n {1*vdd} 1158.320n {0*vdd} 1482.840n {0*vdd} 1483.840n {1*vdd} 1808.360n {1*vdd} 1809.360n {0*vdd} 2133.880n {0*vdd} 2134.880n {1*vdd} 2459.400n {1*vdd} 2460.400n {0*vdd} 2784.920n {0*vdd} 2785.920n {1*vdd} 3110.440n {1*vdd} 3111.440n {0*vdd} 3435.960n {0*vdd} 3436.960n {1*vdd} 3761.480n {1*vdd} 3762.480n {0*vdd} 4087.000n {0*vdd} 4088.000n {1*vdd} 4412.520n {1*vdd} 4413.520n {0*vdd} 4738.040n {0*vdd} 4739.040n {1*vdd} 5063.560n {1*vdd} 5064.560n {0*vdd} 5389.080n {0*vdd} 5390.080n {1*vdd} 5714.600n {1*vdd} 5715.600n {0*vdd} 6040.120n {0*vdd} 6041.120n {1*vdd} 6365.640n {1*vdd} 6366.640n {0*vdd} 6691.160n {0*vdd} 6692.160n {1*vdd} 7016.680n {1*vdd} 7017.680n {0*vdd} 7667.720n {0*vdd} 7668.720n {1*vdd} 7993.240n {1*vdd} 7994.240n {0*vdd} 8644.280n {0*vdd} 8645.280n {1*vdd} 8969.800n {1*vdd} 8970.800n {0*vdd} 9620.840n {0*vdd} 9621.840n {1*vdd} 9946.360n {1*vdd} 9947.360n {0*vdd} 10922.920n {0*vdd} 10923.920n {1*vdd} 11248.440n {1*vdd} 11249.440n {0*vdd} 12876.040n {0*vdd} 12877.040n {1*vdd} 13201.560n {1*vdd} 13202.560n {0*vdd} 15154.680n {0*vdd} 15155.680n {1*vdd} 15480.200n {1*vdd} 15481.200n {0*vdd} 19060.920n {0*vdd} 19061.920n {1*vdd} 19386.440n {1*vdd} 19387.440n {0*vdd} 22641.640n {0*vdd} 22642.640n {1*vdd} 22967.160n {1*vdd} 22968.160n {0*vdd} 24594.760n {0*vdd} 24595.760n {1*vdd} 24920.280n {1*vdd} 24921.280n {0*vdd} 25896.840n {0*vdd} 25897.840n {1*vdd} 26222.360n {1*vdd} 26223.360n {0*vdd} 27198.920n {0*vdd} 27199.920n {1*vdd} 27524.440n {1*vdd} 27525.440n {0*vdd} 28175.480n {0*vdd} 28176.480n {1*vdd} 28501.000n {1*vdd} 28502.000n {0*vdd} 28826.520n {0*vdd} 28827.520n {1*vdd} 29152.040n {1*vdd} 29153.040n {0*vdd} 29803.080n {0*vdd} 29804.080n {1*vdd} 30128.600n {1*vdd} 30129.600n {0*vdd} 30454.120n {0*vdd} 30455.120n {1*vdd} 30779.640n {1*vdd} 30780.640n {0*vdd} 31105.160n {0*vdd} 31106.160n {1*vdd} 31430.680n {1*vdd} 31431.680n {0*vdd} 31756.200n {0*vdd} 31757.200n {1*vdd} 32081.720n {1*vdd} 32082.720n {0*vdd} 32407.240n {0*vdd} 32408.240n {1*vdd} 32732.760n {1*vdd} 32733.760n {0*vdd} 33058.280n {0*vdd} 33059.280n {1*vdd} 33709.320n {1*vdd} 33710.320n {0*vdd} 34034.840n {0*vdd} 34035.840n {1*vdd} 34685.880n {1*vdd} 34686.880n {0*vdd} 35011.400n {0*vdd} 35012.400n {1*vdd} 35662.440n {1*vdd} 35663.440n {0*vdd} 35987.960n {0*vdd} 35988.960n {1*vdd} 36964.520n {1*vdd} 36965.520n {0*vdd} 37290.040n {0*vdd} 37291.040n {1*vdd} 38592.120n {1*vdd} 38593.120n {0*vdd} 38917.640n {0*vdd} 38918.640n {1*vdd} 41196.280n {1*vdd} 41197.280n {0*vdd} 41521.800n {0*vdd} 41522.800n {1*vdd} 45428.040n {1*vdd} 45429.040n {0*vdd} 45753.560n {0*vdd} 45754.560n {1*vdd} 48683.240n {1*vdd} 48684.240n {0*vdd} 49008.760n {0*vdd} 49009.760n {1*vdd} 50310.840n {1*vdd} 50311.840n {0*vdd} 50636.360n {0*vdd} 50637.360n {1*vdd} 51938.440n {1*vdd} 51939.440n {0*vdd} 52263.960n {0*vdd} 52264.960n {1*vdd} 53240.520n {1*vdd} 53241.520n {0*vdd} 53566.040n {0*vdd} 53567.040n {1*vdd} 54217.080n {1*vdd} 54218.080n {0*vdd} 54542.600n {0*vdd} 54543.600n {1*vdd} 55193.640n {1*vdd} 55194.640n {0*vdd} 55519.160n {0*vdd} 55520.160n {1*vdd} 55844.680n {1*vdd} 55845.680n {0*vdd} 56170.200n {0*vdd} 56171.200n {1*vdd} 56495.720n {1*vdd} 56496.720n {0*vdd} 56821.240n {0*vdd} 56822.240n {1*vdd} 57146.760n {1*vdd} 57147.760n {0*vdd} 57472.280n {0*vdd} 57473.280n {1*vdd} 57797.800n {1*vdd} 57798.800n {0*vdd} 58123.320n {0*vdd} 58124.320n {1*vdd} 58448.840n {1*vdd} 58449.840n {0*vdd} 58774.360n {0*vdd} 58775.360n {1*vdd} 59099.880n {1*vdd} 59100.880n {0*vdd})
Vb3 B3 0 pwl(0.000n {0*vdd} 180.760n {0*vdd} 181.760n {1*vdd} 506.280n {1*vdd} 507.280n {0*vdd} 831.800n {0*vdd} 832.800n {1*vdd} 1157.320n {1*vdd} 1158.320n {0*vdd} 1482.840n {0*vdd} 1483.840n {1*vdd} 1808.360n {1*vdd} 1809.360n {0*vdd} 2133.880n {0*vdd} 2134.880n {1*vdd} 2459.400n {1*vdd} 2460.400n {0*vdd} 2784.920n {0*vdd} 2785.920n {1*vdd} 3110.440n {1*vdd} 3111.440n {0*vdd} 3435.960n {0*vdd} 3436.960n {1*vdd} 3761.480n {1*vdd} 3762.480n {0*vdd} 4087.000n {0*vdd} 4088.000n {1*vdd} 4412.520n {1*vdd} 4413.520n {0*vdd} 4738.040n {0*vdd} 4739.040n {1*vdd} 5063.560n {1*vdd} 5064.560n {0*vdd} 5389.080n {0*vdd} 5390.080n {1*vdd} 5714.600n {1*vdd} 5715.600n {0*vdd} 6040.120n {0*vdd} 6041.120n {1*vdd} 6365.640n {1*vdd} 6366.640n {0*vdd} 6691.160n {0*vdd} 6692.160n {1*vdd} 7016.680n {1*vdd} 7017.680n {0*vdd} 7667.720n {0*vdd} 7668.720n {1*vdd} 7993.240n {1*vdd} 7994.240n {0*vdd} 8318.760n {0*vdd} 8319.760n {1*vdd} 8644.280n {1*vdd} 8645.280n {0*vdd} 9620.840n {0*vdd} 9621.840n {1*vdd} 9946.360n {1*vdd} 9947.360n {0*vdd} 10597.400n {0*vdd} 10598.400n {1*vdd} 10922.920n {1*vdd} 10923.920n {0*vdd} 12225.000n {0*vdd} 12226.000n {1*vdd} 12550.520n {1*vdd} 12551.520n {0*vdd} 14829.160n {0*vdd} 14830.160n {1*vdd} 15154.680n {1*vdd} 15155.680n {0*vdd} 18735.400n {0*vdd} 18736.400n {1*vdd} 19060.920n {1*vdd} 19061.920n {0*vdd} 21990.600n {0*vdd} 21991.600n {1*vdd} 22316.120n {1*vdd} 22317.120n {0*vdd} 24269.240n {0*vdd} 24270.240n {1*vdd} 24594.760n {1*vdd} 24595.760n {0*vdd} 25571.320n {0*vdd} 25572.320n {1*vdd} 25896.840n {1*vdd} 25897.840n {0*vdd} 26873.400n {0*vdd} 26874.400n {1*vdd} 27198.920n {1*vdd} 27199.920n {0*vdd} 27849.960n {0*vdd} 27850.960n {1*vdd} 28175.480n {1*vdd} 28176.480n {0*vdd} 28826.520n {0*vdd} 28827.520n {1*vdd} 29152.040n {1*vdd} 29153.040n {0*vdd} 29477.560n {0*vdd} 29478.560n {1*vdd} 29803.080n {1*vdd} 29804.080n {0*vdd} 30454.120n {0*vdd} 30455.120n {1*vdd} 30779.640n {1*vdd} 30780.640n {0*vdd} 31105.160n {0*vdd} 31106.160n {1*vdd} 31430.680n {1*vdd} 31431.680n {0*vdd} 31756.200n {0*vdd} 31757.200n {1*vdd} 32081.720n {1*vdd} 32082.720n {0*vdd} 32407.240n {0*vdd} 32408.240n {1*vdd} 33058.280n {1*vdd} 33059.280n {0*vdd} 33383.800n {0*vdd} 33384.800n {1*vdd} 33709.320n {1*vdd} 33710.320n {0*vdd} 34034.840n {0*vdd} 34035.840n {1*vdd} 34685.880n {1*vdd} 34686.880n {0*vdd} 35011.400n {0*vdd} 35012.400n {1*vdd} 35987.960n {1*vdd} 35988.960n {0*vdd} 36313.480n {0*vdd} 36314.480n {1*vdd} 37290.040n {1*vdd} 37291.040n {0*vdd} 37615.560n {0*vdd} 37616.560n {1*vdd} 38917.640n {1*vdd} 38918.640n {0*vdd} 39243.160n {0*vdd} 39244.160n {1*vdd} 41521.800n {1*vdd} 41522.800n {0*vdd} 41847.320n {0*vdd} 41848.320n {1*vdd} 45428.040n {1*vdd} 45429.040n {0*vdd} 45753.560n {0*vdd} 45754.560n {1*vdd} 48683.240n {1*vdd} 48684.240n {0*vdd} 49008.760n {0*vdd} 49009.760n {1*vdd} 50636.360n {1*vdd} 50637.360n {0*vdd} 50961.880n {0*vdd} 50962.880n {1*vdd} 51938.440n {1*vdd} 51939.440n {0*vdd} 52263.960n {0*vdd} 52264.960n {1*vdd} 53240.520n {1*vdd} 53241.520n {0*vdd} 53566.040n {0*vdd} 53567.040n {1*vdd} 54217.080n {1*vdd} 54218.080n {0*vdd} 54542.600n {0*vdd} 54543.600n {1*vdd} 55193.640n {1*vdd} 55194.640n {0*vdd} 55519.160n {0*vdd} 55520.160n {1*vdd} 55844.680n {1*vdd} 55845.680n {0*vdd} 56170.200n {0*vdd} 56171.200n {1*vdd} 56495.720n {1*vdd} 56496.720n {0*vdd} 56821.240n {0*vdd} 56822.240n {1*vdd} 57146.760n {1*vdd} 57147.760n {0*vdd} 57472.280n {0*vdd} 57473.280n {1*vdd} 57797.800n {1*vdd} 57798.800n {0*vdd} 58123.320n {0*vdd} 58124.320n {1*vdd} 58448.840n {1*vdd} 58449.840n {0*vdd} 58774.360n {0*vdd} 58775.360n {1*vdd} 59099.880n {1*vdd} 59100.880n {0*vdd} 59425.400n {0*vdd} 59426.400n {1*vdd})
Vb4 B4 0 pwl(0.000n {1*vdd} 180.760n {1*vdd} 181.760n {0*vdd} 506.280n {0*vdd} 507.280n {1*vdd} 831.800n {1*vdd} 832.800n {0*vdd} 1157.320n {0*vdd} 1158.320n {1*vdd} 1482.840n {1*vdd} 1483.840n {0*vdd} 1808.360n {0*vdd} 1809.360n {1*vdd} 2133.880n {1*vdd} 2134.880n {0*vdd} 2459.400n {0*vdd} 2460.400n {1*vdd} 2784.920n {1*vdd} 2785.920n {0*vdd} 3110.440n {0*vdd} 3111.440n {1*vdd} 3435.960n {1*vdd} 3436.960n {0*vdd} 3761.480n {0*vdd} 3762.480n {1*vdd} 4087.000n {1*vdd} 4088.000n {0*vdd} 4412.520n {0*vdd} 4413.520n {1*vdd} 4738.040n {1*vdd} 4739.040n {0*vdd} 5063.560n {0*vdd} 5064.560n {1*vdd} 5389.080n {1*vdd} 5390.080n {0*vdd} 6040.120n {0*vdd} 6041.120n {1*vdd} 6365.640n {1*vdd} 6366.640n {0*vdd} 6691.160n {0*vdd} 6692.160n {1*vdd} 7016.680n {1*vdd} 7017.680n {0*vdd} 7342.200n {0*vdd} 7343.200n {1*vdd} 7667.720n {1*vdd} 7668.720n {0*vdd} 8318.760n {0*vdd} 8319.760n {1*vdd} 8644.280n {1*vdd} 8645.280n {0*vdd} 9295.320n {0*vdd} 9296.320n {1*vdd} 9620.840n {1*vdd} 9621.840n {0*vdd} 10597.400n {0*vdd} 10598.400n {1*vdd} 10922.920n {1*vdd} 10923.920n {0*vdd} 12225.000n {0*vdd} 12226.000n {1*vdd} 12550.520n {1*vdd} 12551.520n {0*vdd} 14503.640n {0*vdd} 14504.640n {1*vdd} 14829.160n {1*vdd} 14830.160n {0*vdd} 18084.360n {0*vdd} 18085.360n {1*vdd} 18409.880n {1*vdd} 18410.880n {0*vdd} 21665.080n {0*vdd} 21666.080n {1*vdd} 21990.600n {1*vdd} 21991.600n {0*vdd} 23943.720n {0*vdd} 23944.720n {1*vdd} 24269.240n {1*vdd} 24270.240n {0*vdd} 25571.320n {0*vdd} 25572.320n {1*vdd} 25896.840n {1*vdd} 25897.840n {0*vdd} 26873.400n {0*vdd} 26874.400n {1*vdd} 27198.920n {1*vdd} 27199.920n {0*vdd} 27849.960n {0*vdd} 27850.960n {1*vdd} 28175.480n {1*vdd} 28176.480n {0*vdd} 28826.520n {0*vdd} 28827.520n {1*vdd} 29152.040n {1*vdd} 29153.040n {0*vdd} 29477.560n {0*vdd} 29478.560n {1*vdd} 29803.080n {1*vdd} 29804.080n {0*vdd} 30128.600n {0*vdd} 30129.600n {1*vdd} 30454.120n {1*vdd} 30455.120n {0*vdd} 31105.160n {0*vdd} 31106.160n {1*vdd} 31430.680n {1*vdd} 31431.680n {0*vdd} 31756.200n {0*vdd} 31757.200n {1*vdd} 32081.720n {1*vdd} 32082.720n {0*vdd} 32407.240n {0*vdd} 32408.240n {1*vdd} 33058.280n {1*vdd} 33059.280n {0*vdd} 33383.800n {0*vdd} 33384.800n {1*vdd} 33709.320n {1*vdd} 33710.320n {0*vdd} 34034.840n {0*vdd} 34035.840n {1*vdd} 35011.400n {1*vdd} 35012.400n {0*vdd} 35336.920n {0*vdd} 35337.920n {1*vdd} 35987.960n {1*vdd} 35988.960n {0*vdd} 36313.480n {0*vdd} 36314.480n {1*vdd} 37290.040n {1*vdd} 37291.040n {0*vdd} 37615.560n {0*vdd} 37616.560n {1*vdd} 39243.160n {1*vdd} 39244.160n {0*vdd} 39568.680n {0*vdd} 39569.680n {1*vdd} 42172.840n {1*vdd} 42173.840n {0*vdd} 42498.360n {0*vdd} 42499.360n {1*vdd} 46079.080n {1*vdd} 46080.080n {0*vdd} 46404.600n {0*vdd} 46405.600n {1*vdd} 49008.760n {1*vdd} 49009.760n {0*vdd} 49334.280n {0*vdd} 49335.280n {1*vdd} 50961.880n {1*vdd} 50962.880n {0*vdd} 51287.400n {0*vdd} 51288.400n {1*vdd} 52263.960n {1*vdd} 52264.960n {0*vdd} 52589.480n {0*vdd} 52590.480n {1*vdd} 53240.520n {1*vdd} 53241.520n {0*vdd} 53566.040n {0*vdd} 53567.040n {1*vdd} 54217.080n {1*vdd} 54218.080n {0*vdd} 54542.600n {0*vdd} 54543.600n {1*vdd} 55193.640n {1*vdd} 55194.640n {0*vdd} 55519.160n {0*vdd} 55520.160n {1*vdd} 55844.680n {1*vdd} 55845.680n {0*vdd} 56170.200n {0*vdd} 56171.200n {1*vdd} 56821.240n {1*vdd} 56822.240n {0*vdd} 57146.760n {0*vdd} 57147.760n {1*vdd} 57472.280n {1*vdd} 57473.280n {0*vdd} 58123.320n {0*vdd} 58124.320n {1*vdd} 58448.840n {1*vdd} 58449.840n {0*vdd} 58774.360n {0*vdd} 58775.360n {1*vdd} 59099.880n {1*vdd} 59100.880n {0*vdd} 59425.400n {0*vdd} 59426.400n {1*vdd})
Vb5 B5 0 pwl(0.000n {1*vdd} 180.760n {1*vdd} 181.760n {0*vdd} 506.280n {0*vdd} 507.280n {1*vdd} 831.800n {1*vdd} 832.800n {0*vdd} 1157.320n {0*vdd} 1158.320n {1*vdd} 1482.840n {1*vdd} 1483.840n {0*vdd} 1808.360n {0*vdd} 1809.360n {1*vdd} 2133.880n {1*vdd} 2134.880n {0*vdd} 2459.400n {0*vdd} 2460.400n {1*vdd} 2784.920n {1*vdd} 2785.920n {0*vdd} 3110.440n {0*vdd} 3111.440n {1*vdd} 3435.960n {1*vdd} 3436.960n {0*vdd} 3761.480n {0*vdd} 3762.480n {1*vdd} 4087.000n {1*vdd} 4088.000n {0*vdd} 4412.520n {0*vdd} 4413.520n {1*vdd} 4738.040n {1*vdd} 4739.040n {0*vdd} 5063.560n {0*vdd} 5064.560n {1*vdd} 5389.080n {1*vdd} 5390.080n {0*vdd} 5714.600n {0*vdd} 5715.600n {1*vdd} 6040.120n {1*vdd} 6041.120n {0*vdd} 6691.160n {0*vdd} 6692.160n {1*vdd} 7016.680n {1*vdd} 7017.680n {0*vdd} 7342.200n {0*vdd} 7343.200n {1*vdd} 7667.720n {1*vdd} 7668.720n {0*vdd} 8318.760n {0*vdd} 8319.760n {1*vdd} 8644.280n {1*vdd} 8645.280n {0*vdd} 9295.320n {0*vdd} 9296.320n {1*vdd} 9620.840n {1*vdd} 9621.840n {0*vdd} 10597.400n {0*vdd} 10598.400n {1*vdd} 10922.920n {1*vdd} 10923.920n {0*vdd} 11899.480n {0*vdd} 11900.480n {1*vdd} 12225.000n {1*vdd} 12226.000n {0*vdd} 14178.120n {0*vdd} 14179.120n {1*vdd} 14503.640n {1*vdd} 14504.640n {0*vdd} 17758.840n {0*vdd} 17759.840n {1*vdd} 18084.360n {1*vdd} 18085.360n {0*vdd} 21665.080n {0*vdd} 21666.080n {1*vdd} 21990.600n {1*vdd} 21991.600n {0*vdd} 23618.200n {0*vdd} 23619.200n {1*vdd} 23943.720n {1*vdd} 23944.720n {0*vdd} 25571.320n {0*vdd} 25572.320n {1*vdd} 25896.840n {1*vdd} 25897.840n {0*vdd} 26873.400n {0*vdd} 26874.400n {1*vdd} 27198.920n {1*vdd} 27199.920n {0*vdd} 27849.960n {0*vdd} 27850.960n {1*vdd} 28175.480n {1*vdd} 28176.480n {0*vdd} 28501.000n {0*vdd} 28502.000n {1*vdd} 28826.520n {1*vdd} 28827.520n {0*vdd} 29477.560n {0*vdd} 29478.560n {1*vdd} 29803.080n {1*vdd} 29804.080n {0*vdd} 30128.600n {0*vdd} 30129.600n {1*vdd} 30454.120n {1*vdd} 30455.120n {0*vdd} 31105.160n {0*vdd} 31106.160n {1*vdd} 31756.200n {1*vdd} 31757.200n {0*vdd} 32081.720n {0*vdd} 32082.720n {1*vdd} 32407.240n {1*vdd} 32408.240n {0*vdd} 32732.760n {0*vdd} 32733.760n {1*vdd} 33058.280n {1*vdd} 33059.280n {0*vdd} 33383.800n {0*vdd} 33384.800n {1*vdd} 34034.840n {1*vdd} 34035.840n {0*vdd} 34360.360n {0*vdd} 34361.360n {1*vdd} 35011.400n {1*vdd} 35012.400n {0*vdd} 35336.920n {0*vdd} 35337.920n {1*vdd} 35987.960n {1*vdd} 35988.960n {0*vdd} 36313.480n {0*vdd} 36314.480n {1*vdd} 37615.560n {1*vdd} 37616.560n {0*vdd} 37941.080n {0*vdd} 37942.080n {1*vdd} 39568.680n {1*vdd} 39569.680n {0*vdd} 39894.200n {0*vdd} 39895.200n {1*vdd} 42498.360n {1*vdd} 42499.360n {0*vdd} 42823.880n {0*vdd} 42824.880n {1*vdd} 46730.120n {1*vdd} 46731.120n {0*vdd} 47055.640n {0*vdd} 47056.640n {1*vdd} 49334.280n {1*vdd} 49335.280n {0*vdd} 49659.800n {0*vdd} 49660.800n {1*vdd} 50961.880n {1*vdd} 50962.880n {0*vdd} 51287.400n {0*vdd} 51288.400n {1*vdd} 52589.480n {1*vdd} 52590.480n {0*vdd} 52915.000n {0*vdd} 52916.000n {1*vdd} 53566.040n {1*vdd} 53567.040n {0*vdd} 53891.560n {0*vdd} 53892.560n {1*vdd} 54542.600n {1*vdd} 54543.600n {0*vdd} 54868.120n {0*vdd} 54869.120n {1*vdd} 55193.640n {1*vdd} 55194.640n {0*vdd} 55519.160n {0*vdd} 55520.160n {1*vdd} 56170.200n {1*vdd} 56171.200n {0*vdd} 56495.720n {0*vdd} 56496.720n {1*vdd} 56821.240n {1*vdd} 56822.240n {0*vdd} 57146.760n {0*vdd} 57147.760n {1*vdd} 57472.280n {1*vdd} 57473.280n {0*vdd} 57797.800n {0*vdd} 57798.800n {1*vdd} 58123.320n {1*vdd} 58124.320n {0*vdd} 58774.360n {0*vdd} 58775.360n {1*vdd} 59099.880n {1*vdd} 59100.880n {0*vdd} 59425.400n {0*vdd} 59426.400n {1*vdd})
Vb6 B6 0 pwl(0.000n {1*vdd} 180.760n {1*vdd} 181.760n {0*vdd} 506.280n {0*vdd} 507.280n {1*vdd} 831.800n {1*vdd} 832.800n {0*vdd} 1157.320n {0*vdd} 1158.320n {1*vdd} 1482.840n {1*vdd} 1483.840n {0*vdd} 1808.360n {0*vdd} 1809.360n {1*vdd} 2133.880n {1*vdd} 2134.880n {0*vdd} 2459.400n {0*vdd} 2460.400n {1*vdd} 2784.920n {1*vdd} 2785.920n {0*vdd} 3110.440n {0*vdd} 3111.440n {1*vdd} 3435.960n {1*vdd} 3436.960n {0*vdd} 3761.480n {0*vdd} 3762.480n {1*vdd} 4087.000n {1*vdd} 4088.000n {0*vdd} 4412.520n {0*vdd} 4413.520n {1*vdd} 4738.040n {1*vdd} 4739.040n {0*vdd} 5063.560n {0*vdd} 5064.560n {1*vdd} 5389.080n {1*vdd} 5390.080n {0*vdd} 5714.600n {0*vdd} 5715.600n {1*vdd} 6040.120n {1*vdd} 6041.120n {0*vdd} 6365.640n {0*vdd} 6366.640n {1*vdd} 6691.160n {1*vdd} 6692.160n {0*vdd} 7016.680n {0*vdd} 7017.680n {1*vdd} 7342.200n {1*vdd} 7343.200n {0*vdd} 7993.240n {0*vdd} 7994.240n {1*vdd} 8318.760n {1*vdd} 8319.760n {0*vdd} 8969.800n {0*vdd} 8970.800n {1*vdd} 9295.320n {1*vdd} 9296.320n {0*vdd} 10271.880n {0*vdd} 10272.880n {1*vdd} 10597.400n {1*vdd} 10598.400n {0*vdd} 11899.480n {0*vdd} 11900.480n {1*vdd} 12225.000n {1*vdd} 12226.000n {0*vdd} 13527.080n {0*vdd} 13528.080n {1*vdd} 13852.600n {1*vdd} 13853.600n {0*vdd} 16782.280n {0*vdd} 16783.280n {1*vdd} 17107.800n {1*vdd} 17108.800n {0*vdd} 21014.040n {0*vdd} 21015.040n {1*vdd} 21339.560n {1*vdd} 21340.560n {0*vdd} 23618.200n {0*vdd} 23619.200n {1*vdd} 23943.720n {1*vdd} 23944.720n {0*vdd} 25245.800n {0*vdd} 25246.800n {1*vdd} 25571.320n {1*vdd} 25572.320n {0*vdd} 26547.880n {0*vdd} 26548.880n {1*vdd} 26873.400n {1*vdd} 26874.400n {0*vdd} 27524.440n {0*vdd} 27525.440n {1*vdd} 27849.960n {1*vdd} 27850.960n {0*vdd} 28501.000n {0*vdd} 28502.000n {1*vdd} 28826.520n {1*vdd} 28827.520n {0*vdd} 29477.560n {0*vdd} 29478.560n {1*vdd} 29803.080n {1*vdd} 29804.080n {0*vdd} 30128.600n {0*vdd} 30129.600n {1*vdd} 30454.120n {1*vdd} 30455.120n {0*vdd} 30779.640n {0*vdd} 30780.640n {1*vdd} 31105.160n {1*vdd} 31106.160n {0*vdd} 31430.680n {0*vdd} 31431.680n {1*vdd} 31756.200n {1*vdd} 31757.200n {0*vdd} 32081.720n {0*vdd} 32082.720n {1*vdd} 32407.240n {1*vdd} 32408.240n {0*vdd} 32732.760n {0*vdd} 32733.760n {1*vdd} 33383.800n {1*vdd} 33384.800n {0*vdd} 33709.320n {0*vdd} 33710.320n {1*vdd} 34034.840n {1*vdd} 34035.840n {0*vdd} 34360.360n {0*vdd} 34361.360n {1*vdd} 35011.400n {1*vdd} 35012.400n {0*vdd} 35336.920n {0*vdd} 35337.920n {1*vdd} 36313.480n {1*vdd} 36314.480n {0*vdd} 36639.000n {0*vdd} 36640.000n {1*vdd} 37615.560n {1*vdd} 37616.560n {0*vdd} 37941.080n {0*vdd} 37942.080n {1*vdd} 39568.680n {1*vdd} 39569.680n {0*vdd} 39894.200n {0*vdd} 39895.200n {1*vdd} 43149.400n {1*vdd} 43150.400n {0*vdd} 43474.920n {0*vdd} 43475.920n {1*vdd} 47055.640n {1*vdd} 47056.640n {0*vdd} 47381.160n {0*vdd} 47382.160n {1*vdd} 49334.280n {1*vdd} 49335.280n {0*vdd} 49659.800n {0*vdd} 49660.800n {1*vdd} 51287.400n {1*vdd} 51288.400n {0*vdd} 51612.920n {0*vdd} 51613.920n {1*vdd} 52589.480n {1*vdd} 52590.480n {0*vdd} 52915.000n {0*vdd} 52916.000n {1*vdd} 53566.040n {1*vdd} 53567.040n {0*vdd} 53891.560n {0*vdd} 53892.560n {1*vdd} 54542.600n {1*vdd} 54543.600n {0*vdd} 54868.120n {0*vdd} 54869.120n {1*vdd} 55519.160n {1*vdd} 55520.160n {0*vdd} 55844.680n {0*vdd} 55845.680n {1*vdd} 56170.200n {1*vdd} 56171.200n {0*vdd} 56495.720n {0*vdd} 56496.720n {1*vdd} 56821.240n {1*vdd} 56822.240n {0*vdd} 57146.760n {0*vdd} 57147.760n {1*vdd} 57472.280n {1*vdd} 57473.280n {0*vdd} 57797.800n {0*vdd} 57798.800n {1*vdd} 58123.320n {1*vdd} 58124.320n {0*vdd} 58448.840n {0*vdd} 58449.840n {1*vdd} 58774.360n {1*vdd} 58775.360n {0*vdd} 59425.400n {0*vdd} 59426.400n {1*vdd})
Vb7 B7 0 pwl(0.000n {1*vdd} 180.760n {1*vdd} 181.760n {0*vdd} 506.280n {0*vdd} 507.280n {1*vdd} 831.800n {1*vdd} 832.800n {0*vdd} 1157.320n {0*vdd} 1158.320n {1*vdd} 1482.840n {1*vdd} 1483.840n {0*vdd} 1808.360n {0*vdd} 1809.360n {1*vdd} 2133.880n {1*vdd} 2134.880n {0*vdd} 2459.400n {0*vdd} 2460.400n {1*vdd} 2784.920n {1*vdd} 2785.920n {0*vdd} 3110.440n {0*vdd} 3111.440n {1*vdd} 3435.960n {1*vdd} 3436.960n {0*vdd} 3761.480n {0*vdd} 3762.480n {1*vdd} 4087.000n {1*vdd} 4088.000n {0*vdd} 4412.520n {0*vdd} 4413.520n {1*vdd} 4738.040n {1*vdd} 4739.040n {0*vdd} 5063.560n {0*vdd} 5064.560n {1*vdd} 5389.080n {1*vdd} 5390.080n {0*vdd} 5714.600n {0*vdd} 5715.600n {1*vdd} 6040.120n {1*vdd} 6041.120n {0*vdd} 6365.640n {0*vdd} 6366.640n {1*vdd} 6691.160n {1*vdd} 6692.160n {0*vdd} 7016.680n {0*vdd} 7017.680n {1*vdd} 7342.200n {1*vdd} 7343.200n {0*vdd} 7993.240n {0*vdd} 7994.240n {1*vdd} 8318.760n {1*vdd} 8319.760n {0*vdd} 8969.800n {0*vdd} 8970.800n {1*vdd} 9295.320n {1*vdd} 9296.320n {0*vdd} 10271.880n {0*vdd} 10272.880n {1*vdd} 10597.400n {1*vdd} 10598.400n {0*vdd} 11573.960n {0*vdd} 11574.960n {1*vdd} 11899.480n {1*vdd} 11900.480n {0*vdd} 13527.080n {0*vdd} 13528.080n {1*vdd} 13852.600n {1*vdd} 13853.600n {0*vdd} 16782.280n {0*vdd} 16783.280n {1*vdd} 17107.800n {1*vdd} 17108.800n {0*vdd} 20363.000n {0*vdd} 20364.000n {1*vdd} 20688.520n {1*vdd} 20689.520n {0*vdd} 23292.680n {0*vdd} 23293.680n {1*vdd} 23618.200n {1*vdd} 23619.200n {0*vdd} 24920.280n {0*vdd} 24921.280n {1*vdd} 25245.800n {1*vdd} 25246.800n {0*vdd} 26222.360n {0*vdd} 26223.360n {1*vdd} 26547.880n {1*vdd} 26548.880n {0*vdd} 27524.440n {0*vdd} 27525.440n {1*vdd} 27849.960n {1*vdd} 27850.960n {0*vdd} 28501.000n {0*vdd} 28502.000n {1*vdd} 28826.520n {1*vdd} 28827.520n {0*vdd} 29477.560n {0*vdd} 29478.560n {1*vdd} 29803.080n {1*vdd} 29804.080n {0*vdd} 30128.600n {0*vdd} 30129.600n {1*vdd} 30454.120n {1*vdd} 30455.120n {0*vdd} 30779.640n {0*vdd} 30780.640n {1*vdd} 31105.160n {1*vdd} 31106.160n {0*vdd} 31430.680n {0*vdd} 31431.680n {1*vdd} 31756.200n {1*vdd} 31757.200n {0*vdd} 32081.720n {0*vdd} 32082.720n {1*vdd} 32407.240n {1*vdd} 32408.240n {0*vdd} 32732.760n {0*vdd} 32733.760n {1*vdd} 33383.800n {1*vdd} 33384.800n {0*vdd} 33709.320n {0*vdd} 33710.320n {1*vdd} 34360.360n {1*vdd} 34361.360n {0*vdd} 34685.880n {0*vdd} 34686.880n {1*vdd} 35336.920n {1*vdd} 35337.920n {0*vdd} 35662.440n {0*vdd} 35663.440n {1*vdd} 36639.000n {1*vdd} 36640.000n {0*vdd} 36964.520n {0*vdd} 36965.520n {1*vdd} 37941.080n {1*vdd} 37942.080n {0*vdd} 38266.600n {0*vdd} 38267.600n {1*vdd} 40219.720n {1*vdd} 40220.720n {0*vdd} 40545.240n {0*vdd} 40546.240n {1*vdd} 43474.920n {1*vdd} 43475.920n {0*vdd} 43800.440n {0*vdd} 43801.440n {1*vdd} 47381.160n {1*vdd} 47382.160n {0*vdd} 47706.680n {0*vdd} 47707.680n {1*vdd} 49985.320n {1*vdd} 49986.320n {0*vdd} 50310.840n {0*vdd} 50311.840n {1*vdd} 51287.400n {1*vdd} 51288.400n {0*vdd} 51612.920n {0*vdd} 51613.920n {1*vdd} 52589.480n {1*vdd} 52590.480n {0*vdd} 52915.000n {0*vdd} 52916.000n {1*vdd} 53891.560n {1*vdd} 53892.560n {0*vdd} 54217.080n {0*vdd} 54218.080n {1*vdd} 54542.600n {1*vdd} 54543.600n {0*vdd} 54868.120n {0*vdd} 54869.120n {1*vdd} 55519.160n {1*vdd} 55520.160n {0*vdd} 55844.680n {0*vdd} 55845.680n {1*vdd} 56170.200n {1*vdd} 56171.200n {0*vdd} 56495.720n {0*vdd} 56496.720n {1*vdd} 56821.240n {1*vdd} 56822.240n {0*vdd} 57146.760n {0*vdd} 57147.760n {1*vdd} 57472.280n {1*vdd} 57473.280n {0*vdd} 57797.800n {0*vdd} 57798.800n {1*vdd} 58123.320n {1*vdd} 58124.320n {0*vdd} 58448.840n {0*vdd} 58449.840n {1*vdd} 58774.360n {1*vdd} 58775.360n {0*vdd} 59099.880n {0*vdd} 59100.880n {1*vdd} 59425.400n {1*vdd} 59426.400n {0*vdd})

* bench inverters in front of ELEM, as in bench_elements
Xb0 VBENCH 0 B0 E0 bench_driver
Xb1 VBENCH 0 B1 E1 bench_driver
Xb2 VBENCH 0 B2 E2 bench_driver
Xb3 VBENCH 0 B3 E3 bench_driver
Xb4 VBENCH 0 B4 E4 bench_driver
Xb5 VBENCH 0 B5 E5 bench_driver
Xb6 VBENCH 0 B6 E6 bench_driver
Xb7 VBENCH 0 B7 E7 bench_driver
Cclkd_pin CLKD 0 20f

* core with its references and loads
Xref VDD 0 VREFP VREFN VCM VCMI IBIAS bench_references
Xcore VDD 0 CLK IBIAS VREFP VREFN VCM VCMI E0 E1 E2 E3 E4 E5 E6 E7 OUTP OUTN CLKD dac_core
Cload_p OUTP 0 5p
Cload_n OUTN 0 5p

* start near the operating point, since the summing nodes have no DC path
.ic v(outp)=0.9 v(outn)=0.9 v(xcore.sump)=0.4 v(xcore.sumn)=0.4

.tran 0.5n {10n+cycles*period} 0 5n

.control
save v(outp) v(outn) v(xcore.sump) v(xcore.sumn)
save @m.xcore.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[id]
run
rusage all
let vd = v(outp) - v(outn)
let vs = v(xcore.sump) - v(xcore.sumn)
let idp = @m.xcore.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[id]
let idn = @m.xcore.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata code_steps.txt vd vs idp idn
.endc
.end
