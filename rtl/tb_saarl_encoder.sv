// Self-checking testbench of saarl_encoder.
`timescale 1ns / 1ps

module tb_saarl_encoder;

    localparam real PERIOD = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] t = '0;
    logic [3:0]  d;

    int failures = 0;
    int checks = 0;

    logic [15:1] pattern;
    logic [16:0] fixed;
    int          ones;

    saarl_encoder dut (.CLK(clk), .RST_N(rst_n), .T(t), .D(d));

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE
    function automatic logic [15:1] thermometer(input int code);
        logic [15:1] result = '0;
        for (int k = 1; k <= 15; k++) result[k] = (k <= code);
        return result;
    endfunction

    function automatic logic [16:0] majority(input logic [15:1] taps);
        logic [16:0] padded = {1'b0, taps, 1'b1};
        logic [16:0] result = padded;
        for (int k = 1; k <= 15; k++)
            result[k] = (padded[k-1] + padded[k] + padded[k+1]) >= 2;
        return result;
    endfunction

    // A clean code c with bit j inverted reads c when the bubble is two or more taps away from
    // the step, and the nearer neighbour code otherwise.
    function automatic int single_error_code(input int code, input int bit_index);
        if (bit_index == code || bit_index == code - 1) return code - 1;
        if (bit_index == code + 1 || bit_index == code + 2) return code + 1;
        return code;
    endfunction

    // CHECKS
    task automatic apply(input logic [15:1] taps, input int expected, input string what);
        @(negedge clk);
        t = taps;
        @(posedge clk);
        #0.5;
        checks++;
        if ($isunknown(d) || d !== expected[3:0]) begin
            failures++;
            $display("FAIL %s: T=%b gives D=%b, expected %0d", what, taps, d, expected);
        end
    endtask

    initial begin
        // RESET
        t = thermometer(11);
        repeat (2) begin
            @(posedge clk);
            #0.5;
            checks++;
            if (d !== 4'd0) begin
                failures++;
                $display("FAIL reset: D=%b while RST_N is low", d);
            end
        end
        @(negedge clk);
        rst_n = 1'b1;

        // CLEAN CODES
        for (int code = 0; code <= 15; code++) apply(thermometer(code), code, "clean code");
        for (int code = 15; code >= 0; code--) apply(thermometer(code), code, "clean code, falling");

        // SINGLE-BIT ERRORS
        for (int code = 0; code <= 15; code++)
            for (int j = 1; j <= 15; j++) begin
                pattern = thermometer(code);
                pattern[j] = ~pattern[j];
                apply(pattern, single_error_code(code, j), $sformatf("code %0d, bit %0d inverted", code, j));
            end

        // EVERY CORRECTABLE PATTERN
        // A pattern whose majority-filtered form is a clean code must give that code.
        for (int value = 0; value < (1 << 15); value++) begin
            pattern = value[14:0];
            fixed = majority(pattern);
            ones = 0;
            for (int k = 1; k <= 15; k++) ones += fixed[k];
            if (fixed[15:1] == thermometer(ones)) apply(pattern, ones, "correctable pattern");
        end

        // RESET WHILE RUNNING
        apply(thermometer(13), 13, "before reset");
        #0.7;
        rst_n = 1'b0;
        #0.3;
        checks++;
        if (d !== 4'd0) begin
            failures++;
            $display("FAIL asynchronous reset: D=%b", d);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung simulation must not end with a count.
    initial begin
        #1_000_000;
        $fatal(1, "saarl_encoder testbench did not finish");
    end

endmodule
