library (onrow_small_tt) {
  comment : "a small library for the tests of char/verilog.py";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  nom_process : 1
  /* thresholds of the measurements,
     in percent of the swing */
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3");
  }
  cell (hvinv_1) {
    area : 9.072;
    cell_leakage_power : 0.85;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    leakage_power () { when : "!A"; value : 0.9; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 0.8; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
      max_transition : 3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("0.1000, 0.1001, 0.1002, 0.1003, 0.1004", \
                  "0.1010, 0.1011, 0.1012, 0.1013, 0.1014", \
                  "0.1020, 0.1021, 0.1022, 0.1023, 0.1024", \
                  "0.1030, 0.1031, 0.1032, 0.1033, 0.1034", \
                  "0.1040, 0.1041, 0.1042, 0.1043, 0.1044");
        }
        rise_transition (delay_5x5) {
          values ("0.1100, 0.1101, 0.1102, 0.1103, 0.1104", \
                  "0.1110, 0.1111, 0.1112, 0.1113, 0.1114", \
                  "0.1120, 0.1121, 0.1122, 0.1123, 0.1124", \
                  "0.1130, 0.1131, 0.1132, 0.1133, 0.1134", \
                  "0.1140, 0.1141, 0.1142, 0.1143, 0.1144");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.2, 0.5, 1.5, 3.5");
          index_2 ("0.002, 0.02, 0.05, 0.2, 0.4");
          values ("0.1200, 0.1201, 0.1202, 0.1203, 0.1204", \
                  "0.1210, 0.1211, 0.1212, 0.1213, 0.1214", \
                  "0.1220, 0.1221, 0.1222, 0.1223, 0.1224", \
                  "0.1230, 0.1231, 0.1232, 0.1233, 0.1234", \
                  "0.1240, 0.1241, 0.1242, 0.1243, 0.1244");
        }
        fall_transition (delay_5x5) {
          values ("0.1300, 0.1301, 0.1302, 0.1303, 0.1304", \
                  "0.1310, 0.1311, 0.1312, 0.1313, 0.1314", \
                  "0.1320, 0.1321, 0.1322, 0.1323, 0.1324", \
                  "0.1330, 0.1331, 0.1332, 0.1333, 0.1334", \
                  "0.1340, 0.1341, 0.1342, 0.1343, 0.1344");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ("1.1400, 1.1401, 1.1402, 1.1403, 1.1404", \
                  "1.1410, 1.1411, 1.1412, 1.1413, 1.1414", \
                  "1.1420, 1.1421, 1.1422, 1.1423, 1.1424", \
                  "1.1430, 1.1431, 1.1432, 1.1433, 1.1434", \
                  "1.1440, 1.1441, 1.1442, 1.1443, 1.1444");
        }
        fall_power (energy_5x5) {
          values ("1.1500, 1.1501, 1.1502, 1.1503, 1.1504", \
                  "1.1510, 1.1511, 1.1512, 1.1513, 1.1514", \
                  "1.1520, 1.1521, 1.1522, 1.1523, 1.1524", \
                  "1.1530, 1.1531, 1.1532, 1.1533, 1.1534", \
                  "1.1540, 1.1541, 1.1542, 1.1543, 1.1544");
        }
      }
    }
  }
  cell (hvxor2) {
    area : 19.656;
    cell_leakage_power : 1.23;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    leakage_power () { when : "!A&!B"; value : 1.2; related_pg_pin : VDD; }
    leakage_power () { when : "!A&B"; value : 1.25; related_pg_pin : VDD; }
    leakage_power () { when : "A&!B"; value : 1.22; related_pg_pin : VDD; }
    leakage_power () { when : "A&B"; value : 1.26; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0031;
      max_transition : 3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0033;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0033;
      max_transition : 3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_5x5) {
          values ("0.1600, 0.1601, 0.1602, 0.1603, 0.1604", \
                  "0.1610, 0.1611, 0.1612, 0.1613, 0.1614", \
                  "0.1620, 0.1621, 0.2500, 0.1623, 0.1624", \
                  "0.1630, 0.1631, 0.1632, 0.1633, 0.1634", \
                  "0.1640, 0.1641, 0.1642, 0.1643, 0.1644");
        }
        rise_transition (delay_5x5) {
          values ("0.1700, 0.1701, 0.1702, 0.1703, 0.1704", \
                  "0.1710, 0.1711, 0.1712, 0.1713, 0.1714", \
                  "0.1720, 0.1721, 0.1722, 0.1723, 0.1724", \
                  "0.1730, 0.1731, 0.1732, 0.1733, 0.1734", \
                  "0.1740, 0.1741, 0.1742, 0.1743, 0.1744");
        }
        cell_fall (delay_5x5) {
          values ("0.1800, 0.1801, 0.1802, 0.1803, 0.1804", \
                  "0.1810, 0.1811, 0.1812, 0.1813, 0.1814", \
                  "0.1820, 0.1821, 0.1822, 0.1823, 0.1824", \
                  "0.1830, 0.1831, 0.1832, 0.1833, 0.1834", \
                  "0.1840, 0.1841, 0.1842, 0.1843, 0.1844");
        }
        fall_transition (delay_5x5) {
          values ("0.1900, 0.1901, 0.1902, 0.1903, 0.1904", \
                  "0.1910, 0.1911, 0.1912, 0.1913, 0.1914", \
                  "0.1920, 0.1921, 0.1922, 0.1923, 0.1924", \
                  "0.1930, 0.1931, 0.1932, 0.1933, 0.1934", \
                  "0.1940, 0.1941, 0.1942, 0.1943, 0.1944");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_5x5) {
          values ("0.2000, 0.2001, 0.2002, 0.2003, 0.2004", \
                  "0.2010, 0.2011, 0.2012, 0.2013, 0.2014", \
                  "0.2020, 0.2021, 0.2022, 0.2023, 0.2024", \
                  "0.2030, 0.2031, 0.2032, 0.2033, 0.2034", \
                  "0.2040, 0.2041, 0.2042, 0.2043, 0.2044");
        }
        rise_transition (delay_5x5) {
          values ("0.2100, 0.2101, 0.2102, 0.2103, 0.2104", \
                  "0.2110, 0.2111, 0.2112, 0.2113, 0.2114", \
                  "0.2120, 0.2121, 0.2122, 0.2123, 0.2124", \
                  "0.2130, 0.2131, 0.2132, 0.2133, 0.2134", \
                  "0.2140, 0.2141, 0.2142, 0.2143, 0.2144");
        }
        cell_fall (delay_5x5) {
          values ("0.2200, 0.2201, 0.2202, 0.2203, 0.2204", \
                  "0.2210, 0.2211, 0.2212, 0.2213, 0.2214", \
                  "0.2220, 0.2221, 5.22e-02, 0.2223, 0.2224", \
                  "0.2230, 0.2231, 0.2232, 0.2233, 0.2234", \
                  "0.2240, 0.2241, 0.2242, 0.2243, 0.2244");
        }
        fall_transition (delay_5x5) {
          values ("0.2300, 0.2301, 0.2302, 0.2303, 0.2304", \
                  "0.2310, 0.2311, 0.2312, 0.2313, 0.2314", \
                  "0.2320, 0.2321, 0.2322, 0.2323, 0.2324", \
                  "0.2330, 0.2331, 0.2332, 0.2333, 0.2334", \
                  "0.2340, 0.2341, 0.2342, 0.2343, 0.2344");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("0.2400, 0.2401, 0.2402, 0.2403, 0.2404", \
                  "0.2410, 0.2411, 0.2412, 0.2413, 0.2414", \
                  "0.2420, 0.2421, 0.2422, 0.2423, 0.2424", \
                  "0.2430, 0.2431, 0.2432, 0.2433, 0.2434", \
                  "0.2440, 0.2441, 0.2442, 0.2443, 0.2444");
        }
        rise_transition (delay_5x5) {
          values ("0.2500, 0.2501, 0.2502, 0.2503, 0.2504", \
                  "0.2510, 0.2511, 0.2512, 0.2513, 0.2514", \
                  "0.2520, 0.2521, 0.2522, 0.2523, 0.2524", \
                  "0.2530, 0.2531, 0.2532, 0.2533, 0.2534", \
                  "0.2540, 0.2541, 0.2542, 0.2543, 0.2544");
        }
        cell_fall (delay_5x5) {
          values ("0.2600, 0.2601, 0.2602, 0.2603, 0.2604", \
                  "0.2610, 0.2611, 0.2612, 0.2613, 0.2614", \
                  "0.2620, 0.2621, 0.2622, 0.2623, 0.2624", \
                  "0.2630, 0.2631, 0.2632, 0.2633, 0.2634", \
                  "0.2640, 0.2641, 0.2642, 0.2643, 0.2644");
        }
        fall_transition (delay_5x5) {
          values ("0.2700, 0.2701, 0.2702, 0.2703, 0.2704", \
                  "0.2710, 0.2711, 0.2712, 0.2713, 0.2714", \
                  "0.2720, 0.2721, 0.2722, 0.2723, 0.2724", \
                  "0.2730, 0.2731, 0.2732, 0.2733, 0.2734", \
                  "0.2740, 0.2741, 0.2742, 0.2743, 0.2744");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (delay_5x5) {
          values ("0.2800, 0.2801, 0.2802, 0.2803, 0.2804", \
                  "0.2810, 0.2811, 0.2812, 0.2813, 0.2814", \
                  "0.2820, 0.2821, 0.2822, 0.2823, 0.2824", \
                  "0.2830, 0.2831, 0.2832, 0.2833, 0.2834", \
                  "0.2840, 0.2841, 0.2842, 0.2843, 0.2844");
        }
        rise_transition (delay_5x5) {
          values ("0.2900, 0.2901, 0.2902, 0.2903, 0.2904", \
                  "0.2910, 0.2911, 0.2912, 0.2913, 0.2914", \
                  "0.2920, 0.2921, 0.2922, 0.2923, 0.2924", \
                  "0.2930, 0.2931, 0.2932, 0.2933, 0.2934", \
                  "0.2940, 0.2941, 0.2942, 0.2943, 0.2944");
        }
        cell_fall (delay_5x5) {
          values ("0.3000, 0.3001, 0.3002, 0.3003, 0.3004", \
                  "0.3010, 0.3011, 0.3012, 0.3013, 0.3014", \
                  "0.3020, 0.3021, 0.3022, 0.3023, 0.3024", \
                  "0.3030, 0.3031, 0.3032, 0.3033, 0.3034", \
                  "0.3040, 0.3041, 0.3042, 0.3043, 0.3044");
        }
        fall_transition (delay_5x5) {
          values ("0.3100, 0.3101, 0.3102, 0.3103, 0.3104", \
                  "0.3110, 0.3111, 0.3112, 0.3113, 0.3114", \
                  "0.3120, 0.3121, 0.3122, 0.3123, 0.3124", \
                  "0.3130, 0.3131, 0.3132, 0.3133, 0.3134", \
                  "0.3140, 0.3141, 0.3142, 0.3143, 0.3144");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_5x5) {
          values ("0.3200, 0.3201, 0.3202, 0.3203, 0.3204", \
                  "0.3210, 0.3211, 0.3212, 0.3213, 0.3214", \
                  "0.3220, 0.3221, 0.3222, 0.3223, 0.3224", \
                  "0.3230, 0.3231, 0.3232, 0.3233, 0.3234", \
                  "0.3240, 0.3241, 0.3242, 0.3243, 0.3244");
        }
        rise_transition (delay_5x5) {
          values ("0.3300, 0.3301, 0.3302, 0.3303, 0.3304", \
                  "0.3310, 0.3311, 0.3312, 0.3313, 0.3314", \
                  "0.3320, 0.3321, 0.3322, 0.3323, 0.3324", \
                  "0.3330, 0.3331, 0.3332, 0.3333, 0.3334", \
                  "0.3340, 0.3341, 0.3342, 0.3343, 0.3344");
        }
        cell_fall (delay_5x5) {
          values ("0.3400, 0.3401, 0.3402, 0.3403, 0.3404", \
                  "0.3410, 0.3411, 0.3412, 0.3413, 0.3414", \
                  "0.3420, 0.3421, 0.3422, 0.3423, 0.3424", \
                  "0.3430, 0.3431, 0.3432, 0.3433, 0.3434", \
                  "0.3440, 0.3441, 0.3442, 0.3443, 0.3444");
        }
        fall_transition (delay_5x5) {
          values ("0.3500, 0.3501, 0.3502, 0.3503, 0.3504", \
                  "0.3510, 0.3511, 0.3512, 0.3513, 0.3514", \
                  "0.3520, 0.3521, 0.3522, 0.3523, 0.3524", \
                  "0.3530, 0.3531, 0.3532, 0.3533, 0.3534", \
                  "0.3540, 0.3541, 0.3542, 0.3543, 0.3544");
        }
      }
      timing () {
        related_pin : B;
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("0.3600, 0.3601, 0.3602, 0.3603, 0.3604", \
                  "0.3610, 0.3611, 0.3612, 0.3613, 0.3614", \
                  "0.3620, 0.3621, 0.3622, 0.3623, 0.3624", \
                  "0.3630, 0.3631, 0.3632, 0.3633, 0.3634", \
                  "0.3640, 0.3641, 0.3642, 0.3643, 0.3644");
        }
        rise_transition (delay_5x5) {
          values ("0.3700, 0.3701, 0.3702, 0.3703, 0.3704", \
                  "0.3710, 0.3711, 0.3712, 0.3713, 0.3714", \
                  "0.3720, 0.3721, 0.3722, 0.3723, 0.3724", \
                  "0.3730, 0.3731, 0.3732, 0.3733, 0.3734", \
                  "0.3740, 0.3741, 0.3742, 0.3743, 0.3744");
        }
        cell_fall (delay_5x5) {
          values ("0.3800, 0.3801, 0.3802, 0.3803, 0.3804", \
                  "0.3810, 0.3811, 0.3812, 0.3813, 0.3814", \
                  "0.3820, 0.3821, 0.3822, 0.3823, 0.3824", \
                  "0.3830, 0.3831, 0.3832, 0.3833, 0.3834", \
                  "0.3840, 0.3841, 0.3842, 0.3843, 0.3844");
        }
        fall_transition (delay_5x5) {
          values ("0.3900, 0.3901, 0.3902, 0.3903, 0.3904", \
                  "0.3910, 0.3911, 0.3912, 0.3913, 0.3914", \
                  "0.3920, 0.3921, 0.3922, 0.3923, 0.3924", \
                  "0.3930, 0.3931, 0.3932, 0.3933, 0.3934", \
                  "0.3940, 0.3941, 0.3942, 0.3943, 0.3944");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ("1.4000, 1.4001, 1.4002, 1.4003, 1.4004", \
                  "1.4010, 1.4011, 1.4012, 1.4013, 1.4014", \
                  "1.4020, 1.4021, 1.4022, 1.4023, 1.4024", \
                  "1.4030, 1.4031, 1.4032, 1.4033, 1.4034", \
                  "1.4040, 1.4041, 1.4042, 1.4043, 1.4044");
        }
        fall_power (energy_5x5) {
          values ("1.4100, 1.4101, 1.4102, 1.4103, 1.4104", \
                  "1.4110, 1.4111, 1.4112, 1.4113, 1.4114", \
                  "1.4120, 1.4121, 1.4122, 1.4123, 1.4124", \
                  "1.4130, 1.4131, 1.4132, 1.4133, 1.4134", \
                  "1.4140, 1.4141, 1.4142, 1.4143, 1.4144");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ("1.4200, 1.4201, 1.4202, 1.4203, 1.4204", \
                  "1.4210, 1.4211, 1.4212, 1.4213, 1.4214", \
                  "1.4220, 1.4221, 1.4222, 1.4223, 1.4224", \
                  "1.4230, 1.4231, 1.4232, 1.4233, 1.4234", \
                  "1.4240, 1.4241, 1.4242, 1.4243, 1.4244");
        }
        fall_power (energy_5x5) {
          values ("1.4300, 1.4301, 1.4302, 1.4303, 1.4304", \
                  "1.4310, 1.4311, 1.4312, 1.4313, 1.4314", \
                  "1.4320, 1.4321, 1.4322, 1.4323, 1.4324", \
                  "1.4330, 1.4331, 1.4332, 1.4333, 1.4334", \
                  "1.4340, 1.4341, 1.4342, 1.4343, 1.4344");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ("1.4400, 1.4401, 1.4402, 1.4403, 1.4404", \
                  "1.4410, 1.4411, 1.4412, 1.4413, 1.4414", \
                  "1.4420, 1.4421, 1.4422, 1.4423, 1.4424", \
                  "1.4430, 1.4431, 1.4432, 1.4433, 1.4434", \
                  "1.4440, 1.4441, 1.4442, 1.4443, 1.4444");
        }
        fall_power (energy_5x5) {
          values ("1.4500, 1.4501, 1.4502, 1.4503, 1.4504", \
                  "1.4510, 1.4511, 1.4512, 1.4513, 1.4514", \
                  "1.4520, 1.4521, 1.4522, 1.4523, 1.4524", \
                  "1.4530, 1.4531, 1.4532, 1.4533, 1.4534", \
                  "1.4540, 1.4541, 1.4542, 1.4543, 1.4544");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ("1.4600, 1.4601, 1.4602, 1.4603, 1.4604", \
                  "1.4610, 1.4611, 1.4612, 1.4613, 1.4614", \
                  "1.4620, 1.4621, 1.4622, 1.4623, 1.4624", \
                  "1.4630, 1.4631, 1.4632, 1.4633, 1.4634", \
                  "1.4640, 1.4641, 1.4642, 1.4643, 1.4644");
        }
        fall_power (energy_5x5) {
          values ("1.4700, 1.4701, 1.4702, 1.4703, 1.4704", \
                  "1.4710, 1.4711, 1.4712, 1.4713, 1.4714", \
                  "1.4720, 1.4721, 1.4722, 1.4723, 1.4724", \
                  "1.4730, 1.4731, 1.4732, 1.4733, 1.4734", \
                  "1.4740, 1.4741, 1.4742, 1.4743, 1.4744");
        }
      }
    }
  }
  cell (hvtap) {
    area : 9.072;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
  cell ("hvfill_1") {
    area : 3.024;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
}
