// ZQ search: a 6-bit successive approximation on the zqcal comparator, whose 1 asks for a higher code.
//
// A search that ends at 63, or at 0 with the comparator still asking for lower there, reads the
// comparator once more with the test leg that drives the replica past the far end of the range
// (test_lo at 63, test_hi at 0). A working comparator flips, so the true value lies beyond the range
// and the end code is kept. One that does not flip told us nothing, so the code goes to mid-scale.
// Both set the error flag, and a search that ends inside the range clears it.
module zq_search #(
    parameter int unsigned SETTLE = 16,
    parameter int unsigned STEP = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       compare,
    output logic [5:0] code,
    output logic       enable,
    output logic       test_lo,
    output logic       test_hi,
    output logic       error,
    output logic       done
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] WARM = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] ZERO = 3'd3;
    localparam logic [2:0] TEST = 3'd4;
    localparam logic [2:0] DONE = 3'd5;

    logic [2:0] phase;
    logic [5:0] mask;
    logic [4:0] count;
    logic [5:0] kept;
    logic       decide;

    // the comparator decides on the edge after a code change and is read on the edge after that
    assign decide = (count == 5'(STEP - 1));
    assign kept = compare ? code : (code & ~mask);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            code <= 6'd32;
            mask <= 6'd32;
            count <= '0;
            enable <= 1'b0;
            test_lo <= 1'b0;
            test_hi <= 1'b0;
            error <= 1'b0;
            done <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            enable <= 1'b0;
            test_lo <= 1'b0;
            test_hi <= 1'b0;
            done <= 1'b0;
        end else begin
            count <= count + 5'd1;
            case (phase)
                IDLE: begin
                    phase <= WARM;
                    code <= 6'd32;
                    mask <= 6'd32;
                    count <= '0;
                    enable <= 1'b1;
                    error <= 1'b0;
                end

                WARM: begin
                    if (count == 5'(SETTLE - 1)) begin
                        phase <= SEARCH;
                        count <= '0;
                    end
                end

                SEARCH: begin
                    if (decide) begin
                        count <= '0;
                        if (mask != 6'd1) begin
                            code <= kept | (mask >> 1);
                            mask <= mask >> 1;
                        end else begin
                            code <= kept;
                            if (kept == 6'd63) begin
                                phase <= TEST;
                                test_lo <= 1'b1;
                            end else if (kept == 6'd0)
                                phase <= ZERO;
                            else
                                phase <= DONE;
                        end
                    end
                end

                // the last trial was code 1, so code 0 itself is read before calling it an end
                ZERO: begin
                    if (decide) begin
                        count <= '0;
                        if (compare)
                            phase <= DONE;
                        else begin
                            phase <= TEST;
                            test_hi <= 1'b1;
                        end
                    end
                end

                // at 63 the comparator said 1, at 0 it said 0: a flip means the value is beyond
                TEST: begin
                    if (decide) begin
                        if (compare == code[5])
                            code <= 6'd32;
                        error <= 1'b1;
                        test_lo <= 1'b0;
                        test_hi <= 1'b0;
                        phase <= DONE;
                    end
                end

                DONE: begin
                    enable <= 1'b0;
                    done <= 1'b1;
                    count <= count;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
