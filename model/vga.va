`include "disciplines.vams"
`include "constants.vams"

module vga(inp, inn, outp, outn, vcp, vcn, vref);
    inout inp, inn, outp, outn, vcp, vcn, vref;
    electrical inp, inn, outp, outn, vcp, vcn, vref;
    electrical drain;

    // INPUT FOLLOWERS AND LADDERS
    parameter real follower_gain = 0.9 from (0:1.5];
    parameter real r_unit = 200 from (0:inf);

    // ROUTER LAW
    parameter real i_spacing = 10e-6 from (0:inf);
    parameter real ladder_ratio = 15 from (0:inf);
    parameter real law_centre = 0 from [-1:1];
    parameter real law_half_width = 0.2 from (0:1];
    parameter real law_corner_low = 0.01 from (0:1];
    parameter real law_corner_high = 0.01 from (0:1];

    // PAIR LAW
    parameter real i_tail = 20e-6;
    parameter real pair_c1 = 10 from (0:inf);
    parameter real pair_c3 = 0;
    parameter real pair_c5 = 0;
    parameter real pair_rise = 0 from [0:inf);

    // DRAIN NODE AND OUTPUT FOLLOWERS
    parameter real g_node = 2e-4 from (0:inf);
    parameter real g_steer = 0;
    parameter real c_drain = 300e-15 from [0:inf);
    parameter real output_gain = 0.8 from (0:inf);

    real vc, steer, i_ladder, spacing, x, share, sum, vin, conductance;
    integer k;

    analog begin
        // I_L from the control, a ramp with rounded clip points
        vc = V(vcp, vcn);
        steer = 0.5 - (sqrt(pow(vc - law_centre + law_half_width, 2) + pow(law_corner_low, 2))
                     - sqrt(pow(vc - law_centre - law_half_width, 2) + pow(law_corner_high, 2))) / (4 * law_half_width);
        i_ladder = ladder_ratio * i_spacing * steer;
        spacing = 2 * i_ladder * r_unit;

        // twelve pairs at offsets (11 - 2k) I_L R_u
        vin = follower_gain * V(inp, inn);
        sum = 0;
        conductance = g_node;
        for (k = 0; k < 12; k = k + 1) begin
            x = vin + (5.5 - k) * spacing;
            share = tanh(pair_c1 * x + pair_c3 * pow(x, 3) + pair_c5 * pow(x, 5));
            sum = sum + i_tail * share * (1 + pair_rise * x * share);
            conductance = conductance - g_steer * share * share;
        end

        // differential drain node, outputs about vref
        I(drain) <+ -sum;
        I(drain) <+ conductance * V(drain);
        I(drain) <+ ddt(c_drain * V(drain));
        V(outp, vref) <+ 0.5 * output_gain * V(drain);
        V(outn, vref) <+ -0.5 * output_gain * V(drain);
    end
endmodule
