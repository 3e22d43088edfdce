`timescale 1ns / 1ps

module reset_tb #(
    parameter int CHANNELS = 4
);

    localparam real PERIOD = 1000.0;
    localparam int ROUND = CHANNELS * 33;

    logic                  test_clk = 1'b0;
    logic                  test_rst_n = 1'b0;
    logic                  test_en = 1'b0;
    logic [CHANNELS-1:0]   sel_reset;
    logic [CHANNELS-1:0]   sel_unreset;
    logic [2*CHANNELS-1:0] unknown = '0;

    // one sequencer reset from power-up, one never reset
    culvert_sequencer #(.CHANNELS(CHANNELS)) reset_dut (.test_clk, .test_rst_n, .test_en, .sel(sel_reset));
    culvert_sequencer #(.CHANNELS(CHANNELS)) unreset_dut (.test_clk, .test_rst_n(1'b1), .test_en,
                                                          .sel(sel_unreset));

    // an output counts once, however often it is unknown
    // the reset one is sampled from power-up on while test_en is low, and at every point once reset has been
    // released; the unreset one only while test_en is low
    logic released = 1'b0;

    initial begin
        #(PERIOD / 8);
        forever begin
            for (int bit_index = 0; bit_index < CHANNELS; bit_index++) begin
                if ((released || test_en === 1'b0) && $isunknown(sel_reset[bit_index]))
                    unknown[bit_index] = 1'b1;
                if (test_en === 1'b0 && $isunknown(sel_unreset[bit_index]))
                    unknown[CHANNELS + bit_index] = 1'b1;
            end
            #(PERIOD / 4);
        end
    end

    // bound in simulated cycles: a stimulus that never ends stops here and fails the bench
    localparam int BOUND = 1000;
    initial begin
        #(BOUND * PERIOD);
        $fatal(1, "simulated-time bound of %0d cycles reached", BOUND);
    end

    task automatic cycles(int count);
        repeat (count) begin
            #(PERIOD / 2) test_clk = 1'b1;
            #(PERIOD / 2) test_clk = 1'b0;
        end
    endtask

    initial begin
        // power-up: clock stopped, test_en and test_rst_n low
        #(10 * PERIOD);
        cycles(3);

        test_rst_n = 1'b1;
        released = 1'b1;
        cycles(3);
        test_en = 1'b1;
        cycles(ROUND + 5);

        test_rst_n = 1'b0;
        cycles(2);
        test_rst_n = 1'b1;
        cycles(40);
        test_en = 1'b0;
        cycles(3);

        #(PERIOD / 4);
        $display("channels = %0d", $bits(sel_reset));
        if ($isunknown(unknown))
            $display("error: the unknown-output record is itself unknown");
        else
            $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
