// ragscale model testbench

`timescale 1ns / 1ps

module ragscale_model_tb;

    localparam real PERIOD = 200.0;
    localparam real DRIVE = 10.0;
    localparam real EARLY = 1.0;
    localparam real LSB = 250e-9;
    parameter int   CYCLE_LIMIT = 4000;

    // Step the model every 5 ns, as the sweep does. The step is exact, and a
    // change of source waits at most one step.
    localparam real STEP_NS = 5.0;

    // The output pole is 2.8 kOhm x 3 pF, 8.4 ns. A sample at least 150 ns after
    // the last change has settled for 17 time constants, to 3e-5 LSB at full
    // scale, and a wrong cell is off by 1 LSB or more, so 0.01 LSB sits far
    // from both. Samples closer to a reset or mode change are skipped.
    localparam real SETTLE = 150.0;
    localparam real TOLERANCE = 0.01 * LSB;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b1;
    logic [9:0] code = '0;
    real        outp, outn, outp_current, outn_current;

    logic [9:0] held = '0;
    realtime    last_event = 0.0;
    logic       checking = 1'b0;
    integer     checks = 0;
    integer     skipped = 0;
    integer     failures = 0;
    integer     seed = 2718;

    ragscale_model #(.STEP_NS(STEP_NS)) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .mode         (mode),
        .code         (code),
        .outp         (outp),
        .outn         (outn),
        .outp_current (outp_current),
        .outn_current (outn_current)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Follow the register
    always @(posedge clk or negedge rst_n)
        if (!rst_n) held <= '0;
        else held <= mode ? code : {2'b00, code[7:0]};

    // Expected currents from the register and the mode pin
    // The mode pin switches the extension cells at once, while the code path
    // waits for the clock, so for one cycle after a mode change the register
    // holds a code of the other mode and cells 15 to 62 follow the pin.
    function automatic real expected_p(input logic m, input logic [9:0] c);
        int cells;
        cells = c[9:4];
        if (!m && cells > 15) cells = 15;
        return (16 * cells + c[3:0]) * LSB;
    endfunction

    function automatic real expected_n(input logic m, input logic [9:0] c);
        int cells;
        cells = c[9:4];
        if (!m && cells > 15) cells = 15;
        return (16 * ((m ? 63 : 15) - cells) + (15 - c[3:0])) * LSB;
    endfunction

    // Compare one current, NaN included
    task automatic compare(input string name, input real got, input real want);
        checks++;
        if (!(got - want <= TOLERANCE && want - got <= TOLERANCE)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t: mode %b register %0d, %.6f LSB, expected %.6f LSB",
                         name, $realtime, mode, held, got / LSB, want / LSB);
        end
    endtask

    // Sample just before each rising edge
    initial begin
        #(PERIOD / 2 - EARLY);
        forever begin
            if (checking) begin
                if ($realtime - last_event < SETTLE) begin
                    skipped++;
                end else begin
                    compare("outp_current", outp_current, expected_p(mode, held));
                    compare("outn_current", outn_current, expected_n(mode, held));
                end
            end
            #(PERIOD);
        end
    end

    // Stop a bench that runs away
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "ragscale_model_tb: did not finish within %0d clock cycles", CYCLE_LIMIT);
    end

    // Drive one code and mode after a rising edge
    // The inputs change just after the edge rather than at the falling edge,
    // because the mode pin reaches the cells at once and must settle too.
    task automatic apply(input logic m, input logic [9:0] c);
        @(posedge clk);
        #(DRIVE);
        if (m !== mode) last_event = $realtime;
        mode = m;
        code = c;
    endtask

    // Drive a code in 8-bit mode with random top bits
    task automatic apply8(input logic [7:0] c);
        logic [9:0] noise;
        noise = $random(seed);
        apply(1'b0, {noise[9:8], c});
    endtask

    // Assert reset a given time after a rising edge, hold it over two edges
    task automatic reset_mid_cycle(input real offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        last_event = $realtime;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #17;
        rst_n = 1'b1;
    endtask

    // Run a carry in both directions
    task automatic carry(input logic m, input logic [9:0] below);
        apply(m, below);
        apply(m, below + 10'd1);
        apply(m, below);
        apply(m, below + 10'd1);
    endtask

    // Let the last code reach a sample, then report
    task automatic finish_run();
        apply(mode, code);
        @(posedge clk);
        #(PERIOD / 2);
        $display("ragscale_model_tb: %0d samples skipped while settling", skipped);
        $display("ragscale_model_tb: %0d checks, %0d failures", checks, failures);
        $finish(0);
    endtask

    initial begin
        logic [9:0] value;

        $timeformat(-9, 1, " ns", 12);

        // Reset before the first edge
        $display("ragscale_model_tb: reset at start");
        #1;
        rst_n = 1'b0;
        last_event = $realtime;
        checking = 1'b1;
        @(posedge clk);
        @(negedge clk);
        #17;
        rst_n = 1'b1;

        // Sweep every code in 10-bit mode
        $display("ragscale_model_tb: 10-bit mode, codes 0 to 1023");
        for (int c = 0; c < 1024; c++) apply(1'b1, c[9:0]);

        // Run the carries, zero and full scale
        $display("ragscale_model_tb: 10-bit carries");
        carry(1'b1, 10'd15);
        carry(1'b1, 10'd127);
        carry(1'b1, 10'd511);
        apply(1'b1, 10'd0);
        apply(1'b1, 10'd1023);
        apply(1'b1, 10'd0);

        $display("ragscale_model_tb: reset 37 ns after a rising edge");
        apply(1'b1, 10'd1023);
        reset_mid_cycle(37.0);

        // Sweep every code in 8-bit mode
        $display("ragscale_model_tb: 8-bit mode, codes 0 to 255 with random code[9:8]");
        for (int c = 0; c < 256; c++) apply8(c[7:0]);

        $display("ragscale_model_tb: 8-bit carries");
        for (int i = 0; i < 2; i++) begin
            apply8(8'd15);
            apply8(8'd16);
            apply8(8'd127);
            apply8(8'd128);
            apply8(8'd0);
            apply8(8'd255);
        end
        apply8(8'd128);
        apply8(8'd127);
        apply8(8'd16);
        apply8(8'd15);

        $display("ragscale_model_tb: reset 133 ns after a rising edge");
        apply8(8'd255);
        reset_mid_cycle(133.0);

        // Change mode at full scale
        $display("ragscale_model_tb: mode changes");
        apply(1'b1, 10'd1023);
        apply(1'b0, 10'd1023);
        apply(1'b0, 10'd255);
        apply(1'b1, 10'd255);
        apply(1'b1, 10'd1023);
        apply(1'b0, 10'd0);
        apply(1'b1, 10'd1023);

        // Drive random codes in each mode, then with random modes
        $display("ragscale_model_tb: 512 random codes in each mode");
        for (int i = 0; i < 512; i++) begin
            value = $random(seed);
            apply(1'b1, value);
        end
        for (int i = 0; i < 512; i++) begin
            value = $random(seed);
            apply8(value[7:0]);
        end

        $display("ragscale_model_tb: reset 71 ns after a rising edge");
        reset_mid_cycle(71.0);

        $display("ragscale_model_tb: 512 random codes with random mode changes");
        for (int i = 0; i < 512; i++) begin
            value = $random(seed);
            apply(value[0], $random(seed));
        end

        finish_run();
    end

endmodule
