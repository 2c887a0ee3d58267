// belpac sequencer testbench

`timescale 1ns / 1ps

module belpac_seqbench;

    localparam real CLOCK_NS    = 20.0;
    localparam int  WAIT_CLOCKS = 1;
    localparam int  TEST_CLOCKS = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       test_en = 1'b0;
    logic [3:0] code = 4'd0;
    logic       cmp_out;
    logic [3:0] en;
    logic       det_rst;
    logic       cmp_clk;
    logic       pass_out;
    logic       done;

    real drain_amplitude;
    real lsb_amplitude;
    real hold_v;
    real unused_out, unused_vdd, unused_vdrain, unused_vbias;
    real lsb_out, lsb_vdd, lsb_vdrain, lsb_vbias;

    int failures = 0;
    int unknown_outputs = 0;
    bit checking_order = 1'b0;

    always #(CLOCK_NS / 2) clk = ~clk;

    belpac_sequencer #(.WAIT_CLOCKS(WAIT_CLOCKS)) dut (
        .clk, .rst_n, .test_en, .code, .cmp_out,
        .en, .det_rst, .cmp_clk, .pass_out, .done
    );

    // Branches that a fault holds off or on, between the sequencer and the amplifier.
    // Both stay 0 except in the runs of the tester's procedure.
    logic [3:0] dead = 4'd0;
    logic [3:0] stuck = 4'd0;
    logic [3:0] amplifier_en;

    assign amplifier_en = (en & ~dead) | stuck;

    // amplifier under its own enables, and the LSB branch alone for the threshold
    belpac_model amplifier (
        .en(amplifier_en),
        .out_amplitude_v(unused_out),
        .drain_amplitude_v(drain_amplitude),
        .vdd_current_a(unused_vdd),
        .vdrain_current_a(unused_vdrain),
        .vbias_current_a(unused_vbias)
    );

    belpac_model lsb_alone (
        .en(4'b0001),
        .out_amplitude_v(lsb_out),
        .drain_amplitude_v(lsb_amplitude),
        .vdd_current_a(lsb_vdd),
        .vdrain_current_a(lsb_vdrain),
        .vbias_current_a(lsb_vbias)
    );

    // detector: the hold capacitor follows the drain peak unless reset
    always @* hold_v = det_rst ? 0.0 : drain_amplitude;

    // comparator: half the LSB's swing, decided on the rising clock
    // Its latch powers up unknown, as a StrongARM with an SR latch does.
    initial cmp_out = 1'bx;
    always @(posedge cmp_clk) cmp_out <= hold_v > 0.5 * lsb_amplitude;

    task automatic fail(input string message);
        failures++;
        $display("seqbench: FAIL at %0d ns, code %b: %s", $time, code, message);
    endtask

    // count unknown output bits
    function automatic int unknown_bits();
        logic [7:0] outputs;
        int count;
        outputs = {en, det_rst, cmp_clk, pass_out, done};
        count = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    // order of the test-mode outputs, judged in the middle of each clock period
    logic [3:0] en_before = 4'd0;
    int released_clocks = 0;
    int pulse_length = 0;

    always @(negedge clk) begin
        if (checking_order) begin
            if (en !== en_before && det_rst !== 1'b1)
                fail($sformatf("en changed from %b to %b with det_rst low", en_before, en));
            if ((en & ~code) !== 4'd0)
                fail($sformatf("en %b enables a branch that the code holds off", en));
            if (en !== 4'd0 && (en & (en - 1'b1)) !== 4'd0)
                fail($sformatf("en %b enables more than one branch", en));
            if (cmp_clk === 1'b1) begin
                if (pulse_length == 0 && released_clocks < WAIT_CLOCKS)
                    fail($sformatf("cmp_clk after %0d released clocks", released_clocks));
                if (det_rst !== 1'b0) fail("cmp_clk with det_rst high");
                pulse_length++;
                if (pulse_length > 1) fail("cmp_clk high for more than one clock");
            end else begin
                pulse_length = 0;
            end
            if (det_rst === 1'b1 || en !== en_before) released_clocks = 0;
            else if (cmp_clk !== 1'b1) released_clocks++;
        end
        en_before = en;
    end

    // normal mode: the code passes straight through
    task automatic check_normal();
        #1;
        if (en !== code) fail($sformatf("normal mode en %b", en));
        if (det_rst !== 1'b0 || cmp_clk !== 1'b0 || pass_out !== 1'b0 || done !== 1'b0)
            fail("normal mode with a test output asserted");
    endtask

    // one self-test of the code, pass vector read as the tester reads it
    // Clock 1 begins at the first rising edge that samples test_en high. Bit k is read on the
    // falling edge in clock 17 + k, and done rises with clock 21, as the datasheet's self-test
    // section states.
    localparam int FIRST_BIT_CLOCK = 17;
    localparam int DONE_CLOCK = 21;

    // en, det_rst and cmp_clk in one clock of the test, branch k in clocks 4k + 1 to 4k + 4
    task automatic check_clock(input int clock);
        int branch, step;
        logic [3:0] expect_en;
        branch = (clock - 1) / 4;
        step = (clock - 1) % 4 + 1;
        expect_en = clock < FIRST_BIT_CLOCK && step > 1 ? code & (4'b0001 << branch) : 4'd0;
        if (en !== expect_en || det_rst !== (clock < FIRST_BIT_CLOCK && step > 2 ? 1'b0 : 1'b1)
                || cmp_clk !== (clock < FIRST_BIT_CLOCK && step == 4))
            fail($sformatf("clock %0d: en %b, det_rst %b, cmp_clk %b", clock, en, det_rst, cmp_clk));
    endtask

    task automatic run_test(output logic [3:0] vector);
        logic early;
        vector = 4'bxxxx;

        // raise test_en on a falling edge, so that the next rising edge begins clock 1
        @(negedge clk) test_en = 1'b1;
        @(posedge clk);
        pulse_length = 0;
        released_clocks = 0;
        checking_order = 1'b1;

        // read each clock in its middle, and the bits in clocks 17 to 20
        for (int clock = 1; clock < DONE_CLOCK; clock++) begin
            #1 early = pass_out;
            @(negedge clk);
            check_clock(clock);
            if (clock >= FIRST_BIT_CLOCK) begin
                vector[clock - FIRST_BIT_CLOCK] = pass_out;
                if (pass_out !== early) fail($sformatf("pass_out changed within clock %0d", clock));
            end else if (pass_out !== 1'b0) begin
                fail($sformatf("pass_out high in clock %0d, before the pass vector", clock));
            end
            if (done !== 1'b0) fail($sformatf("done in clock %0d, before the last bit", clock));
            @(posedge clk);
        end

        // clock 21: done, with pass_out back at 0
        @(negedge clk);
        if (done !== 1'b1) fail($sformatf("done not raised in clock %0d", DONE_CLOCK));
        if (pass_out !== 1'b0) fail($sformatf("pass_out still high in clock %0d", DONE_CLOCK));
        if (en !== 4'd0 || det_rst !== 1'b1) fail("done without every branch off and the detector reset");
        checking_order = 1'b0;

        // leave test mode
        @(negedge clk) test_en = 1'b0;
        @(posedge clk);
        check_normal();
    endtask

    // the tester's procedure: code 1111 finds a dead branch, code 0000 a branch stuck on
    // Each code is set as soon as the previous run has ended, so that test_en stays low for
    // one rising edge only, the least that the procedure allows.
    task automatic run_procedure(output logic [3:0] all_on, output logic [3:0] all_off);
        code = 4'b1111;
        run_test(all_on);
        code = 4'b0000;
        run_test(all_off);
    endtask

    // one amplifier through the procedure, with the vectors that it must read
    // A branch stuck on is on in every branch's slot, so it sets every bit of the second run.
    task automatic check_procedure(input string amplifier, input logic [3:0] expect_on,
                                   input logic [3:0] expect_off);
        logic [3:0] all_on, all_off;
        bit found, faulty;
        run_procedure(all_on, all_off);
        found = all_on !== 4'b1111 || all_off !== 4'b0000;
        faulty = dead !== 4'd0 || stuck !== 4'd0;
        if (all_on !== expect_on || all_off !== expect_off)
            fail($sformatf("%s: the runs read %b and %b, not %b and %b", amplifier, all_on, all_off,
                           expect_on, expect_off));
        if (found && !faulty)
            fail($sformatf("%s: the procedure rejects it", amplifier));
        else if (!found && faulty)
            fail($sformatf("%s: the procedure passes it", amplifier));
        else if (found)
            $display("seqbench: %s, runs read %b and %b, rejected", amplifier, all_on, all_off);
        else
            $display("seqbench: %s, runs read %b and %b, passed", amplifier, all_on, all_off);
    endtask

    logic [3:0] vector;

    initial begin
        $display("seqbench: reset");

        // outputs during and after reset, with the comparator still unknown
        // Reset is asserted before the first clock edge, so only its asynchronous path acts.
        code = 4'b1011;
        #1 rst_n = 1'b0;
        #1 unknown_outputs += unknown_bits();
        repeat (3) @(posedge clk);
        #1 unknown_outputs += unknown_bits();
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 unknown_outputs += unknown_bits();
        test_en = 1'b1;
        for (int clock = 0; clock < TEST_CLOCKS; clock++) begin
            @(negedge clk);
            unknown_outputs += unknown_bits();
        end
        test_en = 1'b0;

        // an asynchronous reset in the middle of a test
        @(posedge clk) #1 test_en = 1'b1;
        repeat (6) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 unknown_outputs += unknown_bits();
        if (en !== code || det_rst !== 1'b0) fail("reset did not return to normal mode at once");
        test_en = 1'b0;
        @(posedge clk) #1 rst_n = 1'b1;
        $display("seqbench: %0d unknown output bits after reset", unknown_outputs);

        // every code: normal mode, then the self-test
        for (int value = 0; value < 16; value++) begin
            @(posedge clk) #1 code = 4'(value);
            check_normal();
            run_test(vector);
            if (vector !== code)
                fail($sformatf("pass vector %b", vector));
            else
                $display("seqbench: code %b, pass vector %b", code, vector);
        end

        // code 14 in normal mode straight into a test
        @(posedge clk) #1 code = 4'b1110;
        repeat (3) @(posedge clk);
        run_test(vector);
        if (vector !== 4'b1110) fail($sformatf("pass vector %b after normal mode", vector));

        // the tester's procedure on a working amplifier, then each branch dead and each stuck on
        check_procedure("working amplifier", 4'b1111, 4'b0000);
        for (int branch = 0; branch < 4; branch++) begin
            dead = 4'b0001 << branch;
            check_procedure($sformatf("branch %0d dead", branch), 4'b1111 & ~dead, 4'b0000);
            dead = 4'd0;
            stuck = 4'b0001 << branch;
            check_procedure($sformatf("branch %0d stuck on", branch), 4'b1111, 4'b1111);
            stuck = 4'd0;
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
