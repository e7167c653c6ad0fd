// ============================================================================
// mtj.va
// Compiled two-state MTJ for benches
// ============================================================================

// The equations are those of the behavioural subcircuit in benches/mtj.spice,
// term for term. OpenVAF is continuous-time only (cross, timer, transition
// and absdelay compile but give wrong answers), so the timers are capacitors
// charged through tanh steps and the start state is forced while $abstime is
// zero, as in the subcircuit.

`include "disciplines.vams"

module mtj_va(bl, x, current, toward_p, toward_ap, state);
    inout bl, x, current, toward_p, toward_ap, state;
    electrical bl, x, current, toward_p, toward_ap, state;

    (*type="instance"*) parameter real rp     = 2.5e3 from (0:inf);
    (*type="instance"*) parameter real rap    = 5e3   from (0:inf);
    (*type="instance"*) parameter real state0 = 0     from [0:1];

    real resistance, above_p, above_ap, start;

    analog begin
        // junction
        resistance = rp + (rap - rp) * min(max(V(state), 0), 1);
        I(bl, x) <+ V(bl, x) / resistance;
        I(current) <+ V(current) - V(bl, x) / resistance;

        // switching timers, each with its 1 GOhm leak
        above_p  = 0.5 * (1 + tanh((V(current) - 200e-6) / 2e-6));
        above_ap = 0.5 * (1 + tanh((-V(current) - 200e-6) / 2e-6));
        I(toward_p) <+ 1e-12 * ddt(V(toward_p)) + V(toward_p) / 1e9
                       - 1e-3 * above_p * 0.5 * (1 - tanh((V(toward_p) - 6) * 10))
                       + 50e-3 * V(toward_p) * (1 - above_p);
        I(toward_ap) <+ 1e-12 * ddt(V(toward_ap)) + V(toward_ap) / 1e9
                        - 1e-3 * above_ap * 0.5 * (1 - tanh((V(toward_ap) - 6) * 10))
                        + 50e-3 * V(toward_ap) * (1 - above_ap);

        // state
        if ($abstime > 0)
            start = 0;
        else
            start = state0 - V(state);
        I(state) <+ 1e-12 * ddt(V(state))
                    - 1e-3 * (0.5 * (1 + tanh((V(state) - 0.5) * 20)) - V(state))
                    - 20e-3 * 0.5 * (1 + tanh((V(toward_ap) - 5) * 20)) * (1 - V(state))
                    + 20e-3 * 0.5 * (1 + tanh((V(toward_p) - 5) * 20)) * V(state)
                    - start;
    end
endmodule
