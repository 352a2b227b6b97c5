// ragscale decoder logic

module ragscale_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic [9:0]  code,
    output logic [62:0] unary_on,
    output logic [3:0]  binary_on,
    output logic        ext_on
);

    logic [9:0]  code_selected;
    logic [2:0]  row;
    logic [2:0]  column;
    logic [7:0]  row_below;
    logic [7:0]  row_at;
    logic [7:0]  column_below;
    logic [62:0] unary_next;

    // Clear the top bits in 8-bit mode
    assign code_selected = {code[9:8] & {2{mode}}, code[7:0]};
    assign row           = code_selected[9:7];
    assign column        = code_selected[6:4];

    // Row and column thermometers, row one-hot
    assign row_below    = ~(8'hff << row);
    assign row_at       = 8'h01 << row;
    assign column_below = ~(8'hff << column);

    // Combine per cell
    for (genvar k = 0; k < 63; k++) begin : unary_cell
        localparam int R = k / 8;
        localparam int C = k % 8;
        assign unary_next[k] = row_below[R] | (row_at[R] & column_below[C]);
    end

    // Output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unary_on  <= '0;
            binary_on <= '0;
        end else begin
            unary_on  <= unary_next;
            binary_on <= code_selected[3:0];
        end
    end

    // The synthesis script places a kit buffer on this path
    assign ext_on = mode;

endmodule
