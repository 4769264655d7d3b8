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
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : primary_power;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : primary_ground;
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
