// Reset test of saarl_encoder from unknown inputs, counting output bits left unknown.
`timescale 1ns / 1ps

module tb_saarl_encoder_reset;

    localparam real PERIOD = 4.0;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [15:1] t = 'x;
    logic [3:0]  d;

    logic [3:0]  unknown = '0;  // output bits seen as X or Z since reset was asserted
    int          samples = 0;
    int          count;

    saarl_encoder dut (.CLK(clk), .RST_N(rst_n), .T(t), .D(d));

    task automatic sample();
        for (int i = 0; i < 4; i++) unknown[i] = unknown[i] | $isunknown(d[i]);
        samples++;
        if ($isunknown(d)) $display("at %0.1f ns: D=%b with RST_N=%b and CLK=%b", $realtime, d, rst_n, clk);
    endtask

    // A hung simulation must not end with a count.
    initial begin
        #1000;
        $fatal(1, "saarl_encoder reset test did not finish");
    end

    initial begin
        // POWER-UP
        // Clock, reset and taps all start unknown.
        #5;

        // RESET WITH THE CLOCK STOPPED
        rst_n = 1'b0;
        #2;
        sample();

        // CLOCK RUNNING, TAPS UNKNOWN
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (4) begin
            @(posedge clk);
            #0.5;
            sample();
            @(negedge clk);
            #0.5;
            sample();
        end

        // RELEASE WITH KNOWN TAPS
        t = 15'b000_0000_0011_1111;
        #0.5;
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #0.5;
            sample();
        end

        count = 0;
        for (int i = 0; i < 4; i++) count += unknown[i];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
