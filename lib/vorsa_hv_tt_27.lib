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
  voltage_map (VDDR, 3.3);
  operating_conditions (tt_27) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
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
        cell_rise (delay_9x8_1) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.5, 2" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.024073, 0.0280801, 0.0358935, 0.0509864, 0.0802058, 0.165971, 0.378782, 0.732908", \
            "0.0327299, 0.0375816, 0.0454926, 0.0600434, 0.0890305, 0.174908, 0.38791, 0.742162", \
            "0.0425128, 0.0485746, 0.0591063, 0.0768187, 0.105672, 0.190873, 0.403604, 0.757818", \
            "0.0580866, 0.0659627, 0.0794778, 0.101878, 0.138442, 0.22493, 0.436308, 0.789806", \
            "0.0770918, 0.0870423, 0.104005, 0.131756, 0.176125, 0.27775, 0.487467, 0.83936", \
            "0.103651, 0.116189, 0.137588, 0.172362, 0.22712, 0.349983, 0.575682, 0.924696", \
            "0.14025, 0.155912, 0.182635, 0.22605, 0.293988, 0.44296, 0.712131, 1.06534", \
            "0.181222, 0.199867, 0.231754, 0.283582, 0.36461, 0.540669, 0.851441, 1.24461", \
            "0.219346, 0.240425, 0.276517, 0.335298, 0.427203, 0.626265, 0.972413, 1.40933" \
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
            "0.0227355, 0.0263586, 0.0333885, 0.0469377, 0.0732028, 0.150509, 0.342597, 0.662343", \
            "0.0282604, 0.0328772, 0.0409392, 0.0541314, 0.0802232, 0.157558, 0.349668, 0.669472", \
            "0.032065, 0.0380993, 0.0485772, 0.0658763, 0.0934773, 0.170204, 0.361992, 0.681545", \
            "0.035582, 0.0434046, 0.0569696, 0.079368, 0.115479, 0.197385, 0.387847, 0.706682", \
            "0.0366395, 0.0464824, 0.0633606, 0.0911941, 0.135675, 0.23597, 0.42857, 0.745825", \
            "0.033575, 0.0458381, 0.0669287, 0.101577, 0.156573, 0.279238, 0.499412, 0.813629", \
            "0.0231825, 0.0383454, 0.0644244, 0.107225, 0.174995, 0.324787, 0.59134, 0.926378", \
            "0.00577047, 0.0236694, 0.0545201, 0.105218, 0.185421, 0.361964, 0.672722, 1.06096", \
            "-0.0142338, 0.00587738, 0.040602, 0.0977371, 0.188182, 0.386939, 0.734785, 1.16655" \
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
            "0.0164018, 0.0214971, 0.0316311, 0.0518806, 0.092391, 0.213942, 0.517836, 1.02434", \
            "0.0230064, 0.0264942, 0.034521, 0.0524988, 0.0923889, 0.213943, 0.517845, 1.02435", \
            "0.0316068, 0.0366727, 0.0458992, 0.0609529, 0.0956801, 0.213937, 0.517849, 1.02434", \
            "0.0452229, 0.0513152, 0.0621897, 0.0814217, 0.113725, 0.21883, 0.517836, 1.02436", \
            "0.062329, 0.0700182, 0.0831761, 0.105439, 0.143634, 0.241612, 0.519522, 1.02435", \
            "0.0867267, 0.096674, 0.113464, 0.140651, 0.184585, 0.292494, 0.545412, 1.0248", \
            "0.120565, 0.133267, 0.15476, 0.189101, 0.242405, 0.365436, 0.614425, 1.05525", \
            "0.158214, 0.173719, 0.200018, 0.241839, 0.305806, 0.445611, 0.717332, 1.12844", \
            "0.193172, 0.210906, 0.241144, 0.289376, 0.362815, 0.519441, 0.812001, 1.22009" \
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
            "0.0129446, 0.0172366, 0.0257333, 0.0426838, 0.0766, 0.178385, 0.432859, 0.856952", \
            "0.0200986, 0.0233105, 0.029526, 0.0440315, 0.0765911, 0.17838, 0.432877, 0.856956", \
            "0.0290179, 0.0335397, 0.0415175, 0.0548071, 0.0820337, 0.178388, 0.432865, 0.857022", \
            "0.0436749, 0.0497999, 0.0598732, 0.0768906, 0.105256, 0.187669, 0.432874, 0.857025", \
            "0.0625218, 0.0702554, 0.0830888, 0.103934, 0.137534, 0.218263, 0.439479, 0.856971", \
            "0.0894412, 0.0994907, 0.116293, 0.142756, 0.183715, 0.277629, 0.477855, 0.862895", \
            "0.127071, 0.140258, 0.162017, 0.196129, 0.247605, 0.359046, 0.569199, 0.91348", \
            "0.169401, 0.185662, 0.212531, 0.254552, 0.31743, 0.449129, 0.686013, 1.01343", \
            "0.208892, 0.227638, 0.258834, 0.307635, 0.380468, 0.530824, 0.790816, 1.13362" \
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
            "0.0449955, 0.0456777, 0.0467819, 0.0482309, 0.0496444, 0.0509393, 0.0516114, 0.0518503", \
            "0.0468395, 0.0468315, 0.047002, 0.0475802, 0.0486212, 0.0501066, 0.051122, 0.0515616", \
            "0.0528423, 0.0522952, 0.0515488, 0.050754, 0.0503188, 0.0505659, 0.0511193, 0.051508", \
            "0.0667302, 0.0656442, 0.0639211, 0.0615319, 0.0586668, 0.0553591, 0.0533627, 0.0525133", \
            "0.0888497, 0.0873071, 0.0847246, 0.0807974, 0.0755688, 0.0675256, 0.0605457, 0.0567663", \
            "0.126764, 0.124796, 0.121369, 0.115835, 0.107798, 0.0938021, 0.078546, 0.0687486", \
            "0.188325, 0.18595, 0.18173, 0.17465, 0.16366, 0.142617, 0.116165, 0.0961564", \
            "0.265866, 0.263163, 0.258308, 0.249997, 0.236606, 0.209063, 0.17133, 0.139484", \
            "0.343707, 0.340768, 0.335454, 0.326259, 0.311155, 0.278701, 0.231579, 0.189241" \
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
            "-0.0140021, -0.0133538, -0.0123537, -0.0111236, -0.00997417, -0.00894947, -0.00844687, -0.00826425", \
            "-0.0124243, -0.0123233, -0.0120256, -0.0113975, -0.0105113, -0.00937252, -0.00867259, -0.00838605", \
            "-0.00672245, -0.00718044, -0.00777768, -0.00834796, -0.00863381, -0.00855065, -0.00831799, -0.00821865", \
            "0.00703338, 0.00602521, 0.00439033, 0.00211797, -0.000476044, -0.00353269, -0.00562706, -0.00664525", \
            "0.0291404, 0.0276902, 0.0252216, 0.0213949, 0.0162314, 0.00852735, 0.0018003, -0.00196598", \
            "0.0670809, 0.0652327, 0.0619768, 0.0566278, 0.0486474, 0.034642, 0.0198305, 0.0103325", \
            "0.128719, 0.126497, 0.122507, 0.115725, 0.104975, 0.0837206, 0.0572907, 0.0378376", \
            "0.206352, 0.203832, 0.199263, 0.191348, 0.178391, 0.150892, 0.112509, 0.0810419", \
            "0.284268, 0.281538, 0.276558, 0.267839, 0.253315, 0.221274, 0.17318, 0.130709" \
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
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.04, 0.1" \
          );
          values ( \
            "0.171915, 0.175378, 0.182303, 0.196157, 0.223871, 0.307015, 0.514924", \
            "0.172888, 0.176332, 0.183222, 0.197011, 0.224619, 0.307559, 0.515254", \
            "0.176367, 0.179742, 0.186503, 0.20006, 0.227287, 0.309508, 0.516425", \
            "0.190083, 0.193193, 0.199464, 0.212124, 0.237895, 0.317283, 0.52108", \
            "0.229197, 0.233155, 0.240993, 0.256365, 0.285977, 0.367283, 0.553359", \
            "0.24386, 0.248583, 0.257982, 0.276584, 0.312993, 0.416079, 0.640502", \
            "0.246407, 0.251404, 0.261391, 0.28133, 0.321039, 0.438154, 0.712121" \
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
            "0.141827, 0.145276, 0.152175, 0.165984, 0.19364, 0.276709, 0.484562", \
            "0.14376, 0.14714, 0.153916, 0.167518, 0.194868, 0.27748, 0.484982", \
            "0.149739, 0.152965, 0.15945, 0.172536, 0.199063, 0.280201, 0.486395", \
            "0.169244, 0.172079, 0.177812, 0.189539, 0.213792, 0.290498, 0.491978", \
            "0.211064, 0.214833, 0.222324, 0.237119, 0.265942, 0.346515, 0.529094", \
            "0.23253, 0.236961, 0.245791, 0.263324, 0.297882, 0.397365, 0.619292", \
            "0.242097, 0.246941, 0.256614, 0.275896, 0.314214, 0.427136, 0.694248" \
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
            "0.330308, 0.337238, 0.351099, 0.37882, 0.434258, 0.600571, 1.01638", \
            "0.330297, 0.337227, 0.351089, 0.378811, 0.434258, 0.600573, 1.01639", \
            "0.332845, 0.339525, 0.352929, 0.379908, 0.434473, 0.600574, 1.01639", \
            "0.363438, 0.369348, 0.381243, 0.405376, 0.454722, 0.608986, 1.0164", \
            "0.553871, 0.557352, 0.56455, 0.579827, 0.613368, 0.730519, 1.0773", \
            "1.00996, 1.01146, 1.01449, 1.02075, 1.03385, 1.0875, 1.33026", \
            "1.98306, 1.98378, 1.98527, 1.98843, 1.99548, 2.02216, 2.11583" \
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
            "0.338489, 0.345417, 0.359272, 0.386985, 0.44241, 0.608719, 1.02449", \
            "0.339278, 0.346029, 0.359602, 0.387015, 0.442408, 0.608707, 1.02454", \
            "0.352315, 0.358438, 0.370798, 0.395916, 0.447458, 0.608881, 1.02451", \
            "0.401125, 0.406225, 0.41661, 0.437994, 0.482799, 0.628083, 1.02527", \
            "0.625112, 0.627722, 0.633195, 0.645171, 0.672684, 0.776067, 1.10468", \
            "1.10429, 1.1052, 1.10702, 1.11075, 1.11875, 1.16017, 1.38073", \
            "2.0906, 2.09136, 2.09285, 2.0957, 2.10119, 2.11978, 2.19359" \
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
            "-0.454609, -0.45461, -0.45461, -0.454611, -0.454612, -0.454603, -0.454575", \
            "-0.454606, -0.454607, -0.454608, -0.454609, -0.454612, -0.454603, -0.454586", \
            "-0.454611, -0.454611, -0.454609, -0.454607, -0.454605, -0.454603, -0.454592", \
            "-0.45461, -0.454611, -0.45461, -0.454609, -0.454606, -0.454604, -0.454597", \
            "-0.454611, -0.454611, -0.454612, -0.454612, -0.454609, -0.454606, -0.4546", \
            "-0.454613, -0.454614, -0.454614, -0.454616, -0.454611, -0.454608, -0.454603", \
            "-0.454612, -0.454612, -0.454612, -0.454613, -0.454612, -0.454609, -0.454605" \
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
            "0.454571, 0.454572, 0.45457, 0.454562, 0.454549, 0.454521, 0.45447", \
            "0.454575, 0.454574, 0.454572, 0.454566, 0.454556, 0.454552, 0.454503", \
            "0.454581, 0.454579, 0.454577, 0.454573, 0.454566, 0.454543, 0.454567", \
            "0.454585, 0.454585, 0.454583, 0.45458, 0.454576, 0.454568, 0.454514", \
            "0.454587, 0.454586, 0.454585, 0.454584, 0.454587, 0.454587, 0.454575", \
            "0.454584, 0.454583, 0.454582, 0.454581, 0.454583, 0.454587, 0.454588", \
            "0.454585, 0.454584, 0.454584, 0.454583, 0.454584, 0.454587, 0.45459" \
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
  cell (HVSWDRV) {
    area : 70.9632;
    cell_leakage_power : 4.1344;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 2.68276;
      when : "!EN&!FB";
    }
    leakage_power () {
      value : 3.39504;
      when : "!EN&FB";
    }
    leakage_power () {
      value : 4.87379;
      when : "EN&!FB";
    }
    leakage_power () {
      value : 5.58599;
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
            "0.0202182, 0.0222327, 0.0262222, 0.0340236, 0.0472424, 0.0610565, 0.0837164, 0.128527", \
            "0.0275555, 0.0303489, 0.0354002, 0.0437579, 0.0564195, 0.0700232, 0.0925864, 0.137405", \
            "0.036053, 0.0396275, 0.0459637, 0.0568182, 0.0727714, 0.087127, 0.109145, 0.153498", \
            "0.0496708, 0.0543719, 0.0626902, 0.076654, 0.096886, 0.115479, 0.142579, 0.188082", \
            "0.0664802, 0.0724504, 0.0829571, 0.100555, 0.125695, 0.148428, 0.181257, 0.237073", \
            "0.0902649, 0.0977986, 0.111063, 0.133301, 0.164873, 0.193172, 0.233442, 0.300771", \
            "0.123626, 0.133008, 0.149558, 0.177333, 0.216769, 0.252001, 0.301856, 0.383994", \
            "0.161499, 0.172633, 0.192343, 0.225461, 0.272546, 0.314616, 0.374039, 0.471416", \
            "0.197097, 0.209648, 0.231914, 0.269419, 0.322808, 0.370529, 0.437931, 0.548181" \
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
            "0.0191387, 0.0209689, 0.0245832, 0.031612, 0.0434859, 0.0559057, 0.0762807, 0.116638", \
            "0.0230947, 0.0258642, 0.0307135, 0.0390101, 0.0507644, 0.0630108, 0.0832959, 0.123626", \
            "0.0255437, 0.0290718, 0.0354018, 0.0462204, 0.0618667, 0.0760881, 0.0965079, 0.136403", \
            "0.0270824, 0.0317641, 0.0400036, 0.0540516, 0.0743159, 0.0928038, 0.119458, 0.16404", \
            "0.0260528, 0.0318985, 0.0422625, 0.0598101, 0.0850208, 0.107867, 0.140705, 0.195804", \
            "0.0204336, 0.0277292, 0.0406688, 0.0625775, 0.0939713, 0.122331, 0.162844, 0.230294", \
            "0.00705117, 0.0160232, 0.0320209, 0.0590905, 0.0979202, 0.132921, 0.182777, 0.265409", \
            "-0.0132013, -0.00261347, 0.0162465, 0.0482657, 0.0942412, 0.135693, 0.194692, 0.292193", \
            "-0.0355074, -0.023631, -0.00244923, 0.0335727, 0.0854021, 0.132144, 0.19868, 0.308518" \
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
            "0.012128, 0.0142608, 0.019375, 0.0295434, 0.0473169, 0.0663548, 0.098029, 0.161409", \
            "0.0194946, 0.0218226, 0.025007, 0.0328284, 0.0483283, 0.0662559, 0.0980804, 0.161553", \
            "0.0265551, 0.029347, 0.0344839, 0.0439769, 0.0572997, 0.0728323, 0.100822, 0.161511", \
            "0.0386111, 0.0423924, 0.0488598, 0.0599416, 0.0772052, 0.0937028, 0.118145, 0.171514", \
            "0.0541426, 0.0587463, 0.0669247, 0.0806402, 0.100636, 0.119592, 0.148538, 0.199187", \
            "0.0760846, 0.0821201, 0.0926941, 0.110232, 0.13492, 0.157214, 0.19019, 0.249136", \
            "0.106908, 0.114627, 0.128171, 0.150626, 0.181933, 0.20958, 0.24889, 0.315661", \
            "0.14172, 0.151032, 0.16749, 0.194912, 0.233102, 0.266604, 0.313427, 0.390378", \
            "0.174442, 0.184969, 0.203723, 0.235291, 0.279298, 0.317865, 0.371464, 0.458342" \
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
            "0.00958089, 0.0113691, 0.0154639, 0.024011, 0.0389006, 0.0548715, 0.081458, 0.134668", \
            "0.016363, 0.018438, 0.0222626, 0.0282308, 0.0406825, 0.0553473, 0.0813801, 0.134695", \
            "0.0241863, 0.0269994, 0.031804, 0.0399355, 0.0520921, 0.0640599, 0.086288, 0.135475", \
            "0.0373941, 0.0411524, 0.0474158, 0.0579905, 0.0733462, 0.0875103, 0.108783, 0.150177", \
            "0.0542189, 0.0591244, 0.0672815, 0.080762, 0.0996112, 0.116683, 0.141878, 0.185808", \
            "0.0785579, 0.0849044, 0.0956358, 0.113211, 0.137373, 0.158585, 0.188814, 0.240269", \
            "0.11298, 0.121149, 0.135194, 0.158013, 0.189211, 0.216242, 0.25383, 0.315339", \
            "0.152126, 0.162105, 0.179426, 0.207585, 0.246028, 0.279204, 0.324935, 0.39824", \
            "0.188918, 0.200382, 0.220397, 0.253067, 0.297718, 0.336242, 0.389086, 0.47305" \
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
            "0.165738, 0.167174, 0.16987, 0.174265, 0.179408, 0.182787, 0.186051, 0.189763", \
            "0.176286, 0.175939, 0.175677, 0.176105, 0.177708, 0.179615, 0.182196, 0.185562", \
            "0.202429, 0.200871, 0.198396, 0.195042, 0.191743, 0.18996, 0.18868, 0.188639", \
            "0.260037, 0.25738, 0.253284, 0.245301, 0.23632, 0.22949, 0.222198, 0.212866", \
            "0.350219, 0.346567, 0.340664, 0.329201, 0.314691, 0.302943, 0.288426, 0.269164", \
            "0.503466, 0.498933, 0.490684, 0.477098, 0.456269, 0.43885, 0.416644, 0.384163", \
            "0.751239, 0.746486, 0.735971, 0.718583, 0.692933, 0.670451, 0.637939, 0.589672", \
            "1.06326, 1.05658, 1.04537, 1.02603, 0.995439, 0.96841, 0.929053, 0.866597", \
            "1.37551, 1.36835, 1.35618, 1.33437, 1.30129, 1.27039, 1.22572, 1.15343" \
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
            "-0.0654275, -0.0639454, -0.0612945, -0.0572007, -0.0527041, -0.0498773, -0.0472298, -0.0453838", \
            "-0.0563347, -0.0563649, -0.0561546, -0.0551678, -0.0531302, -0.0512623, -0.0490279, -0.0464904", \
            "-0.0312458, -0.0325501, -0.0346362, -0.0373925, -0.0398282, -0.0409534, -0.0416069, -0.0417276", \
            "0.0259642, 0.0234683, 0.0191178, 0.012173, 0.00356574, -0.00274076, -0.00966029, -0.017402", \
            "0.116041, 0.112657, 0.106548, 0.0962269, 0.0821005, 0.0704839, 0.0561342, 0.0375951", \
            "0.269357, 0.265137, 0.257416, 0.243948, 0.224458, 0.207331, 0.184457, 0.151036", \
            "0.517342, 0.512359, 0.503125, 0.486703, 0.462181, 0.439157, 0.407726, 0.35905", \
            "0.828987, 0.823397, 0.812969, 0.794219, 0.765099, 0.738519, 0.700236, 0.638248", \
            "1.14144, 1.13543, 1.12416, 1.10313, 1.0718, 1.04226, 0.999102, 0.927551" \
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
            "0.516423, 0.52987, 0.552986, 0.592692, 0.653612, 0.713324, 0.80733, 0.988139", \
            "0.524871, 0.538317, 0.561433, 0.601144, 0.662062, 0.721746, 0.815696, 0.996519", \
            "0.540337, 0.553784, 0.576903, 0.616617, 0.677538, 0.737222, 0.83116, 1.0119", \
            "0.572209, 0.585669, 0.608793, 0.648516, 0.709437, 0.769111, 0.86305, 1.04366", \
            "0.6174, 0.630862, 0.653986, 0.693708, 0.754624, 0.814289, 0.908244, 1.08897", \
            "0.683069, 0.696531, 0.719661, 0.759377, 0.820276, 0.879921, 0.973859, 1.1546", \
            "0.770914, 0.784395, 0.80755, 0.84728, 0.908244, 0.967927, 1.06188, 1.24258", \
            "0.867055, 0.880555, 0.903731, 0.943471, 1.00437, 1.06401, 1.15793, 1.33863", \
            "0.953593, 0.967128, 0.990371, 1.03018, 1.09117, 1.15086, 1.24483, 1.42553" \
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
            "0.635511, 0.651239, 0.678208, 0.723651, 0.791248, 0.85562, 0.953188, 1.13053", \
            "0.642244, 0.657968, 0.684938, 0.730386, 0.797973, 0.86232, 0.959856, 1.1372", \
            "0.654196, 0.669924, 0.696896, 0.742348, 0.809937, 0.87428, 0.971787, 1.14905", \
            "0.677221, 0.692944, 0.719919, 0.765375, 0.832965, 0.8973, 0.994778, 1.17189", \
            "0.706613, 0.722352, 0.749314, 0.794765, 0.862347, 0.926663, 1.02416, 1.20145", \
            "0.744303, 0.760033, 0.787018, 0.832462, 0.900012, 0.964307, 1.06178, 1.23904", \
            "0.788532, 0.804268, 0.83126, 0.87676, 0.944405, 1.00873, 1.10621, 1.28346", \
            "0.831307, 0.84705, 0.874025, 0.919471, 0.987011, 1.05128, 1.14874, 1.32602", \
            "0.864788, 0.880552, 0.90758, 0.953087, 1.0207, 1.08505, 1.18261, 1.35998" \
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
            "0.0610086, 0.0725306, 0.0937786, 0.134108, 0.201738, 0.273164, 0.39325, 0.638618", \
            "0.0610438, 0.0725621, 0.0937995, 0.134108, 0.201743, 0.273164, 0.393255, 0.638621", \
            "0.0611999, 0.0726971, 0.0938937, 0.134171, 0.201751, 0.27317, 0.39325, 0.638621", \
            "0.0613745, 0.0728671, 0.0940247, 0.134273, 0.201798, 0.273178, 0.393258, 0.638619", \
            "0.0613854, 0.0728514, 0.0940164, 0.134285, 0.201806, 0.273196, 0.393268, 0.638627", \
            "0.061454, 0.0729461, 0.0940702, 0.134344, 0.201861, 0.273244, 0.393294, 0.63862", \
            "0.0617272, 0.073228, 0.0943467, 0.134645, 0.202213, 0.273573, 0.393573, 0.638775", \
            "0.0620488, 0.073561, 0.0946625, 0.134908, 0.202403, 0.273743, 0.39375, 0.638966", \
            "0.0626965, 0.0741809, 0.0953662, 0.135511, 0.203035, 0.274323, 0.394195, 0.63921" \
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
            "0.084319, 0.0973015, 0.119698, 0.158495, 0.219775, 0.281831, 0.381738, 0.578948", \
            "0.0843488, 0.0973251, 0.119712, 0.158498, 0.219778, 0.281835, 0.381737, 0.578948", \
            "0.084428, 0.0974137, 0.119769, 0.158545, 0.219791, 0.281834, 0.381739, 0.578984", \
            "0.0845966, 0.0975186, 0.11986, 0.158619, 0.219836, 0.281848, 0.381743, 0.578953", \
            "0.0845191, 0.0975433, 0.119881, 0.158614, 0.219861, 0.281852, 0.381752, 0.578959", \
            "0.0846354, 0.0975474, 0.119914, 0.158655, 0.219865, 0.281885, 0.38178, 0.578991", \
            "0.0848191, 0.097668, 0.120167, 0.159006, 0.220271, 0.282288, 0.382108, 0.579219", \
            "0.0850001, 0.0980304, 0.120351, 0.159112, 0.220383, 0.282402, 0.38233, 0.57959", \
            "0.0857074, 0.098705, 0.121059, 0.159857, 0.22115, 0.283215, 0.383097, 0.580125" \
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
            "0.192138, 0.188701, 0.184254, 0.180107, 0.17759, 0.176387, 0.175686, 0.175204", \
            "0.19145, 0.188011, 0.183565, 0.179526, 0.176774, 0.175801, 0.174963, 0.174497", \
            "0.191773, 0.188339, 0.183772, 0.179734, 0.177224, 0.175992, 0.175401, 0.174805", \
            "0.194614, 0.191053, 0.18661, 0.182697, 0.180059, 0.178953, 0.178248, 0.177628", \
            "0.20108, 0.197642, 0.193198, 0.189155, 0.186631, 0.185509, 0.184787, 0.184218", \
            "0.215191, 0.211623, 0.207292, 0.203226, 0.200409, 0.199374, 0.19861, 0.198147", \
            "0.241152, 0.237683, 0.233152, 0.229017, 0.226237, 0.225002, 0.224022, 0.223464", \
            "0.276361, 0.272864, 0.268302, 0.264068, 0.261167, 0.259836, 0.258756, 0.258242", \
            "0.313399, 0.309847, 0.30518, 0.30079, 0.297719, 0.296268, 0.295322, 0.294579" \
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
            "0.202951, 0.198815, 0.192523, 0.184405, 0.177013, 0.173023, 0.169379, 0.165764", \
            "0.202621, 0.198483, 0.192192, 0.184069, 0.176669, 0.172677, 0.169016, 0.16528", \
            "0.203301, 0.199163, 0.192871, 0.184747, 0.177349, 0.173351, 0.169679, 0.165932", \
            "0.206474, 0.202336, 0.196044, 0.187919, 0.180517, 0.176513, 0.172844, 0.169039", \
            "0.213529, 0.20939, 0.203098, 0.194971, 0.18756, 0.18354, 0.179879, 0.176186", \
            "0.228416, 0.224277, 0.217982, 0.209847, 0.202412, 0.198365, 0.194663, 0.190935", \
            "0.255797, 0.251648, 0.245329, 0.237149, 0.229645, 0.225539, 0.221769, 0.217967", \
            "0.292428, 0.288263, 0.281917, 0.273809, 0.266089, 0.261904, 0.258175, 0.254164", \
            "0.330917, 0.326716, 0.320181, 0.311833, 0.304078, 0.299776, 0.295925, 0.291797" \
          );
        }
      }
    }
    pin (EN) {
      direction : input;
      max_transition : 2;
      capacitance : 0.0220458;
      rise_capacitance : 0.0220454;
      fall_capacitance : 0.0220462;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (FB) {
      direction : input;
      max_transition : 2;
      capacitance : 0.00348699;
      rise_capacitance : 0.00348668;
      fall_capacitance : 0.00348729;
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
