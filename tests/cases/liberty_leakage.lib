/* A cut-down Liberty file with made-up leakage figures for the model bench's tests */
library ("cases") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 9.0;
        }
        cell_leakage_power : 2.0;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 30.0;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
    }
}
