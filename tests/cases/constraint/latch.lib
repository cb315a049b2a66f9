library (constraint_case) {
	delay_model : table_lookup;
	time_unit : 1ns;
	capacitive_load_unit (1.0, pf);
	voltage_unit : 1V;
	leakage_power_unit : 1pW;
	lu_table_template (constraint_3x3) {
		variable_1 : constrained_pin_transition;
		variable_2 : related_pin_transition;
		index_1 ("0.0186, 0.3, 2.5074");
		index_2 ("0.0186, 0.3, 2.5074");
	}
	cell (cfglat_sleepystack) {
		area : 20.0;
		pin (D) {
			direction : input;
			capacitance : 0.002;
			timing () {
				related_pin : EN;
				timing_type : setup_falling;
				when : "!SLEEP*SLEEP_B";
				rise_constraint (constraint_3x3) {
					index_1 ("0.0186, 0.3, 2.5074");
					index_2 ("0.0186, 0.3, 2.5074");
					values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
				}
				fall_constraint (constraint_3x3) {
					index_1 ("0.0186, 0.3, 2.5074");
					index_2 ("0.0186, 0.3, 2.5074");
					values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
				}
			}
			timing () {
				related_pin : EN;
				timing_type : hold_falling;
				when : "!SLEEP*SLEEP_B";
				rise_constraint (constraint_3x3) {
					index_1 ("0.0186, 0.3, 2.5074");
					index_2 ("0.0186, 0.3, 2.5074");
					values ("-0.11, -0.12, -0.13", "-0.21, -0.22, -0.23", "-0.31, -0.32, -0.33");
				}
				fall_constraint (constraint_3x3) {
					index_1 ("0.0186, 0.3, 2.5074");
					index_2 ("0.0186, 0.3, 2.5074");
					values ("0.041, 0.042, 0.043", "0.051, 0.052, 0.053", "0.061, 0.062, 0.063");
				}
			}
		}
		pin (EN) {
			direction : input;
			capacitance : 0.002;
		}
	}
}
