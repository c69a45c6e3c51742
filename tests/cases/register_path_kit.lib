/* register path case: a flip-flop under the kit's name with constant tables, for a period worked out on paper */
library (register_path_kit) {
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
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) {
                    values ("0.12");
                }
                fall_constraint (scalar) {
                    values ("0.08");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (scalar) {
                    values ("0.30");
                }
                rise_transition (scalar) {
                    values ("0.10");
                }
                cell_fall (scalar) {
                    values ("0.25");
                }
                fall_transition (scalar) {
                    values ("0.10");
                }
            }
        }
    }
}
