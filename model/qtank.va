`include "constants.vams"
`include "disciplines.vams"

// Differential small-signal gain of the Q-enhanced stage from the source EMF,
// in the differential mode alone. The load of the next stage (100 fF each side,
// 5 kohm across) is held in the fitted tank parameters.
module qtank(emf_p, emf_n, out_p, out_n, vdd, vss);
    inout emf_p, emf_n, out_p, out_n, vdd, vss;
    electrical emf_p, emf_n, out_p, out_n, vdd, vss;
    electrical pin_p, pin_n, coil_p, coil_n;
    branch (coil_p, vdd) inductor_p;
    branch (coil_n, vdd) inductor_n;

    // settings
    parameter integer code = 12 from [0:31];
    parameter integer band = 8 from [0:15];
    parameter real vdd_nominal = 1.2 from (0:inf);

    // source and input network
    parameter real r_source = 50 from (0:inf);
    parameter real g_pin = 0 from [0:inf);
    parameter real c_pin = 0 from [0:inf);
    parameter real k_gate = 1 from (0:inf);
    parameter real k_gate_vdd = 0;

    // input pair
    parameter real gm_in = 20e-3 from (0:inf);
    parameter real gm_in_vdd = 0;

    // coil
    parameter real l_coil = 1.6e-9 from (0:inf);
    parameter real r_coil = 4.83 from (0:inf);
    parameter real coil_tc = 3.0e-3;

    // tank capacitance: varicap bank, then what the assembled tank adds
    parameter real c_band0 = 2.0e-12 from (0:inf);
    parameter real c_band0_vdd = 0;
    parameter real c_step = 36e-15 from [0:inf);
    parameter real c_step_vdd = 0;
    parameter real c_extra = 0;
    parameter real c_extra_slope = 0;
    parameter real c_extra_curve = 0;

    // shunt conductance of each tank per code, coil loss excluded
    parameter real code_ref = 16;
    parameter real code_base = 1 from [0:inf);
    parameter real code_vdd = 0;
    parameter real g_ref = 0;
    parameter real g_slope = 0.4e-3;
    parameter real g_curve = 0;

    real supply, gm, gate_gain, effective_code, r_loss, c_bank, c_tank, g_shunt;

    analog begin
        supply = V(vdd, vss) - vdd_nominal;
        gm = gm_in * (1 + gm_in_vdd * supply);
        gate_gain = k_gate * (1 + k_gate_vdd * supply);
        r_loss = r_coil * (1 + coil_tc * ($temperature - `P_CELSIUS0 - 27));

        // The DAC sets the current as base plus code units, and the supply scales the
        // unit, so a supply change acts as a change of code.
        effective_code = (code + code_base) * (1 + code_vdd * supply) - code_base;

        c_bank = c_band0 + c_band0_vdd * supply - (c_step + c_step_vdd * supply) * band;
        c_tank = c_bank + c_extra + c_extra_slope * (effective_code - code_ref)
                 + c_extra_curve * (effective_code - code_ref) ** 2;

        // The damping runs read the net conductance at resonance. The fit takes the
        // coil's own loss out of it, and the coil below gives that loss back at the
        // resonance of every band.
        g_shunt = g_ref - g_slope * (effective_code - code_ref) + g_curve * (effective_code - code_ref) ** 2;

        // source halves into the pins
        I(emf_p, pin_p) <+ V(emf_p, pin_p) / r_source;
        I(emf_n, pin_n) <+ V(emf_n, pin_n) / r_source;
        I(pin_p, vss) <+ g_pin * V(pin_p, vss) + c_pin * ddt(V(pin_p, vss));
        I(pin_n, vss) <+ g_pin * V(pin_n, vss) + c_pin * ddt(V(pin_n, vss));

        // input pair, each drain pulling its tank down
        I(out_p, vss) <+ gm * gate_gain * V(pin_p, vss);
        I(out_n, vss) <+ gm * gate_gain * V(pin_n, vss);

        // tanks
        I(out_p, vdd) <+ c_tank * ddt(V(out_p, vdd)) + g_shunt * V(out_p, vdd);
        I(out_n, vdd) <+ c_tank * ddt(V(out_n, vdd)) + g_shunt * V(out_n, vdd);
        I(out_p, coil_p) <+ V(out_p, coil_p) / r_loss;
        I(out_n, coil_n) <+ V(out_n, coil_n) / r_loss;
        V(inductor_p) <+ l_coil * ddt(I(inductor_p));
        V(inductor_n) <+ l_coil * ddt(I(inductor_n));
    end
endmodule
