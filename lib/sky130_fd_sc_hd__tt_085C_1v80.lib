/* Released by urrail (urrail --config urrail.toml release at commit 120e56ac4692) from build/candidate/sky130_fd_sc_hd__tt_085C_1v80.lib: the cells that passed every check of urrail verify.
 */
library ("sky130_fd_sc_hd__tt_085C_1v80") {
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
    voltage_map ("KAPWR", 1.8) ;
    voltage_map ("LOWLVPWR", 1.8) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VPWRIN", 1.8) ;
    nom_process : 1.0000000000 ;
    nom_temperature : 85 ;
    nom_voltage : 1.8 ;
    default_operating_conditions : "tt_085C_1v80" ;
    operating_conditions ("tt_085C_1v80") {
        process : 1.0000000000 ;
        temperature : 85 ;
        tree_type : "balanced_tree" ;
        voltage : 1.8 ;
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632 ;
        cell_footprint : "sky130_fd_sc_hd__mux2i" ;
        cell_leakage_power : 0.02951658581 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&!S" ;
            value : 0.02720309256 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&S" ;
            value : 0.02576889639 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&!S" ;
            value : 0.03750247873 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&S" ;
            value : 0.02631337231 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&!S" ;
            value : 0.0277473872 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&S" ;
            value : 0.03606595075 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&!S" ;
            value : 0.02848166581 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&S" ;
            value : 0.02704984275 ;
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
            capacitance : 0.003744601829 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("A1") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.003606504959 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("S") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.005888077693 ;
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
        cell_leakage_power : 0.02817939365 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&!CIN" ;
            value : 0.02222814554 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&CIN" ;
            value : 0.03059612737 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&!CIN" ;
            value : 0.02666237561 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&CIN" ;
            value : 0.030575837 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&!CIN" ;
            value : 0.02712306404 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&CIN" ;
            value : 0.02665283046 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&!CIN" ;
            value : 0.02781703461 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&CIN" ;
            value : 0.03377973457 ;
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
            capacitance : 0.006679971272 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006031390522 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("CIN") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.004598019281 ;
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
        cell_leakage_power : 0.007347327174 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.00806176445 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.006632889897 ;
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
            capacitance : 0.00206343194 ;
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
        cell_leakage_power : 0.007151632715 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B" ;
            value : 0.001732438498 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B" ;
            value : 0.008061739644 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B" ;
            value : 0.00688077529 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B" ;
            value : 0.01193157743 ;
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
            capacitance : 0.001943240658 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.002085068969 ;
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
        cell_leakage_power : 0.03164241876 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!TE_B" ;
            value : 0.03998695246 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&TE_B" ;
            value : 0.0222195231 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!TE_B" ;
            value : 0.0452683141 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&TE_B" ;
            value : 0.0190948854 ;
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
            capacitance : 0.002209121716 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("TE_B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006369697566 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Z") {
            direction : output ;
            capacitance : 0.009057434499 ;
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
        cell_leakage_power : 0.01828714272 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.0149602131 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.02161407234 ;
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
            capacitance : 0.001551745854 ;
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
