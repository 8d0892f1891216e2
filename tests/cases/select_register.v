// select_register.v   small sequential block for library mapping
module select_register (
    input  wire       clk,
    input  wire [2:0] a,
    input  wire [2:0] b,
    input  wire       sel,
    output reg  [2:0] y,
    output reg        any_set
);
    always @(posedge clk) begin
        y       <= sel ? a : ~b;
        any_set <= |(y ^ b);
    end
endmodule
