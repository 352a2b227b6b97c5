// ragscale reset testbench

`timescale 1ns / 1ps

module ragscale_reset_tb;

    localparam real PERIOD = 200.0;
    parameter int   CYCLE_LIMIT = 100;

    // Sample 5 ns after an input changes, past the unit delays of the gate-level netlist
    localparam real REACH = 5.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       mode = 1'bx;
    logic [9:0] code = 'x;
    real        outp, outn, outp_current, outn_current;

    logic       watch_register = 1'b0;
    logic       watch_ext = 1'b0;
    logic       watch_model = 1'b0;
    integer     samples = 0;
    integer     unknowns = 0;
    integer     seed = 4099;

    ragscale_model dut (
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

    function automatic integer unknown_bits();
        integer found;
        logic [66:0] bits;
        found = 0;
        bits = {dut.unary_on, dut.binary_on};
        for (int i = 0; i < 67; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) found++;
        if (watch_ext && dut.ext_on !== 1'b0 && dut.ext_on !== 1'b1) found++;
        return found;
    endfunction

    function automatic integer unknown_currents();
        integer found;
        found = 0;
        if (outp != outp) found++;
        if (outn != outn) found++;
        if (outp_current != outp_current) found++;
        if (outn_current != outn_current) found++;
        return found;
    endfunction

    task automatic report(input string what, input integer found);
        if (found > 0) begin
            unknowns += found;
            $display("FAIL %s at %0t: %0d unknown outputs (mode %b code %b rst_n %b)",
                     what, $realtime, found, mode, code, rst_n);
        end
    endtask

    // Count the unknown outputs at one instant
    task automatic sample(input string what);
        integer found;
        samples++;
        found = watch_register ? unknown_bits() : 0;
        if (watch_model) found += unknown_currents();
        report(what, found);
    endtask

    // Count unknowns between the samples too
    always @(dut.unary_on or dut.binary_on or dut.ext_on)
        if (watch_register) report("register change", unknown_bits());

    always @(outp or outn or outp_current or outn_current)
        if (watch_model) report("model step", unknown_currents());

    // Stop a bench that runs away
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "ragscale_reset_tb: did not finish within %0d clock cycles", CYCLE_LIMIT);
    end

    // Hold reset over rising edges and sample after each
    task automatic hold(input integer edges, input string what);
        repeat (edges) begin
            @(posedge clk);
            #(REACH);
            sample(what);
            #(PERIOD / 2);
            sample(what);
        end
    endtask

    // Run random codes in both modes, sampling three times a cycle
    task automatic run_codes(input integer cycles);
        logic [9:0] value;
        repeat (cycles) begin
            @(posedge clk);
            #(REACH);
            sample("after a rising edge");
            value = $random(seed);
            mode = value[0];
            code = $random(seed);
            #(PERIOD / 2);
            sample("mid-cycle");
            #(PERIOD / 2 - 2 * REACH);
            sample("before a rising edge");
        end
    endtask

    // Release reset between the edges
    task automatic release_reset();
        @(negedge clk);
        #17;
        rst_n = 1'b1;
        #(REACH);
        sample("reset released");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Power up with every input unknown and the clock running
        $display("ragscale_reset_tb: two clock edges with rst_n, mode and code unknown");
        repeat (2) @(posedge clk);

        // Assert reset mid-cycle with the inputs still unknown
        $display("ragscale_reset_tb: reset asserted 61 ns after a rising edge, mode and code unknown");
        #61;
        rst_n = 1'b0;
        #(REACH);
        watch_register = 1'b1;
        sample("reset asserted");
        hold(2, "reset held, mode and code unknown");

        // Drive the mode, then the code, while reset is held
        $display("ragscale_reset_tb: mode driven, code unknown, reset held");
        @(negedge clk);
        mode = 1'b0;
        #(REACH);
        watch_ext = 1'b1;
        watch_model = 1'b1;
        sample("mode driven");
        hold(1, "reset held, code unknown");
        mode = 1'b1;
        hold(1, "reset held, code unknown");

        $display("ragscale_reset_tb: code driven, reset held");
        code = $random(seed);
        hold(1, "reset held, code driven");

        $display("ragscale_reset_tb: reset released, 16 random codes");
        release_reset();
        run_codes(16);

        // Assert reset late in a cycle and let the code go unknown under it
        $display("ragscale_reset_tb: reset asserted 133 ns after a rising edge, code unknown under it");
        @(posedge clk);
        #133;
        rst_n = 1'b0;
        #(REACH);
        sample("reset asserted");
        code = 'x;
        hold(2, "reset held, code unknown");
        code = $random(seed);
        mode = 1'b0;
        hold(1, "reset held, code driven");

        $display("ragscale_reset_tb: reset released, 16 random codes");
        release_reset();
        run_codes(16);

        $display("ragscale_reset_tb: %0d samples, %0d unknown outputs", samples, unknowns);
        $finish(0);
    end

endmodule
