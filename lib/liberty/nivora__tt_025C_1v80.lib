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
    lu_table_template (constraint_3x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01000000, 0.50000000, 1.50000000");
        index_2("0.01000000, 0.50000000, 1.50000000");
    }
    lu_table_template (pulse_3) {
        variable_1 : related_pin_transition;
        index_1("0.01000000, 0.50000000, 1.50000000");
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
                rise_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.25396500, 0.37052700, 0.55230100");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.19468800, 0.51180700, 0.93772000");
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
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("-0.01617840, 0.12882200, 0.18123000", \
                        "-0.13284500, 0.02882160, 0.11417300", \
                        "-0.21071000, -0.02904300, 0.12968100");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.04960940, 0.29127600, 0.66562500", \
                        "-0.05205730, 0.17794300, 0.54031300", \
                        "-0.07451820, 0.17048200, 0.49242200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.06920570, 0.20587200, 0.58022100", \
                        "0.19253900, 0.23253900, 0.50356800", \
                        "0.27190100, 0.19690100, 0.32418000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.00621745, -0.08878260, -0.17263700", \
                        "0.07788410, -0.08878260, -0.18311800", \
                        "0.09585290, -0.14581400, -0.29255900");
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
                    values("0.27775300, 0.28790900, 0.31138800, 0.36585500, 0.49723500, 0.84372800, 1.76918000", \
                        "0.28252700, 0.29268600, 0.31617600, 0.37068200, 0.50220600, 0.84821700, 1.77302000", \
                        "0.29355900, 0.30371900, 0.32721300, 0.38173500, 0.51333200, 0.85969200, 1.78404000", \
                        "0.31908500, 0.32924600, 0.35274100, 0.40727100, 0.53891200, 0.88550100, 1.81046000", \
                        "0.36794400, 0.37810500, 0.40160400, 0.45614800, 0.58782400, 0.93450900, 1.86034000", \
                        "0.43541400, 0.44558200, 0.46909200, 0.52366100, 0.65536300, 1.00197000, 1.92759000", \
                        "0.51310100, 0.52328500, 0.54682900, 0.60145300, 0.73323300, 1.07980000, 2.00508000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.03894130, 0.04859480, 0.07395620, 0.13920200, 0.31766300, 0.80892200, 2.12599000", \
                        "0.03893840, 0.04860130, 0.07395490, 0.13920000, 0.31766300, 0.80892600, 2.12601000", \
                        "0.03894110, 0.04859760, 0.07395580, 0.13919900, 0.31766400, 0.80892400, 2.12599000", \
                        "0.03893800, 0.04859750, 0.07395150, 0.13920100, 0.31766200, 0.80892600, 2.12599000", \
                        "0.03893750, 0.04859800, 0.07395440, 0.13919900, 0.31766500, 0.80892300, 2.12601000", \
                        "0.03895060, 0.04861440, 0.07397330, 0.13920700, 0.31765800, 0.80891800, 2.12602000", \
                        "0.03901850, 0.04868580, 0.07403930, 0.13925200, 0.31767500, 0.80892000, 2.12601000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.32124400, 0.33546200, 0.36561700, 0.42098900, 0.51149000, 0.68105200, 1.05980000", \
                        "0.32606000, 0.34028000, 0.37044700, 0.42585900, 0.51650900, 0.68555600, 1.06373000", \
                        "0.33702100, 0.35124100, 0.38140600, 0.43682700, 0.52755500, 0.69694700, 1.07364000", \
                        "0.36185800, 0.37606300, 0.40620200, 0.46160000, 0.55237600, 0.72211400, 1.10038000", \
                        "0.41002300, 0.42420000, 0.45428600, 0.50962500, 0.60039100, 0.77016700, 1.14866000", \
                        "0.47824200, 0.49240100, 0.52245100, 0.57777400, 0.66859400, 0.83845900, 1.21722000", \
                        "0.55943800, 0.57355700, 0.60350800, 0.65870000, 0.74953300, 0.91950900, 1.29841000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06181170, 0.07113030, 0.09040120, 0.12187500, 0.18439000, 0.34545400, 0.79529600", \
                        "0.06181290, 0.07113240, 0.09040130, 0.12187600, 0.18438200, 0.34544100, 0.79527300", \
                        "0.06180380, 0.07112240, 0.09039330, 0.12187100, 0.18437400, 0.34544200, 0.79528800", \
                        "0.06173730, 0.07105830, 0.09033740, 0.12183700, 0.18436400, 0.34540800, 0.79528100", \
                        "0.06160450, 0.07093240, 0.09023700, 0.12178500, 0.18433400, 0.34538000, 0.79522300", \
                        "0.06159120, 0.07093690, 0.09028920, 0.12190700, 0.18439200, 0.34539500, 0.79524500", \
                        "0.06161800, 0.07095150, 0.09030070, 0.12194600, 0.18443600, 0.34542400, 0.79525600");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02049985, 0.02053205, 0.02058229, 0.02070627, 0.02075262, 0.02092327, 0.02123952", \
                        "0.02050651, 0.02053835, 0.02059921, 0.02071131, 0.02079978, 0.02081005, 0.02103630", \
                        "0.02047861, 0.02050973, 0.02057455, 0.02068323, 0.02077170, 0.02083993, 0.02072598", \
                        "0.02047249, 0.02050362, 0.02056916, 0.02067387, 0.02076540, 0.02085235, 0.02083200", \
                        "0.02054098, 0.02057175, 0.02063783, 0.02074326, 0.02083911, 0.02093542, 0.02107708", \
                        "0.02070667, 0.02073690, 0.02080334, 0.02090949, 0.02101164, 0.02109571, 0.02114377", \
                        "0.02094832, 0.02097837, 0.02104481, 0.02115493, 0.02126770, 0.02134636, 0.02142322");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01966806, 0.01966788, 0.01977084, 0.02006603, 0.02043123, 0.02063729, 0.02116800", \
                        "0.01968534, 0.01969272, 0.01979820, 0.02009681, 0.02048937, 0.02062703, 0.02096730", \
                        "0.01966554, 0.01967562, 0.01978110, 0.02007917, 0.02047029, 0.02070245, 0.02063646", \
                        "0.01959840, 0.01961190, 0.01971522, 0.02001059, 0.02039631, 0.02067761, 0.02055456", \
                        "0.01945611, 0.01946727, 0.01956680, 0.01985660, 0.02024664, 0.02057024, 0.02074059", \
                        "0.01932300, 0.01933056, 0.01942127, 0.01969775, 0.02009067, 0.02046305, 0.02069604", \
                        "0.01918970, 0.01919204, 0.01926746, 0.01951513, 0.01990248, 0.02028944, 0.02053611");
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
                rise_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.30533900, 0.48777700, 0.77004000");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.26582000, 0.57413600, 1.04599000");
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
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("-0.05817060, 0.08682940, 0.13923800", \
                        "-0.21317100, -0.04150390, 0.05732420", \
                        "-0.35242800, -0.15909500, 0.03107420");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.04401040, 0.29067700, 0.72192700", \
                        "-0.09265630, 0.15067700, 0.55946600", \
                        "-0.16453100, 0.09713540, 0.46849000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.12939500, 0.28606100, 0.78020200", \
                        "0.27939500, 0.35106100, 0.76284500", \
                        "0.41266300, 0.34432900, 0.64680300");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.02161460, -0.09005210, -0.19337200", \
                        "0.13494800, -0.05671880, -0.17052100", \
                        "0.20682300, -0.05984380, -0.23953100");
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
                    values("0.34583700, 0.35604700, 0.37960900, 0.43416700, 0.56565300, 0.91214500, 1.83758000", \
                        "0.35061400, 0.36082800, 0.38440200, 0.43899900, 0.57060500, 0.91652500, 1.84133000", \
                        "0.36166300, 0.37187900, 0.39545700, 0.45007100, 0.58175400, 0.92801900, 1.85170000", \
                        "0.38742400, 0.39764000, 0.42122000, 0.47584200, 0.60756200, 0.95403100, 1.87914000", \
                        "0.44559900, 0.45581600, 0.47939900, 0.53402800, 0.66577200, 1.01229000, 1.93713000", \
                        "0.54137500, 0.55159800, 0.57518900, 0.62983800, 0.76162800, 1.10816000, 2.03308000", \
                        "0.66570800, 0.67594600, 0.69956800, 0.75426800, 0.88612600, 1.23267000, 2.15778000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.03944510, 0.04906440, 0.07431920, 0.13944300, 0.31775900, 0.80894200, 2.12601000", \
                        "0.03944500, 0.04906740, 0.07432420, 0.13944300, 0.31776300, 0.80894000, 2.12602000", \
                        "0.03944650, 0.04906710, 0.07432160, 0.13944000, 0.31776300, 0.80894400, 2.12600000", \
                        "0.03944250, 0.04906420, 0.07432360, 0.13944400, 0.31776300, 0.80894300, 2.12602000", \
                        "0.03944290, 0.04906080, 0.07432110, 0.13944100, 0.31776200, 0.80894000, 2.12602000", \
                        "0.03945730, 0.04907650, 0.07432590, 0.13944300, 0.31776200, 0.80894300, 2.12601000", \
                        "0.03952230, 0.04914440, 0.07439370, 0.13948400, 0.31777000, 0.80893900, 2.12602000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.37733700, 0.39119000, 0.42072600, 0.47552500, 0.56585100, 0.73546800, 1.11411000", \
                        "0.38213100, 0.39598800, 0.42553500, 0.48037200, 0.57081900, 0.73989100, 1.11822000", \
                        "0.39317200, 0.40702900, 0.43658100, 0.49143200, 0.58195400, 0.75137100, 1.12810000", \
                        "0.41868300, 0.43254000, 0.46208800, 0.51693500, 0.60747700, 0.77706400, 1.15488000", \
                        "0.47566300, 0.48950400, 0.51901900, 0.57381900, 0.66434900, 0.83400500, 1.21195000", \
                        "0.57106700, 0.58489300, 0.61436200, 0.66908900, 0.75962100, 0.92936000, 1.30798000", \
                        "0.69792700, 0.71178000, 0.74127500, 0.79603100, 0.88665400, 1.05652000, 1.43522000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06016870, 0.06945900, 0.08887420, 0.12084800, 0.18379300, 0.34508000, 0.79509900", \
                        "0.06016970, 0.06945850, 0.08887440, 0.12084700, 0.18379100, 0.34507100, 0.79515400", \
                        "0.06016630, 0.06945820, 0.08887170, 0.12084800, 0.18379500, 0.34507300, 0.79511200", \
                        "0.06015410, 0.06944210, 0.08885880, 0.12083300, 0.18378400, 0.34506400, 0.79515300", \
                        "0.06008500, 0.06937210, 0.08879220, 0.12079500, 0.18377600, 0.34505800, 0.79514900", \
                        "0.06011570, 0.06939960, 0.08881710, 0.12084200, 0.18378800, 0.34505000, 0.79513800", \
                        "0.06057780, 0.06985490, 0.08926920, 0.12124900, 0.18403600, 0.34519100, 0.79512100");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.02115235, 0.02117970, 0.02123966, 0.02133771, 0.02136803, 0.02149978, 0.02156938", \
                        "0.02116882, 0.02119689, 0.02125847, 0.02135742, 0.02144156, 0.02139313, 0.02155093", \
                        "0.02115352, 0.02118195, 0.02124479, 0.02134518, 0.02144084, 0.02148817, 0.02133817", \
                        "0.02115109, 0.02117970, 0.02124236, 0.02134491, 0.02144543, 0.02153380, 0.02172760", \
                        "0.02120041, 0.02122902, 0.02129222, 0.02139549, 0.02150052, 0.02158528, 0.02167288", \
                        "0.02137682, 0.02140525, 0.02146916, 0.02157514, 0.02168862, 0.02177212, 0.02156452", \
                        "0.02164799, 0.02167660, 0.02174052, 0.02185045, 0.02197438, 0.02205428, 0.02207168");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01919952, 0.01921194, 0.01930751, 0.01962052, 0.01988293, 0.02029992, 0.02035515", \
                        "0.01922139, 0.01923399, 0.01933082, 0.01961053, 0.01996078, 0.02013207, 0.02020548", \
                        "0.01921365, 0.01922589, 0.01932722, 0.01961017, 0.01996366, 0.02017149, 0.02015040", \
                        "0.01920330, 0.01921536, 0.01931111, 0.01959244, 0.01995295, 0.02018561, 0.02037171", \
                        "0.01910286, 0.01911293, 0.01920581, 0.01948120, 0.01984639, 0.02009435, 0.02020053", \
                        "0.01898747, 0.01899431, 0.01907729, 0.01933504, 0.01969645, 0.01996547, 0.02022987", \
                        "0.01889432, 0.01889395, 0.01895947, 0.01918590, 0.01953723, 0.01982533, 0.02005247");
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
