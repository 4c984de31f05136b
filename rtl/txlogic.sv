// Lane logic: pattern, Gray map and 2:1 to CK250, wake-and-train sequencer, ZQ search, level trim and
// registers
module txlogic (
    input  logic        ck125,
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [31:0] data,
    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        reg_write,
    output logic [31:0] reg_read_data,
    input  logic        zqcal_out,
    input  logic        sensor_out,
    output logic [5:0]  zq,
    output logic [5:0]  trim,
    output logic [3:0]  post,
    output logic [8:0]  sensor_code,
    output logic        sensor_en,
    output logic        zqcal_en,
    output logic        zq_over,
    output logic        zq_test_lo,
    output logic        zq_test_hi,
    output logic        bias_en,
    output logic        tail_en,
    output logic [7:0]  msb,
    output logic [7:0]  lsb
);

    localparam logic [2:0] ACTIVE = 3'd4;
    localparam logic [1:0] STATIC = 2'd2;

    logic [1:0]  sync125;
    logic [1:0]  sync250;
    logic        rst125_n;
    logic        rst250_n;

    logic [2:0]  state;
    logic        zq_run;
    logic        trim_run;
    logic        done;
    logic        busy;
    logic        timeout;
    logic        zq_done;
    logic        zq_error;
    logic [5:0]  zq_found;
    logic        trim_done;
    logic        trim_error;
    logic        trim_active;
    logic [5:0]  trim_found;
    logic [1:0]  trim_level;

    logic        enable;
    logic        train;
    logic        idle;
    logic [1:0]  pattern_select;
    logic [1:0]  pattern_level;
    logic [3:0]  post_code;
    logic [5:0]  override_zq;
    logic [5:0]  override_trim;
    logic        use_override;

    logic [1:0]  select;
    logic [1:0]  level;
    logic [15:0] msb_word;
    logic [15:0] lsb_word;

    // reset synchronisers, asserted at once and released on the domain's own clock
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n)
            sync125 <= '0;
        else
            sync125 <= {sync125[0], 1'b1};
    end

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            sync250 <= '0;
        else
            sync250 <= {sync250[0], 1'b1};
    end

    assign rst125_n = sync125[1];
    assign rst250_n = sync250[1];

    // control
    registers registers (
        .clk           (ck125),
        .rst_n         (rst125_n),
        .address       (reg_address),
        .write_data    (reg_write_data),
        .write         (reg_write),
        .read_data     (reg_read_data),
        .state         (state),
        .done          (done),
        .busy          (busy),
        .zq_error      (zq_error),
        .trim_error    (trim_error),
        .timeout       (timeout),
        .zq_found      (zq_found),
        .trim_found    (trim_found),
        .enable        (enable),
        .train         (train),
        .idle          (idle),
        .pattern       (pattern_select),
        .level         (pattern_level),
        .post          (post_code),
        .override_zq   (override_zq),
        .override_trim (override_trim),
        .use_override  (use_override)
    );

    sequencer sequencer (
        .clk       (ck125),
        .rst_n     (rst125_n),
        .enable    (enable),
        .train     (train),
        .idle      (idle),
        .zq_done   (zq_done),
        .trim_done (trim_done),
        .state     (state),
        .zq_run    (zq_run),
        .trim_run  (trim_run),
        .bias_en   (bias_en),
        .tail_en   (tail_en),
        .done      (done),
        .busy      (busy),
        .timeout   (timeout)
    );

    // calibration
    zq_search zq_search (
        .clk     (ck125),
        .rst_n   (rst125_n),
        .run     (zq_run),
        .compare (zqcal_out),
        .code    (zq_found),
        .enable  (zqcal_en),
        .over    (zq_over),
        .test_lo (zq_test_lo),
        .test_hi (zq_test_hi),
        .error   (zq_error),
        .done    (zq_done)
    );

    level_trim level_trim (
        .clk           (ck125),
        .rst_n         (rst125_n),
        .run           (trim_run),
        .compare       (sensor_out),
        .code          (trim_found),
        .ladder        (sensor_code),
        .sensor_enable (sensor_en),
        .level         (trim_level),
        .active        (trim_active),
        .error         (trim_error),
        .done          (trim_done)
    );

    // codes to the driver; the override never applies while training runs
    assign zq = (use_override && !busy) ? override_zq : zq_found;
    assign trim = (use_override && !busy) ? override_trim : trim_found;
    assign post = trim_active ? 4'd0 : post_code;

    // data path; outside ACTIVE and TRIM the planes hold level 0
    always_comb begin
        if (trim_active) begin
            select = STATIC;
            level = trim_level;
        end else if (state == ACTIVE) begin
            select = pattern_select;
            level = pattern_level;
        end else begin
            select = STATIC;
            level = 2'd0;
        end
    end

    pattern pattern (
        .clk    (ck125),
        .rst_n  (rst125_n),
        .select (select),
        .level  (level),
        .data   (data),
        .msb    (msb_word),
        .lsb    (lsb_word)
    );

    word_ser2 word_ser2 (
        .ck125    (ck125),
        .ck250    (ck250),
        .rst125_n (rst125_n),
        .rst250_n (rst250_n),
        .msb_word (msb_word),
        .lsb_word (lsb_word),
        .msb      (msb),
        .lsb      (lsb)
    );

endmodule
