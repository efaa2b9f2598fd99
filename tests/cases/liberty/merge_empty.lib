library (empty_tt) {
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
}
