// ragscale logic testbench

`timescale 1ns / 1ps

module ragscale_logic_tb;

    localparam real PERIOD = 200.0;
    localparam real SETTLE = 50.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        mode = 1'b1;
    logic [9:0]  code = 10'h3ff;
    wire  [62:0] unary_on;
    wire  [3:0]  binary_on;
    wire         ext_on;

    integer      passed = 0;
    integer      failed = 0;
    integer      reset_unknowns = 0;
    integer      unknown_events = 0;
    integer      seed = 1729;
    logic        watching = 1'b0;
    logic [66:0] held = '0;

    ragscale_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .mode      (mode),
        .code      (code),
        .unary_on  (unary_on),
        .binary_on (binary_on),
        .ext_on    (ext_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference: unary cell k is on when k is below code[9:4]
    function automatic logic [66:0] expected(input logic m, input logic [9:0] c);
        logic [9:0]  selected;
        logic [62:0] unary;
        selected = m ? c : {2'b00, c[7:0]};
        for (int k = 0; k < 63; k++)
            unary[k] = k < selected[9:4];
        return {unary, selected[3:0]};
    endfunction

    task automatic finish_run();
        if (unknown_events > 0) begin
            $display("FAIL: outputs went unknown %0d times after the first reset", unknown_events);
            failed++;
        end
        $display("reset unknowns: %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    endtask

    task automatic check(input string what, input logic [66:0] want);
        logic [66:0] got;
        got = {unary_on, binary_on};
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL %s at %0t: mode %b code %0d, unary_on %h binary_on %b, expected %h %b",
                         what, $time, mode, code, got[66:4], got[3:0], want[66:4], want[3:0]);
        end
    endtask

    task automatic check_ext_on();
        if (ext_on === mode) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL ext_on at %0t: mode %b, ext_on %b", $time, mode, ext_on);
        end
    endtask

    // Count unknown output bits while reset is asserted
    task automatic check_reset(input string what);
        logic [66:0] got;
        got = {unary_on, binary_on};
        for (int i = 0; i < 67; i++)
            if (got[i] !== 1'b0 && got[i] !== 1'b1)
                reset_unknowns++;
        check(what, '0);
    endtask

    // Drive one code at the falling edge and follow it through the register
    task automatic apply(input logic m, input logic [9:0] c);
        @(negedge clk);
        mode = m;
        code = c;
        #(SETTLE);
        check_ext_on();
        check("before the clock edge", held);
        @(posedge clk);
        #(SETTLE);
        held = expected(m, c);
        check("after the clock edge", held);
    endtask

    // Assert reset between clock edges and hold it over two rising edges
    task automatic reset_mid_cycle(input real offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #3;
        check_reset("reset asserted");
        repeat (2) begin
            @(posedge clk);
            #(SETTLE);
            check_reset("reset held over an edge");
        end
        release_reset();
    endtask

    // Release reset away from the edges and check the first load
    task automatic release_reset();
        @(negedge clk);
        #17;
        rst_n = 1'b1;
        @(posedge clk);
        #(SETTLE);
        held = expected(mode, code);
        check("first edge after reset", held);
    endtask

    always @(unary_on, binary_on, ext_on)
        if (watching && ^{unary_on, binary_on, ext_on} === 1'bx)
            unknown_events++;

    initial begin
        #(PERIOD * 5000);
        $display("FAIL: bench did not finish within 5000 clock periods");
        failed++;
        finish_run();
    end

    initial begin
        logic [9:0] garbage;

        $timeformat(-9, 1, " ns", 12);

        // Reset before the first clock edge
        $display("logic bench: reset at start");
        #1;
        rst_n = 1'b0;
        #(SETTLE);
        check_reset("reset at start");
        @(posedge clk);
        #(SETTLE);
        check_reset("reset over the first edge");
        watching = 1'b1;
        release_reset();

        // Every code in 10-bit mode
        $display("logic bench: 10-bit mode, codes 0 to 1023");
        for (int c = 0; c < 1024; c++) begin
            apply(1'b1, c[9:0]);
            if (c % 256 == 255)
                $display("logic bench:   code %0d, %0d passed, %0d failed", c, passed, failed);
        end

        $display("logic bench: reset 37 ns after a rising edge");
        reset_mid_cycle(37.0);

        // Every code in 8-bit mode, random top bits
        $display("logic bench: 8-bit mode, codes 0 to 255 with random code[9:8]");
        for (int c = 0; c < 256; c++) begin
            garbage = $random(seed);
            apply(1'b0, {garbage[9:8], c[7:0]});
            if (c % 64 == 63)
                $display("logic bench:   code %0d, %0d passed, %0d failed", c, passed, failed);
        end

        $display("logic bench: reset 133 ns after a rising edge");
        apply(1'b1, 10'h3ff);
        reset_mid_cycle(133.0);

        // Random codes and mode changes
        $display("logic bench: 512 random codes in both modes");
        for (int i = 0; i < 512; i++) begin
            garbage = $random(seed);
            apply(garbage[0], $random(seed));
        end

        apply(1'b0, 10'h0ff);
        apply(1'b1, 10'h000);
        finish_run();
    end

endmodule
