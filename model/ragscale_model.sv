// ragscale real-number model

`timescale 1ns / 1ps

module ragscale_model #(
    parameter real STEP_NS = 0.5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [9:0] code,
    output real        outp,
    output real        outn,
    output real        outp_current,
    output real        outn_current
);

    localparam int UNARY_CELLS = 63;
    localparam int GROUP_CELLS = 15;
    localparam int BINARY_BITS = 4;
    localparam real LSB = 250e-9;

    // Block parameters
    // Each current is the cell's output current with its output held at
    // reference_voltage. Every unit adds unit_conductance, so a cell of n units
    // loses n * unit_conductance * (v - reference_voltage).
    real unary_current [UNARY_CELLS];
    real binary_current [BINARY_BITS];
    real offset_current;
    real unit_conductance;
    real reference_voltage;
    real termination;
    real load;

    logic [62:0] unary_on;
    logic [3:0]  binary_on;
    logic        ext_on;

    real    source_p, source_n;
    real    conductance_p, conductance_n;
    integer loads = 0;

    // Decoder, mode selector and output register
    ragscale_logic logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .mode      (mode),
        .code      (code),
        .unary_on  (unary_on),
        .binary_on (binary_on),
        .ext_on    (ext_on)
    );

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // Set nominal parameters
    task automatic nominal();
        for (int k = 0; k < UNARY_CELLS; k++) unary_current[k] = 16 * LSB;
        for (int j = 0; j < BINARY_BITS; j++) binary_current[j] = (1 << j) * LSB;
        offset_current    = 0.0;
        unit_conductance  = 0.0;
        reference_voltage = 0.4;
        termination       = 2.8e3;
        load              = 3.0e-12;
        loads++;
    endtask

    // Read one parameter set, lines "name [index] value", up to "end" or the file's end
    task automatic load_parameters(input integer file, input string path, inout integer line,
                                   output integer count);
        string  text, name, rest;
        integer index, status;
        real    value;
        count = 0;
        while ($fgets(text, file) != 0) begin
            line++;
            if ($sscanf(text, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
            if (name == "end") break;
            if (name == "unary_a" || name == "binary_a") begin
                status = $sscanf(text, "%s %d %g %s", name, index, value, rest);
                if (status != 3)
                    $fatal(1, "ragscale_model: %s:%0d: expected %s INDEX VALUE", path, line, name);
                if (name == "unary_a" && (index < 0 || index >= UNARY_CELLS))
                    $fatal(1, "ragscale_model: %s:%0d: no unary cell %0d", path, line, index);
                if (name == "binary_a" && (index < 0 || index >= BINARY_BITS))
                    $fatal(1, "ragscale_model: %s:%0d: no binary bit %0d", path, line, index);
                if (name == "unary_a") unary_current[index] = value;
                else binary_current[index] = value;
            end else begin
                status = $sscanf(text, "%s %g %s", name, value, rest);
                if (status != 2)
                    $fatal(1, "ragscale_model: %s:%0d: expected %s VALUE", path, line, name);
                if (name == "offset_a") offset_current = value;
                else if (name == "unit_conductance_s") unit_conductance = value;
                else if (name == "reference_v") reference_voltage = value;
                else if (name == "termination_ohm") termination = value;
                else if (name == "load_f") load = value;
                else $fatal(1, "ragscale_model: %s:%0d: unknown parameter %s", path, line, name);
            end
            count++;
        end
        loads++;
    endtask

    // Load the parameter file named by +parameters=, if any
    initial begin
        string  path;
        integer file, count, line;
        nominal();
        line = 0;
        if ($value$plusargs("parameters=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "ragscale_model: cannot open %s", path);
            load_parameters(file, path, line, count);
            $fclose(file);
        end
    end

    // Sum the sources steered to each output
    // A powered-down cell carries no current, whichever way its switch points.
    always @(unary_on or binary_on or ext_on or loads) begin
        source_p = offset_current;
        source_n = 0.0;
        conductance_p = 0.0;
        conductance_n = 0.0;
        if ((^{unary_on, binary_on, ext_on}) === 1'bx) begin
            source_p = not_a_number();
            source_n = not_a_number();
        end else begin
            for (int k = 0; k < UNARY_CELLS; k++) begin
                if (ext_on || k < GROUP_CELLS) begin
                    if (unary_on[k]) begin
                        source_p += unary_current[k];
                        conductance_p += 16 * unit_conductance;
                    end else begin
                        source_n += unary_current[k];
                        conductance_n += 16 * unit_conductance;
                    end
                end
            end
            for (int j = 0; j < BINARY_BITS; j++) begin
                if (binary_on[j]) begin
                    source_p += binary_current[j];
                    conductance_p += (1 << j) * unit_conductance;
                end else begin
                    source_n += binary_current[j];
                    conductance_n += (1 << j) * unit_conductance;
                end
            end
        end
    end

    // Settle each output node
    // Each node obeys C dv/dt = I + G (Vref - v) - v / R, stepped exactly over STEP_NS.
    // An output that was unknown restarts from 0 V.
    function automatic real settle(input real v, input real source, input real conductance);
        real total, target, tau;
        if (v != v) v = 0.0;
        total  = 1.0 / termination + conductance;
        target = (source + conductance * reference_voltage) / total;
        tau    = load / total;
        return target + (v - target) * $exp(-STEP_NS * 1e-9 / tau);
    endfunction

    initial begin
        outp = 0.0;
        outn = 0.0;
        forever begin
            #(STEP_NS);
            outp = settle(outp, source_p, conductance_p);
            outn = settle(outn, source_n, conductance_n);
            outp_current = outp / termination;
            outn_current = outn / termination;
        end
    end

endmodule
