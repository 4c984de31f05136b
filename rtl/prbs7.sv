// PRBS7 (x^7 + x^6 + 1), 32 bits a word clock, bit 0 sent first
module prbs7 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    output logic [31:0] bits
);

    logic [6:0] state;
    logic [6:0] next_state;

    // 32 shifts, the new bit of each is the output
    function automatic logic [38:0] advance(input logic [6:0] start);
        logic [6:0]  shifter;
        logic [31:0] out;
        shifter = start;
        for (int i = 0; i < 32; i++) begin
            out[i] = shifter[6] ^ shifter[5];
            shifter = {shifter[5:0], out[i]};
        end
        return {shifter, out};
    endfunction

    assign {next_state, bits} = advance(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 7'h7f;
        else if (restart)
            state <= 7'h7f;
        else
            state <= next_state;
    end

endmodule
