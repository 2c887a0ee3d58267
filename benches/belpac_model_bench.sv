// belpac model bench in Icarus

module belpac_model_bench;

    logic [3:0] en;
    real out_amplitude, drain_amplitude, vdd_current, vdrain_current, vbias_current;

    belpac_model model (
        .en(en),
        .out_amplitude_v(out_amplitude),
        .drain_amplitude_v(drain_amplitude),
        .vdd_current_a(vdd_current),
        .vdrain_current_a(vdrain_current),
        .vbias_current_a(vbias_current)
    );

    // take the corner's parameters when the model bench writes them
`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

    // step every code and print the outputs
    initial begin
        for (int code = 0; code < 16; code++) begin
            en = code[3:0];
            #1;
            $display("code %0d out_amplitude_v=%.9e drain_amplitude_v=%.9e vdd_current_a=%.9e vdrain_current_a=%.9e vbias_current_a=%.9e",
                     code, out_amplitude, drain_amplitude, vdd_current, vdrain_current, vbias_current);
        end
        $display("model bench: done");
        $finish;
    end

endmodule
