// mux_case.v   one mux2_1 for case analysis on its side input
module mux_case (
    input  wire a0,
    input  wire a1,
    input  wire s,
    output wire x
);
    sky130_fd_sc_hd__mux2_1 xmux (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
