library (small_dff_tt) {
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
  /* one cell, as the characteriser writes it */
  cell ("small_dff") {
    area : 20.0192 ;
    metastability_tau : 0.061 ;
    metastability_t0 : 0.0213 ;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin ("CLK") {
      direction : input ;
      clock : true ;
      capacitance : 0.0018 ;
    }
    pin ("D") {
      direction : input ;
      capacitance : 0.0017 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("vio_2_2") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.01, 1.5") ;
          values ("0.05, 0.24", "-0.04, 0.11") ;
        }
        fall_constraint ("vio_2_2") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.01, 1.5") ;
          values ("0.1, 0.62", "-0.09, 0.4") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.27, 0.33, 1.31", "0.52, 0.58, 1.56") ;
        }
        cell_fall ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.26, 0.3, 0.81", "0.5, 0.54, 1.05") ;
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
