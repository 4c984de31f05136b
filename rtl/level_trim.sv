// Level trim: sets the LSB segment trim so that the middle separation s2 equals the mean of s1 and s3.
//
// Each pass drives the four static levels in the order 0, 1, 2, 3 (level 3 is sent once before the
// first pass, so every level is entered from the same level in every pass), waits for the pads to
// settle and reads each level with a 9-step binary search of the sensor ladder. The trim code is a
// 6-bit successive approximation on the sign of s2 - (s1 + s3) / 2, one pass a bit, and a seventh pass
// at the result picks the nearer of the code and the code above it and flags an end code that the
// criterion still pushes past.
module level_trim #(
    parameter int unsigned WAIT = 24,
    parameter int unsigned STEP = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       compare,
    output logic [5:0] code,
    output logic [8:0] ladder,
    output logic       sensor_enable,
    output logic [1:0] level,
    output logic       active,
    output logic       error,
    output logic       done
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] EVALUATE = 3'd3;
    localparam logic [2:0] DONE = 3'd4;
    localparam int unsigned PASSES = 7;

    logic [2:0]  phase;
    logic [2:0]  pass;
    logic        primed;
    logic [4:0]  count;
    logic [8:0]  ladder_mask;
    logic [8:0]  ladder_kept;
    logic [5:0]  mask;
    logic [3:0][8:0] reading;
    logic        saturated;
    logic signed [12:0] criterion;
    logic signed [12:0] above;
    logic [12:0] criterion_size;
    logic [12:0] above_size;
    logic        raise;
    logic [5:0]  kept;

    assign ladder_kept = compare ? ladder : (ladder & ~ladder_mask);

    // 2 s2 - s1 - s3 in ladder steps; positive means the LSB current is low
    assign criterion = $signed({4'd0, reading[0]}) - 13'sd3 * $signed({4'd0, reading[1]})
                     + 13'sd3 * $signed({4'd0, reading[2]}) - $signed({4'd0, reading[3]});
    assign raise = (criterion > 13'sd0);
    assign kept = raise ? code : (code & ~mask);
    assign criterion_size = $unsigned(criterion[12] ? -criterion : criterion);
    assign above_size = $unsigned(above[12] ? -above : above);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            pass <= '0;
            primed <= 1'b0;
            count <= '0;
            code <= 6'd32;
            mask <= 6'd32;
            ladder <= '0;
            ladder_mask <= '0;
            reading <= '0;
            saturated <= 1'b0;
            above <= '0;
            sensor_enable <= 1'b0;
            level <= '0;
            active <= 1'b0;
            error <= 1'b0;
            done <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            sensor_enable <= 1'b0;
            active <= 1'b0;
            done <= 1'b0;
        end else begin
            count <= count + 5'd1;
            case (phase)
                IDLE: begin
                    phase <= SETTLE;
                    pass <= '0;
                    primed <= 1'b0;
                    count <= '0;
                    code <= 6'd32;
                    mask <= 6'd32;
                    saturated <= 1'b0;
                    sensor_enable <= 1'b1;
                    level <= 2'd3;
                    active <= 1'b1;
                    error <= 1'b0;
                end

                // The pads see a level about two clocks after this register. We wait 24 clocks, not
                // the 17 that settling within 0.5% needs, because the residue of the step from the
                // previous level biases the criterion the same way in every pass.
                SETTLE: begin
                    if (count == 5'(WAIT - 1)) begin
                        count <= '0;
                        if (!primed) begin
                            primed <= 1'b1;
                            level <= 2'd0;
                        end else begin
                            phase <= SEARCH;
                            ladder <= 9'h100;
                            ladder_mask <= 9'h100;
                        end
                    end
                end

                SEARCH: begin
                    if (count == 5'(STEP - 1)) begin
                        count <= '0;
                        if (ladder_mask != 9'd1) begin
                            ladder <= ladder_kept | (ladder_mask >> 1);
                            ladder_mask <= ladder_mask >> 1;
                        end else begin
                            ladder <= ladder_kept;
                            reading[level] <= ladder_kept;
                            if (ladder_kept == 9'd0 || ladder_kept == 9'h1ff)
                                saturated <= 1'b1;
                            if (level == 2'd3)
                                phase <= EVALUATE;
                            else begin
                                level <= level + 2'd1;
                                phase <= SETTLE;
                            end
                        end
                    end
                end

                EVALUATE: begin
                    count <= '0;
                    level <= 2'd0;
                    pass <= pass + 3'd1;
                    if (pass != 3'(PASSES - 1)) begin
                        phase <= SETTLE;
                        if (!raise)
                            above <= criterion;
                        if (mask != 6'd1) begin
                            code <= kept | (mask >> 1);
                            mask <= mask >> 1;
                        end else
                            code <= kept;
                    end else begin
                        // final check at the result; above holds the criterion at code + 1
                        phase <= DONE;
                        error <= saturated;
                        if (code == 6'd63) begin
                            if (raise)
                                error <= 1'b1;
                        end else if (code == 6'd0 && !raise)
                            error <= 1'b1;
                        else if (above_size < criterion_size)
                            code <= code + 6'd1;
                    end
                end

                DONE: begin
                    sensor_enable <= 1'b0;
                    active <= 1'b0;
                    done <= 1'b1;
                    count <= count;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
