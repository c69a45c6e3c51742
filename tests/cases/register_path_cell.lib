/* register path case: an XOR-XNOR cell with constant tables and a lowered limit on X */
library (register_path_cell) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_voltage : 1.8;
    cell ("register_path_xnx") {
        pin ("A") {
            direction : input;
            capacitance : 0.0118;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0091;
        }
        pin ("X") {
            direction : output;
            function : "A^B";
            max_capacitance : 0.0059;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (scalar) {
                    values ("0.40");
                }
                rise_transition (scalar) {
                    values ("0.10");
                }
                cell_fall (scalar) {
                    values ("0.45");
                }
                fall_transition (scalar) {
                    values ("0.10");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (scalar) {
                    values ("0.20");
                }
                rise_transition (scalar) {
                    values ("0.10");
                }
                cell_fall (scalar) {
                    values ("0.20");
                }
                fall_transition (scalar) {
                    values ("0.10");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A^B)";
            max_capacitance : 0.0696;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (scalar) {
                    values ("0.50");
                }
                rise_transition (scalar) {
                    values ("0.10");
                }
                cell_fall (scalar) {
                    values ("0.60");
                }
                fall_transition (scalar) {
                    values ("0.10");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (scalar) {
                    values ("0.20");
                }
                rise_transition (scalar) {
                    values ("0.10");
                }
                cell_fall (scalar) {
                    values ("0.20");
                }
                fall_transition (scalar) {
                    values ("0.10");
                }
            }
        }
    }
    cell ("register_path_open") {
        pin ("A") {
            direction : input;
            capacitance : 0.0118;
        }
        pin ("X") {
            direction : output;
            function : "A";
        }
    }
}
