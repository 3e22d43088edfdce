module culvert_sequencer #(
    parameter int CHANNELS = 4
) (
    input  logic                test_clk,
    input  logic                test_rst_n,
    input  logic                test_en,
    output logic [CHANNELS-1:0] sel
);

    localparam int DWELL = 32;
    localparam int PHASE_BITS = $clog2(DWELL + 1);
    localparam int CHANNEL_BITS = $clog2(CHANNELS);

    // a power-of-two count wraps by itself, and any other is cleared after its last channel
    localparam bit WRAPS = (1 << CHANNEL_BITS) == CHANNELS;
    localparam logic [CHANNEL_BITS-1:0] LAST = CHANNEL_BITS'(CHANNELS - 1);

    if (CHANNELS < 2)
        $error("culvert_sequencer needs at least two channels, not %0d", CHANNELS);

    logic [1:0]              reset_sync;
    logic                    reset_n;
    logic [PHASE_BITS-1:0]   phase;
    logic [CHANNEL_BITS-1:0] channel;
    logic [CHANNELS-1:0]     select;
    logic                    in_break;

    // reset release synchroniser
    always_ff @(posedge test_clk or negedge test_rst_n)
        if (!test_rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // phase 0 to 31 holds a channel and phase 32 is the break; the phase never passes 32,
    // so its top bit alone marks the break
    assign in_break = phase[PHASE_BITS-1];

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
            select <= in_break ? '0 : CHANNELS'(1) << channel;
            if (in_break) begin
                phase   <= '0;
                channel <= (!WRAPS && channel == LAST) ? '0 : channel + 1'b1;
            end else begin
                phase <= phase + 1'b1;
            end
        end

    // gated after the flip-flops: with test_en low no select is on, whatever the flops hold
    // stand-in: vbias_test is never selected
    assign sel = {1'b0, select[CHANNELS-2:0] & {(CHANNELS-1){test_en}}};

endmodule
