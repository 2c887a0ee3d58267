// belpac model bench in Icarus

module belpac_model_bench;

    logic [3:0] en;
    real out_amplitude, drain_amplitude, vdd_current, vdrain_current, vbias_current;
    real fixed_out, fixed_drain, fixed_vdd, fixed_vdrain, fixed_vbias;
    real start_out, start_drain, start_vdd, start_vdrain, start_vbias;
    int failures = 0;

    // Full code held from its declaration on, as a chip's testbench may hold it. The
    // variable's initial value is no event, so a model that waits for one computes nothing.
    logic [3:0] fixed_code = 4'b1111;

    belpac_model model (
        .en(en),
        .out_amplitude_v(out_amplitude),
        .drain_amplitude_v(drain_amplitude),
        .vdd_current_a(vdd_current),
        .vdrain_current_a(vdrain_current),
        .vbias_current_a(vbias_current)
    );

    belpac_model fixed (
        .en(fixed_code),
        .out_amplitude_v(fixed_out),
        .drain_amplitude_v(fixed_drain),
        .vdd_current_a(fixed_vdd),
        .vdrain_current_a(fixed_vdrain),
        .vbias_current_a(fixed_vbias)
    );

    // take the corner's parameters when the model bench writes them
`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

    // compare the held model with the swept one at code 15
    task automatic check_fixed(input string when, input real out, input real drain, input real vdd,
                               input real vdrain, input real vbias);
        if (out != out_amplitude || drain != drain_amplitude || vdd != vdd_current
                || vdrain != vdrain_current || vbias != vbias_current) begin
            failures++;
            $display("model bench: FAIL fixed code 15 %s out_amplitude_v=%.9e drain_amplitude_v=%.9e vdd_current_a=%.9e vdrain_current_a=%.9e vbias_current_a=%.9e",
                     when, out, drain, vdd, vdrain, vbias);
        end
    endtask

    initial begin
        // keep the held model's outputs at time zero
        #0;
        start_out = fixed_out;
        start_drain = fixed_drain;
        start_vdd = fixed_vdd;
        start_vdrain = fixed_vdrain;
        start_vbias = fixed_vbias;

        // step every code and print the outputs
        for (int code = 0; code < 16; code++) begin
            en = code[3:0];
            #1;
            $display("code %0d out_amplitude_v=%.9e drain_amplitude_v=%.9e vdd_current_a=%.9e vdrain_current_a=%.9e vbias_current_a=%.9e",
                     code, out_amplitude, drain_amplitude, vdd_current, vdrain_current, vbias_current);
        end

        // the held model must have given code 15 from time zero on
        check_fixed("at time zero", start_out, start_drain, start_vdd, start_vdrain, start_vbias);
        check_fixed("at the end", fixed_out, fixed_drain, fixed_vdd, fixed_vdrain, fixed_vbias);
        if (failures != 0) $fatal(1, "model bench: %0d failures", failures);
        $display("model bench: done");
        $finish;
    end

endmodule
