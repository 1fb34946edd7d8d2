/* Test case: the power_down_function of pin Y of ogee__inv_1 is a product, (!VPWR & VGND), from ogee_small.lib. */
library ("ogee_small") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);

    /* logic row */
    cell ("ogee__inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.2512000000;
        leakage_power () {
            value : 0.0104000000;
            when : "A";
        }
        leakage_power () {
            value : 0.4920000000;
            when : "!A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023100000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812840000;
            power_down_function : "(!VPWR & VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0274000, 0.0322440, 0.0451789, 0.0797196, 0.1719546, 0.4182521, 1.0759472", \
                        "0.0319677, 0.0368117, 0.0497466, 0.0842873, 0.1765223, 0.4228198, 1.0805149", \
                        "0.0424965, 0.0473405, 0.0602754, 0.0948161, 0.1870511, 0.4333487, 1.0910437", \
                        "0.0667659, 0.0716099, 0.0845448, 0.1190855, 0.2113205, 0.4576180, 1.1153131", \
                        "0.1227088, 0.1275528, 0.1404878, 0.1750284, 0.2672634, 0.5135610, 1.1712560", \
                        "0.2516600, 0.2565040, 0.2694390, 0.3039796, 0.3962146, 0.6425122, 1.3002072", \
                        "0.5489000, 0.5537440, 0.5666789, 0.6012196, 0.6934546, 0.9397521, 1.5974472");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0192000, 0.0220396, 0.0296221, 0.0498701, 0.1039389, 0.2483202, 0.6338656", \
                        "0.0224627, 0.0253022, 0.0328848, 0.0531328, 0.1072015, 0.2515829, 0.6371282", \
                        "0.0299832, 0.0328228, 0.0404053, 0.0606533, 0.1147221, 0.2591034, 0.6446488", \
                        "0.0473185, 0.0501581, 0.0577406, 0.0779886, 0.1320574, 0.2764387, 0.6619841", \
                        "0.0872777, 0.0901173, 0.0976999, 0.1179479, 0.1720166, 0.3163980, 0.7019433", \
                        "0.1793857, 0.1822253, 0.1898079, 0.2100559, 0.2641246, 0.4085060, 0.7940513", \
                        "0.3917000, 0.3945396, 0.4021221, 0.4223701, 0.4764389, 0.6208202, 1.0063656");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0187500, 0.0250138, 0.0417400, 0.0864046, 0.2056740, 0.5241623, 1.3746300", \
                        "0.0200551, 0.0263188, 0.0430450, 0.0877097, 0.2069791, 0.5254673, 1.3759351", \
                        "0.0230633, 0.0293271, 0.0460533, 0.0907179, 0.2099873, 0.5284755, 1.3789433", \
                        "0.0299974, 0.0362612, 0.0529874, 0.0976521, 0.2169214, 0.5354097, 1.3858774", \
                        "0.0459811, 0.0522449, 0.0689711, 0.1136358, 0.2329051, 0.5513934, 1.4018611", \
                        "0.0828243, 0.0890881, 0.1058143, 0.1504790, 0.2697483, 0.5882366, 1.4387043", \
                        "0.1677500, 0.1740138, 0.1907400, 0.2354047, 0.3546740, 0.6731623, 1.5236300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0112500, 0.0153423, 0.0262701, 0.0554510, 0.1333737, 0.3414527, 0.8970916", \
                        "0.0122940, 0.0163864, 0.0273142, 0.0564951, 0.1344177, 0.3424967, 0.8981356", \
                        "0.0147006, 0.0187930, 0.0297207, 0.0589017, 0.1368243, 0.3449033, 0.9005422", \
                        "0.0202479, 0.0243403, 0.0352680, 0.0644490, 0.1423716, 0.3504506, 0.9060895", \
                        "0.0330349, 0.0371272, 0.0480550, 0.0772359, 0.1551586, 0.3632376, 0.9188765", \
                        "0.0625094, 0.0666018, 0.0775296, 0.1067105, 0.1846331, 0.3927121, 0.9483510", \
                        "0.1304500, 0.1345423, 0.1454701, 0.1746510, 0.2525737, 0.4606527, 1.0162916");
                }
            }
        }
    }
}
