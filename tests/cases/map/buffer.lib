/* A test input written for urrail's tests: good.lib with a buffer, buf_1, which abc's default script needs. */
library ("buffer") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    capacitive_load_unit (1.0000000000, "pf") ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VPWR", 1.8) ;
    nom_process : 1.0000000000 ;
    nom_temperature : 85 ;
    nom_voltage : 1.8 ;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A)" ;
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
        }
        pin ("X") {
            direction : output ;
            function : "(A)" ;
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
        }
        pin ("B") {
            direction : input ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A) | (!B)" ;
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
        }
        pin ("B") {
            direction : input ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A&!B)" ;
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A0") {
            direction : input ;
        }
        pin ("A1") {
            direction : input ;
        }
        pin ("S") {
            direction : input ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A0&!S) | (!A1&S)" ;
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192 ;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK" ;
                next_state : "D" ;
            }
            pin ("CLK") {
                direction : input ;
            }
            pin ("D") {
                direction : input ;
            }
            pin ("Q") {
                direction : output ;
                function : "IQ" ;
                signal_type : "test_scan_out" ;
            }
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : "true" ;
        }
        pin ("D") {
            direction : input ;
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
        }
    }
}
