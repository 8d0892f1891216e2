/* Library written for the constraint tests: dfxtp_1's setup and hold over one interval
   of each axis, clock 0.005 to 1.5 ns and data 0.01 to 0.4 ns, with every corner different.
   The values are made up; the tests compare the searches with each other and the table
   column with a hand calculation. */
library ("constraint_flop") {
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("constraint_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.005, 1.5");
        index_2 ("0.01, 0.4");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019;
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    values ( "0.03, 0.11", \
                             "0.04, 0.1" );
                }
                fall_constraint ("constraint_2x2") {
                    values ( "0.08, 0.25", \
                             "0.003, 0.17" );
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    values ( "-0.02, -0.085", \
                             "-0.04, -0.097" );
                }
                fall_constraint ("constraint_2x2") {
                    values ( "-0.04, -0.2", \
                             "0.035, -0.13" );
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
        }
    }
}
