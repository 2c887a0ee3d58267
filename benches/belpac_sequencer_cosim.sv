// belpac sequencer for the sequence bench

`timescale 1ps / 1ps

module belpac_sequencer_cosim #(
    parameter int         CLOCK_PS   = 20000,
    parameter int         RELEASE_PS = 5000,
    parameter int         TEST_PS    = 20000,
    parameter logic [3:0] CODE       = 4'b1011
) (
    input  logic       cmp_out,
    output logic [8:0] pins
);

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic [3:0] en;
    logic       det_rst;
    logic       cmp_clk;
    logic       pass_out;
    logic       done;

    // run the tester's clock, rising at half a period
    always #(CLOCK_PS / 2) clk = ~clk;

    // release reset, then raise test_en at a falling edge
    // Reset is asserted after every process has started at time zero, so that the sequencer sees the edge.
    initial begin
        #0 rst_n = 1'b0;
        #RELEASE_PS rst_n = 1'b1;
        #(TEST_PS - RELEASE_PS) test_en = 1'b1;
    end

    belpac_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .code    (CODE),
        .cmp_out (cmp_out),
        .en      (en),
        .det_rst (det_rst),
        .cmp_clk (cmp_clk),
        .pass_out(pass_out),
        .done    (done)
    );

    // The bridge lists a vector's most significant bit first, so the deck names pins[8] first.
    assign pins = {en, det_rst, cmp_clk, pass_out, done, clk};

endmodule
