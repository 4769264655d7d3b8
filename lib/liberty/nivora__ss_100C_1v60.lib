/* nivora__ss_100C_1v60: written by char/char.tcl from ngspice runs on the netlists of signoff extract */
library ("nivora__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    nom_process : 1;
    nom_voltage : 1.60;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.60;
        temperature : 100;
        tree_type : balanced_tree;
    }
    voltage_map (VPWR, 1.60);
    voltage_map (VPB, 1.60);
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
        cell_leakage_power : 0.02699892;
        leakage_power () {
            value : 0.02586256;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.02313680;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.02143200;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.02511696;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.02928432;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.03263168;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.03136640;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.02716064;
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
            capacitance : 0.00195016;
            rise_capacitance : 0.00195032;
            fall_capacitance : 0.00195000;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01567669, 0.01563325, 0.01557402, 0.01542866, 0.01514919, 0.01492252, 0.01491365");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01959564, 0.01952764, 0.01943172, 0.01927804, 0.01907403, 0.01882865, 0.01875374");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.47600000, 0.47400000, 0.51800000, 0.71600000, 1.04400000");
                }
                fall_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.34200000, 0.35600000, 0.51900000, 0.82900000, 1.26300000");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.00481307;
            rise_capacitance : 0.00481891;
            fall_capacitance : 0.00480723;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!CLK";
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("-0.00172688, -0.00175163, -0.00180813, -0.00191055, -0.00201895, -0.00205906, -0.00195986");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01029374, 0.01026399, 0.01023321, 0.01015154, 0.01007917, 0.01002774, 0.01001676");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.00400000, 0.03000000, 0.13700000, 0.36400000, 0.70000000", \
                        "-0.03200000, -0.01000000, 0.09500000, 0.32400000, 0.66000000", \
                        "-0.10800000, -0.08600000, 0.01100000, 0.23400000, 0.57200000", \
                        "-0.22600000, -0.20200000, -0.11600000, 0.09900000, 0.43300000", \
                        "-0.39000000, -0.35800000, -0.27800000, -0.07300000, 0.25700000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.10900000, 0.14700000, 0.25000000, 0.49400000, 0.90200000", \
                        "0.05900000, 0.09900000, 0.20400000, 0.45600000, 0.86400000", \
                        "-0.01400000, 0.02600000, 0.12800000, 0.37400000, 0.78200000", \
                        "-0.08800000, -0.04800000, 0.06100000, 0.28000000, 0.67200000", \
                        "-0.17200000, -0.13200000, -0.01500000, 0.19800000, 0.55600000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.12700000, 0.09900000, 0.16500000, 0.35900000, 0.74300000", \
                        "0.16600000, 0.13800000, 0.20700000, 0.40200000, 0.78200000", \
                        "0.25100000, 0.21700000, 0.25100000, 0.43600000, 0.79400000", \
                        "0.37900000, 0.33700000, 0.31300000, 0.45650000, 0.76850000", \
                        "0.54100000, 0.49500000, 0.43500000, 0.46100000, 0.69700000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.00600000, -0.03200000, -0.09400000, -0.17000000, -0.27200000", \
                        "0.04350000, 0.00550000, -0.06600000, -0.14100000, -0.24300000", \
                        "0.09550000, 0.05550000, -0.03700000, -0.13100000, -0.24500000", \
                        "0.16250000, 0.12450000, 0.01500000, -0.12700000, -0.28000000", \
                        "0.24250000, 0.20650000, 0.08900000, -0.10900000, -0.31800000");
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
                    values("0.47581100, 0.49227300, 0.52966600, 0.61217500, 0.79931700, 1.28131000, 2.56735000", \
                        "0.48169500, 0.49815600, 0.53555700, 0.61805700, 0.80519900, 1.28680000, 2.57168000", \
                        "0.49470800, 0.51117900, 0.54857900, 0.63107700, 0.81822000, 1.30008000, 2.58388000", \
                        "0.52444200, 0.54090400, 0.57830500, 0.66080400, 0.84794700, 1.32995000, 2.61502000", \
                        "0.59302000, 0.60948300, 0.64688600, 0.72939000, 0.91653800, 1.39859000, 2.68397000", \
                        "0.72301500, 0.73949700, 0.77691800, 0.85945800, 1.04665000, 1.52871000, 2.81450000", \
                        "0.92490000, 0.94140700, 0.97888400, 1.06150000, 1.24879000, 1.73082000, 3.01667000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06543350, 0.07988680, 0.11635700, 0.20531200, 0.44420600, 1.11416000, 2.92191000", \
                        "0.06543380, 0.07988730, 0.11635700, 0.20531200, 0.44420600, 1.11416000, 2.92191000", \
                        "0.06534790, 0.07989780, 0.11632700, 0.20531100, 0.44420600, 1.11416000, 2.92191000", \
                        "0.06543060, 0.07988220, 0.11635800, 0.20531400, 0.44420700, 1.11416000, 2.92191000", \
                        "0.06544460, 0.07990430, 0.11635900, 0.20530900, 0.44420400, 1.11415000, 2.92189000", \
                        "0.06535530, 0.07991960, 0.11636700, 0.20533700, 0.44421200, 1.11416000, 2.92191000", \
                        "0.06552880, 0.08006670, 0.11646900, 0.20539700, 0.44421500, 1.11415000, 2.92191000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.57868400, 0.60154200, 0.64966700, 0.73695800, 0.87825700, 1.13879000, 1.71543000", \
                        "0.58441200, 0.60727100, 0.65539400, 0.74268900, 0.88399400, 1.14413000, 1.71959000", \
                        "0.59729600, 0.62014100, 0.66826700, 0.75556200, 0.89688700, 1.15728000, 1.73163000", \
                        "0.62686100, 0.64971600, 0.69782400, 0.78511500, 0.92646100, 1.18704000, 1.76241000", \
                        "0.69451400, 0.71735800, 0.76544900, 0.85271800, 0.99409800, 1.25483000, 1.83071000", \
                        "0.82361600, 0.84643600, 0.89450100, 0.98169400, 1.12311000, 1.38406000, 1.96053000", \
                        "1.02787000, 1.05069000, 1.09873000, 1.18591000, 1.32745000, 1.58861000, 2.16545000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.10359800, 0.11731200, 0.14581000, 0.19277300, 0.28772000, 0.53504800, 1.22740000", \
                        "0.10358600, 0.11730000, 0.14580100, 0.19276600, 0.28771200, 0.53505000, 1.22746000", \
                        "0.10359200, 0.11728900, 0.14577700, 0.19276000, 0.28770000, 0.53503500, 1.22740000", \
                        "0.10355200, 0.11726900, 0.14577600, 0.19274500, 0.28768100, 0.53499300, 1.22743000", \
                        "0.10352900, 0.11723600, 0.14575400, 0.19273200, 0.28766000, 0.53495200, 1.22738000", \
                        "0.10347300, 0.11719400, 0.14570400, 0.19274200, 0.28766300, 0.53489100, 1.22739000", \
                        "0.10360700, 0.11734300, 0.14589800, 0.19302200, 0.28789500, 0.53498100, 1.22738000");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01635271, 0.01638123, 0.01637970, 0.01652118, 0.01658079, 0.01665230, 0.01660391", \
                        "0.01635311, 0.01638148, 0.01641338, 0.01652111, 0.01658056, 0.01657735, 0.01655776", \
                        "0.01634242, 0.01637062, 0.01641693, 0.01650882, 0.01656842, 0.01659497, 0.01639458", \
                        "0.01632874, 0.01635646, 0.01640821, 0.01649434, 0.01655362, 0.01658833, 0.01653994", \
                        "0.01634259, 0.01637048, 0.01642526, 0.01650819, 0.01656812, 0.01660379, 0.01657780", \
                        "0.01643341, 0.01646081, 0.01651624, 0.01659981, 0.01666373, 0.01670244, 0.01671325", \
                        "0.01657872, 0.01660596, 0.01666235, 0.01674720, 0.01681736, 0.01685687, 0.01684688");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01580807, 0.01582711, 0.01601895, 0.01637590, 0.01685091, 0.01703293, 0.01711067", \
                        "0.01584608, 0.01589600, 0.01608511, 0.01644159, 0.01688412, 0.01705477, 0.01721460", \
                        "0.01590082, 0.01596258, 0.01614578, 0.01649585, 0.01692542, 0.01715416, 0.01707366", \
                        "0.01596714, 0.01603802, 0.01620922, 0.01654617, 0.01696103, 0.01723040, 0.01724542", \
                        "0.01600180, 0.01605636, 0.01620372, 0.01651779, 0.01693360, 0.01721866, 0.01725752", \
                        "0.01602142, 0.01605310, 0.01616157, 0.01643164, 0.01684186, 0.01716979, 0.01729346", \
                        "0.01598657, 0.01600145, 0.01607809, 0.01630432, 0.01670093, 0.01705527, 0.01722709");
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
        cell_leakage_power : 0.00530486;
        leakage_power () {
            value : 0.00671130;
            when : "!A";
        }
        leakage_power () {
            value : 0.00389842;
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
            capacitance : 0.00251136;
            rise_capacitance : 0.00251159;
            fall_capacitance : 0.00251112;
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
                    values("0.03641550, 0.04557850, 0.06909630, 0.13035800, 0.29261900, 0.72517500, 1.87992000", \
                        "0.04174150, 0.05095000, 0.07472590, 0.13638400, 0.29893800, 0.73163800, 1.88644000", \
                        "0.05589180, 0.06491420, 0.08861860, 0.15057800, 0.31357200, 0.74655400, 1.90149000", \
                        "0.08805380, 0.09890290, 0.12248500, 0.18425500, 0.34757700, 0.78099300, 1.93618000", \
                        "0.14189200, 0.16015100, 0.19689400, 0.26383500, 0.42688800, 0.86063100, 2.01621000", \
                        "0.22907800, 0.26016300, 0.32246300, 0.43140600, 0.61174400, 1.04511000, 2.20093000", \
                        "0.37089100, 0.42241500, 0.52720400, 0.71147600, 1.00330000, 1.47261000, 2.62778000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.03042530, 0.04239180, 0.07434400, 0.15965800, 0.38746000, 0.99575600, 2.62010000", \
                        "0.03043000, 0.04239380, 0.07434560, 0.15965900, 0.38746000, 0.99575600, 2.62010000", \
                        "0.03074130, 0.04239220, 0.07434710, 0.15966100, 0.38746100, 0.99575700, 2.62010000", \
                        "0.04226720, 0.05036410, 0.07676730, 0.15966300, 0.38746300, 0.99575900, 2.62010000", \
                        "0.07202550, 0.08263160, 0.10474100, 0.16920400, 0.38746300, 0.99576800, 2.62011000", \
                        "0.12542900, 0.14245400, 0.17652800, 0.23937800, 0.40944200, 0.99576900, 2.62012000", \
                        "0.21611900, 0.24606400, 0.30411500, 0.40308100, 0.56857200, 1.03575000, 2.62012000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02059130, 0.02490620, 0.03606160, 0.06532620, 0.14306900, 0.35046000, 0.90417200", \
                        "0.02569250, 0.03009490, 0.04139920, 0.07080140, 0.14862200, 0.35604600, 0.90977200", \
                        "0.03706180, 0.04237980, 0.05391970, 0.08348880, 0.16144100, 0.36893100, 0.92268300", \
                        "0.05390170, 0.06254730, 0.08029060, 0.11304500, 0.19109100, 0.39866200, 0.95245700", \
                        "0.07642580, 0.09059200, 0.11949600, 0.17164100, 0.25991100, 0.46737200, 1.02115000", \
                        "0.10105900, 0.12468100, 0.17246400, 0.25756800, 0.39727400, 0.62657400, 1.17980000", \
                        "0.11221100, 0.15174400, 0.23164300, 0.37271200, 0.60046000, 0.95647300, 1.54710000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01368070, 0.01910910, 0.03362110, 0.07239330, 0.17594200, 0.45245800, 1.19085000", \
                        "0.01368860, 0.01911410, 0.03362310, 0.07239510, 0.17594300, 0.45245800, 1.19085000", \
                        "0.01833100, 0.02221700, 0.03456020, 0.07240210, 0.17594700, 0.45245900, 1.19085000", \
                        "0.03073150, 0.03600060, 0.04734490, 0.07706410, 0.17596100, 0.45246100, 1.19085000", \
                        "0.05366670, 0.06161300, 0.07818340, 0.10995700, 0.18781500, 0.45248900, 1.19087000", \
                        "0.09638130, 0.10894500, 0.13436200, 0.18127100, 0.26473800, 0.47571900, 1.19093000", \
                        "0.17521000, 0.19628000, 0.23756300, 0.31016300, 0.43366300, 0.64626100, 1.22938000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.00594243, 0.00602358, 0.00612304, 0.00619553, 0.00622939, 0.00623792, 0.00620088", \
                        "0.00575976, 0.00585079, 0.00599094, 0.00612065, 0.00619515, 0.00622032, 0.00619448", \
                        "0.00560342, 0.00567481, 0.00580904, 0.00598833, 0.00612507, 0.00619312, 0.00618328", \
                        "0.00551126, 0.00555423, 0.00564782, 0.00581152, 0.00600027, 0.00613072, 0.00615608", \
                        "0.00550244, 0.00551873, 0.00556211, 0.00566096, 0.00583483, 0.00601552, 0.00610168", \
                        "0.00563986, 0.00562752, 0.00561526, 0.00562864, 0.00570923, 0.00587151, 0.00600408", \
                        "0.00612432, 0.00606897, 0.00597729, 0.00586431, 0.00578202, 0.00579630, 0.00590007");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("-0.00024664, -0.00019508, -0.00014067, -0.00010519, -0.00008851, -0.00008168, -0.00007766", \
                        "-0.00040092, -0.00031952, -0.00021784, -0.00014173, -0.00010298, -0.00008671, -0.00007856", \
                        "-0.00060427, -0.00050777, -0.00035927, -0.00021881, -0.00013689, -0.00010008, -0.00008519", \
                        "-0.00078419, -0.00070712, -0.00055693, -0.00035939, -0.00020751, -0.00012960, -0.00009674", \
                        "-0.00085920, -0.00082139, -0.00072684, -0.00054459, -0.00033382, -0.00019051, -0.00012215", \
                        "-0.00075165, -0.00075598, -0.00074279, -0.00066509, -0.00048761, -0.00029255, -0.00016905", \
                        "-0.00024714, -0.00030661, -0.00040200, -0.00049557, -0.00050271, -0.00038072, -0.00023248");
                }
            }
        }
    }

    cell ("nivora__sync2_1") {
        area : 46.3536;
        cell_leakage_power : 0.05062646;
        leakage_power () {
            value : 0.04700736;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.04428176;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.04183248;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.04551584;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05539360;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.05874208;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.05822176;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.05401680;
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
            capacitance : 0.00222687;
            rise_capacitance : 0.00222471;
            fall_capacitance : 0.00222903;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.02830504, 0.02826288, 0.02819904, 0.02804767, 0.02775886, 0.02740403, 0.02728603");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.03152248, 0.03146488, 0.03139616, 0.03126567, 0.03103270, 0.03067971, 0.03048356");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.56600000, 0.56400000, 0.62000000, 0.89500000, 1.33300000");
                }
                fall_constraint ("pulse_5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.41200000, 0.43400000, 0.57300000, 0.89500000, 1.35700000");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.00480747;
            rise_capacitance : 0.00481241;
            fall_capacitance : 0.00480254;
            max_transition : 1.50000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!CLK";
                rise_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("-0.00168491, -0.00170814, -0.00176796, -0.00187327, -0.00198167, -0.00201985, -0.00191511");
                }
                fall_power ("energy_7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    values("0.01032276, 0.01029233, 0.01024575, 0.01016530, 0.01009108, 0.01003903, 0.01002812");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("-0.06400000, -0.04400000, 0.04600000, 0.26950000, 0.60750000", \
                        "-0.10100000, -0.08300000, 0.00600000, 0.22750000, 0.56750000", \
                        "-0.18900000, -0.16500000, -0.07900000, 0.13900000, 0.47500000", \
                        "-0.34400000, -0.31200000, -0.23000000, -0.02200000, 0.30800000", \
                        "-0.56800000, -0.52800000, -0.44400000, -0.24300000, 0.08300000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.08400000, 0.12200000, 0.22600000, 0.47600000, 0.90800000", \
                        "0.03400000, 0.07400000, 0.18000000, 0.43300000, 0.86500000", \
                        "-0.04400000, -0.00400000, 0.09800000, 0.34500000, 0.77500000", \
                        "-0.15000000, -0.11000000, 0.00100000, 0.22500000, 0.64100000", \
                        "-0.28200000, -0.24200000, -0.12300000, 0.10400000, 0.48400000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.21800000, 0.17000000, 0.21200000, 0.43000000, 0.86300000", \
                        "0.25400000, 0.21200000, 0.25200000, 0.46800000, 0.89800000", \
                        "0.34300000, 0.29700000, 0.31600000, 0.52800000, 0.94600000", \
                        "0.50300000, 0.45300000, 0.41400000, 0.58100000, 0.96500000", \
                        "0.72100000, 0.66900000, 0.59600000, 0.63300000, 0.95650000");
                }
                fall_constraint ("constraint_5x5") {
                    index_1("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    index_2("0.01000000, 0.10000000, 0.30000000, 0.70000000, 1.50000000");
                    values("0.02200000, -0.01600000, -0.08900000, -0.14500000, -0.32900000", \
                        "0.06250000, 0.02250000, -0.05700000, -0.14300000, -0.29300000", \
                        "0.13400000, 0.09600000, -0.00700000, -0.12900000, -0.27700000", \
                        "0.23450000, 0.19650000, 0.08400000, -0.08700000, -0.26700000", \
                        "0.36250000, 0.32650000, 0.21000000, -0.01100000, -0.25800000");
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
                    values("0.58453400, 0.60104600, 0.63851900, 0.72116700, 0.90840900, 1.39040000, 2.67623000", \
                        "0.59043400, 0.60694700, 0.64441900, 0.72706700, 0.91430800, 1.39575000, 2.68049000", \
                        "0.60346100, 0.61997000, 0.65744700, 0.74009500, 0.92733500, 1.40904000, 2.69276000", \
                        "0.63324500, 0.64975800, 0.68723100, 0.76987900, 0.95712100, 1.43899000, 2.72377000", \
                        "0.70256000, 0.71906500, 0.75654200, 0.83919200, 1.02644000, 1.50840000, 2.79414000", \
                        "0.85604100, 0.87255300, 0.91003900, 0.99270400, 1.17998000, 1.66196000, 2.94766000", \
                        "1.11756000, 1.13409000, 1.17162000, 1.25435000, 1.44171000, 1.92370000, 3.20937000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06582200, 0.08026210, 0.11675900, 0.20562100, 0.44430100, 1.11418000, 2.92192000", \
                        "0.06581660, 0.08027560, 0.11675600, 0.20562100, 0.44430100, 1.11418000, 2.92193000", \
                        "0.06588880, 0.08036020, 0.11673300, 0.20559700, 0.44429200, 1.11418000, 2.92192000", \
                        "0.06581620, 0.08027920, 0.11675400, 0.20562100, 0.44430100, 1.11418000, 2.92191000", \
                        "0.06588500, 0.08030960, 0.11677000, 0.20561700, 0.44429700, 1.11417000, 2.92192000", \
                        "0.06591240, 0.08037190, 0.11675800, 0.20560000, 0.44428900, 1.11418000, 2.92192000", \
                        "0.06599480, 0.08043080, 0.11687100, 0.20567300, 0.44430200, 1.11418000, 2.92193000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.67078100, 0.69342500, 0.74123700, 0.82828200, 0.96970200, 1.23069000, 1.80749000", \
                        "0.67673200, 0.69937500, 0.74718800, 0.83423300, 0.97565400, 1.23608000, 1.81164000", \
                        "0.68981300, 0.71247200, 0.76027400, 0.84732800, 0.98874300, 1.24943000, 1.82393000", \
                        "0.71949200, 0.74213400, 0.78994400, 0.87698100, 1.01840000, 1.27925000, 1.85479000", \
                        "0.78783300, 0.81047200, 0.85827100, 0.94528500, 1.08669000, 1.34763000, 1.92410000", \
                        "0.93920600, 0.96183900, 1.00962000, 1.09658000, 1.23797000, 1.49898000, 2.07555000", \
                        "1.20164000, 1.22428000, 1.27205000, 1.35901000, 1.50045000, 1.76157000, 2.33842000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.10219300, 0.11602300, 0.14481800, 0.19227300, 0.28738700, 0.53469800, 1.22727000", \
                        "0.10219400, 0.11602300, 0.14481900, 0.19227300, 0.28738700, 0.53468900, 1.22730000", \
                        "0.10219900, 0.11604400, 0.14484500, 0.19228100, 0.28738400, 0.53470400, 1.22726000", \
                        "0.10219300, 0.11602300, 0.14481400, 0.19227100, 0.28738800, 0.53468900, 1.22725000", \
                        "0.10217200, 0.11600200, 0.14480100, 0.19226500, 0.28738800, 0.53469200, 1.22727000", \
                        "0.10212000, 0.11596600, 0.14476900, 0.19226300, 0.28739200, 0.53468200, 1.22727000", \
                        "0.10232800, 0.11619200, 0.14504700, 0.19256400, 0.28756800, 0.53473200, 1.22727000");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01676064, 0.01678805, 0.01684475, 0.01693039, 0.01700341, 0.01699661, 0.01735124", \
                        "0.01679832, 0.01682573, 0.01688227, 0.01696743, 0.01704045, 0.01697477, 0.01708300", \
                        "0.01680856, 0.01683581, 0.01689203, 0.01697735, 0.01705021, 0.01704501, 0.01688444", \
                        "0.01681880, 0.01684573, 0.01690179, 0.01698663, 0.01705933, 0.01707317, 0.01702940", \
                        "0.01682552, 0.01685260, 0.01690819, 0.01699238, 0.01706541, 0.01708677, 0.01709260", \
                        "0.01691184, 0.01693844, 0.01699370, 0.01707726, 0.01715204, 0.01717277, 0.01716740", \
                        "0.01708415, 0.01711060, 0.01716570, 0.01724958, 0.01733028, 0.01734988, 0.01737491");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01476946, 0.01487457, 0.01511617, 0.01558831, 0.01589290, 0.01628174, 0.01639615", \
                        "0.01482090, 0.01492473, 0.01516265, 0.01555399, 0.01593474, 0.01617639, 0.01622711", \
                        "0.01485866, 0.01495769, 0.01520201, 0.01558455, 0.01594883, 0.01618471, 0.01621063", \
                        "0.01492490, 0.01501433, 0.01522681, 0.01559175, 0.01595859, 0.01620935, 0.01632007", \
                        "0.01497258, 0.01504505, 0.01522457, 0.01555415, 0.01591875, 0.01617863, 0.01632471", \
                        "0.01502002, 0.01506466, 0.01519297, 0.01546799, 0.01581451, 0.01607951, 0.01626015", \
                        "0.01503747, 0.01505666, 0.01513426, 0.01534912, 0.01567372, 0.01595040, 0.01610960");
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
