/* Test case for the Liberty reader and the Verilog writer; its delays are made up (d0 + a slew + b load), not characterised. */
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
            power_down_function : "(!VPWR + VGND)";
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

    cell ("ogee__tap") {
        area : 1.8768000000;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("ogee__buf_2") {
        area : 3.7536000000;
        cell_leakage_power : 0.0261000000;
        leakage_power () {
            value : 0.0187000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0261000000;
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
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.3625680000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0010000, 0.0026703, 0.0071307, 0.0190412, 0.0508464, 0.1357766, 0.3625680");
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
                    index_2("0.0010000, 0.0026703, 0.0071307, 0.0190412, 0.0508464, 0.1357766, 0.3625680");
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
                    index_2("0.0010000, 0.0026703, 0.0071307, 0.0190412, 0.0508464, 0.1357766, 0.3625680");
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
                    index_2("0.0010000, 0.0026703, 0.0071307, 0.0190412, 0.0508464, 0.1357766, 0.3625680");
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

    cell ("ogee__tiehi") {
        area : 5.6304000000;
        cell_leakage_power : 0.0000180000;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            max_capacitance : 0.1812840000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("ogee__tielo") {
        area : 5.6304000000;
        cell_leakage_power : 0.0000190000;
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
        pin ("LO") {
            direction : "output";
            function : "0";
            max_capacitance : 0.1812840000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("ogee__fill_1") {
        area : 1.8768000000;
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
    }

    cell ("ogee__fill_2") {
        area : 3.7536000000;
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
    }

    cell ("ogee__fill_4") {
        area : 7.5072000000;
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
    }

    /* switch row */
    cell ("ogee__header_x1") {
        area : 4.2320000000;
        switch_cell_type : coarse_grain;
        cell_leakage_power : 0.0078000000;
        leakage_power () {
            value : 0.0078000000;
            when : "SLEEP";
        }
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : internal_power;
            direction : output;
            switch_function : "SLEEP";
            pg_function : "KAPWR";
            voltage_name : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0061000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }

    cell ("ogee__header_x4") {
        area : 11.2608000000;
        switch_cell_type : coarse_grain;
        cell_leakage_power : 0.0310000000;
        leakage_power () {
            value : 0.0310000000;
            when : "SLEEP";
        }
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : internal_power;
            direction : output;
            switch_function : "SLEEP";
            pg_function : "KAPWR";
            voltage_name : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0241000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }

    cell ("ogee__header_x16") {
        area : 40.4800000000;
        switch_cell_type : coarse_grain;
        cell_leakage_power : 0.1240000000;
        leakage_power () {
            value : 0.1240000000;
            when : "SLEEP";
        }
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : internal_power;
            direction : output;
            switch_function : "SLEEP";
            pg_function : "KAPWR";
            voltage_name : "VPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0964000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }

    cell ("ogee__mmhead_2m") {
        area : 14.0760000000;
        switch_cell_type : coarse_grain;
        cell_leakage_power : 0.0420000000;
        leakage_power () {
            value : 0.0330000000;
            when : "SLEEP & MODE0B & MODE1B";
        }
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : internal_power;
            direction : output;
            switch_function : "SLEEP";
            pg_function : "KAPWR";
            voltage_name : "VPWR";
        }
        pin ("MODE0B") {
            capacitance : 0.0061000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("MODE1B") {
            capacitance : 0.0008000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0241000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }

    cell ("ogee__mmhead_4m") {
        area : 212.0784000000;
        switch_cell_type : coarse_grain;
        cell_leakage_power : 0.0460000000;
        leakage_power () {
            value : 0.0380000000;
            when : "SLEEP & MODE0B & MODE1B & MODE2B & MODE3B";
        }
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : internal_power;
            direction : output;
            switch_function : "SLEEP";
            pg_function : "KAPWR";
            voltage_name : "VPWR";
        }
        pin ("MODE0B") {
            capacitance : 0.0180000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("MODE1B") {
            capacitance : 0.0062000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("MODE2B") {
            capacitance : 0.0017000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("MODE3B") {
            capacitance : 0.0005000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("SLEEP") {
            capacitance : 0.0241000000;
            direction : "input";
            switch_pin : true;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }

    cell ("ogee__aobuf_4") {
        area : 7.5072000000;
        cell_leakage_power : 0.0064000000;
        leakage_power () {
            value : 0.0058000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0070000000;
            when : "!A";
        }
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023800000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.7251360000;
            power_down_function : "(!KAPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0020000, 0.0053407, 0.0142613, 0.0380825, 0.1016928, 0.2715532, 0.7251360");
                    values("0.1002000, 0.1053781, 0.1192050, 0.1561278, 0.2547238, 0.5180075, 1.2210608", \
                        "0.1029406, 0.1081187, 0.1219457, 0.1588685, 0.2574645, 0.5207481, 1.2238014", \
                        "0.1092579, 0.1144360, 0.1282630, 0.1651858, 0.2637817, 0.5270654, 1.2301187", \
                        "0.1238195, 0.1289976, 0.1428246, 0.1797474, 0.2783434, 0.5416270, 1.2446803", \
                        "0.1573853, 0.1625634, 0.1763904, 0.2133132, 0.3119092, 0.5751928, 1.2782461", \
                        "0.2347560, 0.2399341, 0.2537611, 0.2906839, 0.3892799, 0.6525635, 1.3556168", \
                        "0.4131000, 0.4182781, 0.4321050, 0.4690278, 0.5676238, 0.8309075, 1.5339608");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0020000, 0.0053407, 0.0142613, 0.0380825, 0.1016928, 0.2715532, 0.7251360");
                    values("0.1161200, 0.1201622, 0.1309562, 0.1597798, 0.2367483, 0.4422794, 0.9911146", \
                        "0.1183386, 0.1223808, 0.1331748, 0.1619984, 0.2389669, 0.4444980, 0.9933332", \
                        "0.1234526, 0.1274948, 0.1382888, 0.1671124, 0.2440809, 0.4496120, 0.9984472", \
                        "0.1352406, 0.1392828, 0.1500768, 0.1789004, 0.2558689, 0.4614000, 1.0102351", \
                        "0.1624129, 0.1664551, 0.1772491, 0.2060727, 0.2830412, 0.4885722, 1.0374074", \
                        "0.2250463, 0.2290885, 0.2398825, 0.2687061, 0.3456746, 0.5512057, 1.1000409", \
                        "0.3694200, 0.3734622, 0.3842562, 0.4130798, 0.4900483, 0.6955794, 1.2444146");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0020000, 0.0053407, 0.0142613, 0.0380825, 0.1016928, 0.2715532, 0.7251360");
                    values("0.0224000, 0.0294154, 0.0481488, 0.0981732, 0.2317549, 0.5884617, 1.5409856", \
                        "0.0226610, 0.0296764, 0.0484098, 0.0984342, 0.2320159, 0.5887227, 1.5412466", \
                        "0.0232627, 0.0302781, 0.0490114, 0.0990359, 0.2326175, 0.5893244, 1.5418483", \
                        "0.0246495, 0.0316649, 0.0503983, 0.1004227, 0.2340044, 0.5907112, 1.5432351", \
                        "0.0278462, 0.0348616, 0.0535950, 0.1036194, 0.2372011, 0.5939079, 1.5464318", \
                        "0.0352149, 0.0422303, 0.0609636, 0.1109881, 0.2445697, 0.6012766, 1.5538005", \
                        "0.0522000, 0.0592154, 0.0779488, 0.1279732, 0.2615549, 0.6182617, 1.5707856");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0020000, 0.0053407, 0.0142613, 0.0380825, 0.1016928, 0.2715532, 0.7251360");
                    values("0.0185000, 0.0238451, 0.0381181, 0.0762320, 0.1780085, 0.4497851, 1.1755176", \
                        "0.0188915, 0.0242366, 0.0385096, 0.0766235, 0.1784000, 0.4501766, 1.1759091", \
                        "0.0197940, 0.0251391, 0.0394121, 0.0775260, 0.1793025, 0.4510791, 1.1768116", \
                        "0.0218742, 0.0272193, 0.0414923, 0.0796062, 0.1813827, 0.4531593, 1.1788918", \
                        "0.0266693, 0.0320144, 0.0462874, 0.0844013, 0.1861778, 0.4579545, 1.1836869", \
                        "0.0377223, 0.0430674, 0.0573404, 0.0954543, 0.1972308, 0.4690074, 1.1947399", \
                        "0.0632000, 0.0685451, 0.0828181, 0.1209320, 0.2227085, 0.4944851, 1.2202176");
                }
            }
        }
    }

    cell ("ogee__fillkapwr_1") {
        area : 1.8768000000;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("ogee__fillkapwr_2") {
        area : 3.7536000000;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("ogee__fillkapwr_4") {
        area : 7.5072000000;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
