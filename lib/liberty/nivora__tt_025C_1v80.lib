/* nivora__tt_025C_1v80: written by char/char.tcl from ngspice runs on the netlists of signoff extract */
library ("nivora__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1.50000000;
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1;
    nom_voltage : 1.80;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.80;
        temperature : 25;
        tree_type : balanced_tree;
    }
    voltage_map (VPWR, 1.80);
    voltage_map (VPB, 1.80);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1;
    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
        index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
        index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
    }
    power_lut_template (energy_7) {
        variable_1 : input_transition_time;
        index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
    }
    lu_table_template (constraint_5x5) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
        index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
    }
    lu_table_template (pulse_5) {
        variable_1 : related_pin_transition;
        index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
    }

    cell ("nivora__dfxtp_1") {
        area : 25.5744;
        cell_leakage_power : 0.01381898;
        leakage_power () {
            value : 0.01635019;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01229591;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01622651;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01220719;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01124951;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.01537643;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01147207;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01537405;
            when : "!CLK&D&Q";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.00199368;
            rise_capacitance : 0.00199375;
            fall_capacitance : 0.00199360;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01965598, 0.01957840, 0.01946212, 0.01917070, 0.01887522, 0.01883372, 0.01947405");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.02489101, 0.02473234, 0.02453911, 0.02430799, 0.02405166, 0.02399486, 0.02456994");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.25400000, 0.25600000, 0.31500000, 0.43200000, 0.56400000");
                }
                fall_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.19400000, 0.24000000, 0.40000000, 0.62600000, 0.95000000");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.00479892;
            rise_capacitance : 0.00481973;
            fall_capacitance : 0.00477811;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!CLK";
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("-0.00218116, -0.00224394, -0.00233385, -0.00238726, -0.00232846, -0.00196478, -0.00093681");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01286194, 0.01281490, 0.01272004, 0.01265308, 0.01260586, 0.01266682, 0.01312865");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("-0.01600000, 0.00700000, 0.09400000, 0.16600000, 0.18900000", \
                        "-0.04800000, -0.02100000, 0.06100000, 0.13100000, 0.15900000", \
                        "-0.10000000, -0.07400000, 0.01300000, 0.09500000, 0.13700000", \
                        "-0.15800000, -0.12800000, -0.03900000, 0.07400000, 0.13200000", \
                        "-0.21200000, -0.18000000, -0.09100000, 0.04600000, 0.15000000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.05000000, 0.08600000, 0.19900000, 0.38600000, 0.67400000", \
                        "0.01000000, 0.04600000, 0.16300000, 0.35400000, 0.64200000", \
                        "-0.03400000, 0.00900000, 0.11400000, 0.30000000, 0.58400000", \
                        "-0.06200000, -0.01700000, 0.08900000, 0.25700000, 0.53000000", \
                        "-0.07400000, -0.02700000, 0.09300000, 0.25100000, 0.50100000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.06900000, 0.06300000, 0.13100000, 0.28100000, 0.58200000", \
                        "0.10600000, 0.09600000, 0.15900000, 0.30500000, 0.59700000", \
                        "0.16200000, 0.14200000, 0.17800000, 0.30300000, 0.55100000", \
                        "0.22500000, 0.19700000, 0.18800000, 0.27400000, 0.46400000", \
                        "0.27900000, 0.24500000, 0.20200000, 0.21300000, 0.32400000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.00700000, -0.02600000, -0.06200000, -0.10600000, -0.17200000", \
                        "0.03700000, -0.00100000, -0.04500000, -0.08700000, -0.15100000", \
                        "0.06700000, 0.02500000, -0.04400000, -0.09500000, -0.16100000", \
                        "0.09550000, 0.05150000, -0.04800000, -0.12700000, -0.20300000", \
                        "0.10350000, 0.06150000, -0.05900000, -0.19100000, -0.29200000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.18128400;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.27738000, 0.28755200, 0.31103200, 0.36553500, 0.49710900, 0.84372800, 1.76918000", \
                        "0.28237900, 0.29254800, 0.31604400, 0.37053300, 0.50210200, 0.84821700, 1.77302000", \
                        "0.29360500, 0.30377700, 0.32727300, 0.38175700, 0.51333300, 0.85969200, 1.78404000", \
                        "0.31924700, 0.32941700, 0.35291400, 0.40740100, 0.53897100, 0.88550100, 1.81046000", \
                        "0.36816600, 0.37833400, 0.40183100, 0.45632800, 0.58791500, 0.93450900, 1.86034000", \
                        "0.43561700, 0.44579100, 0.46930100, 0.52382300, 0.65544300, 1.00197000, 1.92759000", \
                        "0.51328300, 0.52347600, 0.54701800, 0.60160000, 0.73330400, 1.07980000, 2.00508000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.03948150, 0.04905140, 0.07414390, 0.13925200, 0.31767400, 0.80892200, 2.12599000", \
                        "0.03937850, 0.04899750, 0.07418540, 0.13926400, 0.31767900, 0.80892600, 2.12601000", \
                        "0.03950150, 0.04905840, 0.07413850, 0.13926100, 0.31767100, 0.80892400, 2.12599000", \
                        "0.03935920, 0.04894100, 0.07420490, 0.13928400, 0.31767900, 0.80892600, 2.12599000", \
                        "0.03933140, 0.04896900, 0.07419260, 0.13926900, 0.31767800, 0.80892300, 2.12601000", \
                        "0.03934990, 0.04898960, 0.07421180, 0.13926300, 0.31767000, 0.80891800, 2.12602000", \
                        "0.03948060, 0.04909800, 0.07426400, 0.13931100, 0.31768700, 0.80892000, 2.12601000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.32075000, 0.33496000, 0.36512500, 0.42055300, 0.51132500, 0.68105200, 1.05980000", \
                        "0.32577800, 0.33999000, 0.37015500, 0.42558000, 0.51636200, 0.68555600, 1.06373000", \
                        "0.33694600, 0.35115500, 0.38131300, 0.43673400, 0.52750800, 0.69694700, 1.07364000", \
                        "0.36192400, 0.37612400, 0.40625300, 0.46163300, 0.55241200, 0.72211400, 1.10038000", \
                        "0.41007800, 0.42424900, 0.45432400, 0.50964300, 0.60041800, 0.77016700, 1.14866000", \
                        "0.47829900, 0.49244900, 0.52248700, 0.57779000, 0.66862000, 0.83845900, 1.21722000", \
                        "0.55948900, 0.57360400, 0.60354200, 0.65871600, 0.74955400, 0.91950900, 1.29841000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06194530, 0.07123400, 0.09045270, 0.12197800, 0.18443700, 0.34545400, 0.79529600", \
                        "0.06193520, 0.07122060, 0.09046870, 0.12197200, 0.18442900, 0.34544100, 0.79527300", \
                        "0.06193650, 0.07122990, 0.09044250, 0.12197400, 0.18443700, 0.34544200, 0.79528800", \
                        "0.06185850, 0.07116960, 0.09042200, 0.12192400, 0.18443700, 0.34540800, 0.79528100", \
                        "0.06172280, 0.07104380, 0.09032140, 0.12187900, 0.18440900, 0.34538000, 0.79522300", \
                        "0.06168840, 0.07103050, 0.09036470, 0.12200900, 0.18447100, 0.34539500, 0.79524500", \
                        "0.06173910, 0.07106630, 0.09038170, 0.12204700, 0.18452300, 0.34542400, 0.79525600");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02046457, 0.02049551, 0.02048743, 0.02066757, 0.02075910, 0.02092327, 0.02123952", \
                        "0.02048869, 0.02051981, 0.02055385, 0.02069187, 0.02078286, 0.02081005, 0.02103630", \
                        "0.02047645, 0.02050757, 0.02056051, 0.02067819, 0.02076846, 0.02083993, 0.02072598", \
                        "0.02047411, 0.02050272, 0.02056484, 0.02067351, 0.02076360, 0.02085235, 0.02083200", \
                        "0.02055034, 0.02057967, 0.02064377, 0.02074848, 0.02084091, 0.02093542, 0.02107708", \
                        "0.02071603, 0.02074410, 0.02081090, 0.02091237, 0.02101182, 0.02109571, 0.02114377", \
                        "0.02095372, 0.02098305, 0.02104751, 0.02115115, 0.02127076, 0.02134636, 0.02142322");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01963080, 0.01957158, 0.01968138, 0.01998089, 0.02043807, 0.02063729, 0.02116800", \
                        "0.01966644, 0.01964862, 0.01975428, 0.02005775, 0.02047479, 0.02062703, 0.02096730", \
                        "0.01966392, 0.01966356, 0.01976652, 0.02006837, 0.02046831, 0.02070245, 0.02063646", \
                        "0.01958832, 0.01960740, 0.01971216, 0.02001203, 0.02039253, 0.02067761, 0.02055456", \
                        "0.01946205, 0.01947519, 0.01957166, 0.01986182, 0.02024772, 0.02057024, 0.02074059", \
                        "0.01933074, 0.01933632, 0.01943261, 0.01970729, 0.02009733, 0.02046305, 0.02069604", \
                        "0.01919564, 0.01919348, 0.01927358, 0.01951873, 0.01990284, 0.02028944, 0.02053611");
                }
            }
        }
    }

    cell ("nivora__fill_1") {
        area : 1.5984;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
    }

    cell ("nivora__inv_1") {
        area : 4.7952;
        cell_leakage_power : 0.00145965;
        leakage_power () {
            value : 0.00020824;
            when : "!A";
        }
        leakage_power () {
            value : 0.00271105;
            when : "A";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00256272;
            rise_capacitance : 0.00256293;
            fall_capacitance : 0.00256251;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.18128400;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02585890, 0.03259550, 0.04983170, 0.09437180, 0.21180400, 0.52447300, 1.35899000", \
                        "0.03113180, 0.03774990, 0.05500550, 0.09983310, 0.21758400, 0.53043800, 1.36503000", \
                        "0.04488070, 0.05124630, 0.06819530, 0.11298500, 0.23105300, 0.54422000, 1.37898000", \
                        "0.06966090, 0.07967010, 0.10026100, 0.14465300, 0.26263500, 0.57611800, 1.41116000", \
                        "0.11012900, 0.12626800, 0.15909900, 0.21853600, 0.33684900, 0.65016200, 1.48547000", \
                        "0.17758800, 0.20302500, 0.25562500, 0.35078300, 0.50876100, 0.82240800, 1.65731000", \
                        "0.29853100, 0.33630300, 0.41686100, 0.56793400, 0.82054700, 1.22235000, 2.05544000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02119450, 0.02995830, 0.05335690, 0.11582600, 0.28262100, 0.72800800, 1.91733000", \
                        "0.02119470, 0.02995890, 0.05335890, 0.11582600, 0.28262100, 0.72800800, 1.91733000", \
                        "0.02430150, 0.03152380, 0.05336540, 0.11583100, 0.28262100, 0.72800900, 1.91733000", \
                        "0.03829190, 0.04519650, 0.06148050, 0.11667000, 0.28262700, 0.72801000, 1.91733000", \
                        "0.06307230, 0.07322720, 0.09422860, 0.13821600, 0.28454400, 0.72802700, 1.91734000", \
                        "0.10405500, 0.12088400, 0.15434100, 0.21406200, 0.33240200, 0.73016500, 1.91737000", \
                        "0.17099200, 0.19757500, 0.25280400, 0.35024900, 0.50834700, 0.82759800, 1.91803000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01414070, 0.01702070, 0.02441450, 0.04370520, 0.09485450, 0.23125000, 0.59539000", \
                        "0.01874630, 0.02169250, 0.02916470, 0.04855700, 0.09977210, 0.23619800, 0.60035000", \
                        "0.02553770, 0.03029450, 0.04008780, 0.05986550, 0.11114800, 0.24761800, 0.61178900", \
                        "0.03317240, 0.04072870, 0.05626580, 0.08469120, 0.13757600, 0.27401200, 0.63818300", \
                        "0.03818400, 0.05023760, 0.07496780, 0.11997800, 0.19580800, 0.33522600, 0.69915800", \
                        "0.03002570, 0.04919770, 0.08860760, 0.16026600, 0.28000800, 0.47346900, 0.84041800", \
                        "-0.01843880, 0.01155110, 0.07368030, 0.18752600, 0.37796200, 0.68253700, 1.16657000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.00848554, 0.01200410, 0.02141830, 0.04656990, 0.11374200, 0.29311900, 0.77211500", \
                        "0.00974533, 0.01267290, 0.02142780, 0.04657130, 0.11374300, 0.29311900, 0.77211500", \
                        "0.01578380, 0.01889060, 0.02573680, 0.04735880, 0.11374900, 0.29312100, 0.77211600", \
                        "0.02665880, 0.03124940, 0.04088050, 0.05962990, 0.11594000, 0.29312600, 0.77211900", \
                        "0.04606780, 0.05323480, 0.06785870, 0.09504250, 0.14459200, 0.29685600, 0.77214000", \
                        "0.08080760, 0.09219190, 0.11520700, 0.15686300, 0.22849200, 0.35806400, 0.77643000", \
                        "0.14457100, 0.16256500, 0.19911700, 0.26477900, 0.37463300, 0.55688700, 0.89991800");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.00720365, 0.00733656, 0.00752293, 0.00767985, 0.00776491, 0.00780671, 0.00781884", \
                        "0.00697462, 0.00708556, 0.00728731, 0.00752109, 0.00768553, 0.00777071, 0.00780444", \
                        "0.00683264, 0.00690067, 0.00704431, 0.00728763, 0.00753649, 0.00770231, 0.00777564", \
                        "0.00680265, 0.00683072, 0.00690409, 0.00706281, 0.00731527, 0.00756731, 0.00771264", \
                        "0.00695000, 0.00693816, 0.00693343, 0.00697425, 0.00711763, 0.00736391, 0.00759204", \
                        "0.00750571, 0.00743716, 0.00732763, 0.00720393, 0.00714013, 0.00722171, 0.00742284", \
                        "0.00912753, 0.00894259, 0.00863749, 0.00823209, 0.00779587, 0.00747371, 0.00739584");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("-0.00057643, -0.00048946, -0.00039149, -0.00032511, -0.00029332, -0.00028030, -0.00027334", \
                        "-0.00080897, -0.00068950, -0.00052667, -0.00039301, -0.00032132, -0.00029047, -0.00027606", \
                        "-0.00106238, -0.00094616, -0.00074519, -0.00052557, -0.00038309, -0.00031552, -0.00028764", \
                        "-0.00121943, -0.00115031, -0.00099002, -0.00073689, -0.00050177, -0.00036842, -0.00030874", \
                        "-0.00116686, -0.00115775, -0.00110406, -0.00094191, -0.00068300, -0.00046621, -0.00035137", \
                        "-0.00066248, -0.00073708, -0.00083669, -0.00088999, -0.00079616, -0.00058658, -0.00041496", \
                        "0.00099066, 0.00077495, 0.00040619, -0.00004533, -0.00039818, -0.00050316, -0.00042514");
                }
            }
        }
    }

    cell ("nivora__sync2_1") {
        area : 46.3536;
        cell_leakage_power : 0.02506205;
        leakage_power () {
            value : 0.03013992;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.02608488;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.02587680;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.02185812;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01994724;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.02407464;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.02430630;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.02820852;
            when : "!CLK&D&Q";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        ff ("IQ1","IQ1_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        ff ("IQ2","IQ2_N") {
            clocked_on : "CLK";
            next_state : "IQ1";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.00226900;
            rise_capacitance : 0.00226657;
            fall_capacitance : 0.00227143;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.03571502, 0.03563807, 0.03551963, 0.03525080, 0.03480871, 0.03460025, 0.03507227");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.04015355, 0.04003925, 0.03986060, 0.03961553, 0.03926515, 0.03903707, 0.03949325");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.30600000, 0.31000000, 0.40400000, 0.57900000, 0.78500000");
                }
                fall_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.26600000, 0.38200000, 0.45200000, 0.70300000, 1.06100000");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.00479218;
            rise_capacitance : 0.00481335;
            fall_capacitance : 0.00477100;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!CLK";
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("-0.00215021, -0.00221343, -0.00230842, -0.00236418, -0.00230126, -0.00193941, -0.00090982");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01289851, 0.01284711, 0.01272388, 0.01266624, 0.01261542, 0.01267547, 0.01313894");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("-0.05700000, -0.03500000, 0.04500000, 0.12700000, 0.14800000", \
                        "-0.09100000, -0.06900000, 0.01500000, 0.09300000, 0.12000000", \
                        "-0.16100000, -0.13500000, -0.04700000, 0.05700000, 0.09700000", \
                        "-0.25100000, -0.22100000, -0.13100000, -0.00500000, 0.06900000", \
                        "-0.35100000, -0.31500000, -0.22400000, -0.08100000, 0.05300000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.04400000, 0.08000000, 0.18900000, 0.39500000, 0.72600000", \
                        "0.00400000, 0.04000000, 0.15300000, 0.35700000, 0.68500000", \
                        "-0.05800000, -0.01500000, 0.08900000, 0.29300000, 0.61500000", \
                        "-0.11600000, -0.06900000, 0.04000000, 0.22800000, 0.53700000", \
                        "-0.16400000, -0.11700000, 0.00800000, 0.18800000, 0.47900000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.13000000, 0.10400000, 0.18800000, 0.38400000, 0.77600000", \
                        "0.16400000, 0.14200000, 0.22300000, 0.41800000, 0.79800000", \
                        "0.23600000, 0.20600000, 0.25900000, 0.44400000, 0.79800000", \
                        "0.32700000, 0.28900000, 0.28500000, 0.43800000, 0.74200000", \
                        "0.42100000, 0.37900000, 0.32900000, 0.41000000, 0.65000000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.02300000, -0.01300000, -0.05900000, -0.11100000, -0.19100000", \
                        "0.05800000, 0.01800000, -0.03700000, -0.08800000, -0.17000000", \
                        "0.11100000, 0.06700000, -0.01900000, -0.07800000, -0.15800000", \
                        "0.16550000, 0.12150000, 0.00900000, -0.08800000, -0.18000000", \
                        "0.21350000, 0.17150000, 0.04500000, -0.11800000, -0.23600000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ2";
            max_capacitance : 0.18128400;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.34541200, 0.35564400, 0.37923400, 0.43381700, 0.56548200, 0.91214500, 1.83758000", \
                        "0.35042300, 0.36065500, 0.38424500, 0.43882800, 0.57049200, 0.91652500, 1.84133000", \
                        "0.36168500, 0.37191200, 0.39549700, 0.45008200, 0.58174300, 0.92801900, 1.85170000", \
                        "0.38753200, 0.39776400, 0.42135400, 0.47593700, 0.60760400, 0.95403100, 1.87914000", \
                        "0.44574400, 0.45597600, 0.47956800, 0.53415500, 0.66583300, 1.01229000, 1.93713000", \
                        "0.54154000, 0.55174400, 0.57535400, 0.62996700, 0.76169200, 1.10816000, 2.03308000", \
                        "0.66585400, 0.67610800, 0.69974000, 0.75439900, 0.88618900, 1.23267000, 2.15778000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.04004550, 0.04952720, 0.07454560, 0.13953500, 0.31777400, 0.80894200, 2.12601000", \
                        "0.04000180, 0.04946620, 0.07457780, 0.13953900, 0.31777700, 0.80894000, 2.12602000", \
                        "0.03985190, 0.04940600, 0.07458230, 0.13952500, 0.31777600, 0.80894400, 2.12600000", \
                        "0.04004290, 0.04952200, 0.07455020, 0.13953600, 0.31777500, 0.80894300, 2.12602000", \
                        "0.04003950, 0.04951860, 0.07454920, 0.13953500, 0.31777400, 0.80894000, 2.12602000", \
                        "0.03995640, 0.04952230, 0.07449760, 0.13952300, 0.31776700, 0.80894300, 2.12601000", \
                        "0.04010420, 0.04957430, 0.07464040, 0.13958200, 0.31778800, 0.80893900, 2.12602000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.37680100, 0.39064700, 0.42018900, 0.47503700, 0.56562800, 0.73546800, 1.11411000", \
                        "0.38183100, 0.39567400, 0.42521400, 0.48006200, 0.57065300, 0.73989100, 1.11822000", \
                        "0.39306900, 0.40692800, 0.43646700, 0.49131200, 0.58189700, 0.75137100, 1.12810000", \
                        "0.41866900, 0.43251400, 0.46205000, 0.51688100, 0.60745900, 0.77706400, 1.15488000", \
                        "0.47568500, 0.48951800, 0.51902200, 0.57380400, 0.66435200, 0.83400500, 1.21195000", \
                        "0.57109800, 0.58493100, 0.61438700, 0.66909800, 0.75964000, 0.92936000, 1.30798000", \
                        "0.69797400, 0.71181700, 0.74129400, 0.79603100, 0.88667000, 1.05652000, 1.43522000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06032040, 0.06954580, 0.08894600, 0.12092500, 0.18387200, 0.34508000, 0.79509900", \
                        "0.06032160, 0.06957830, 0.08892220, 0.12093200, 0.18385700, 0.34507100, 0.79515400", \
                        "0.06029530, 0.06958860, 0.08893680, 0.12095300, 0.18384900, 0.34507300, 0.79511200", \
                        "0.06030430, 0.06952660, 0.08893210, 0.12091700, 0.18386800, 0.34506400, 0.79515300", \
                        "0.06020580, 0.06947440, 0.08887930, 0.12090300, 0.18384600, 0.34505800, 0.79514900", \
                        "0.06024470, 0.06952430, 0.08888530, 0.12094500, 0.18384400, 0.34505000, 0.79513800", \
                        "0.06072550, 0.06997850, 0.08931410, 0.12133700, 0.18408800, 0.34519100, 0.79512100");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02104525, 0.02107368, 0.02113544, 0.02123799, 0.02133977, 0.02149978, 0.02156938", \
                        "0.02111860, 0.02114649, 0.02120843, 0.02130990, 0.02141150, 0.02139313, 0.02155093", \
                        "0.02113552, 0.02116395, 0.02122553, 0.02132718, 0.02142860, 0.02148817, 0.02133817", \
                        "0.02114713, 0.02117484, 0.02123678, 0.02133825, 0.02143967, 0.02153380, 0.02172760", \
                        "0.02120311, 0.02123082, 0.02129294, 0.02139477, 0.02149818, 0.02158528, 0.02167288", \
                        "0.02138240, 0.02141119, 0.02147348, 0.02157838, 0.02168952, 0.02177212, 0.02156452", \
                        "0.02165429, 0.02168182, 0.02174538, 0.02185459, 0.02197690, 0.02205428, 0.02207168");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01909260, 0.01910646, 0.01920293, 0.01958668, 0.01985521, 0.02029992, 0.02035515", \
                        "0.01917297, 0.01918683, 0.01928726, 0.01957201, 0.01993522, 0.02013207, 0.02020548", \
                        "0.01919529, 0.01920843, 0.01932488, 0.01960963, 0.01995520, 0.02017149, 0.02015040", \
                        "0.01920474, 0.01921662, 0.01931543, 0.01959586, 0.01995169, 0.02018561, 0.02037171", \
                        "0.01910412, 0.01911419, 0.01920959, 0.01948030, 0.01984783, 0.02009435, 0.02020053", \
                        "0.01899359, 0.01899989, 0.01908629, 0.01933936, 0.01969771, 0.01996547, 0.02022987", \
                        "0.01890026, 0.01890043, 0.01896541, 0.01918968, 0.01953867, 0.01982533, 0.02005247");
                }
            }
        }
    }

    cell ("nivora__tap_1") {
        area : 1.5984;
        is_physical_only : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
    }
}
