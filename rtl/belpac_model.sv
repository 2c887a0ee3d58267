// belpac real-number model

module belpac_model #(
    // Defaults are the tt figures of the model bench (signoff sim signoff/belpac.toml model --corner tt).

    // switch unit at the carrier, unit run
    parameter real RON_UNIT_OHM = 24.32,
    parameter real ISAT_UNIT_A = 22.55e-3,

    // drain node at the carrier with every branch off, drain_ac run
    parameter real DRAIN_IMPEDANCE_OHM = 21.23,
    parameter real DRAIN_RESISTANCE_OHM = 21.43,
    parameter real OUTPUT_PER_DRAIN = 1.343,

    // drain supply of the corner
    parameter real VDRAIN_V = 1.8,

    // supply currents, driver_off and driver_on runs
    parameter real DRIVER_CURRENT_A = 3.64e-3,
    parameter real GATE_CURRENT_A = 1.35e-3,
    parameter real BIAS_CURRENT_A = 20.0e-6
) (
    input  logic [3:0] en,                // branch enables, weights 1 2 4 8 units
    output real        out_amplitude_v,   // carrier peak at the 50 ohm load
    output real        drain_amplitude_v, // carrier peak at the drain (the detector's input)
    output real        vdd_current_a,
    output real        vdrain_current_a,
    output real        vbias_current_a
);

    // A unit's current pulse is close to a half sine, whose fundamental is pi/4 of its
    // mean over the half period (the unit's ISAT).
    localparam real PULSE_FUNDAMENTAL = 0.7854;

    // Drain fundamental per volt of drain supply with a lossless switch. An ideal class-E
    // stage gives about 1.64, and this one 1.27 (full code at tt, less the switch loss),
    // because its drain is still at about 1.5 V when the switch closes.
    localparam real CLASS_E_PER_VOLT = 1.27;

    // Class-E switch loss: the ideal output falls by 1 + 1.365 Ron/R.
    localparam real SWITCH_LOSS = 1.365;

    // Discharging the drain capacitance from that 1.5 V each cycle leaves 0.7 of the
    // switch-loss efficiency (full code at tt).
    localparam real SWITCHING_EFFICIENCY = 0.7;

    // Sharpness of the join between the current and the resistance limits.
    localparam real JOIN = 3.0;

    real units, current_limit, loss, resistance_limit, current_share, drain_power;

    // Only bits that are 1 count, so an X or Z enable leaves its branch off.
    always @* begin
        units = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (en[bit_index] === 1'b1) units += 2.0 ** bit_index;

        drain_amplitude_v = 0.0;
        vdrain_current_a = 0.0;
        if (units > 0.0) begin
            // find both limits of the drain fundamental
            current_limit = units * ISAT_UNIT_A * PULSE_FUNDAMENTAL * DRAIN_IMPEDANCE_OHM;
            loss = 1.0 + SWITCH_LOSS * RON_UNIT_OHM / (units * DRAIN_RESISTANCE_OHM);
            resistance_limit = CLASS_E_PER_VOLT * VDRAIN_V / loss;

            // join them smoothly, and weigh the DC current of each limit alike
            drain_amplitude_v = (current_limit ** -JOIN + resistance_limit ** -JOIN) ** (-1.0 / JOIN);
            current_share = (drain_amplitude_v / current_limit) ** JOIN;

            // take the drain supply's current: each unit conducts ISAT for half of each period,
            // or the drain power at the class-E efficiency
            drain_power = drain_amplitude_v ** 2 / (2.0 * DRAIN_RESISTANCE_OHM);
            vdrain_current_a = current_share * units * ISAT_UNIT_A / 2.0
                + (1.0 - current_share) * drain_power * loss / (VDRAIN_V * SWITCHING_EFFICIENCY);
        end
        out_amplitude_v = drain_amplitude_v * OUTPUT_PER_DRAIN;

        vdd_current_a = DRIVER_CURRENT_A + units * GATE_CURRENT_A;
        vbias_current_a = BIAS_CURRENT_A;
    end

endmodule
