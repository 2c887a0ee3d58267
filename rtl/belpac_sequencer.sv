// belpac self-test sequencer

module belpac_sequencer #(
    parameter int WAIT_CLOCKS = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [3:0] code,
    input  logic       cmp_out,
    output logic [3:0] en,
    output logic       det_rst,
    output logic       cmp_clk,
    output logic       pass_out,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        SET,
        SETTLE,
        SAMPLE,
        SHIFT,
        DONE
    } state_t;

    localparam int COUNT_BITS = WAIT_CLOCKS > 1 ? $clog2(WAIT_CLOCKS) : 1;

    if (WAIT_CLOCKS < 1) begin : wait_check
        $error("WAIT_CLOCKS must be 1 or more");
    end

    state_t                state;
    logic [1:0]            branch;
    logic [COUNT_BITS-1:0] count;
    logic [3:0]            pass;
    logic [3:0]            en_test;
    logic                  rst_test;
    logic                  clk_test;
    logic                  out_test;
    logic                  normal;
    logic                  finished;

    // one state a clock period: CLEAR, SET, WAIT_CLOCKS of SETTLE and SAMPLE for each branch
    // test_en is taken as synchronous to clk, and dropping it returns to normal mode at the next edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            branch   <= '0;
            count    <= '0;
            pass     <= '0;
            en_test  <= '0;
            rst_test <= 1'b0;
            clk_test <= 1'b0;
            out_test <= 1'b0;
            normal   <= 1'b1;
            finished <= 1'b0;
        end else if (!test_en) begin
            state    <= IDLE;
            branch   <= '0;
            count    <= '0;
            en_test  <= '0;
            rst_test <= 1'b0;
            clk_test <= 1'b0;
            out_test <= 1'b0;
            normal   <= 1'b1;
            finished <= 1'b0;
        end else begin
            case (state)
                // enter test mode with every branch off and the detector in reset
                IDLE: begin
                    state    <= CLEAR;
                    en_test  <= '0;
                    rst_test <= 1'b1;
                    normal   <= 1'b0;
                end

                // turn on branch k if the code holds it, reset kept one more clock
                CLEAR: begin
                    state   <= SET;
                    en_test <= code & (4'b0001 << branch);
                end

                // release the detector
                SET: begin
                    state    <= SETTLE;
                    rst_test <= 1'b0;
                    count    <= '0;
                end

                // let the hold capacitor charge, then clock the comparator
                SETTLE: begin
                    if (count == COUNT_BITS'(WAIT_CLOCKS - 1)) begin
                        state    <= SAMPLE;
                        clk_test <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // store the decision and clear for the next branch
                SAMPLE: begin
                    pass[branch] <= cmp_out;
                    clk_test     <= 1'b0;
                    en_test      <= '0;
                    rst_test     <= 1'b1;
                    branch       <= branch + 1'b1;
                    if (branch == 2'd3) begin
                        state    <= SHIFT;
                        out_test <= pass[0];
                    end else begin
                        state <= CLEAR;
                    end
                end

                // shift the pass vector out, branch 0 first
                SHIFT: begin
                    if (branch == 2'd3) begin
                        state    <= DONE;
                        out_test <= 1'b0;
                        finished <= 1'b1;
                    end else begin
                        out_test <= pass[branch + 1'b1];
                        branch   <= branch + 1'b1;
                    end
                end

                DONE: ;

                default: state <= IDLE;
            endcase
        end
    end

    // normal mode passes the code straight through
    // The select is a register of its own, so en cannot glitch while the state changes.
    assign en       = normal ? code : en_test;
    assign det_rst  = rst_test;
    assign cmp_clk  = clk_test;
    assign pass_out = out_test;
    assign done     = finished;

endmodule
