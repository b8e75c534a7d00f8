/* Written by iris-pincap (pincap lib, merged by pincap merge). Every capacitance
   comes from the project's own ngspice runs. Do not edit. */
library ("iris_pincap__ff") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.95;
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
  voltage_map ("KAPWR", 1.95);
  voltage_map ("LOWLVPWR", 1.95);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.95);
  voltage_map ("VPWR", 1.95);
  voltage_map ("VPWRIN", 1.95);
  operating_conditions ("ff_n40C_1v95") {
    process : 1.0;
    temperature : -40.0;
    voltage : 1.95;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ff_n40C_1v95";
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
      capacitance : 0.004309539987;
      rise_capacitance : 0.004309557055;
      fall_capacitance : 0.004309522919;
      rise_capacitance_range (0.004309557055, 0.004309557055);
      fall_capacitance_range (0.004309522919, 0.004309522919);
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
      capacitance : 0.002482446494;
      rise_capacitance : 0.002482466111;
      fall_capacitance : 0.002482426878;
      rise_capacitance_range (0.00166335607, 0.002482468675);
      fall_capacitance_range (0.001644344702, 0.002482464658);
    }
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002701854348;
      rise_capacitance : 0.002702149166;
      fall_capacitance : 0.00270155953;
      rise_capacitance_range (0.001786151838, 0.002721604016);
      fall_capacitance_range (0.001769758078, 0.002721597992);
    }
    pin ("S") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004929765331;
      rise_capacitance : 0.004935079487;
      fall_capacitance : 0.004924451175;
      rise_capacitance_range (0.004834064658, 0.005036094316);
      fall_capacitance_range (0.004830674915, 0.005018227434);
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
      capacitance : 0.00203926168;
      rise_capacitance : 0.002039253987;
      fall_capacitance : 0.002039269372;
      rise_capacitance_range (0.002039253987, 0.002039287179);
      fall_capacitance_range (0.002039269372, 0.002039289885);
    }
    pin ("TE_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004267916763;
      rise_capacitance : 0.004267938628;
      fall_capacitance : 0.004267894897;
      rise_capacitance_range (0.004180631051, 0.004355246205);
      fall_capacitance_range (0.004180551705, 0.004355238089);
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004490384615;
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
      capacitance : 0.002463006732;
      rise_capacitance : 0.002463011545;
      fall_capacitance : 0.00246300192;
      rise_capacitance_range (0.002463011545, 0.002463011545);
      fall_capacitance_range (0.00246300192, 0.00246300192);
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
      capacitance : 0.002523631421;
      rise_capacitance : 0.002523634623;
      fall_capacitance : 0.00252362822;
      rise_capacitance_range (0.001762330103, 0.002523634623);
      fall_capacitance_range (0.001830760249, 0.00252362822);
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002455038476;
      rise_capacitance : 0.002462466043;
      fall_capacitance : 0.002447610908;
      rise_capacitance_range (0.0022102423, 0.002462466043);
      fall_capacitance_range (0.002191128205, 0.002447610908);
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
