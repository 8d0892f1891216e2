/* Header written for the reader tests: slew_upper_threshold_pct_fall is not a number. */
library ("header_garbled") {
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : eighty;
    slew_derate_from_library : 1;
    cell ("unused") {
        area : 1;
    }
}
