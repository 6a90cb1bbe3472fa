/* Released by urrail (urrail --config urrail.toml release at commit 120e56ac4692) from build/candidate/sky130_fd_sc_hd__tt_085C_1v98.lib: the cells that passed every check of urrail verify.
 */
library ("sky130_fd_sc_hd__tt_085C_1v98") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    bus_naming_style : "%s[%d]" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    in_place_swap_mode : "match_footprint" ;
    input_threshold_pct_fall : 50.000000000 ;
    input_threshold_pct_rise : 50.000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    slew_derate_from_library : 1.0000000000 ;
    capacitive_load_unit (1.0000000000, "pf") ;
    voltage_map ("VSS", 0) ;
    voltage_map ("KAPWR", 1.98) ;
    voltage_map ("LOWLVPWR", 1.98) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    voltage_map ("VPB", 1.98) ;
    voltage_map ("VPWR", 1.98) ;
    voltage_map ("VPWRIN", 1.98) ;
    nom_process : 1.0000000000 ;
    nom_temperature : 85 ;
    nom_voltage : 1.98 ;
    default_operating_conditions : "tt_085C_1v98" ;
    operating_conditions ("tt_085C_1v98") {
        process : 1.0000000000 ;
        temperature : 85 ;
        tree_type : "balanced_tree" ;
        voltage : 1.98 ;
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632 ;
        cell_footprint : "sky130_fd_sc_hd__mux2i" ;
        cell_leakage_power : 0.04784250835 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&!S" ;
            value : 0.03362330745 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&S" ;
            value : 0.03723263906 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&!S" ;
            value : 0.04678692975 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&S" ;
            value : 0.05016241939 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&!S" ;
            value : 0.046552543 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&S" ;
            value : 0.05039398124 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&!S" ;
            value : 0.05718826055 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&S" ;
            value : 0.06079998636 ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A0") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.00374761679 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("A1") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.003609877669 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("S") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.00590210164 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A0&!S) | (!A1&S)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192 ;
        cell_footprint : "sky130_fd_sc_hd__fa" ;
        cell_leakage_power : 0.0524603109 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&!CIN" ;
            value : 0.03831327229 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&CIN" ;
            value : 0.05988188428 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&!CIN" ;
            value : 0.04764124295 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&CIN" ;
            value : 0.05993552614 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&!CIN" ;
            value : 0.04808634947 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&CIN" ;
            value : 0.04762563906 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&!CIN" ;
            value : 0.04962663731 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&CIN" ;
            value : 0.06857193572 ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006688135205 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006036579041 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("CIN") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.004600325222 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("COUT") {
            direction : output ;
            function : "(A&B) | (A&CIN) | (B&CIN)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("SUM") {
            direction : output ;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536 ;
        cell_footprint : "sky130_fd_sc_hd__inv" ;
        cell_leakage_power : 0.01188846767 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.01008060316 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.01369633218 ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.002067763038 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536 ;
        cell_footprint : "sky130_fd_sc_hd__nand2" ;
        cell_leakage_power : 0.01161470735 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B" ;
            value : 0.001936298778 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B" ;
            value : 0.01008064953 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B" ;
            value : 0.008516692802 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B" ;
            value : 0.0259251883 ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.001945504605 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.002089144122 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A) | (!B)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        area : 16.2656 ;
        cell_footprint : "sky130_fd_sc_hd__ebufn" ;
        cell_leakage_power : 0.05047081136 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!TE_B" ;
            value : 0.07201171839 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&TE_B" ;
            value : 0.03365929984 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!TE_B" ;
            value : 0.06225939018 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&TE_B" ;
            value : 0.03395283703 ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.00221345285 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("TE_B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006384114033 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Z") {
            direction : output ;
            capacitance : 0.009003585537 ;
            function : "(A)" ;
            three_state : "(TE_B)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0048 ;
        cell_footprint : "sky130_fd_sc_hd__buf" ;
        cell_leakage_power : 0.03098286486 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.02968949517 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.03227623455 ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.001554463988 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("X") {
            direction : output ;
            function : "(A)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
}
