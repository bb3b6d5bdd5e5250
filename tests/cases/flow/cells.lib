library ("sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0021;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_2") {
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
}
