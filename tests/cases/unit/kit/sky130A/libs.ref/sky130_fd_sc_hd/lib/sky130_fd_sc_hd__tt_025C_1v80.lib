library ("sky130_fd_sc_hd__tt_025C_1v80") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
}
