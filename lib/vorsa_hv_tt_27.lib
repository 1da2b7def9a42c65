/* vorsa_hv_tt_27.lib  written by vorsa char */
library (vorsa_hv_tt_27) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 27;
  default_operating_conditions : tt_27;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  voltage_map (VDDV, 3.3);
  operating_conditions (tt_27) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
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
    cell_leakage_power : 0.72335;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 0.452232;
      when : "!A";
    }
    leakage_power () {
      value : 0.994468;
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
            "0.024073, 0.0397212, 0.0656985, 0.112546, 0.20155, 0.378819, 0.732916", \
            "0.0327299, 0.0491223, 0.0745679, 0.121379, 0.210544, 0.387985, 0.742202", \
            "0.0425128, 0.0638655, 0.0915316, 0.137602, 0.226384, 0.403691, 0.757883", \
            "0.0580866, 0.0855019, 0.121108, 0.172506, 0.260042, 0.436378, 0.789981", \
            "0.0935285, 0.133648, 0.184007, 0.255276, 0.363526, 0.540099, 0.890361", \
            "0.14025, 0.194467, 0.262169, 0.356033, 0.494334, 0.71213, 1.06535", \
            "0.219346, 0.292529, 0.384211, 0.510668, 0.693588, 0.972417, 1.40932" \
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
            "0.0227355, 0.0368252, 0.0601532, 0.102327, 0.182605, 0.342628, 0.662363", \
            "0.0282604, 0.0442832, 0.0672127, 0.109332, 0.189677, 0.349778, 0.669568", \
            "0.032065, 0.0532764, 0.0805714, 0.122232, 0.202199, 0.362093, 0.681777", \
            "0.035582, 0.0630136, 0.0984518, 0.149128, 0.228997, 0.387909, 0.706914", \
            "0.0352565, 0.0749227, 0.12542, 0.196873, 0.303723, 0.470771, 0.786314", \
            "0.0231825, 0.0760346, 0.143169, 0.237339, 0.376199, 0.591351, 0.926395", \
            "-0.0142338, 0.0561026, 0.145736, 0.271155, 0.454652, 0.7348, 1.16658" \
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
            "0.0164018, 0.0366932, 0.0721292, 0.137956, 0.264559, 0.517771, 1.0242", \
            "0.0230064, 0.0388337, 0.0721158, 0.13796, 0.264561, 0.517772, 1.0242", \
            "0.0316068, 0.0494724, 0.0777943, 0.138411, 0.264569, 0.517779, 1.0242", \
            "0.0452229, 0.0672294, 0.0984179, 0.151078, 0.266502, 0.517788, 1.02421", \
            "0.0774122, 0.108737, 0.148792, 0.21036, 0.311554, 0.532388, 1.02421", \
            "0.120565, 0.16422, 0.217439, 0.292019, 0.410834, 0.614301, 1.055", \
            "0.193172, 0.254397, 0.328685, 0.428432, 0.573414, 0.811912, 1.21979" \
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
            "0.0129446, 0.0299688, 0.0596338, 0.114747, 0.220751, 0.432766, 0.856802", \
            "0.0200986, 0.0329534, 0.0598162, 0.114757, 0.220754, 0.432769, 0.856803", \
            "0.0290179, 0.0451876, 0.0678475, 0.116508, 0.22077, 0.432777, 0.856808", \
            "0.0436749, 0.0644684, 0.0916291, 0.134035, 0.226003, 0.432794, 0.856812", \
            "0.0790988, 0.110237, 0.148046, 0.202046, 0.286931, 0.45974, 0.857541", \
            "0.127071, 0.171454, 0.223699, 0.293843, 0.398224, 0.569049, 0.91327", \
            "0.208892, 0.272351, 0.346808, 0.444283, 0.580844, 0.790707, 1.1333" \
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
            "0.0449955, 0.0472225, 0.049093, 0.0504056, 0.0512251, 0.0516968, 0.0519506", \
            "0.0468395, 0.0471384, 0.0481387, 0.0493952, 0.050483, 0.0512443, 0.0516992", \
            "0.0528423, 0.0512779, 0.0504384, 0.0503475, 0.0507425, 0.0512494, 0.0516467", \
            "0.0667302, 0.0632277, 0.0598792, 0.0569083, 0.0547655, 0.0534831, 0.0528148", \
            "0.111516, 0.105163, 0.0976863, 0.0890334, 0.0796393, 0.0706793, 0.0635675", \
            "0.188325, 0.179817, 0.168746, 0.154287, 0.136518, 0.116165, 0.096232", \
            "0.343707, 0.333005, 0.318286, 0.297286, 0.268469, 0.231565, 0.189247" \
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
            "-0.0140021, -0.0119709, -0.0104204, -0.00940178, -0.00879303, -0.00844915, -0.00826343", \
            "-0.0124243, -0.0118601, -0.0108949, -0.00991707, -0.00916461, -0.00866609, -0.00837927", \
            "-0.00672245, -0.00797467, -0.00855788, -0.00863996, -0.00849589, -0.00832119, -0.00820387", \
            "0.00703338, 0.00372245, 0.000607911, -0.00206793, -0.00413702, -0.00564305, -0.00665718", \
            "0.051813, 0.0457789, 0.0384326, 0.0297797, 0.0206099, 0.0119281, 0.00478363", \
            "0.128719, 0.120685, 0.109986, 0.0955805, 0.0775374, 0.0572725, 0.0377663", \
            "0.284268, 0.274247, 0.260201, 0.239772, 0.210918, 0.17317, 0.130665" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2;
      capacitance : 0.00566193;
      rise_capacitance : 0.00566108;
      fall_capacitance : 0.00566279;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (HVHDR_X8) {
    area : 112.896;
    switch_cell_type : coarse_grain;
    cell_leakage_power : -0.000107219;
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
      value : 0.000163384;
      when : "!G";
    }
    leakage_power () {
      value : -0.000377823;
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
            "0.171915, 0.175378, 0.185766, 0.203082, 0.23772, 0.341658, 0.514921", \
            "0.172888, 0.176332, 0.186668, 0.20391, 0.238432, 0.342154, 0.51525", \
            "0.176367, 0.179742, 0.189888, 0.206854, 0.240945, 0.343908, 0.516417", \
            "0.190083, 0.193193, 0.202607, 0.218524, 0.250951, 0.350903, 0.521069", \
            "0.229197, 0.233155, 0.244874, 0.263905, 0.300266, 0.398434, 0.553349", \
            "0.24386, 0.248583, 0.262657, 0.285786, 0.330804, 0.456508, 0.640495", \
            "0.246407, 0.251404, 0.26638, 0.29128, 0.340789, 0.485805, 0.712122" \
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
            "0.141827, 0.145276, 0.155625, 0.172894, 0.207473, 0.311344, 0.484575", \
            "0.14376, 0.14714, 0.157311, 0.17434, 0.208593, 0.312005, 0.484967", \
            "0.149739, 0.152965, 0.162708, 0.179129, 0.212456, 0.314366, 0.486374", \
            "0.169244, 0.172079, 0.180721, 0.195514, 0.22624, 0.323452, 0.491973", \
            "0.211064, 0.214833, 0.226048, 0.24442, 0.279971, 0.377721, 0.529078", \
            "0.23253, 0.236961, 0.25019, 0.272027, 0.314905, 0.436926, 0.619284", \
            "0.242097, 0.246941, 0.261442, 0.285506, 0.333248, 0.473237, 0.694244" \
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
            "0.330308, 0.337238, 0.358029, 0.392682, 0.461988, 0.66991, 1.01646", \
            "0.330297, 0.337227, 0.358019, 0.392673, 0.461982, 0.669906, 1.01646", \
            "0.332845, 0.339525, 0.359652, 0.393481, 0.462006, 0.66989, 1.01645", \
            "0.363438, 0.369348, 0.387243, 0.417578, 0.479861, 0.675203, 1.01644", \
            "0.553871, 0.557352, 0.568261, 0.587865, 0.63138, 0.784282, 1.07733", \
            "1.00996, 1.01146, 1.01604, 1.02396, 1.04064, 1.1194, 1.33028", \
            "1.98306, 1.98378, 1.98604, 1.9901, 1.99937, 2.03539, 2.11583" \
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
            "0.338489, 0.345417, 0.3662, 0.400842, 0.470134, 0.678042, 1.02459", \
            "0.339278, 0.346029, 0.366423, 0.400836, 0.470128, 0.678037, 1.02459", \
            "0.352315, 0.358438, 0.377029, 0.408655, 0.473754, 0.678026, 1.02458", \
            "0.401125, 0.406225, 0.42189, 0.448959, 0.506033, 0.691775, 1.0253", \
            "0.625112, 0.627722, 0.63607, 0.651634, 0.687983, 0.825573, 1.10472", \
            "1.10429, 1.1052, 1.10794, 1.11267, 1.12308, 1.18753, 1.38074", \
            "2.0906, 2.09136, 2.09358, 2.09709, 2.10397, 2.12924, 2.19358" \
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
            "-0.454609, -0.45461, -0.45461, -0.454612, -0.454613, -0.454609, -0.454597", \
            "-0.454606, -0.454607, -0.454608, -0.45461, -0.454613, -0.454611, -0.454602", \
            "-0.454611, -0.454611, -0.454609, -0.454607, -0.454607, -0.454606, -0.454601", \
            "-0.45461, -0.454611, -0.45461, -0.454608, -0.454605, -0.454603, -0.454599", \
            "-0.454611, -0.454611, -0.454612, -0.454612, -0.454608, -0.454605, -0.454603", \
            "-0.454613, -0.454614, -0.454615, -0.454615, -0.45461, -0.454607, -0.454605", \
            "-0.454612, -0.454612, -0.454612, -0.454613, -0.454611, -0.454608, -0.454606" \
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
            "0.454571, 0.454572, 0.454568, 0.45456, 0.454548, 0.454517, 0.454482", \
            "0.454575, 0.454574, 0.45457, 0.454564, 0.454553, 0.454531, 0.454494", \
            "0.454581, 0.454579, 0.454576, 0.454572, 0.454562, 0.45454, 0.454517", \
            "0.454585, 0.454585, 0.454582, 0.454579, 0.454575, 0.454564, 0.45454", \
            "0.454587, 0.454586, 0.454585, 0.454585, 0.454587, 0.454586, 0.45458", \
            "0.454584, 0.454583, 0.454582, 0.454581, 0.454584, 0.454588, 0.454591", \
            "0.454585, 0.454584, 0.454584, 0.454583, 0.454585, 0.454587, 0.454589" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      switch_pin : true;
      max_transition : 2;
      capacitance : 0.0368424;
      rise_capacitance : 0.0368429;
      fall_capacitance : 0.0368419;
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
