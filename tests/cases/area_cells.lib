library (cases) {
    cell ("sky130_fd_sc_hd__buf_1") {
        leakage_power () {
            value : 0.001;
            when : "A";
        }
        area : 3.7536;
        pin ("A") {
            capacitance : 0.002;
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
    }
}
