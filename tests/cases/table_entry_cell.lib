/* table entry case: a multiplexer whose transition entries say where they stand, row then column */
library (table_entry_cell) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1225, 1.5");
        index_2("0.0005, 0.0696");
    }
    cell ("table_entry_mux") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(S&A1 | !S&A0)";
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                when : "!A0&A1";
                rise_transition ("delay_3x2") {
                    values ("0.011, 0.012", "0.021, 0.022", "0.031, 0.032");
                }
                fall_transition ("delay_3x2") {
                    values ("0.111, 0.112", "0.121, 0.122", "0.131, 0.132");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                when : "A0&!A1";
                rise_transition ("delay_3x2") {
                    values ("0.211, 0.212", "0.221, 0.222", "0.231, 0.232");
                }
                fall_transition ("delay_3x2") {
                    values ("0.311, 0.312", "0.321, 0.322", "0.331, 0.332");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                when : "!A0&S | A0&S";
                rise_transition ("delay_3x2") {
                    index_1("0.01, 0.2, 1.5");
                    values ("0.411, 0.412", "0.421, 0.422", "0.431, 0.432");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                when : "A0&S";
                rise_transition ("delay_3x2") {
                    values ("0.511, 0.512", "0.521, 0.522", "0.531, 0.532");
                }
            }
        }
    }
}
