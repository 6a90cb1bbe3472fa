library ("sky130_fd_sc_hd__tt_100C_1v80") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.8;
    default_operating_conditions : "tt_100C_1v80";
    operating_conditions ("tt_100C_1v80") {
        process : 1.0;
        temperature : 100;
        voltage : 1.8;
    }
}
