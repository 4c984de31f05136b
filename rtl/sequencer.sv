// Wake-and-train sequencer: RESET, BIAS_UP, ZQ, TRIM, then ACTIVE or IDLE.
//
// Enable leaves RESET for BIAS_UP, which waits for the bias. With train set, ZQ and TRIM follow, each
// run by its own block and each ended by a time-out if its block never reports done, so a wake takes
// at most 2051 word clocks from reset release whatever happens (about 1520 normally). IDLE keeps the
// bias and every code but turns the tails off, and its release returns to ACTIVE on the next word clock.
// The bandgap and its V-to-I reach 1% of their final current 2.0 us after en at ss and -40 C, so
// BIAS_UP waits 256 word clocks rather than the 64 first planned.
module sequencer #(
    parameter int unsigned BIAS_WAIT = 256,
    parameter int unsigned ZQ_TIMEOUT = 192,
    parameter int unsigned TRIM_TIMEOUT = 1600
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       train,
    input  logic       idle,
    input  logic       zq_done,
    input  logic       trim_done,
    output logic [2:0] state,
    output logic       zq_run,
    output logic       trim_run,
    output logic       bias_en,
    output logic       tail_en,
    output logic       done,
    output logic       busy,
    output logic       timeout
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] BIAS_UP = 3'd1;
    localparam logic [2:0] ZQ = 3'd2;
    localparam logic [2:0] TRIM = 3'd3;
    localparam logic [2:0] ACTIVE = 3'd4;
    localparam logic [2:0] IDLE = 3'd5;

    logic [2:0]  next_state;
    logic [10:0] timer;
    logic        expired;
    logic [2:0]  settled;

    assign settled = idle ? IDLE : ACTIVE;
    assign zq_run = (state == ZQ);
    assign trim_run = (state == TRIM);
    assign busy = (state == BIAS_UP) || (state == ZQ) || (state == TRIM);

    always_comb begin
        next_state = state;
        expired = 1'b0;
        case (state)
            RESET:
                next_state = BIAS_UP;
            BIAS_UP:
                if (timer == 11'(BIAS_WAIT - 1))
                    next_state = train ? ZQ : settled;
            ZQ:
                if (zq_done)
                    next_state = TRIM;
                else if (timer == 11'(ZQ_TIMEOUT - 1)) begin
                    next_state = settled;
                    expired = 1'b1;
                end
            TRIM:
                if (trim_done)
                    next_state = settled;
                else if (timer == 11'(TRIM_TIMEOUT - 1)) begin
                    next_state = settled;
                    expired = 1'b1;
                end
            ACTIVE:
                if (idle)
                    next_state = IDLE;
            IDLE:
                if (!idle)
                    next_state = ACTIVE;
            default:
                next_state = RESET;
        endcase
        if (!enable)
            next_state = RESET;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            timer <= '0;
            bias_en <= 1'b0;
            tail_en <= 1'b0;
            done <= 1'b0;
            timeout <= 1'b0;
        end else begin
            state <= next_state;
            timer <= (next_state == state) ? timer + 11'd1 : '0;
            bias_en <= (next_state != RESET);
            // tails come on for ZQ and stay on through TRIM and ACTIVE
            tail_en <= (next_state == ZQ) || (next_state == TRIM) || (next_state == ACTIVE);
            if (next_state == RESET)
                done <= 1'b0;
            else if (next_state == ACTIVE || next_state == IDLE)
                done <= 1'b1;
            if (state == BIAS_UP && next_state == ZQ)
                timeout <= 1'b0;
            else if (expired)
                timeout <= 1'b1;
        end
    end

endmodule
