`timescale 1ns / 1ps

module adapt_reset_tb;

    logic       clk = 0;
    logic       reset = 'x;
    logic       adapt_mode = 'x;
    logic       data = 'x, data_prev = 'z, error = 'x;
    logic [6:0] code_in = 'x;
    logic [5:0] level_in = 'z;
    logic [6:0] code;
    logic [5:0] level;
    int         unknown = 0;

    adapt dut (
        .clk(clk), .reset(reset), .adapt(adapt_mode),
        .dk(data), .dkm1(data_prev), .ek(error),
        .code_in(code_in), .level_in(level_in),
        .code(code), .level(level)
    );

    // Every input but the reset stays unknown. One clock edge of reset must make every output known.
    initial begin
        #1 clk = 1;
        #2 clk = 0;
        reset = 1;
        #2 clk = 1;
        #1 reset = 0;
        for (int k = 0; k < 7; k++) if ($isunknown(code[k])) begin
            unknown++;
            $display("X code[%0d] is %b after reset", k, code[k]);
        end
        for (int k = 0; k < 6; k++) if ($isunknown(level[k])) begin
            unknown++;
            $display("X level[%0d] is %b after reset", k, level[k]);
        end
        $display("UNKNOWN %0d of 13", unknown);
        $finish(0);
    end

endmodule
