// Register block on the word clock: read data follows the address one clock later
//
// Writes to DEEMPH and OVERRIDE are refused while training runs (STATUS.busy), so a code cannot
// change under the search. CTRL is always written, so that clearing enable can stop a training.
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    input  logic [2:0]  state,
    input  logic        done,
    input  logic        busy,
    input  logic        zq_error,
    input  logic        trim_error,
    input  logic        timeout,
    input  logic [5:0]  zq_found,
    input  logic [5:0]  trim_found,
    output logic        enable,
    output logic        train,
    output logic        idle,
    output logic [1:0]  pattern,
    output logic [1:0]  level,
    output logic [3:0]  post,
    output logic [5:0]  override_zq,
    output logic [5:0]  override_trim,
    output logic        use_override
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] DEEMPH = 3'd1;
    localparam logic [2:0] OVERRIDE = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] CODES = 3'd4;

    // the lane wakes and trains on its own after reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            train <= 1'b1;
            idle <= 1'b0;
            pattern <= 2'd0;
            level <= 2'd0;
            post <= 4'd0;
            override_zq <= 6'd32;
            override_trim <= 6'd32;
            use_override <= 1'b0;
        end else if (write) begin
            case (address)
                CTRL: begin
                    enable <= write_data[0];
                    train <= write_data[1];
                    idle <= write_data[2];
                    pattern <= write_data[5:4];
                    level <= write_data[7:6];
                end
                DEEMPH:
                    if (!busy)
                        post <= write_data[3:0];
                OVERRIDE:
                    if (!busy) begin
                        override_zq <= write_data[5:0];
                        override_trim <= write_data[13:8];
                        use_override <= write_data[16];
                    end
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            read_data <= '0;
        else begin
            case (address)
                CTRL:     read_data <= {24'd0, level, pattern, 1'b0, idle, train, enable};
                DEEMPH:   read_data <= {28'd0, post};
                OVERRIDE: read_data <= {15'd0, use_override, 2'd0, override_trim, 2'd0, override_zq};
                STATUS:   read_data <= {23'd0, timeout, trim_error, zq_error, busy, done, 1'b0, state};
                CODES:    read_data <= {18'd0, trim_found, 2'd0, zq_found};
                default:  read_data <= '0;
            endcase
        end
    end

endmodule
