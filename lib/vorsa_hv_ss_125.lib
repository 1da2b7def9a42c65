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
  lu_table_template (delay_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
    );
  }
  power_lut_template (energy_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
    );
  }
  lu_table_template (delay_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
    );
  }
  power_lut_template (energy_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
    );
  }
  lu_table_template (driver_ramp) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0, 0.2, 0.5, 0.8, 1" \
    );
  }
  normalized_driver_waveform (driver_ramp) {
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
    );
    index_2 ( \
      "0, 0.2, 0.5, 0.8, 1" \
    );
    values ( \
      "0, 0.00666667, 0.0166667, 0.0266667, 0.0333333", \
      "0, 0.0166667, 0.0416667, 0.0666667, 0.0833333", \
      "0, 0.0333333, 0.0833333, 0.133333, 0.166667", \
      "0, 0.0666667, 0.166667, 0.266667, 0.333333", \
      "0, 0.166667, 0.416667, 0.666667, 0.833333", \
      "0, 0.333333, 0.833333, 1.33333, 1.66667", \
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
        cell_rise (delay_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
          );
          values ( \
            "0.0343285, 0.0586875, 0.0985849, 0.170777, 0.308405, 0.582934, 1.13158", \
            "0.0434804, 0.0668063, 0.106713, 0.179255, 0.317226, 0.591996, 1.14079", \
            "0.0539668, 0.0830653, 0.122142, 0.194402, 0.332414, 0.607315, 1.15622", \
            "0.0693115, 0.106197, 0.154633, 0.226829, 0.364143, 0.638708, 1.18748", \
            "0.102168, 0.154426, 0.221603, 0.31865, 0.464578, 0.736787, 1.2837", \
            "0.141681, 0.211505, 0.299904, 0.424818, 0.612926, 0.906476, 1.44938", \
            "0.202323, 0.29615, 0.414567, 0.579667, 0.822615, 1.20143, 1.79024" \
          );
        }
        cell_fall (delay_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
          );
          values ( \
            "0.0312471, 0.0512363, 0.0841596, 0.143835, 0.257668, 0.484775, 0.938678", \
            "0.0395704, 0.0592089, 0.0921588, 0.152074, 0.266139, 0.493407, 0.947404", \
            "0.0475548, 0.0735565, 0.107008, 0.16667, 0.280696, 0.507999, 0.962035", \
            "0.0570554, 0.0916088, 0.135611, 0.197716, 0.311045, 0.537917, 0.991707", \
            "0.0714117, 0.121667, 0.185543, 0.275405, 0.406855, 0.631439, 1.08318", \
            "0.0799883, 0.147489, 0.232841, 0.352084, 0.52696, 0.79266, 1.241", \
            "0.0791089, 0.169886, 0.2847, 0.444426, 0.676945, 1.02995, 1.56419" \
          );
        }
        rise_transition (delay_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
          );
          values ( \
            "0.0263082, 0.0579697, 0.113499, 0.216671, 0.415098, 0.811963, 1.6057", \
            "0.0296569, 0.0579082, 0.113505, 0.216674, 0.4151, 0.811963, 1.6057", \
            "0.041577, 0.0657672, 0.114899, 0.216686, 0.415104, 0.811966, 1.6057", \
            "0.0558767, 0.0874209, 0.13113, 0.221533, 0.415112, 0.811974, 1.6057", \
            "0.0916719, 0.132862, 0.189306, 0.275826, 0.441253, 0.813156, 1.6057", \
            "0.140017, 0.195171, 0.265, 0.369466, 0.537609, 0.867614, 1.60889", \
            "0.219895, 0.296595, 0.390391, 0.520703, 0.722595, 1.06091, 1.72034" \
          );
        }
        fall_transition (delay_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
          );
          values ( \
            "0.0195656, 0.0440952, 0.0871477, 0.167153, 0.321034, 0.628809, 1.24437", \
            "0.0232068, 0.0444025, 0.087156, 0.167159, 0.321036, 0.628811, 1.24437", \
            "0.0345625, 0.0537678, 0.0899375, 0.167172, 0.321046, 0.628817, 1.24437", \
            "0.0507738, 0.0765641, 0.110141, 0.17567, 0.321052, 0.628827, 1.24437", \
            "0.0886443, 0.126509, 0.173915, 0.242557, 0.360315, 0.635273, 1.24437", \
            "0.139363, 0.192552, 0.256185, 0.344188, 0.477554, 0.712569, 1.25924", \
            "0.223514, 0.299631, 0.389199, 0.507939, 0.67887, 0.947617, 1.41716" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
          );
          values ( \
            "0.0369617, 0.038927, 0.0401651, 0.0409002, 0.0413117, 0.0415325, 0.041622", \
            "0.0366225, 0.0377713, 0.0390427, 0.0401015, 0.0408237, 0.041261, 0.0414827", \
            "0.0386027, 0.0384854, 0.0389599, 0.0397293, 0.0404774, 0.0410255, 0.0413482", \
            "0.0443085, 0.0427319, 0.0416279, 0.0411174, 0.0410853, 0.0412691, 0.0414465", \
            "0.064205, 0.0603753, 0.0563866, 0.0523354, 0.0487021, 0.0459218, 0.0441029", \
            "0.0993391, 0.0936627, 0.0868665, 0.0788425, 0.069991, 0.0612548, 0.0540455", \
            "0.171201, 0.163628, 0.153744, 0.140651, 0.124304, 0.105366, 0.08639" \
          );
        }
        fall_power (energy_7x7_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2" \
          );
          values ( \
            "-0.0098025, -0.00810975, -0.00701862, -0.00637364, -0.00601261, -0.00581496, -0.00571084", \
            "-0.0102702, -0.00908409, -0.00791753, -0.00700363, -0.0063887, -0.00602072, -0.00581572", \
            "-0.00848739, -0.00837658, -0.00782679, -0.00714026, -0.00654053, -0.00612505, -0.00587422", \
            "-0.00283774, -0.00419033, -0.00507025, -0.00549013, -0.00561063, -0.00561585, -0.00560429", \
            "0.0172046, 0.0137552, 0.0099864, 0.00613867, 0.00265117, -0.000208775, -0.00231314", \
            "0.0525567, 0.0475437, 0.041248, 0.0334881, 0.024817, 0.0162007, 0.00880829", \
            "0.124705, 0.118149, 0.109278, 0.0970325, 0.0810742, 0.0622826, 0.0433539" \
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
            "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
          );
          values ( \
            "0.18444, 0.188307, 0.199908, 0.219243, 0.257919, 0.373972, 0.567425", \
            "0.185338, 0.189186, 0.200737, 0.220003, 0.258572, 0.374426, 0.567726", \
            "0.18857, 0.192355, 0.203724, 0.222724, 0.260881, 0.376019, 0.568778", \
            "0.201355, 0.204878, 0.215542, 0.233524, 0.270094, 0.382407, 0.572998", \
            "0.243188, 0.247507, 0.260281, 0.28098, 0.320406, 0.426344, 0.602326", \
            "0.2604, 0.265617, 0.281145, 0.306608, 0.355987, 0.49281, 0.69121", \
            "0.263661, 0.26924, 0.285953, 0.313715, 0.368795, 0.529096, 0.776489" \
          );
        }
        cell_fall (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
          );
          values ( \
            "0.151096, 0.154949, 0.166515, 0.185807, 0.22443, 0.340421, 0.53384", \
            "0.152823, 0.156615, 0.168016, 0.187094, 0.225426, 0.341012, 0.534193", \
            "0.158362, 0.161997, 0.172974, 0.19146, 0.228908, 0.343118, 0.535449", \
            "0.176855, 0.180084, 0.189927, 0.206767, 0.241638, 0.351341, 0.540465", \
            "0.221282, 0.225432, 0.237767, 0.257938, 0.296828, 0.402931, 0.574158", \
            "0.245105, 0.249992, 0.264581, 0.288652, 0.335846, 0.469393, 0.666982", \
            "0.256825, 0.262183, 0.278219, 0.304831, 0.357616, 0.512092, 0.754296" \
          );
        }
        rise_transition (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
          );
          values ( \
            "0.348695, 0.356434, 0.37965, 0.418345, 0.495733, 0.727889, 1.11482", \
            "0.348683, 0.356421, 0.379637, 0.418332, 0.495724, 0.727883, 1.11482", \
            "0.350362, 0.35788, 0.380549, 0.418633, 0.495705, 0.727866, 1.11481", \
            "0.378107, 0.384831, 0.405169, 0.439619, 0.510214, 0.731009, 1.1148", \
            "0.55986, 0.564063, 0.577175, 0.600561, 0.651928, 0.829404, 1.16459", \
            "1.00753, 1.00937, 1.01496, 1.02454, 1.04485, 1.14607, 1.3984", \
            "1.97467, 1.97564, 1.97866, 1.98404, 1.99607, 2.04098, 2.14452" \
          );
        }
        fall_transition (delay_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
          );
          values ( \
            "0.360873, 0.368607, 0.391809, 0.430484, 0.507845, 0.739972, 1.12689", \
            "0.361196, 0.368814, 0.391822, 0.430477, 0.50784, 0.739967, 1.12689", \
            "0.372409, 0.379365, 0.400471, 0.436335, 0.510023, 0.739957, 1.12688", \
            "0.418412, 0.424279, 0.442274, 0.473346, 0.538624, 0.749856, 1.12691", \
            "0.635743, 0.638927, 0.649075, 0.667867, 0.711328, 0.872665, 1.19386", \
            "1.11063, 1.11157, 1.11448, 1.11969, 1.13278, 1.21744, 1.45078", \
            "2.0988, 2.09949, 2.10151, 2.10487, 2.11206, 2.14147, 2.22636" \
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
            "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
          );
          values ( \
            "-0.359609, -0.35961, -0.359611, -0.359612, -0.359613, -0.359604, -0.359579", \
            "-0.359602, -0.359602, -0.359603, -0.359607, -0.359612, -0.359607, -0.359585", \
            "-0.359608, -0.359608, -0.359608, -0.359606, -0.359604, -0.359598, -0.359586", \
            "-0.359608, -0.359608, -0.359607, -0.359605, -0.359603, -0.359601, -0.35959", \
            "-0.359608, -0.359609, -0.359609, -0.359609, -0.359606, -0.359604, -0.359601", \
            "-0.359611, -0.359611, -0.359612, -0.359611, -0.359609, -0.359606, -0.359604", \
            "-0.359611, -0.359611, -0.359612, -0.359612, -0.35961, -0.359607, -0.359605" \
          );
        }
        fall_power (energy_7x7_2) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.5, 1, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1" \
          );
          values ( \
            "0.359556, 0.359554, 0.359548, 0.359536, 0.359511, 0.359448, 0.359369", \
            "0.359566, 0.359564, 0.359558, 0.359548, 0.35953, 0.359473, 0.359395", \
            "0.359578, 0.359576, 0.359572, 0.359564, 0.359549, 0.359506, 0.359435", \
            "0.359587, 0.359586, 0.359584, 0.35958, 0.359572, 0.359546, 0.359489", \
            "0.359594, 0.359593, 0.359593, 0.359591, 0.35959, 0.359586, 0.359566", \
            "0.359587, 0.359587, 0.359586, 0.359586, 0.359589, 0.359593, 0.359591", \
            "0.359587, 0.359587, 0.359586, 0.359586, 0.359588, 0.35959, 0.359592" \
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
