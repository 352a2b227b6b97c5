// ragscale model code sweep

`timescale 1ns / 1ps

module ragscale_model_sweep #(
    parameter real STEP_NS = 5.0
);

    localparam real PERIOD = 200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b1;
    logic [9:0] code = '0;
    real        outp, outn, outp_current, outn_current;

    // The output is sampled only after 24 time constants, so a coarse exact step serves.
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

    // Run every code of one mode, one clock each, and write the settled currents
    task automatic sweep(input integer out, input integer draw, input integer bits);
        mode = (bits == 10);
        for (int value = 0; value < (1 << bits); value++) begin
            @(negedge clk) code = value;
            @(posedge clk);
            @(negedge clk);
            #(PERIOD / 2 - 1.0);
            $fdisplay(out, "%0d %0d %0d %.9e %.9e", draw, bits, value, outp_current, outn_current);
        end
    endtask

    initial begin
        string  draws_path, out_path, modes;
        integer draws, out, draw, count, line;

        if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "ragscale_model_sweep: +draws=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "ragscale_model_sweep: +out=FILE is required");
        if (!$value$plusargs("modes=%s", modes)) modes = "10";
        draws = $fopen(draws_path, "r");
        if (draws == 0) $fatal(1, "ragscale_model_sweep: cannot open %s", draws_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "ragscale_model_sweep: cannot write %s", out_path);
        $fdisplay(out, "# draw mode code outp_current_a outn_current_a");

        // Leave reset
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // Sweep each parameter set
        draw = 0;
        line = 0;
        forever begin
            dut.load_parameters(draws, draws_path, line, count);
            if (count == 0) break;
            if (modes == "10" || modes == "10,8") sweep(out, draw, 10);
            if (modes == "8" || modes == "10,8") sweep(out, draw, 8);
            draw++;
            if (draw % 100 == 0) $display("ragscale_model_sweep: %0d draws", draw);
        end
        $fclose(draws);
        $fclose(out);
        if (draw == 0) $fatal(1, "ragscale_model_sweep: %s holds no parameter set", draws_path);
        $display("ragscale_model_sweep: %0d draws written to %s", draw, out_path);
        $finish;
    end

endmodule
