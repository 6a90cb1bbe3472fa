/* Released by urrail (urrail --config urrail.toml release at commit 120e56ac4692) from build/candidate/sky130_fd_sc_hd__tt_085C_1v62.lib: the cells that passed every check of urrail verify.
 */
library ("sky130_fd_sc_hd__tt_085C_1v62") {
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
    voltage_map ("KAPWR", 1.62) ;
    voltage_map ("LOWLVPWR", 1.62) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    voltage_map ("VPB", 1.62) ;
    voltage_map ("VPWR", 1.62) ;
    voltage_map ("VPWRIN", 1.62) ;
    nom_process : 1.0000000000 ;
    nom_temperature : 85 ;
    nom_voltage : 1.62 ;
    default_operating_conditions : "tt_085C_1v62" ;
    operating_conditions ("tt_085C_1v62") {
        process : 1.0000000000 ;
        temperature : 85 ;
        tree_type : "balanced_tree" ;
        voltage : 1.62 ;
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632 ;
        cell_footprint : "sky130_fd_sc_hd__mux2i" ;
        cell_leakage_power : 0.0205217291 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&!S" ;
            value : 0.02171072728 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&S" ;
            value : 0.01918571411 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&!S" ;
            value : 0.02962299047 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&S" ;
            value : 0.01640621264 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&!S" ;
            value : 0.0189313404 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&S" ;
            value : 0.0270953825 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&!S" ;
            value : 0.01687220785 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&S" ;
            value : 0.01434925756 ;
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
            capacitance : 0.003739871882 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("A1") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.003601597876 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("S") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.005871638083 ;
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
        cell_leakage_power : 0.01779093012 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&!CIN" ;
            value : 0.01492385184 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&CIN" ;
            value : 0.01850190782 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&!CIN" ;
            value : 0.01734724676 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&CIN" ;
            value : 0.01842757134 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&!CIN" ;
            value : 0.01774336147 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&CIN" ;
            value : 0.01734125406 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&!CIN" ;
            value : 0.01817711731 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&CIN" ;
            value : 0.01986513032 ;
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
            capacitance : 0.006669460845 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006024434475 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("CIN") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.004594668629 ;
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
        cell_leakage_power : 0.005089776335 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.00635001848 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.00382953419 ;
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
            capacitance : 0.002057845819 ;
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
        cell_leakage_power : 0.004956664844 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B" ;
            value : 0.001531716629 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B" ;
            value : 0.00635007406 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B" ;
            value : 0.005486558395 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B" ;
            value : 0.006458310293 ;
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
            capacitance : 0.001940041146 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.002079747686 ;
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
        cell_leakage_power : 0.02192456896 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!TE_B" ;
            value : 0.02561575421 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&TE_B" ;
            value : 0.01524125919 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!TE_B" ;
            value : 0.03407292198 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&TE_B" ;
            value : 0.01276834045 ;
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
            capacitance : 0.002203535526 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("TE_B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006350879425 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Z") {
            direction : output ;
            capacitance : 0.009071538638 ;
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
        cell_leakage_power : 0.01223984195 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.008862492303 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.0156171916 ;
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
            capacitance : 0.001548292521 ;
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
