library (small) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  leakage_power_unit : "1nW" ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.2") ;
    index_2 ("0.001, 0.01") ;
  }
  lu_table_template (swapped_2x2) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.001, 0.01") ;
    index_2 ("0.01, 0.2") ;
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.2") ;
    index_2 ("0.01, 0.2") ;
  }
  /* a comment */
  cell (hb_inv_x2) {
    area : 9.6768 ;
    cell_leakage_power : 0.5 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          values ("0.010, 0.030", \
                  "0.050, 0.070") ;
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04") ;
        }
        cell_fall (swapped_2x2) {
          values ("0.010, 0.050", "0.030, 0.070") ;
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04") ;
        }
      }
    }
  }
  cell (hb_dff_c2mos_x1) {
    area : 48.384 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0015 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.030", "0.040, 0.050") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.025, 0.035", "0.045, 0.055") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("-0.010, -0.010", "-0.010, -0.010") ;
        }
        fall_constraint (constraint_2x2) {
          values ("-0.020, -0.020", "-0.020, -0.020") ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.003 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        cell_rise (delay_2x2) {
          values ("0.100, 0.120", "0.140, 0.160") ;
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04") ;
        }
        cell_fall (delay_2x2) {
          values ("0.090, 0.110", "0.130, 0.150") ;
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04") ;
        }
      }
    }
  }
}
