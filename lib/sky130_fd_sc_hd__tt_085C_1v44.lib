/* Released by urrail (urrail --config urrail.toml release at commit 120e56ac4692) from build/candidate/sky130_fd_sc_hd__tt_085C_1v44.lib: the cells that passed every check of urrail verify.
 */
library ("sky130_fd_sc_hd__tt_085C_1v44") {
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
    voltage_map ("KAPWR", 1.44) ;
    voltage_map ("LOWLVPWR", 1.44) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    voltage_map ("VPB", 1.44) ;
    voltage_map ("VPWR", 1.44) ;
    voltage_map ("VPWRIN", 1.44) ;
    nom_process : 1.0000000000 ;
    nom_temperature : 85 ;
    nom_voltage : 1.44 ;
    default_operating_conditions : "tt_085C_1v44" ;
    operating_conditions ("tt_085C_1v44") {
        process : 1.0000000000 ;
        temperature : 85 ;
        tree_type : "balanced_tree" ;
        voltage : 1.44 ;
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632 ;
        cell_footprint : "sky130_fd_sc_hd__mux2i" ;
        cell_leakage_power : 0.01532800156 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&!S" ;
            value : 0.01703953062 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&!A1&S" ;
            value : 0.01476613554 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&!S" ;
            value : 0.02298569099 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A0&A1&S" ;
            value : 0.01179078307 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&!S" ;
            value : 0.01406425601 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&!A1&S" ;
            value : 0.02070981081 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&!S" ;
            value : 0.01176969688 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A0&A1&S" ;
            value : 0.00949810855 ;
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
            capacitance : 0.003731799903 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("A1") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.003593337997 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("S") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.00584773423 ;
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
        cell_leakage_power : 0.01276630242 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&!CIN" ;
            value : 0.0110865199 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B&CIN" ;
            value : 0.01300297911 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&!CIN" ;
            value : 0.01259758728 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B&CIN" ;
            value : 0.0128956297 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&!CIN" ;
            value : 0.01290326387 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B&CIN" ;
            value : 0.0125942759 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&!CIN" ;
            value : 0.01325696719 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B&CIN" ;
            value : 0.01379319645 ;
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
            capacitance : 0.006654421339 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006013904454 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("CIN") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.004589057971 ;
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
        cell_leakage_power : 0.003775034313 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.004909749829 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.002640318797 ;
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
            capacitance : 0.002049772899 ;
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
        cell_leakage_power : 0.003690768559 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!B" ;
            value : 0.001334060779 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&B" ;
            value : 0.00490981672 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!B" ;
            value : 0.004305907297 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&B" ;
            value : 0.00421328944 ;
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
            capacitance : 0.001934867847 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.002071948828 ;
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
        cell_leakage_power : 0.01615382172 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&!TE_B" ;
            value : 0.01824639925 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A&TE_B" ;
            value : 0.01083374793 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&!TE_B" ;
            value : 0.02585034228 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A&TE_B" ;
            value : 0.009684797408 ;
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
            capacitance : 0.002195462468 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("TE_B") {
            direction : input ;
            clock : "false" ;
            capacitance : 0.006323177055 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Z") {
            direction : output ;
            capacitance : 0.00900142826 ;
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
        cell_leakage_power : 0.008893389289 ;
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "!A" ;
            value : 0.006091505356 ;
        }
        leakage_power () {
            related_pg_pin : "VPWR" ;
            when : "A" ;
            value : 0.01169527322 ;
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
            capacitance : 0.001543422749 ;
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
