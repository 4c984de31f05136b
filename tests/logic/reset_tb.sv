// Reset test: every output of the lane logic must be 0 or 1 once reset is asserted
`timescale 1ns / 1ps

module reset_tb;

    logic        ck125 = 1'b0;
    logic        ck250 = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] data = 32'h0;
    logic [2:0]  reg_address = 3'd0;
    logic [31:0] reg_write_data = 32'h0;
    logic        reg_write = 1'b0;
    logic        zqcal_out = 1'b0;
    logic        sensor_out = 1'b0;

    logic [31:0] reg_read_data;
    logic [5:0]  zq;
    logic [5:0]  trim;
    logic [3:0]  post;
    logic [8:0]  sensor_code;
    logic        sensor_en;
    logic        zqcal_en;
    logic        zq_over;
    logic        zq_test_lo;
    logic        zq_test_hi;
    logic        bias_en;
    logic        tail_en;
    logic [7:0]  msb;
    logic [7:0]  lsb;

    txlogic dut (.*);

    localparam int OUTPUTS = 16;
    bit [OUTPUTS-1:0] unknown = '0;

    task automatic mark(input int index, input string name, input logic known, input string stage);
        if (!known && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("unknown output %s %s", name, stage);
        end
    endtask

    task automatic check(input string stage);
        mark(0, "reg_read_data", !$isunknown(reg_read_data), stage);
        mark(1, "zq", !$isunknown(zq), stage);
        mark(2, "trim", !$isunknown(trim), stage);
        mark(3, "post", !$isunknown(post), stage);
        mark(4, "sensor_code", !$isunknown(sensor_code), stage);
        mark(5, "sensor_en", !$isunknown(sensor_en), stage);
        mark(6, "zqcal_en", !$isunknown(zqcal_en), stage);
        mark(7, "zq_test_lo", !$isunknown(zq_test_lo), stage);
        mark(8, "zq_test_hi", !$isunknown(zq_test_hi), stage);
        mark(9, "bias_en", !$isunknown(bias_en), stage);
        mark(10, "tail_en", !$isunknown(tail_en), stage);
        mark(11, "msb", !$isunknown(msb), stage);
        mark(12, "lsb", !$isunknown(lsb), stage);
        mark(13, "state", !$isunknown(dut.state), stage);
        mark(14, "done", !$isunknown(dut.done), stage);
        mark(15, "zq_over", !$isunknown(zq_over), stage);
    endtask

    // one word clock: CK125 and CK250 rise together
    task automatic word_clock;
        ck125 = 1'b1;
        ck250 = 1'b1;
        #2 ck250 = 1'b0;
        #2 ck125 = 1'b0;
        ck250 = 1'b1;
        #2 ck250 = 1'b0;
        #2;
    endtask

    initial begin
        // asynchronous reset with the clocks stopped
        #2 rst_n = 1'b0;
        #1 check("in reset before any clock");

        repeat (4) word_clock();
        check("in reset with clocks");

        rst_n = 1'b1;
        repeat (8) word_clock();
        check("after release");

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
