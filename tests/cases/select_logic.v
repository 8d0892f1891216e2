// select_logic.v   small combinational block for library mapping
module select_logic (
    input  wire [2:0] a,
    input  wire [2:0] b,
    input  wire       sel,
    input  wire       en,
    output wire [2:0] y,
    output wire       all_set,
    output wire       any_set
);
    assign y       = sel ? a : ~b;
    assign all_set = &a & en;
    assign any_set = |(a ^ b) | ~en;
endmodule
