// ZQ search: a 6-bit successive approximation on the zqcal comparator, whose 1 asks for a higher code.
//
// The replica runs half a step light, so each trial code is judged at its midpoint with the code below
// and the search ends at the code nearest the crossing. An end code is read once more at its outer
// midpoint (63 with the over leg, 0 as it stands), and only a crossing beyond it keeps the end code
// with the error flag. That case takes one more read with the test leg that drives the replica past the
// far end, and a comparator that does not flip there told us nothing, so the code goes to mid-scale.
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
    output logic       over,
    output logic       test_lo,
    output logic       test_hi,
    output logic       error,
    output logic       done
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] WARM = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] ZERO = 3'd3;
    localparam logic [2:0] TOP = 3'd4;
    localparam logic [2:0] TEST = 3'd5;
    localparam logic [2:0] DONE = 3'd6;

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
            over <= 1'b0;
            test_lo <= 1'b0;
            test_hi <= 1'b0;
            error <= 1'b0;
            done <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            enable <= 1'b0;
            over <= 1'b0;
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
                                phase <= TOP;
                                over <= 1'b1;
                            end else if (kept == 6'd0)
                                phase <= ZERO;
                            else
                                phase <= DONE;
                        end
                    end
                end

                // the last trial judged 62.5, so 63.5 is read before calling it an end
                TOP: begin
                    if (decide) begin
                        count <= '0;
                        over <= 1'b0;
                        if (compare) begin
                            phase <= TEST;
                            test_lo <= 1'b1;
                        end else
                            phase <= DONE;
                    end
                end

                // the last trial judged 0.5, so code 0 itself, at -0.5, is read before calling it an end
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

                // at 63.5 the comparator said 1, at -0.5 it said 0: a flip means the value is beyond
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
