// Set-point trim register and one-hot decoder.
// trim is captured on each rising clk while trim_load is high; rst_n (asynchronous, active low)
// returns the register to the nominal code 8. The decoder drives exactly one set-point switch.
module trim_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_load,
    input  logic [3:0]  trim,
    output logic [15:0] sel
);

    localparam logic [3:0] NOMINAL = 4'd8;

    logic [3:0] code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= NOMINAL;
        else if (trim_load)
            code <= trim;
    end

    always_comb begin
        sel = '0;
        sel[code] = 1'b1;
    end

endmodule
