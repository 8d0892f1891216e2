/* Header written for the reader tests: the slew thresholds lie just inside 0 and 100 %. */
library ("header_inside_range") {
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 0.5;
    slew_upper_threshold_pct_rise : 99.5;
    slew_derate_from_library : 1;
    slew_upper_threshold_pct_fall : 80;
    cell ("unused") {
        area : 1;
    }
}
