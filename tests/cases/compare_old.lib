/* a two-cell library for char/compare.tcl */
library ("small") {
    time_unit : "1ns";
    cell ("nivora__dfxtp_1") {
        area : 25.5744;
        cell_leakage_power : 0.0138;
        leakage_power () {
            value : 0.0163;
            when : "CLK&!D&!Q";
        }
        pin ("CLK") {
            capacitance : 0.00199;
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.01, 0.5");
                    values("0.0196, 0.0190");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_3") {
                    index_1("0.01, 0.5");
                    values("0.254, 0.370");
                }
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("-0.016, 0.128", \
                        "-0.132, 0.028");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.069, 0.206", \
                        "0.192, 0.232");
                }
            }
        }
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.18");
                    values("0.300, 1.800", \
                        "0.400, 1.900");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.18");
                    values("0.040, 2.100", \
                        "0.041, 2.101");
                }
            }
        }
    }
}
