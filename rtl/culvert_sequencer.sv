module culvert_sequencer (
    input  logic       test_clk,
    input  logic       test_rst_n,
    input  logic       test_en,
    output logic [3:0] sel
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] phase;
    logic [1:0] channel;
    logic [3:0] select;
    logic       in_break;

    // reset release synchroniser
    always_ff @(posedge test_clk or negedge test_rst_n)
        if (!test_rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // phase 0 to 31 holds a channel and phase 32 is the break; the phase never passes 32,
    // so its top bit alone marks the break
    assign in_break = phase[5];

    // the selects are registered from the count, so each edge moves at most one of them
    always_ff @(posedge test_clk or negedge reset_n)
        if (!reset_n) begin
            phase   <= '0;
            channel <= '0;
            select  <= '0;
        end else if (!test_en) begin
            phase   <= '0;
            channel <= '0;
            select  <= '0;
        end else begin
            select <= in_break ? 4'b0000 : 4'b0001 << channel;
            if (in_break) begin
                phase   <= '0;
                channel <= channel + 2'd1;
            end else begin
                phase <= phase + 6'd1;
            end
        end

    // gated after the flip-flops: with test_en low no select is on, whatever the flops hold
    assign sel = select & {4{test_en}};

endmodule
