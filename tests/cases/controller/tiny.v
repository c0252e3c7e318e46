// Hand-written gate-level netlist in the flow's style, for the controller netlist tests
module tiny (a,
    y,
    bus);
 input a;
 output y;
 output [1:0] bus;

 wire n1;
 wire \clk_gate.out ;

 sky130_fd_sc_hd__inv_1 u1 (.A(a),
    .Y(n1));
 sky130_fd_sc_hd__buf_2 \u2$buffer  (.A(n1),
    .X(\bus[1] ));
 sky130_fd_sc_hd__buf_2 u3 (.A(n1),
    .X(bus[0]));
 sky130_fd_sc_hd__nand2_1 u4 (.A(bus[0]),
    .B(\clk_gate.out ),
    .Y(y));
 sky130_fd_sc_hd__inv_1 u5 (.A(a),
    .Y(\clk_gate.out ));
 sky130_fd_sc_hd__clkinv_1 load0 (.A(n1));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__decap_3 DECAP_1 ();
endmodule
