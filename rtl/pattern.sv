// Word pattern and Gray map: 16 symbols a word clock as level planes
//
// A word is sent bit 0 first. Symbol k is the bit pair (word[2k], word[2k+1]) with word[2k] the
// first bit, Gray-mapped 00, 01, 11, 10 to levels 0, 1, 2, 3 (-3, -1, +1, +3). The planes carry
// level >> 1 (msb) and level & 1 (lsb), symbol k on bit k. Select 0 sends PRBS7, 1 the data word,
// 2 a static level and 3 a clock of alternating +3 and -3.
module pattern (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  select,
    input  logic [1:0]  level,
    input  logic [31:0] data,
    output logic [15:0] msb,
    output logic [15:0] lsb
);

    localparam logic [1:0] PRBS = 2'd0;
    localparam logic [1:0] STATIC = 2'd2;
    localparam logic [1:0] CLOCK = 2'd3;

    logic [31:0] prbs_bits;
    logic [31:0] word;
    logic [15:0] gray_msb;
    logic [15:0] gray_lsb;
    logic [15:0] next_msb;
    logic [15:0] next_lsb;

    prbs7 generator (
        .clk     (clk),
        .rst_n   (rst_n),
        .restart (select != PRBS),
        .bits    (prbs_bits)
    );

    assign word = (select == PRBS) ? prbs_bits : data;

    // Gray map
    for (genvar k = 0; k < 16; k++) begin : gray
        assign gray_msb[k] = word[2 * k];
        assign gray_lsb[k] = word[2 * k] ^ word[2 * k + 1];
    end

    assign next_msb = (select == STATIC) ? {16{level[1]}} : (select == CLOCK) ? 16'h5555 : gray_msb;
    assign next_lsb = (select == STATIC) ? {16{level[0]}} : (select == CLOCK) ? 16'h5555 : gray_lsb;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            msb <= '0;
            lsb <= '0;
        end else begin
            msb <= next_msb;
            lsb <= next_lsb;
        end
    end

endmodule
