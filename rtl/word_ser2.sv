// RTL 2:1 from the word clock to CK250: symbols 0 to 7 of a word, then 8 to 15
//
// CK125 and CK250 come from the bench with their rising edges aligned. A toggle on CK125 marks each
// new word, and CK250 loads the low half on the first edge that sees the toggle move, which is the
// edge in the middle of the word clock, so the word has had half a word clock to settle. The high
// half follows on the next CK250 edge.
module word_ser2 (
    input  logic        ck125,
    input  logic        ck250,
    input  logic        rst125_n,
    input  logic        rst250_n,
    input  logic [15:0] msb_word,
    input  logic [15:0] lsb_word,
    output logic [7:0]  msb,
    output logic [7:0]  lsb
);

    logic       toggle;
    logic       toggle_seen;
    logic [7:0] msb_high;
    logic [7:0] lsb_high;

    always_ff @(posedge ck125 or negedge rst125_n) begin
        if (!rst125_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    always_ff @(posedge ck250 or negedge rst250_n) begin
        if (!rst250_n) begin
            toggle_seen <= 1'b0;
            msb <= '0;
            lsb <= '0;
            msb_high <= '0;
            lsb_high <= '0;
        end else begin
            toggle_seen <= toggle;
            if (toggle != toggle_seen) begin
                msb <= msb_word[7:0];
                lsb <= lsb_word[7:0];
                msb_high <= msb_word[15:8];
                lsb_high <= lsb_word[15:8];
            end else begin
                msb <= msb_high;
                lsb <= lsb_high;
            end
        end
    end

endmodule
