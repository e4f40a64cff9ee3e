// kanrex: the macro as a DC equivalent circuit, VOUT against delivered power, frequency and band
//
// PIN carries the delivered power in dBm, FREQ the frequency in MHz and BAND the band pin's state
// (below 0.5 V selects 433 MHz), all as voltages to GND. The load is whatever sits on VOUT.
// Parameters are fitted per corner from block runs of the transistors (python3 -m kanrex.model).
//
// Two equations differ from a plain charge pump because the transistors demand it. The pins'
// power is split into the shunt loss of bank and bias network and the pump's own share,
// because at one swing the pins take several times more power with VOUT at 0.6 V than at 1.5 V.
// The pump's current grows exponentially with its headroom, because its switches conduct below
// threshold. Its slope at open circuit is 1/Rout, and a large vx gives back (Voc - VOUT)/Rout.

`include "constants.vams"
`include "disciplines.vams"

module kanrex(VOUT, GND, PIN, FREQ, BAND);
    inout VOUT, GND;
    input PIN, FREQ, BAND;
    electrical VOUT, GND, PIN, FREQ, BAND;

    // 433 MHz state
    parameter real rin_433 = 2.5e3 from (0:inf);
    parameter real a_433 = 0.0;
    parameter real pump_433 = 5.0 from (0:inf);
    parameter real vd_433 = 0.0;
    parameter real r0_433 = 1e5 from (0:inf);
    parameter real k_433 = 0.0;
    parameter real vx_433 = 0.3 from (0:inf);

    // 915 MHz state
    parameter real rin_915 = 2.5e3 from (0:inf);
    parameter real a_915 = 0.0;
    parameter real pump_915 = 5.0 from (0:inf);
    parameter real vd_915 = 0.0;
    parameter real r0_915 = 1e5 from (0:inf);
    parameter real k_915 = 0.0;
    parameter real vx_915 = 0.3 from (0:inf);

    // limiter and idle blocks
    parameter real vk = 1.55;
    parameter real n = 1.0 from (0:inf);
    parameter real gq = 0.0;

    // Exponential that turns into its tangent above an argument of 10 (22 mA in the limiter),
    // so that Newton's first steps from 0 V stay finite.
    analog function real explim;
        input u;
        real u;
        begin
            if (u < 10.0)
                explim = exp(u);
            else
                explim = exp(10.0) * (1.0 + u - 10.0);
        end
    endfunction

    // charge-pump current of three stages at a swing and VOUT
    analog function real pumped;
        input peak, vout, vd, r0, k, vx, ratio;
        real peak, vout, vd, r0, k, vx, ratio;
        real voc, rout;
        begin
            voc = 3.0 * (2.0 * peak - vd);
            rout = r0 * pow(0.3 / peak, k) * ratio;
            pumped = vx / rout * (explim((voc - vout) / vx) - 1.0);
        end
    endfunction

    // ln of the pins' power at x = ln(peak / 0.3 V) over the delivered power
    analog function real balance;
        input x, vout, power, rin, a, pump, vd, r0, k, vx, ratio;
        real x, vout, power, rin, a, pump, vd, r0, k, vx, ratio;
        real peak, core, outward;
        begin
            peak = 0.3 * exp(x);
            core = pumped(peak, vout, vd, r0, k, vx, ratio);
            outward = 0.5 * (core + sqrt(core * core + 1e-18));
            balance = ln((peak * peak / (2.0 * rin * pow(0.3 / peak, a)) + pump * peak * outward)
                         / power);
        end
    endfunction

    real rin, a, pump, vd, r0, k, vx, fband;
    real power, ratio, vout, x, low, high, error, slope, peak, core, limiter, idle;
    integer step;

    analog begin
        // band state
        if (V(BAND, GND) > 0.5) begin
            rin = rin_915;
            a = a_915;
            pump = pump_915;
            vd = vd_915;
            r0 = r0_915;
            k = k_915;
            vx = vx_915;
            fband = 915e6;
        end else begin
            rin = rin_433;
            a = a_433;
            pump = pump_433;
            vd = vd_433;
            r0 = r0_433;
            k = k_433;
            vx = vx_433;
            fband = 433e6;
        end

        power = 1e-3 * pow(10.0, V(PIN, GND) / 10.0);
        // Newton's first pass sees every node at 0 V, FREQ too
        ratio = fband / max(1e6 * V(FREQ, GND), 1e6);
        vout = V(VOUT, GND);

        // Pin amplitude from delivered power: the swing at which the shunt loss and the pump's
        // share take the delivered power. It is solved here, on x, by Newton steps kept inside
        // a bracket that shrinks each step (the balance rises with x). An internal node for it
        // left ngspice's own Newton steps diverging from 0 V, and plain Newton steps cycled
        // across the point where the limited exponential turns linear.
        low = -15.0;
        high = 5.0;
        x = 0.5 * ln(2.0 * rin * power / 0.09);
        for (step = 0; step < 60; step = step + 1) begin
            error = balance(x, vout, power, rin, a, pump, vd, r0, k, vx, ratio);
            if (error > 0.0)
                high = x;
            else
                low = x;
            slope = (balance(x + 1e-6, vout, power, rin, a, pump, vd, r0, k, vx, ratio)
                     - error) / 1e-6;
            x = x - error / slope;
            if (!(x > low && x < high))
                x = 0.5 * (low + high);
        end
        peak = 0.3 * exp(x);

        // three stages of charge pump, the limiter and the idle blocks
        core = pumped(peak, vout, vd, r0, k, vx, ratio);
        limiter = 1e-6 * explim((vout - vk) / (n * $vt));
        idle = gq * vout;

        I(VOUT, GND) <+ limiter + idle - core;
    end
endmodule
