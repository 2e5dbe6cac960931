library ("small_kit") {
    /* -----------------------------------------------------------------------
       small_kit.lib: hand-written kit Liberty for the reader tests
       ----------------------------------------------------------------------- */

    /* the reader wants the library group first, so the banner sits inside it */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    driver_model : "ramp";
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 60;
    output_threshold_pct_rise : 45;
    output_threshold_pct_fall : 55;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.1, 1");
        index_2 ("0, 1");
        driver_waveform_name : "ramp";
        values ("0, 0.1", "0, 1");
    }
    lu_table_template ("small_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }

    cell ("small_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_rise ("small_3_2") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01");
                    values ("1, 2", "3, 4", "5, 6");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("small_flat") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_rise ("small_3_2") {
                    index_1 ("0.01, 0.1, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("1, 2", "3, 4", "5, 6");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
