// Phase state register: five flip-flops that take the code on the rising edge of load.
module state_latch (
    input  logic       load,
    input  logic       rst_n,
    input  logic [4:0] code,
    output logic [4:0] state
);

    always_ff @(posedge load or negedge rst_n)
        if (!rst_n) state <= 5'b00000;
        else        state <= code;

endmodule
