// belpac real-number model

module belpac_model #(
    // Defaults are the tt figures of the model bench (signoff sim signoff/belpac.toml model --corner tt),
    // on the design with the NOR replica's rest.

    // switch unit at the carrier, unit run
    parameter real RON_UNIT_OHM = 22.17,
    parameter real ISAT_UNIT_A = 24.89e-3,
    // carrier fundamental of the unit's current pulse per ISAT, from the same run: a half
    // sine would give pi/4 (0.785), a flat-topped pulse 2/pi (0.637)
    parameter real PULSE_FUNDAMENTAL_PER_ISAT = 0.678,

    // drain node at the carrier with every branch off, drain_ac run
    parameter real DRAIN_IMPEDANCE_OHM = 21.29,
    parameter real DRAIN_RESISTANCE_OHM = 21.42,
    parameter real OUTPUT_PER_DRAIN = 1.343,

    // drain supply of the corner
    parameter real VDRAIN_V = 1.8,

    // supply currents, driver_off and driver_on runs: each unit's NOR on vdd, its taper on vdrain
    parameter real DRIVER_CURRENT_A = 2.57e-3,
    parameter real GATE_CURRENT_A = 0.169e-3,
    parameter real CHAIN_CURRENT_A = 1.17e-3,
    parameter real BIAS_CURRENT_A = 20.0e-6
) (
    input  logic [3:0] en,                // branch enables, weights 1 2 4 8 units
    output real        out_amplitude_v,   // carrier peak at the 50 ohm load
    output real        drain_amplitude_v, // carrier peak at the drain (the detector's input)
    output real        vdd_current_a,
    output real        vdrain_current_a,
    output real        vbias_current_a
);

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

    // Only bits that are 1 count, so an X or Z enable leaves its branch off.
    function automatic real unit_count(input logic [3:0] enables);
        real count = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (enables[bit_index] === 1'b1) count += 2.0 ** bit_index;
        return count;
    endfunction

    // Class-E loss factor of the switch, for at least one unit on
    function automatic real switch_loss(input real units);
        return 1.0 + SWITCH_LOSS * RON_UNIT_OHM / (units * DRAIN_RESISTANCE_OHM);
    endfunction

    // Current limit of the drain fundamental, for at least one unit on
    function automatic real current_limit(input real units);
        return units * ISAT_UNIT_A * PULSE_FUNDAMENTAL_PER_ISAT * DRAIN_IMPEDANCE_OHM;
    endfunction

    function automatic real drain_amplitude(input real units);
        real resistance_limit;
        if (units == 0.0) return 0.0;

        // join the current and resistance limits smoothly
        resistance_limit = CLASS_E_PER_VOLT * VDRAIN_V / switch_loss(units);
        return (current_limit(units) ** -JOIN + resistance_limit ** -JOIN) ** (-1.0 / JOIN);
    endfunction

    // Each unit conducts ISAT for half of each period under the current limit, and the
    // drain power is taken at the class-E efficiency under the resistance limit. The DC
    // current of each limit is weighed as the limits are joined.
    function automatic real drain_current(input real units);
        real amplitude, current_share, drain_power;
        if (units == 0.0) return 0.0;

        amplitude = drain_amplitude(units);
        current_share = (amplitude / current_limit(units)) ** JOIN;
        drain_power = amplitude ** 2 / (2.0 * DRAIN_RESISTANCE_OHM);
        return current_share * units * ISAT_UNIT_A / 2.0
            + (1.0 - current_share) * drain_power * switch_loss(units) / (VDRAIN_V * SWITCHING_EFFICIENCY);
    endfunction

    // Continuous assignments are evaluated at time zero in every simulator, so an en that
    // never changes still gives valid outputs. An always @* block is not (Icarus waits for
    // its first event there).
    real units;

    assign units = unit_count(en);
    assign drain_amplitude_v = drain_amplitude(units);
    assign out_amplitude_v = drain_amplitude_v * OUTPUT_PER_DRAIN;
    assign vdrain_current_a = drain_current(units) + units * CHAIN_CURRENT_A;
    assign vdd_current_a = DRIVER_CURRENT_A + units * GATE_CURRENT_A;
    assign vbias_current_a = BIAS_CURRENT_A;

endmodule
