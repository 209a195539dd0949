// ------------------------------------------------------------------------
// ribmix_functions.vams  Pair law and trim code of the RIBMIX models
// ------------------------------------------------------------------------
// Included inside each model's module, where Verilog-A wants its analog
// functions.

// Bounded pair law, clipped at the tail current
analog function real pair_current;
    input x, a1, a3, itail;
    real x, a1, a3, itail;
    real v0, xpeak;
    begin
        v0 = sqrt(-a1 / (2 * a3));
        xpeak = v0 / sqrt(2);
        if (abs(x) < xpeak)
            pair_current = a1 * x * sqrt(1 - x * x / (v0 * v0));
        else
            pair_current = a1 * xpeak * sqrt(0.5) * (x > 0 ? 1 : -1);
        if (pair_current > itail)
            pair_current = itail;
        if (pair_current < -itail)
            pair_current = -itail;
    end
endfunction

// Trim offset of a sign-magnitude code from its six pin levels
analog function real trim_offset;
    input b0, b1, b2, b3, b4, b5, half, vlogic, lsb_pos, lsb_neg;
    real b0, b1, b2, b3, b4, b5, half, vlogic, lsb_pos, lsb_neg;
    real magnitude, negative;
    begin
        magnitude = 0.5 * (1 + tanh((b0 - half) / vlogic))
                  + 1.0 * (1 + tanh((b1 - half) / vlogic))
                  + 2.0 * (1 + tanh((b2 - half) / vlogic))
                  + 4.0 * (1 + tanh((b3 - half) / vlogic))
                  + 8.0 * (1 + tanh((b4 - half) / vlogic));
        negative = 0.5 * (1 + tanh((b5 - half) / vlogic));
        trim_offset = magnitude * ((1 - negative) * lsb_pos - negative * lsb_neg);
    end
endfunction
