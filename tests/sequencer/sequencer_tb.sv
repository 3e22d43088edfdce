`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int CHANNELS = 4
);

    localparam real PERIOD = 1000.0;
    localparam int DWELL = 32;
    localparam int ROUND = CHANNELS * (DWELL + 1);
    localparam int REPORTED = 10;

    logic                test_clk = 1'b0;
    logic                test_rst_n = 1'b1;
    logic                test_en = 1'b0;
    logic [CHANNELS-1:0] sel;
    int                  failures = 0;

    culvert_sequencer #(.CHANNELS(CHANNELS)) dut (.test_clk, .test_rst_n, .test_en, .sel);

    // reference model
    // ticks counts test_clk edges taken with test_en high since the count was last clear;
    // released counts edges since test_rst_n rose, and the count stays clear until two have passed
    int ticks = 0;
    int released = 0;

    always @(negedge test_rst_n) begin
        ticks = 0;
        released = 0;
    end

    always @(posedge test_clk)
        if (test_rst_n === 1'b1) begin
            if (released < 2) begin
                released += 1;
                ticks = 0;
            end else if (test_en !== 1'b1) begin
                ticks = 0;
            end else begin
                ticks += 1;
            end
        end

    function automatic logic [CHANNELS-1:0] expected();
        int slot;
        if (test_en !== 1'b1 || test_rst_n !== 1'b1 || ticks == 0)
            return '0;
        slot = (ticks - 1) % ROUND;
        if (slot % (DWELL + 1) == DWELL)
            return '0;
        return CHANNELS'(1) << (slot / (DWELL + 1));
    endfunction

    task automatic fail(string what);
        failures += 1;
        if (failures <= REPORTED)
            $display("%0t ns: %s (sel %b, expected %b, ticks %0d)", $time, what, sel, expected(), ticks);
    endtask

    // comparison, four times a cycle and away from every edge
    initial begin
        #(PERIOD / 8);
        forever begin
            if (sel !== expected())
                fail("sel differs from the model");
            #(PERIOD / 4);
        end
    end

    // one-hot or zero at every edge and every change
    always @(sel or posedge test_clk or negedge test_clk)
        if ($countones(sel) > 1)
            fail("more than one select on");

    // stimulus
    // bound in simulated cycles: a stimulus that never ends stops here and fails the bench
    localparam int BOUND = 2000;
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

    task automatic pause(int periods);
        #(periods * PERIOD);
    endtask

    initial begin
        // power-up without reset: flops unknown, clock stopped, test_en low
        pause(10);
        cycles(4);
        test_en = 1'b1;
        cycles(DWELL + 8);

        // reset, then the whole sequence twice round
        test_en = 1'b0;
        test_rst_n = 1'b0;
        cycles(3);
        test_rst_n = 1'b1;
        cycles(2);
        test_en = 1'b1;
        cycles(2 * ROUND + 10);

        // reset while stepping
        test_rst_n = 1'b0;
        cycles(3);
        test_rst_n = 1'b1;
        cycles(DWELL + 13);

        // test_en falling mid-channel and rising again
        test_en = 1'b0;
        cycles(5);
        test_en = 1'b1;
        cycles(2 * DWELL + 8);

        // stopped clock: held high mid-channel, test_en falls and rises while it is stopped
        #(PERIOD / 2) test_clk = 1'b1;
        pause(20);
        test_en = 1'b0;
        pause(10);
        test_en = 1'b1;
        pause(5);
        test_en = 1'b0;
        pause(10);
        #(PERIOD / 2) test_clk = 1'b0;
        cycles(3);
        test_en = 1'b1;
        cycles(DWELL + 8);

        // stopped clock held low with test_en low
        test_en = 1'b0;
        pause(30);
        cycles(2);

        #(PERIOD / 4);
        $display("channels = %0d", $bits(sel));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
