/* Written by iris-pincap (pincap lib, merged by pincap merge). Every capacitance
   comes from the project's own ngspice runs. Do not edit. */
library ("iris_pincap__tt") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  capacitive_load_unit (1, "pf");
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004248312921;
      rise_capacitance : 0.004248325842;
      fall_capacitance : 0.0042483;
      rise_capacitance_range (0.004248325842, 0.004248325842);
      fall_capacitance_range (0.0042483, 0.0042483);
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__mux2i_1") {
    area : 10.0096;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A0") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002442488078;
      rise_capacitance : 0.002442524438;
      fall_capacitance : 0.002442451717;
      rise_capacitance_range (0.001643583333, 0.00244252887);
      fall_capacitance_range (0.001624002248, 0.002442474501);
    }
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002661788319;
      rise_capacitance : 0.002662196083;
      fall_capacitance : 0.002661380556;
      rise_capacitance_range (0.001766972222, 0.002681476591);
      fall_capacitance_range (0.001750026686, 0.002681414387);
    }
    pin ("S") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004854848041;
      rise_capacitance : 0.004861447222;
      fall_capacitance : 0.004848248861;
      rise_capacitance_range (0.004761908895, 0.004960985549);
      fall_capacitance_range (0.004758127778, 0.004938369943);
    }
    pin ("Y") {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 11.2608;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002004691811;
      rise_capacitance : 0.002004697367;
      fall_capacitance : 0.002004686256;
      rise_capacitance_range (0.002004697367, 0.002004708189);
      fall_capacitance_range (0.002004674855, 0.002004686256);
    }
    pin ("TE_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004220296293;
      rise_capacitance : 0.004220322682;
      fall_capacitance : 0.004220269904;
      rise_capacitance_range (0.004134122512, 0.004306522851);
      fall_capacitance_range (0.004134036546, 0.004306503262);
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004698315278;
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002423047891;
      rise_capacitance : 0.002423047891;
      fall_capacitance : 0.002423047891;
      rise_capacitance_range (0.002423047891, 0.002423047891);
      fall_capacitance_range (0.002423047891, 0.002423047891);
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002483690607;
      rise_capacitance : 0.0024837;
      fall_capacitance : 0.002483681215;
      rise_capacitance_range (0.001751323261, 0.0024837);
      fall_capacitance_range (0.001818093645, 0.002483681215);
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002416945903;
      rise_capacitance : 0.002426379896;
      fall_capacitance : 0.002407511911;
      rise_capacitance_range (0.002180297882, 0.002426379896);
      fall_capacitance_range (0.002159792326, 0.002407511911);
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
