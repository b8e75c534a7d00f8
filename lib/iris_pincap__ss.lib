/* Written by iris-pincap (pincap lib, merged by pincap merge). Every capacitance
   comes from the project's own ngspice runs. Do not edit. */
library ("iris_pincap__ss") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.6;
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
  voltage_map ("VPWR", 1.6);
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.6);
  voltage_map ("LOWLVPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWRIN", 1.6);
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_1v60";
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
      capacitance : 0.004164011457;
      rise_capacitance : 0.004164016663;
      fall_capacitance : 0.00416400625;
      rise_capacitance_range (0.004164016663, 0.004164016663);
      fall_capacitance_range (0.00416400625, 0.00416400625);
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
      capacitance : 0.002391172353;
      rise_capacitance : 0.002391190147;
      fall_capacitance : 0.00239115456;
      rise_capacitance_range (0.001619389902, 0.0023912125);
      fall_capacitance_range (0.001601066348, 0.002391186054);
    }
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002610936171;
      rise_capacitance : 0.00261138413;
      fall_capacitance : 0.002610488212;
      rise_capacitance_range (0.001742889902, 0.002631063456);
      fall_capacitance_range (0.001727107696, 0.002631059609);
    }
    pin ("S") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004757900601;
      rise_capacitance : 0.004765151935;
      fall_capacitance : 0.004750649266;
      rise_capacitance_range (0.004667192304, 0.004863111566);
      fall_capacitance_range (0.004663411054, 0.004837887478);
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
      capacitance : 0.00196084375;
      rise_capacitance : 0.00196084375;
      fall_capacitance : 0.00196084375;
      rise_capacitance_range (0.0019608375, 0.00196084375);
      fall_capacitance_range (0.00196084375, 0.00196084375);
    }
    pin ("TE_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004148640121;
      rise_capacitance : 0.004148651789;
      fall_capacitance : 0.004148628453;
      rise_capacitance_range (0.00406255625, 0.004234747329);
      fall_capacitance_range (0.004062553328, 0.004234703579);
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004913834375;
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
      capacitance : 0.002371744035;
      rise_capacitance : 0.002371748297;
      fall_capacitance : 0.002371739774;
      rise_capacitance_range (0.002371748297, 0.002371748297);
      fall_capacitance_range (0.002371739774, 0.002371739774);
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
      capacitance : 0.002432388321;
      rise_capacitance : 0.002432397696;
      fall_capacitance : 0.002432378946;
      rise_capacitance_range (0.001732328608, 0.002432397696);
      fall_capacitance_range (0.001797915786, 0.002432378946);
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002367845071;
      rise_capacitance : 0.002378689804;
      fall_capacitance : 0.002357000339;
      rise_capacitance_range (0.00213824375, 0.002378689804);
      fall_capacitance_range (0.002117121054, 0.002357000339);
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
