library ("pulse_margin_tables") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__fall_first") {
        area : 6.2560000000;
        pin ("Y") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("1, 2", "3, 4");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__rise_first") {
        area : 5.0048000000;
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("1, 2", "3, 4", "5, 6");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fall_only") {
        area : 5.0048000000;
        pin ("Y") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__no_table") {
        area : 2.0;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__no_index") {
        area : 2.0;
        pin ("Y") {
            timing () {
                cell_rise ("scalar") {
                    values("1");
                }
            }
        }
    }
}
