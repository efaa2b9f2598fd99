/* test input written for the Yosys mapping check: pins and storage groups of the six cells, no timing */
/* areas are the width times the height of each cell in the kit LEF */
library ("settle_mapping_test") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VNB", 0) ;
  voltage_map ("VPB", 1.8) ;
  voltage_map ("VPWR", 1.8) ;
  default_operating_conditions : "tt_025C_1v80" ;
  operating_conditions ("tt_025C_1v80") {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
    }
    pin ("D") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 28.7776 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "D" ;
      clear : "!RESET_B" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
    }
    pin ("D") {
      direction : input ;
    }
    pin ("RESET_B") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "(D&!SCE) | (SCD&SCE)" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
    }
    pin ("D") {
      direction : input ;
    }
    pin ("SCD") {
      direction : input ;
    }
    pin ("SCE") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30.0288 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "(D&DE) | (IQ&!DE)" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
    }
    pin ("D") {
      direction : input ;
    }
    pin ("DE") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    area : 15.0144 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    latch ("IQ", "IQ_N") {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin ("D") {
      direction : input ;
    }
    pin ("GATE") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell ("sky130_fd_sc_hd__dlclkp_1") {
    area : 17.5168 ;
    clock_gating_integrated_cell : "latch_posedge" ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L, L H : - : H, H - : - : N" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
      clock_gate_clock_pin : true ;
    }
    pin ("GATE") {
      direction : input ;
      clock_gate_enable_pin : true ;
    }
    pin ("M0") {
      direction : internal ;
      internal_node : "M0" ;
    }
    pin ("GCLK") {
      direction : output ;
      clock_gate_out_pin : true ;
      state_function : "CLK&M0" ;
    }
  }
}
