library (small_dlx_tt) {
  define (metastability_tau, cell, float) ;
  define (metastability_t0, cell, float) ;
  technology ("cmos") ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, "pf") ;
  nom_voltage : 1.8 ;
  nom_temperature : 25.0 ;
  nom_process : 1.0 ;
  default_operating_conditions : "tt" ;
  operating_conditions ("tt") {
    voltage : 1.8 ;
    process : 1.0 ;
    temperature : 25 ;
    tree_type : "balanced_tree" ;
  }
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1.0 ;
  lu_table_template (del_2_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  lu_table_template ("vio_2_2") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  voltage_map (VPWR, 1.8) ;
  voltage_map ("VGND", 0) ;
  cell ("small_dlx") {
    area : 15.0144 ;
    metastability_tau : 0.055 ;
    metastability_t0 : 0.0187 ;
    latch ("IQ", "IQ_N") {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin ("GATE") {
      direction : input ;
      clock : true ;
      capacitance : 0.0017 ;
    }
    pin ("D") {
      direction : input ;
      capacitance : 0.0018 ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "D" ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        cell_rise ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.3, 0.4, 1.3", "0.5, 0.6, 1.5") ;
        }
        cell_fall ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.28, 0.37, 1.1", "0.47, 0.55, 1.3") ;
        }
        rise_transition ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.02, 0.05, 1.2", "0.03, 0.06, 1.21") ;
        }
        fall_transition ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.017, 0.04, 0.72", "0.018, 0.041, 0.73") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.31, 0.42, 1.33", "0.52, 0.63, 1.54") ;
        }
        cell_fall ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.29, 0.38, 1.12", "0.48, 0.57, 1.33") ;
        }
        rise_transition ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.02, 0.05, 1.2", "0.03, 0.06, 1.21") ;
        }
        fall_transition ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.017, 0.04, 0.72", "0.018, 0.041, 0.73") ;
        }
      }
    }
  }
}
