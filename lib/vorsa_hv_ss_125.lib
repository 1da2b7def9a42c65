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
  voltage_map (VDDR, 3);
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
  lu_table_template (delay_9x8_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
    );
    index_2 ( \
      "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
    );
  }
  power_lut_template (energy_9x8_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
    );
    index_2 ( \
      "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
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
  cell (HVSWDRV) {
    area : 70.9632;
    cell_leakage_power : 414.199;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 170.286;
      when : "!EN&!FB";
    }
    leakage_power () {
      value : 292.068;
      when : "!EN&FB";
    }
    leakage_power () {
      value : 536.331;
      when : "EN&!FB";
    }
    leakage_power () {
      value : 658.113;
      when : "EN&FB";
    }
    pin (G) {
      direction : output;
      function : "!EN";
      max_capacitance : 0.12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.0279341, 0.0312085, 0.0375592, 0.0497104, 0.0700453, 0.0912744, 0.126156, 0.195267", \
            "0.0365668, 0.0404423, 0.04643, 0.058063, 0.0781962, 0.0994444, 0.134451, 0.203806", \
            "0.0449575, 0.0497702, 0.0583898, 0.073235, 0.0941366, 0.115036, 0.149779, 0.219042", \
            "0.0579247, 0.0641099, 0.0750969, 0.0939137, 0.12147, 0.146787, 0.18282, 0.251306", \
            "0.0732046, 0.0809002, 0.0945712, 0.117754, 0.151358, 0.182198, 0.227009, 0.301932", \
            "0.0935048, 0.10316, 0.12026, 0.149098, 0.190522, 0.228102, 0.282341, 0.374137", \
            "0.119987, 0.131965, 0.153204, 0.188991, 0.240159, 0.286259, 0.352136, 0.462389", \
            "0.148121, 0.162356, 0.187589, 0.230159, 0.290935, 0.345557, 0.423246, 0.552065", \
            "0.173319, 0.189371, 0.217881, 0.266013, 0.334772, 0.3965, 0.484142, 0.62884" \
          );
        }
        cell_fall (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.025827, 0.028507, 0.0337104, 0.0436966, 0.0604598, 0.0779949, 0.106807, 0.163958", \
            "0.0330733, 0.0363943, 0.0422221, 0.0518296, 0.0684637, 0.086013, 0.114897, 0.172209", \
            "0.0390742, 0.0435251, 0.0514339, 0.0647252, 0.0837545, 0.100993, 0.129677, 0.186772", \
            "0.0460833, 0.0519454, 0.0623587, 0.0800566, 0.105517, 0.12844, 0.161027, 0.217711", \
            "0.0520621, 0.0594903, 0.0725932, 0.094803, 0.126704, 0.155542, 0.196723, 0.264693", \
            "0.056939, 0.0662196, 0.0827309, 0.110564, 0.150436, 0.186362, 0.237578, 0.322488", \
            "0.058739, 0.0703008, 0.0908242, 0.125469, 0.174995, 0.219516, 0.282798, 0.3873", \
            "0.0562017, 0.0699147, 0.0943071, 0.135521, 0.194449, 0.247383, 0.322495, 0.446218", \
            "0.0507953, 0.0662673, 0.0937986, 0.140402, 0.207072, 0.266959, 0.351907, 0.491621" \
          );
        }
        rise_transition (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.0188815, 0.0228331, 0.0307497, 0.0466142, 0.0744045, 0.104189, 0.153796, 0.253139", \
            "0.0242381, 0.0270752, 0.0333424, 0.0471872, 0.0743766, 0.104181, 0.153842, 0.253116", \
            "0.0339464, 0.0380282, 0.0456693, 0.0568725, 0.0796129, 0.106304, 0.153781, 0.25314", \
            "0.0469824, 0.0518494, 0.0608126, 0.0767845, 0.100872, 0.123625, 0.165127, 0.255838", \
            "0.06388, 0.0699739, 0.0806379, 0.0991887, 0.127487, 0.15473, 0.194577, 0.276143", \
            "0.0884679, 0.0960749, 0.109543, 0.13211, 0.165139, 0.196195, 0.243369, 0.325812", \
            "0.122546, 0.132272, 0.149312, 0.177628, 0.217836, 0.254304, 0.307979, 0.403033", \
            "0.160486, 0.172263, 0.193004, 0.227368, 0.275561, 0.31847, 0.37992, 0.485383", \
            "0.195466, 0.208958, 0.232816, 0.272372, 0.327578, 0.376365, 0.445323, 0.560778" \
          );
        }
        fall_transition (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.013797, 0.0168638, 0.0230006, 0.0353042, 0.0568736, 0.0799895, 0.118531, 0.195619", \
            "0.0194494, 0.0213996, 0.0260178, 0.0364648, 0.056835, 0.0799876, 0.118523, 0.1956", \
            "0.0287614, 0.0319699, 0.0378638, 0.0476029, 0.0637927, 0.0835703, 0.119246, 0.195622", \
            "0.0428813, 0.0473783, 0.0551686, 0.0683691, 0.0875941, 0.104988, 0.134489, 0.201212", \
            "0.0608673, 0.0665742, 0.0764834, 0.0930359, 0.11673, 0.138448, 0.170238, 0.228098", \
            "0.086501, 0.0940248, 0.106969, 0.128161, 0.157771, 0.1843, 0.222634, 0.28793", \
            "0.122214, 0.131967, 0.148819, 0.176207, 0.213882, 0.246918, 0.293529, 0.371455", \
            "0.162069, 0.1741, 0.194901, 0.228699, 0.274897, 0.315039, 0.370815, 0.4618", \
            "0.198982, 0.212896, 0.237018, 0.276264, 0.329884, 0.376278, 0.440301, 0.543315" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (energy_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.134872, 0.136574, 0.139391, 0.143304, 0.147622, 0.149783, 0.15117, 0.15334", \
            "0.135678, 0.136174, 0.137283, 0.139502, 0.142626, 0.144951, 0.147423, 0.150044", \
            "0.145396, 0.144909, 0.144278, 0.143851, 0.144332, 0.145223, 0.146633, 0.148764", \
            "0.16996, 0.168496, 0.16612, 0.162775, 0.159142, 0.156952, 0.155073, 0.15412", \
            "0.210258, 0.207987, 0.204083, 0.19797, 0.19047, 0.184885, 0.178567, 0.171858", \
            "0.280146, 0.277106, 0.271708, 0.262763, 0.250841, 0.241237, 0.229401, 0.213863", \
            "0.394339, 0.390556, 0.383729, 0.372033, 0.355574, 0.342008, 0.323656, 0.297763", \
            "0.538615, 0.534761, 0.526258, 0.512355, 0.492177, 0.474805, 0.450527, 0.414505", \
            "0.683673, 0.67939, 0.67057, 0.655064, 0.632207, 0.611038, 0.582323, 0.538744" \
          );
        }
        fall_power (energy_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "-0.0482179, -0.0467392, -0.0442861, -0.0408269, -0.0374252, -0.0354622, -0.0342485, -0.0327279", \
            "-0.0484274, -0.0477873, -0.0464867, -0.0441501, -0.0410866, -0.0388842, -0.036606, -0.0342893", \
            "-0.0394981, -0.0397871, -0.0400696, -0.0405242, -0.0391372, -0.0380564, -0.0365626, -0.0346664", \
            "-0.0150862, -0.016331, -0.0183951, -0.0213238, -0.0243421, -0.0261104, -0.0275569, -0.028582", \
            "0.0253726, 0.0234121, 0.0199691, 0.0144417, 0.00747558, 0.00227772, -0.00351193, -0.010001", \
            "0.0956192, 0.0930044, 0.0882817, 0.0802746, 0.0692383, 0.060098, 0.0486964, 0.0338117", \
            "0.210286, 0.207064, 0.201155, 0.190842, 0.175914, 0.162787, 0.145212, 0.119894", \
            "0.35501, 0.351312, 0.344472, 0.33235, 0.314346, 0.298011, 0.275269, 0.240443", \
            "0.500412, 0.49638, 0.48888, 0.475474, 0.45529, 0.436671, 0.410208, 0.367759" \
          );
        }
      }
    }
    pin (ACK) {
      direction : output;
      function : "!FB";
      max_capacitance : 0.12;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "FB";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.822609, 0.844114, 0.881197, 0.944639, 1.04099, 1.13476, 1.28163, 1.56277", \
            "0.83078, 0.852268, 0.889332, 0.952768, 1.04911, 1.14285, 1.28967, 1.5708", \
            "0.845587, 0.867065, 0.904111, 0.967532, 1.06388, 1.15763, 1.30444, 1.58547", \
            "0.876966, 0.898428, 0.935468, 0.998886, 1.09524, 1.18898, 1.33581, 1.61684", \
            "0.924272, 0.945742, 0.98278, 1.0462, 1.14255, 1.2363, 1.38315, 1.66423", \
            "0.995463, 1.01693, 1.05397, 1.1174, 1.21376, 1.3075, 1.45435, 1.73548", \
            "1.08841, 1.10989, 1.14694, 1.21036, 1.3067, 1.40042, 1.54724, 1.82834", \
            "1.18413, 1.20564, 1.24272, 1.30622, 1.40268, 1.49647, 1.64332, 1.92442", \
            "1.26942, 1.29093, 1.32802, 1.39148, 1.48786, 1.5816, 1.72844, 2.00964" \
          );
        }
        cell_fall (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.963453, 0.987311, 1.0281, 1.0964, 1.19701, 1.29175, 1.43388, 1.68983", \
            "0.971313, 0.995171, 1.03596, 1.10427, 1.20488, 1.29959, 1.44167, 1.6976", \
            "0.985226, 1.00908, 1.04987, 1.11819, 1.21881, 1.31353, 1.4556, 1.71146", \
            "1.01367, 1.03753, 1.07832, 1.14666, 1.24728, 1.34201, 1.48408, 1.7399", \
            "1.05416, 1.07803, 1.11884, 1.18718, 1.28782, 1.38254, 1.52462, 1.78047", \
            "1.11014, 1.13402, 1.17484, 1.24321, 1.34385, 1.43855, 1.58062, 1.83652", \
            "1.17854, 1.20242, 1.24325, 1.31161, 1.41221, 1.50689, 1.64892, 1.90477", \
            "1.24517, 1.26907, 1.31, 1.3785, 1.4792, 1.57391, 1.71596, 1.97181", \
            "1.30156, 1.32545, 1.36628, 1.43464, 1.53525, 1.62994, 1.77207, 2.02813" \
          );
        }
        rise_transition (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.0976112, 0.115938, 0.149736, 0.213222, 0.319121, 0.430873, 0.618625, 1.00215", \
            "0.0976356, 0.115956, 0.149747, 0.213222, 0.319121, 0.430874, 0.618619, 1.00214", \
            "0.0977157, 0.11604, 0.149812, 0.213254, 0.319125, 0.430868, 0.618628, 1.00215", \
            "0.0978767, 0.116143, 0.149888, 0.213318, 0.319161, 0.43088, 0.61862, 1.00215", \
            "0.0978545, 0.116176, 0.149915, 0.213335, 0.31917, 0.430885, 0.618622, 1.00216", \
            "0.0979008, 0.116171, 0.149931, 0.21333, 0.319188, 0.430892, 0.618633, 1.00217", \
            "0.0980154, 0.116308, 0.150047, 0.213454, 0.319279, 0.43098, 0.618696, 1.0022", \
            "0.0983342, 0.116652, 0.150435, 0.213909, 0.319778, 0.431446, 0.619053, 1.00238", \
            "0.0985088, 0.116819, 0.150537, 0.213961, 0.319788, 0.431503, 0.619222, 1.0026" \
          );
        }
        fall_transition (delay_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.125239, 0.144765, 0.17852, 0.236843, 0.327901, 0.418937, 0.564573, 0.850852", \
            "0.125259, 0.144783, 0.178532, 0.236847, 0.327901, 0.418943, 0.564576, 0.850888", \
            "0.125329, 0.144838, 0.178579, 0.236884, 0.327903, 0.418937, 0.564568, 0.850854", \
            "0.12543, 0.144914, 0.178663, 0.236939, 0.327948, 0.418949, 0.564569, 0.850856", \
            "0.1254, 0.144951, 0.178639, 0.236938, 0.327947, 0.418961, 0.564576, 0.850857", \
            "0.125442, 0.1449, 0.178665, 0.236937, 0.327954, 0.418969, 0.564599, 0.850909", \
            "0.12546, 0.144913, 0.178684, 0.23696, 0.327987, 0.419008, 0.564639, 0.850933", \
            "0.125814, 0.145345, 0.179205, 0.237527, 0.328543, 0.419483, 0.565006, 0.851175", \
            "0.125802, 0.145351, 0.179044, 0.237383, 0.328492, 0.41966, 0.565397, 0.85167" \
          );
        }
      }
      internal_power () {
        related_pin : "FB";
        rise_power (energy_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.152069, 0.149419, 0.146101, 0.143082, 0.141139, 0.140251, 0.139864, 0.139547", \
            "0.151501, 0.148849, 0.145528, 0.142513, 0.140564, 0.139776, 0.13929, 0.138863", \
            "0.15121, 0.148557, 0.145237, 0.142222, 0.140267, 0.139473, 0.138984, 0.138555", \
            "0.151814, 0.149163, 0.14574, 0.14283, 0.140874, 0.140081, 0.139591, 0.139263", \
            "0.154089, 0.151439, 0.148121, 0.145107, 0.143151, 0.142355, 0.141757, 0.141547", \
            "0.159458, 0.156704, 0.153489, 0.150369, 0.148406, 0.147601, 0.147099, 0.146898", \
            "0.169731, 0.167178, 0.163743, 0.160706, 0.15871, 0.157875, 0.157443, 0.157115", \
            "0.184439, 0.181758, 0.178499, 0.175417, 0.173372, 0.172498, 0.171914, 0.171534", \
            "0.200129, 0.197445, 0.194067, 0.191063, 0.188977, 0.188067, 0.187448, 0.187044" \
          );
        }
        fall_power (energy_9x8_3) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.002, 0.004, 0.008, 0.016, 0.03, 0.045, 0.07, 0.12" \
          );
          values ( \
            "0.157387, 0.154454, 0.150066, 0.144542, 0.139646, 0.137046, 0.134699, 0.132305", \
            "0.157093, 0.154124, 0.149689, 0.144121, 0.139202, 0.136595, 0.134239, 0.131844", \
            "0.157139, 0.15413, 0.149644, 0.144028, 0.139089, 0.136473, 0.13411, 0.131706", \
            "0.158095, 0.155051, 0.150516, 0.144854, 0.139894, 0.137274, 0.134923, 0.132516", \
            "0.160602, 0.157542, 0.152987, 0.147308, 0.142338, 0.139713, 0.137354, 0.134962", \
            "0.166296, 0.163234, 0.158675, 0.152991, 0.148013, 0.145377, 0.143011, 0.140634", \
            "0.177476, 0.174412, 0.16985, 0.164158, 0.159159, 0.156501, 0.154112, 0.151712", \
            "0.193302, 0.190227, 0.185646, 0.179923, 0.174879, 0.172183, 0.169755, 0.167323", \
            "0.210009, 0.206829, 0.202242, 0.196504, 0.191428, 0.188705, 0.186249, 0.183801" \
          );
        }
      }
    }
    pin (EN) {
      direction : input;
      max_transition : 2;
      capacitance : 0.0211098;
      rise_capacitance : 0.0211091;
      fall_capacitance : 0.0211104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (FB) {
      direction : input;
      max_transition : 2;
      capacitance : 0.00337118;
      rise_capacitance : 0.00337093;
      fall_capacitance : 0.00337143;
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
  cell (HVRETDFF_X1) {
    area : 183.859;
    retention_cell : "balloon";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDR) {
      pg_type : backup_power;
      voltage_name : VDDR;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
    }
    pin (SAVE) {
      direction : input;
      related_power_pin : VDDR;
      related_ground_pin : VSS;
      retention_pin (save, 0);
    }
    pin (RESTORE) {
      direction : input;
      related_power_pin : VDDR;
      related_ground_pin : VSS;
      retention_pin (restore, 0);
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      power_down_function : "!VDD + VSS";
    }
    pin (BALLOON) {
      direction : internal;
      function : "BQ";
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "RESTORE & !BALLOON";
      preset : "RESTORE & BALLOON";
    }
    latch (BQ, BQN) {
      enable : "SAVE";
      data_in : "IQ";
    }
  }
}
