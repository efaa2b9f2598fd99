/* A small library for the unit tests of src/liberty: comments of both kinds,
   attributes without semicolons, continuations, defines and quoted names. */
library (small_tt) {
  define (metastability_tau, cell, float) ;
  define(metastability_t0,cell,float);
  technology ("cmos") ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, "pf") ;
  // missing semicolons at line ends
  nom_voltage : 1.8
  nom_temperature : 25.0
  nom_process : 1.0 ;
  default_operating_conditions : "tt" ;
  operating_conditions ("tt") {
    voltage : 1.8 ;
    process : 1.0 ;
    temperature : 25 ;
    tree_type : "balanced_tree" ;
  }
  wire_load ("Small") {
    capacitance : 1.42e-05 ;
    fanout_length (1, 23.2746) ;
  }
  default_wire_load : "Small" ;
  default_wire_load_mode : top ;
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
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition ;
    variable_2 : normalized_voltage ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("0.01, 1.5") ;
    index_2 ("0, 1") ;
    values ("0, 0.0166", \
            "0, 2.5") ;
  }
  voltage_map (VPWR, 1.8) ;
  voltage_map ("VGND", 0) ;
  cell ("small_dff") {
    area : 20.0192 ;
    cell_leakage_power : 0.0084 ;
    leakage_power () {
      value : 0.0091 ;
      when : "CLK&D&!Q" ;
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.0018 ;
    }
    pin ("D") {
      direction : "input" ;
      clock : "false"
      capacitance : 0.0017 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("vio_2_2") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.01, 1.5") ;
          values ("0.05, 0.24", \
                  "-0.04, 0.11") ;
        }
        fall_constraint ("vio_2_2") {
          index_1 ("0.01, 1.5") ; index_2 ("0.01, 1.5") ;
          values ("0.10, 0.62", "-0.09, 0.40") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("1, 2, 3", "4, 5, 6") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.27, 0.33, 1.31", \
                  "0.52, 0.58, 1.56") ;
        }
        cell_fall ("del_2_3") {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.26, 0.30, 0.81", \
                  "0.50, 0.54, 1.05") ;
        }
      }
    }
  }
  cell (small_dlx) {
    area : 15.0144 ;
    latch (IQ, IQ_N) {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin (GATE) { direction : input ; clock : true ; }
    pin (D) { direction : input ; }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (del_2_3) {
          index_1 ("0.01, 1.5") ;
          index_2 ("0.0005, 0.01, 0.16") ;
          values ("0.3, 0.4, 1.3", "0.5, 0.6, 1.5") ;
        }
      }
    }
  }
}
