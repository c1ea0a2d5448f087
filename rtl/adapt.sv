// Sign-sign adaptation of the equalizer's boost code and of the error slicer's data level.
module adapt #(
    parameter int CODE_VOTES  = 32,  // net votes for one code step
    parameter int LEVEL_VOTES = 4    // net votes for one level step
) (
    input  logic       clk,          // clk/8 of the sampling clock
    input  logic       reset,        // synchronous, active high
    input  logic       adapt,        // 1: loop, 0: code_in and level_in pass through
    input  logic       dk,           // d(k), from the capture cell
    input  logic       dkm1,         // d(k-1)
    input  logic       ek,           // e(k), slicer input above the data level
    input  logic [6:0] code_in,      // thermometer only, code1 is bit 0, passed unchanged
    input  logic [5:0] level_in,
    output logic [6:0] code,
    output logic [5:0] level
);

    localparam int CODE_WIDTH  = $clog2(CODE_VOTES) + 1;
    localparam int LEVEL_WIDTH = $clog2(LEVEL_VOTES) + 1;
    localparam logic signed [CODE_WIDTH-1:0]  CODE_FULL  = CODE_VOTES - 1;
    localparam logic signed [LEVEL_WIDTH-1:0] LEVEL_FULL = LEVEL_VOTES - 1;

    logic                          update;
    logic                          agree;
    logic                          above;
    logic signed [CODE_WIDTH-1:0]  code_count;
    logic signed [LEVEL_WIDTH-1:0] level_count;
    logic                          code_up, code_down, level_up, level_down;

    // DECISIONS
    // The capture cell launches dk, dkm1 and ek on the falling edge of clk8, so they are
    // registered here on the rising edge, half a clock later, and the loop sees them a clock late.
    always_ff @(posedge clk) begin
        if (reset) begin
            update <= 1'b0;
            agree  <= 1'b0;
            above  <= 1'b0;
        end else begin
            update <= dk;
            agree  <= ek == dkm1;
            above  <= ek;
        end
    end

    // VOTES
    // A residual postcursor makes e(k) follow d(k-1), which asks for more boost.
    // The full count is compared before the add to keep the adder off the step path.
    assign code_up    = agree  && code_count == CODE_FULL;
    assign code_down  = !agree && code_count == -CODE_FULL;
    assign level_up   = above  && level_count == LEVEL_FULL;
    assign level_down = !above && level_count == -LEVEL_FULL;

    // CODE LOOP
    always_ff @(posedge clk) begin
        if (reset) begin
            code       <= '0;
            code_count <= '0;
        end else if (!adapt) begin
            code       <= code_in;
            code_count <= '0;
        end else if (update) begin
            if (code_up) begin
                code       <= {code[5:0], 1'b1};
                code_count <= '0;
            end else if (code_down) begin
                code       <= {1'b0, code[6:1]};
                code_count <= '0;
            end else begin
                code_count <= agree ? code_count + 1 : code_count - 1;
            end
        end
    end

    // LEVEL LOOP
    always_ff @(posedge clk) begin
        if (reset) begin
            level       <= '0;
            level_count <= '0;
        end else if (!adapt) begin
            level       <= level_in;
            level_count <= '0;
        end else if (update) begin
            if (level_up) begin
                if (level != '1) level <= level + 1'b1;
                level_count <= '0;
            end else if (level_down) begin
                if (level != '0) level <= level - 1'b1;
                level_count <= '0;
            end else begin
                level_count <= above ? level_count + 1 : level_count - 1;
            end
        end
    end

endmodule
