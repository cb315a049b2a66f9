library (slow_select) {
	delay_model : table_lookup;
	time_unit : 1ns;
	capacitive_load_unit (1.0, pf);
	voltage_unit : 1V;
	current_unit : 1uA;
	leakage_power_unit : 1pW;
	voltage_map (VDD, 1.2);
	voltage_map (VSS, 0.0);
	slew_upper_threshold_pct_rise : 80.0;
	slew_lower_threshold_pct_rise : 20.0;
	slew_lower_threshold_pct_fall : 20.0;
	slew_upper_threshold_pct_fall : 80.0;
	input_threshold_pct_fall : 50.0;
	input_threshold_pct_rise : 50.0;
	output_threshold_pct_rise : 50.0;
	output_threshold_pct_fall : 50.0;
	lu_table_template (delay_2x2) {
		variable_1 : input_net_transition;
		variable_2 : total_output_net_capacitance;
		index_1 ("0.01, 0.5");
		index_2 ("0.001, 0.1");
	}
	cell (inv_x1) {
		area : 7.2576;
		pg_pin (VDD) {
			voltage_name : VDD;
			pg_type : primary_power;
		}
		pg_pin (VSS) {
			voltage_name : VSS;
			pg_type : primary_ground;
		}
		pin (A) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.0032;
			direction : input;
			max_transition : 0.5;
		}
		pin (Y) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			direction : output;
			function : "!A";
			max_capacitance : 0.1;
			timing () {
				related_pin : A;
				timing_sense : negative_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.02, 0.22", \
						"0.07, 0.27");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.018, 0.218", \
						"0.068, 0.268");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.01, 0.31", \
						"0.03, 0.33");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.01, 0.31", \
						"0.03, 0.33");
				}
			}
		}
	}
	cell (mux4_base_x2) {
		area : 60.48;
		pg_pin (VDD) {
			voltage_name : VDD;
			pg_type : primary_power;
		}
		pg_pin (VSS) {
			voltage_name : VSS;
			pg_type : primary_ground;
		}
		pin (A0) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.003;
			direction : input;
			max_transition : 0.5;
		}
		pin (A1) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.003;
			direction : input;
			max_transition : 0.5;
		}
		pin (A2) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.003;
			direction : input;
			max_transition : 0.5;
		}
		pin (A3) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.003;
			direction : input;
			max_transition : 0.5;
		}
		pin (S0) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.008;
			direction : input;
			max_transition : 0.5;
		}
		pin (S1) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			capacitance : 0.0055;
			direction : input;
			max_transition : 0.5;
		}
		pin (X) {
			related_ground_pin : VSS;
			related_power_pin : VDD;
			direction : output;
			function : "A0*!S0*!S1+A1*S0*!S1+A2*!S0*S1+A3*S0*S1";
			max_capacitance : 0.1;
			timing () {
				related_pin : A0;
				when : "!S1";
				timing_sense : positive_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.3, 0.5", \
						"0.35, 0.55");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.27, 0.47", \
						"0.32, 0.52");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : A0;
				when : "S1";
				timing_sense : positive_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.2, 0.4", \
						"0.25, 0.45");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.18, 0.38", \
						"0.23, 0.43");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : A1;
				when : "!S1";
				timing_sense : positive_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.2, 0.4", \
						"0.25, 0.45");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.18, 0.38", \
						"0.23, 0.43");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : A1;
				when : "S1";
				timing_sense : positive_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.3, 0.5", \
						"0.35, 0.55");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.27, 0.47", \
						"0.32, 0.52");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : A2;
				timing_sense : positive_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.25, 0.45", \
						"0.3, 0.5");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.225, 0.425", \
						"0.275, 0.475");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : A3;
				timing_sense : positive_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.25, 0.45", \
						"0.3, 0.5");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.225, 0.425", \
						"0.275, 0.475");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : S0;
				timing_sense : non_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.35, 0.55", \
						"0.4, 0.6");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.315, 0.515", \
						"0.365, 0.565");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.05, 0.35", \
						"0.07, 0.37");
				}
			}
			timing () {
				related_pin : S1;
				timing_sense : non_unate;
				timing_type : combinational;
				cell_rise (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("4, 4.2", \
						"4.05, 4.25");
				}
				cell_fall (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("3.6, 3.8", \
						"3.65, 3.85");
				}
				rise_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.1, 0.4", \
						"0.12, 0.42");
				}
				fall_transition (delay_2x2) {
					index_1 ("0.01, 0.5");
					index_2 ("0.001, 0.1");
					values ("0.1, 0.4", \
						"0.12, 0.42");
				}
			}
		}
	}
}
