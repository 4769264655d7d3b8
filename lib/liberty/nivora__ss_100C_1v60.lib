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
                rise_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.47526700, 0.60860000, 1.03270000");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.34288100, 0.67099300, 1.24459000");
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
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.00341797, 0.24508500, 0.68681600", \
                        "-0.17324900, 0.04175130, 0.48048800", \
                        "-0.39037100, -0.18203800, 0.24621700");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.10699900, 0.36366500, 0.89224600", \
                        "-0.05633460, 0.19366500, 0.70727200", \
                        "-0.17163400, 0.08836590, 0.54656900");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.12519500, 0.25852900, 0.74069000", \
                        "0.31352900, 0.35686200, 0.77763000", \
                        "0.53214800, 0.41714800, 0.69416700");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.00341797, -0.13991500, -0.27617800", \
                        "0.12508500, -0.08491540, -0.26610000", \
                        "0.23439500, -0.02393880, -0.31742800");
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
                    values("0.47645400, 0.49291000, 0.53029000, 0.61272500, 0.79960000, 1.28131000, 2.56735000", \
                        "0.48201500, 0.49847400, 0.53586700, 0.61834700, 0.80537300, 1.28680000, 2.57168000", \
                        "0.49480200, 0.51126200, 0.54866100, 0.63116100, 0.81827400, 1.30008000, 2.58388000", \
                        "0.52442400, 0.54088600, 0.57828700, 0.66079500, 0.84794800, 1.32995000, 2.61502000", \
                        "0.59295200, 0.60941500, 0.64681900, 0.72933600, 0.91651500, 1.39859000, 2.68397000", \
                        "0.72292400, 0.73939600, 0.77682100, 0.85937800, 1.04661000, 1.52871000, 2.81450000", \
                        "0.92480700, 0.94130600, 0.97878400, 1.06142000, 1.24875000, 1.73082000, 3.01667000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06509910, 0.07964950, 0.11619100, 0.20524200, 0.44419000, 1.11416000, 2.92191000", \
                        "0.06509880, 0.07964620, 0.11619100, 0.20524100, 0.44419400, 1.11416000, 2.92191000", \
                        "0.06509840, 0.07964720, 0.11619100, 0.20523900, 0.44419100, 1.11416000, 2.92191000", \
                        "0.06509660, 0.07964880, 0.11619200, 0.20524300, 0.44419200, 1.11416000, 2.92191000", \
                        "0.06510000, 0.07964990, 0.11619600, 0.20524300, 0.44419000, 1.11415000, 2.92189000", \
                        "0.06513460, 0.07968480, 0.11623000, 0.20526200, 0.44419400, 1.11416000, 2.92191000", \
                        "0.06523450, 0.07979750, 0.11633500, 0.20533200, 0.44420300, 1.11415000, 2.92191000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.57941600, 0.60226100, 0.65037000, 0.73758700, 0.87857500, 1.13879000, 1.71543000", \
                        "0.58481700, 0.60766600, 0.65578800, 0.74305200, 0.88419700, 1.14413000, 1.71959000", \
                        "0.59745300, 0.62030200, 0.66842700, 0.75571500, 0.89696600, 1.15728000, 1.73163000", \
                        "0.62691600, 0.64976200, 0.69788000, 0.78516800, 0.92648600, 1.18704000, 1.76241000", \
                        "0.69452700, 0.71736500, 0.76546600, 0.85273200, 0.99410200, 1.25483000, 1.83071000", \
                        "0.82359600, 0.84641800, 0.89448200, 0.98168900, 1.12310000, 1.38406000, 1.96053000", \
                        "1.02786000, 1.05067000, 1.09872000, 1.18590000, 1.32743000, 1.58861000, 2.16545000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.10350600, 0.11722100, 0.14573500, 0.19269100, 0.28768400, 0.53504800, 1.22740000", \
                        "0.10349500, 0.11721000, 0.14572500, 0.19268400, 0.28766700, 0.53505000, 1.22746000", \
                        "0.10348000, 0.11719700, 0.14571100, 0.19267400, 0.28766000, 0.53503500, 1.22740000", \
                        "0.10346600, 0.11718300, 0.14569700, 0.19266100, 0.28763900, 0.53499300, 1.22743000", \
                        "0.10344100, 0.11716000, 0.14567500, 0.19265300, 0.28760700, 0.53495200, 1.22738000", \
                        "0.10336900, 0.11710000, 0.14563900, 0.19266800, 0.28761300, 0.53489100, 1.22739000", \
                        "0.10349500, 0.11725000, 0.14583800, 0.19294300, 0.28784900, 0.53498100, 1.22738000");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01635751, 0.01638619, 0.01643042, 0.01653046, 0.01656879, 0.01665230, 0.01660391", \
                        "0.01636367, 0.01639236, 0.01644410, 0.01653263, 0.01658856, 0.01657735, 0.01655776", \
                        "0.01634530, 0.01637366, 0.01642861, 0.01651346, 0.01657226, 0.01659497, 0.01639458", \
                        "0.01632890, 0.01635694, 0.01641349, 0.01649578, 0.01655474, 0.01658833, 0.01653994", \
                        "0.01634195, 0.01637000, 0.01642654, 0.01650835, 0.01656844, 0.01660379, 0.01657780", \
                        "0.01643197, 0.01645969, 0.01651640, 0.01659917, 0.01666341, 0.01670244, 0.01671325", \
                        "0.01657712, 0.01660452, 0.01666107, 0.01674608, 0.01681720, 0.01685687, 0.01684688");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01581863, 0.01588423, 0.01607351, 0.01642774, 0.01684147, 0.01703293, 0.01711067", \
                        "0.01586256, 0.01593296, 0.01612127, 0.01647375, 0.01689372, 0.01705477, 0.01721460", \
                        "0.01591202, 0.01598258, 0.01616530, 0.01651233, 0.01693230, 0.01715416, 0.01707366", \
                        "0.01598026, 0.01604666, 0.01621786, 0.01655209, 0.01696743, 0.01723040, 0.01724542", \
                        "0.01601364, 0.01606692, 0.01621460, 0.01652579, 0.01693968, 0.01721866, 0.01725752", \
                        "0.01602990, 0.01606190, 0.01617069, 0.01643980, 0.01684618, 0.01716979, 0.01729346", \
                        "0.01599617, 0.01601121, 0.01608625, 0.01631264, 0.01670573, 0.01705527, 0.01722709");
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
                rise_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.56615900, 0.74782600, 1.31599000");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    values("0.41203800, 0.72960600, 1.33753000");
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
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("-0.06376950, 0.15123000, 0.59446000", \
                        "-0.27043600, -0.06043620, 0.37380900", \
                        "-0.56841800, -0.35008500, 0.07218100");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.08320310, 0.34153600, 0.89856800", \
                        "-0.10346400, 0.14820300, 0.69026000", \
                        "-0.28165400, -0.01165360, 0.47649700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.21757800, 0.31924500, 0.86878900", \
                        "0.41924500, 0.45257800, 0.95420600", \
                        "0.70974000, 0.57307300, 0.95341100");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01000000, 0.50000000, 1.50000000");
                    index_2("0.01000000, 0.50000000, 1.50000000");
                    values("0.02021480, -0.14978500, -0.33696000", \
                        "0.18188200, -0.05145180, -0.27306600", \
                        "0.35408200, 0.08574870, -0.25865200");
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
                    values("0.58521800, 0.60171300, 0.63916500, 0.72174800, 0.90871200, 1.39040000, 2.67623000", \
                        "0.59077200, 0.60727100, 0.64473600, 0.72736400, 0.91448600, 1.39575000, 2.68049000", \
                        "0.60356300, 0.62006400, 0.65753500, 0.74018300, 0.92739300, 1.40904000, 2.69276000", \
                        "0.63323900, 0.64974200, 0.68721500, 0.76987300, 0.95712200, 1.43899000, 2.72377000", \
                        "0.70249200, 0.71899600, 0.75647200, 0.83913600, 1.02641000, 1.50840000, 2.79414000", \
                        "0.85595500, 0.87246300, 0.90994600, 0.99262700, 1.17994000, 1.66196000, 2.94766000", \
                        "1.11746000, 1.13399000, 1.17152000, 1.25428000, 1.44167000, 1.92370000, 3.20937000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.06555170, 0.08007150, 0.11660300, 0.20554500, 0.44428500, 1.11418000, 2.92192000", \
                        "0.06555100, 0.08007070, 0.11660400, 0.20554400, 0.44428500, 1.11418000, 2.92193000", \
                        "0.06555210, 0.08007250, 0.11660300, 0.20554300, 0.44428300, 1.11418000, 2.92192000", \
                        "0.06555360, 0.08007340, 0.11660500, 0.20554600, 0.44428200, 1.11418000, 2.92191000", \
                        "0.06555530, 0.08007280, 0.11660600, 0.20554600, 0.44428300, 1.11417000, 2.92192000", \
                        "0.06556370, 0.08008480, 0.11661600, 0.20555000, 0.44428600, 1.11418000, 2.92192000", \
                        "0.06565450, 0.08018040, 0.11670700, 0.20560800, 0.44429200, 1.11418000, 2.92193000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.67154800, 0.69418300, 0.74196700, 0.82894300, 0.97003500, 1.23069000, 1.80749000", \
                        "0.67715400, 0.69979400, 0.74759000, 0.83461200, 0.97586300, 1.23608000, 1.81164000", \
                        "0.69000800, 0.71264900, 0.76045100, 0.84749400, 0.98883400, 1.24943000, 1.82393000", \
                        "0.71957000, 0.74221000, 0.79001200, 0.87705600, 1.01843000, 1.27925000, 1.85479000", \
                        "0.78786100, 0.81049800, 0.85829000, 0.94531400, 1.08669000, 1.34763000, 1.92410000", \
                        "0.93921300, 0.96183900, 1.00961000, 1.09659000, 1.23796000, 1.49898000, 2.07555000", \
                        "1.20164000, 1.22428000, 1.27205000, 1.35901000, 1.50044000, 1.76157000, 2.33842000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.10209000, 0.11594300, 0.14476800, 0.19219600, 0.28734100, 0.53469800, 1.22727000", \
                        "0.10209100, 0.11594300, 0.14476900, 0.19219600, 0.28733200, 0.53468900, 1.22730000", \
                        "0.10209200, 0.11594400, 0.14477000, 0.19219600, 0.28734300, 0.53470400, 1.22726000", \
                        "0.10208900, 0.11594100, 0.14476700, 0.19219400, 0.28734300, 0.53468900, 1.22725000", \
                        "0.10207000, 0.11592300, 0.14475100, 0.19218800, 0.28733800, 0.53469200, 1.22727000", \
                        "0.10201600, 0.11587600, 0.14471400, 0.19218600, 0.28734500, 0.53468200, 1.22727000", \
                        "0.10222600, 0.11610200, 0.14498700, 0.19249400, 0.28752600, 0.53473200, 1.22727000");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01681760, 0.01684469, 0.01689931, 0.01698191, 0.01701173, 0.01699661, 0.01735124", \
                        "0.01682984, 0.01685693, 0.01691283, 0.01699559, 0.01705629, 0.01697477, 0.01708300", \
                        "0.01682200, 0.01684957, 0.01690515, 0.01698935, 0.01705757, 0.01704501, 0.01688444", \
                        "0.01682408, 0.01685149, 0.01690755, 0.01699175, 0.01706253, 0.01707317, 0.01702940", \
                        "0.01682664, 0.01685388, 0.01690963, 0.01699382, 0.01706605, 0.01708677, 0.01709260", \
                        "0.01691104, 0.01693796, 0.01699322, 0.01707742, 0.01715236, 0.01717277, 0.01716740", \
                        "0.01708255, 0.01710884, 0.01716362, 0.01724862, 0.01732996, 0.01734988, 0.01737491");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01000000, 0.02305060, 0.05313290, 0.12247400, 0.28231100, 0.65074300, 1.50000000");
                    index_2("0.00050000, 0.00133517, 0.00356533, 0.00952062, 0.02542320, 0.06788830, 0.18128400");
                    values("0.01482562, 0.01493025, 0.01516977, 0.01558991, 0.01590234, 0.01628174, 0.01639615", \
                        "0.01485146, 0.01495433, 0.01519129, 0.01558055, 0.01594946, 0.01617639, 0.01622711", \
                        "0.01487194, 0.01497065, 0.01520313, 0.01558695, 0.01595603, 0.01618471, 0.01621063", \
                        "0.01492538, 0.01501513, 0.01522745, 0.01559255, 0.01596131, 0.01620935, 0.01632007", \
                        "0.01497418, 0.01504601, 0.01522505, 0.01555511, 0.01591827, 0.01617863, 0.01632471", \
                        "0.01501890, 0.01506338, 0.01519217, 0.01546719, 0.01581371, 0.01607951, 0.01626015", \
                        "0.01503779, 0.01505602, 0.01513426, 0.01534928, 0.01567436, 0.01595040, 0.01610960");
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
