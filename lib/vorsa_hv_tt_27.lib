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
