/* vorsa_hv_ss_125.lib  written by vorsa char */
library (vorsa_hv_ss_125) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  default_operating_conditions : ss_125;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  voltage_map (VDDV, 3);
  operating_conditions (ss_125) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  lu_table_template (delay_9x8_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
    );
    index_2 ( \
      "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
    );
  }
  power_lut_template (energy_9x8_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
    );
    index_2 ( \
      "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
    );
  }
  lu_table_template (delay_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
    );
  }
  power_lut_template (energy_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
    );
  }
  lu_table_template (driver_ramp) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.6, 1, 1.5, 2" \
    );
    index_2 ( \
      "0, 0.2, 0.5, 0.8, 1" \
    );
  }
  normalized_driver_waveform (driver_ramp) {
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.6, 1, 1.5, 2" \
    );
    index_2 ( \
      "0, 0.2, 0.5, 0.8, 1" \
    );
    values ( \
      "0, 0.00666667, 0.0166667, 0.0266667, 0.0333333", \
      "0, 0.0166667, 0.0416667, 0.0666667, 0.0833333", \
      "0, 0.0333333, 0.0833333, 0.133333, 0.166667", \
      "0, 0.0666667, 0.166667, 0.266667, 0.333333", \
      "0, 0.116667, 0.291667, 0.466667, 0.583333", \
      "0, 0.166667, 0.416667, 0.666667, 0.833333", \
      "0, 0.2, 0.5, 0.8, 1", \
      "0, 0.333333, 0.833333, 1.33333, 1.66667", \
      "0, 0.5, 1.25, 2, 2.5", \
      "0, 0.666667, 1.66667, 2.66667, 3.33333" \
    );
  }
  cell (HVINV_X1) {
    area : 9.6768;
    cell_leakage_power : 72.2765;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 26.2132;
      when : "!A";
    }
    leakage_power () {
      value : 118.34;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0343285, 0.040658, 0.0527914, 0.0759902, 0.120906, 0.253368, 0.582883, 1.13156", \
            "0.0434804, 0.0493136, 0.0610029, 0.0840387, 0.129168, 0.262094, 0.591889, 1.1407", \
            "0.0539668, 0.0622129, 0.0766122, 0.0998037, 0.14443, 0.277286, 0.607199, 1.1561", \
            "0.0693115, 0.0797658, 0.0979794, 0.128535, 0.177475, 0.30921, 0.638617, 1.18732", \
            "0.087285, 0.100229, 0.122602, 0.159787, 0.220247, 0.359226, 0.687138, 1.235", \
            "0.11105, 0.127207, 0.154986, 0.2007, 0.274001, 0.441029, 0.770305, 1.31627", \
            "0.141681, 0.161755, 0.196189, 0.252561, 0.341931, 0.542781, 0.906484, 1.44934", \
            "0.17385, 0.19771, 0.238635, 0.305574, 0.411152, 0.645042, 1.06734, 1.61891", \
            "0.202323, 0.229283, 0.275572, 0.351262, 0.470458, 0.732596, 1.20143, 1.79026" \
          );
        }
        cell_fall (delay_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0312471, 0.036422, 0.0463832, 0.0655023, 0.102601, 0.21213, 0.484719, 0.93864", \
            "0.0395704, 0.0447318, 0.05441, 0.0734427, 0.110699, 0.220545, 0.49326, 0.947273", \
            "0.0475548, 0.0550346, 0.0678414, 0.0885519, 0.125413, 0.235137, 0.50785, 0.9617", \
            "0.0570554, 0.0669577, 0.0839947, 0.112069, 0.156414, 0.265689, 0.537829, 0.991377", \
            "0.0658314, 0.0782296, 0.0995997, 0.134768, 0.19068, 0.313515, 0.584076, 1.03681", \
            "0.0741045, 0.0896899, 0.116458, 0.16037, 0.229914, 0.383617, 0.663429, 1.11416", \
            "0.0799883, 0.0993776, 0.132678, 0.187187, 0.273197, 0.462368, 0.792652, 1.24095", \
            "0.0813591, 0.104395, 0.144013, 0.208863, 0.311014, 0.534688, 0.924968, 1.40288", \
            "0.0791089, 0.105149, 0.149945, 0.223317, 0.33886, 0.591275, 1.02994, 1.56417" \
          );
        }
        rise_transition (delay_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0263082, 0.0342053, 0.0500437, 0.0817631, 0.145247, 0.335736, 0.811991, 1.60579", \
            "0.0296569, 0.0361327, 0.0502301, 0.0817606, 0.145245, 0.335741, 0.811995, 1.60579", \
            "0.041577, 0.0480159, 0.0594822, 0.0859901, 0.145242, 0.335743, 0.811992, 1.60575", \
            "0.0558767, 0.0643918, 0.0801645, 0.106331, 0.157702, 0.335729, 0.812009, 1.60579", \
            "0.0748077, 0.0848793, 0.102976, 0.134618, 0.188066, 0.348838, 0.81201, 1.60579", \
            "0.102204, 0.114844, 0.136561, 0.173196, 0.235605, 0.391514, 0.818798, 1.60579", \
            "0.140017, 0.156023, 0.18315, 0.227401, 0.299175, 0.474299, 0.867664, 1.60901", \
            "0.181704, 0.201169, 0.234026, 0.286891, 0.370004, 0.564559, 0.957701, 1.65067", \
            "0.219895, 0.242231, 0.280028, 0.340503, 0.434282, 0.645814, 1.06099, 1.7205" \
          );
        }
        fall_transition (delay_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0195656, 0.0256839, 0.0379529, 0.0625413, 0.111771, 0.259506, 0.628883, 1.2445", \
            "0.0232068, 0.0280726, 0.0387566, 0.0625376, 0.111771, 0.259502, 0.628865, 1.2445", \
            "0.0345625, 0.0401696, 0.0493146, 0.0684393, 0.112758, 0.259505, 0.628882, 1.24451", \
            "0.0507738, 0.0581359, 0.0708616, 0.0921729, 0.128971, 0.261028, 0.62887, 1.2445", \
            "0.0708087, 0.0801979, 0.0961304, 0.122298, 0.164933, 0.280516, 0.628884, 1.24452", \
            "0.0995901, 0.111751, 0.132038, 0.164574, 0.21624, 0.334937, 0.645562, 1.2445", \
            "0.139363, 0.155081, 0.181175, 0.222436, 0.28585, 0.427666, 0.712642, 1.25945", \
            "0.183221, 0.202628, 0.234855, 0.285332, 0.361721, 0.526542, 0.827288, 1.3243", \
            "0.223514, 0.246033, 0.283444, 0.342, 0.42994, 0.615568, 0.947692, 1.41732" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0369617, 0.0376382, 0.0385881, 0.039627, 0.0404851, 0.0411663, 0.0414865, 0.0415743", \
            "0.0366225, 0.0369283, 0.0375132, 0.0384268, 0.0394848, 0.0405963, 0.0411874, 0.0414012", \
            "0.0386027, 0.0384975, 0.038452, 0.0386625, 0.0392361, 0.0402455, 0.0409417, 0.0412561", \
            "0.0443085, 0.0437782, 0.0430196, 0.0421072, 0.041365, 0.0410587, 0.0412066, 0.041314", \
            "0.0540173, 0.0531122, 0.0516847, 0.0496997, 0.0473682, 0.0446094, 0.0429615, 0.0422317", \
            "0.0711319, 0.0698583, 0.0677319, 0.0645189, 0.0602616, 0.0538516, 0.0483787, 0.0455138", \
            "0.0993391, 0.0977139, 0.0949043, 0.0904097, 0.0839488, 0.0729053, 0.0612509, 0.0539961", \
            "0.135135, 0.133225, 0.129866, 0.124319, 0.115906, 0.100331, 0.0817829, 0.0686023", \
            "0.171201, 0.169087, 0.165331, 0.159023, 0.149168, 0.129932, 0.105371, 0.086378" \
          );
        }
        fall_power (energy_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "-0.0098025, -0.00922468, -0.00840806, -0.00749349, -0.0067302, -0.00610335, -0.00580751, -0.00570607", \
            "-0.0102702, -0.00993242, -0.00933923, -0.00847946, -0.00753333, -0.00655607, -0.00601815, -0.00581456", \
            "-0.00848739, -0.00851589, -0.00844498, -0.00813583, -0.00756811, -0.0067143, -0.00612017, -0.00588004", \
            "-0.00283774, -0.00329436, -0.0039527, -0.0046932, -0.00527795, -0.00559166, -0.00560582, -0.00559649", \
            "0.00693293, 0.00613518, 0.00483699, 0.00299933, 0.000851218, -0.00172381, -0.00349159, -0.00433856", \
            "0.0241807, 0.0230641, 0.0211499, 0.0181653, 0.0140928, 0.00793297, 0.00250468, -0.000527886", \
            "0.0525567, 0.0511464, 0.0486597, 0.0445691, 0.0384561, 0.0276711, 0.0162101, 0.00884108", \
            "0.0885132, 0.0868711, 0.0839343, 0.0789684, 0.0711761, 0.0560529, 0.0377189, 0.0245416", \
            "0.124705, 0.122899, 0.119643, 0.114057, 0.105062, 0.0866261, 0.0622885, 0.0433761" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2;
      capacitance : 0.00542736;
      rise_capacitance : 0.00542788;
      fall_capacitance : 0.00542684;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (HVHDR_X8) {
    area : 112.896;
    switch_cell_type : coarse_grain;
    cell_leakage_power : -0.000345156;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDV) {
      pg_type : internal_power;
      voltage_name : VDDV;
      direction : output;
      switch_function : "G";
      pg_function : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : -2.15752e-05;
      when : "!G";
    }
    leakage_power () {
      value : -0.000668736;
      when : "G";
    }
    pin (GI) {
      direction : output;
      function : "G";
      max_capacitance : 0.1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "0.18444, 0.188307, 0.196041, 0.211511, 0.242451, 0.335283, 0.567429", \
            "0.185338, 0.189186, 0.196886, 0.212294, 0.243139, 0.335785, 0.567731", \
            "0.18857, 0.192355, 0.199932, 0.215114, 0.245597, 0.337566, 0.568795", \
            "0.201355, 0.204878, 0.211978, 0.226306, 0.255388, 0.344681, 0.573011", \
            "0.243188, 0.247507, 0.256053, 0.272785, 0.304932, 0.392728, 0.602337", \
            "0.2604, 0.265617, 0.27599, 0.296487, 0.336479, 0.44895, 0.691217", \
            "0.263661, 0.26924, 0.280386, 0.302625, 0.346843, 0.476593, 0.776489" \
          );
        }
        cell_fall (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "0.151096, 0.154949, 0.162659, 0.178089, 0.208978, 0.301747, 0.533842", \
            "0.152823, 0.156615, 0.164211, 0.179452, 0.210072, 0.30243, 0.534207", \
            "0.158362, 0.161997, 0.169302, 0.184043, 0.213868, 0.304866, 0.535463", \
            "0.176855, 0.180084, 0.186625, 0.199972, 0.227529, 0.314222, 0.540481", \
            "0.221282, 0.225432, 0.233674, 0.249929, 0.281503, 0.369171, 0.574167", \
            "0.245105, 0.249992, 0.25973, 0.279061, 0.317124, 0.426227, 0.666989", \
            "0.256825, 0.262183, 0.272879, 0.294201, 0.336575, 0.461287, 0.754299" \
          );
        }
        rise_transition (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "0.348695, 0.356434, 0.371912, 0.402866, 0.464767, 0.650476, 1.11477", \
            "0.348683, 0.356421, 0.371899, 0.402854, 0.464767, 0.650477, 1.11476", \
            "0.350362, 0.35788, 0.37298, 0.403359, 0.464768, 0.650472, 1.11476", \
            "0.378107, 0.384831, 0.398356, 0.425763, 0.481739, 0.656244, 1.11475", \
            "0.55986, 0.564063, 0.572722, 0.590993, 0.63074, 0.767345, 1.16456", \
            "1.00753, 1.00937, 1.01308, 1.02067, 1.03636, 1.10627, 1.39838", \
            "1.97467, 1.97564, 1.97764, 1.98184, 1.99105, 2.02474, 2.1445" \
          );
        }
        fall_transition (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "0.360873, 0.368607, 0.384074, 0.415013, 0.476895, 0.662565, 1.12683", \
            "0.361196, 0.368814, 0.384127, 0.415007, 0.476893, 0.662576, 1.12683", \
            "0.372409, 0.379365, 0.3934, 0.421895, 0.480281, 0.66258, 1.12682", \
            "0.418412, 0.424279, 0.436223, 0.460765, 0.512077, 0.677582, 1.12688", \
            "0.635743, 0.638927, 0.64559, 0.660082, 0.693109, 0.815011, 1.19383", \
            "1.11063, 1.11157, 1.11349, 1.11755, 1.12668, 1.18276, 1.45076", \
            "2.0988, 2.09949, 2.10084, 2.10352, 2.10907, 2.13025, 2.22636" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (energy_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "-0.359609, -0.35961, -0.35961, -0.359611, -0.359611, -0.359595, -0.359561", \
            "-0.359602, -0.359602, -0.359603, -0.359605, -0.35961, -0.359598, -0.359571", \
            "-0.359608, -0.359608, -0.359609, -0.359607, -0.359605, -0.3596, -0.359579", \
            "-0.359608, -0.359608, -0.359607, -0.359606, -0.359604, -0.359602, -0.359589", \
            "-0.359608, -0.359609, -0.359609, -0.359609, -0.359607, -0.359604, -0.359599", \
            "-0.359611, -0.359611, -0.359612, -0.359612, -0.359609, -0.359606, -0.359602", \
            "-0.359611, -0.359611, -0.359611, -0.359612, -0.35961, -0.359608, -0.359604" \
          );
        }
        fall_power (energy_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "0.359556, 0.359554, 0.35955, 0.359539, 0.359518, 0.359463, 0.359358", \
            "0.359566, 0.359564, 0.35956, 0.359552, 0.359537, 0.359495, 0.359395", \
            "0.359578, 0.359576, 0.359573, 0.359567, 0.359555, 0.359516, 0.359446", \
            "0.359587, 0.359586, 0.359585, 0.359582, 0.359575, 0.359556, 0.359475", \
            "0.359594, 0.359593, 0.359593, 0.359592, 0.35959, 0.359588, 0.359563", \
            "0.359587, 0.359587, 0.359586, 0.359585, 0.359588, 0.359592, 0.35959", \
            "0.359587, 0.359587, 0.359586, 0.359585, 0.359587, 0.35959, 0.359594" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      switch_pin : true;
      max_transition : 2;
      capacitance : 0.0355555;
      rise_capacitance : 0.0355561;
      fall_capacitance : 0.0355549;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (HVTAP) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
