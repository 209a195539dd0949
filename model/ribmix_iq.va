// ------------------------------------------------------------------------
// ribmix_iq.va  Behavioural model of the RIBMIX-IQ quadrature pair
// ------------------------------------------------------------------------
// Each output path is the single mixer's model (ribmix.va) with its own
// fitted parameters, suffixed _i and _q. The LO pins take 2 f_LO, and a
// divider of two behavioural latches in continuous time gives I and Q.
//
//   Clock       k = tanh(vlo/vwb)
//   Master      m + taul dm/dt = (1 + k)/2 tanh(-gl s) + (1 - k)/2 tanh(gl m) + start
//   Slave       s + taul ds/dt = (1 - k)/2 tanh(gl m)  + (1 + k)/2 tanh(gl s)
//   Drivers     gi + taulo_i dgi/dt = vs_i m,  gq + taulo_q dgq/dt = vs_q s
//   Quads       si = tanh(gi/vq_i)
//               sq = 10^(gain_error/20) (tanh(gq/vq_q) cos(phase_error) - si sin(phase_error))
//   Paths       RF pair, loads, followers and trim of ribmix.va on si and sq
//
// The master tracks -s while the clock is high and the slave tracks m
// while it is low, so Q follows I half a clock period later and lags it
// by 90 degrees whatever state the ring starts in. The rotation of the Q
// commutation moves the phase of its fundamental by exactly phase_error,
// so a die's image rejection can be set by phase_error and gain_error.

`include "disciplines.vams"
`include "constants.vams"

module ribmix_iq_model(vdd, vss, iref, rfp, rfn, lop, lon, ifip, ifin, ifqp, ifqn,
                       trimi0, trimi1, trimi2, trimi3, trimi4, trimi5,
                       trimq0, trimq1, trimq2, trimq3, trimq4, trimq5);
    inout vdd, vss, iref, rfp, rfn, lop, lon, ifip, ifin, ifqp, ifqn;
    input trimi0, trimi1, trimi2, trimi3, trimi4, trimi5;
    input trimq0, trimq1, trimq2, trimq3, trimq4, trimq5;
    electrical vdd, vss, iref, rfp, rfn, lop, lon, ifip, ifin, ifqp, ifqn;
    electrical trimi0, trimi1, trimi2, trimi3, trimi4, trimi5;
    electrical trimq0, trimq1, trimq2, trimq3, trimq4, trimq5;
    electrical master, slave, gi, gq, qi, qq;

    // Pins and divider
    // The LO buffer's limiting width is not fitted and keeps the single
    // mixer's value at tt. A DC sweep of the LO pins turns the master
    // over as the clock crosses zero, which ran for more than 6 minutes at
    // a tt mismatch sample, and the width shapes only the clock's edge,
    // which I and Q share. From 4.2 to 13.4 mV it moved the gain by
    // 0.003 dB and the I/Q phase by less than 0.001 degrees at tt.
    parameter real rin         = 5e3    from (0:inf);    // RF input, differential, both cores
    parameter real vcm_rf      = 1.4;                    // RF pin self-bias
    parameter real rlo         = 20e3   from (0:inf);    // LO input, differential
    parameter real vcm_lo      = 2.0;                    // LO pin self-bias
    parameter real vwb         = 7.4e-3 from (0:inf);    // LO buffer limiting width
    parameter real taul        = 0.2e-9 from (0:inf);    // latch time constant
    parameter real gl          = 4      from (1:inf);    // latch gain, tracking and holding
    parameter real vlogic      = 0.05   from (0:inf);    // trim pin threshold width
    parameter real viref       = 1.7;                    // IREF pin level at no current
    parameter real riref       = 50e3   from (0:inf);    // IREF pin resistance

    // The all-zero state solves the latch pair exactly and no source
    // reaches these nodes, so a transient would stay there. start holds
    // the master slightly off zero, which moves the I/Q phase by less than
    // 0.01 degrees.
    parameter real start       = 1e-6   from (0:0.01];

    // A die's quadrature errors: extra lag of Q in degrees of the LO, and
    // the conversion gain of Q over I
    parameter real phase_error = 0.0    from (-45:45);
    parameter real gain_error  = 0.0;                    // dB

    // I path
    // A static divider cannot sweep the quad gates, so the switching width
    // is not fitted and keeps the single mixer's value at tt (191 to 198 mV
    // in its fits). It enters the gain through tanh(vs/vq), and at tt a
    // width of 0.1 or 0.3 V moves the gain by +0.04 or -0.25 dB.
    parameter real a1_i      = 10e-3  from (0:inf);      // pair transconductance
    parameter real a3_i      = -0.1   from (-inf:0);     // pair cubic term
    parameter real itail_i   = 2e-3   from (0:inf);      // tail current
    parameter real rd_i      = 2e3    from (0:inf);      // load resistance a side
    parameter real cd_i      = 2e-12  from (0:inf);      // load node capacitance a side
    parameter real vs_i      = 0.6    from (0:inf);      // LO half swing at the quad gates
    parameter real taulo_i   = 1e-9   from [0:inf);      // LO driver output pole
    parameter real vq_i      = 0.2    from (0:inf);      // quad switching width
    parameter real gf_i      = 0.8;                      // follower gain, open circuit
    parameter real g3f_i     = 0.0;                      // follower cubic term
    parameter real rof_i     = 100    from (0:inf);      // follower output, differential
    parameter real vshift_i  = 1.0;                      // load to output level shift
    parameter real voff_i    = 0.0;                      // IF offset at code 0, a die's value
    parameter real lsb_pos_i = 1.5e-3 from (0:inf);      // trim step, positive codes
    parameter real lsb_neg_i = 1.5e-3 from (0:inf);      // trim step, negative codes

    // Q path
    parameter real a1_q      = 10e-3  from (0:inf);
    parameter real a3_q      = -0.1   from (-inf:0);
    parameter real itail_q   = 2e-3   from (0:inf);
    parameter real rd_q      = 2e3    from (0:inf);
    parameter real cd_q      = 2e-12  from (0:inf);
    parameter real vs_q      = 0.6    from (0:inf);
    parameter real taulo_q   = 1e-9   from [0:inf);
    parameter real vq_q      = 0.2    from (0:inf);
    parameter real gf_q      = 0.8;
    parameter real g3f_q     = 0.0;
    parameter real rof_q     = 100    from (0:inf);
    parameter real vshift_q  = 1.0;
    parameter real voff_q    = 0.0;
    parameter real lsb_pos_q = 1.5e-3 from (0:inf);
    parameter real lsb_neg_q = 1.5e-3 from (0:inf);

    real half, trim_i, trim_q, clock, phi, scale;
    real di_i, di_q, s_i, s_q, vd_i, vd_q, vo_i, vo_q, vcm_i, vcm_q;

`include "ribmix_functions.vams"

    analog begin
        // Bias and trim pins
        I(iref, vss) <+ (V(iref, vss) - viref) / riref;
        half = V(vdd, vss) / 2;
        trim_i = trim_offset(V(trimi0, vss), V(trimi1, vss), V(trimi2, vss), V(trimi3, vss),
                             V(trimi4, vss), V(trimi5, vss), half, vlogic, lsb_pos_i, lsb_neg_i);
        trim_q = trim_offset(V(trimq0, vss), V(trimq1, vss), V(trimq2, vss), V(trimq3, vss),
                             V(trimq4, vss), V(trimq5, vss), half, vlogic, lsb_pos_q, lsb_neg_q);

        // RF and LO pins
        I(rfp, vss) <+ (V(rfp, vss) - vcm_rf) / (rin / 2);
        I(rfn, vss) <+ (V(rfn, vss) - vcm_rf) / (rin / 2);
        I(lop, vss) <+ (V(lop, vss) - vcm_lo) / (rlo / 2);
        I(lon, vss) <+ (V(lon, vss) - vcm_lo) / (rlo / 2);

        // RF pairs
        di_i = pair_current(V(rfp, rfn), a1_i, a3_i, itail_i);
        di_q = pair_current(V(rfp, rfn), a1_q, a3_q, itail_q);

        // Divider
        clock = tanh(V(lop, lon) / vwb);
        I(master) <+ V(master) - (1 + clock) / 2 * tanh(-gl * V(slave))
                               - (1 - clock) / 2 * tanh(gl * V(master)) - start;
        I(master) <+ ddt(taul * V(master));
        I(slave)  <+ V(slave)  - (1 - clock) / 2 * tanh(gl * V(master))
                               - (1 + clock) / 2 * tanh(gl * V(slave));
        I(slave)  <+ ddt(taul * V(slave));

        // LO drivers
        I(gi) <+ V(gi) - vs_i * V(master);
        I(gi) <+ ddt(taulo_i * V(gi));
        I(gq) <+ V(gq) - vs_q * V(slave);
        I(gq) <+ ddt(taulo_q * V(gq));

        // Quad commutation, Q with the die's quadrature errors
        phi = phase_error * `M_PI / 180;
        scale = pow(10, gain_error / 20);
        s_i = tanh(V(gi) / vq_i);
        s_q = scale * (tanh(V(gq) / vq_q) * cos(phi) - s_i * sin(phi));

        // Loads: half the differential load voltage
        I(qi) <+ V(qi) / rd_i + s_i * di_i / 2;
        I(qi) <+ ddt(cd_i * V(qi));
        I(qq) <+ V(qq) / rd_q + s_q * di_q / 2;
        I(qq) <+ ddt(cd_q * V(qq));
        vd_i = 2 * V(qi);
        vd_q = 2 * V(qq);

        // IF followers
        vo_i = gf_i * vd_i + g3f_i * vd_i * vd_i * vd_i + voff_i + trim_i;
        vo_q = gf_q * vd_q + g3f_q * vd_q * vd_q * vd_q + voff_q + trim_q;
        vcm_i = V(vdd, vss) - rd_i * itail_i / 2 - vshift_i;
        vcm_q = V(vdd, vss) - rd_q * itail_q / 2 - vshift_q;
        I(ifip, vss) <+ (V(ifip, vss) - vcm_i - vo_i / 2) / (rof_i / 2);
        I(ifin, vss) <+ (V(ifin, vss) - vcm_i + vo_i / 2) / (rof_i / 2);
        I(ifqp, vss) <+ (V(ifqp, vss) - vcm_q - vo_q / 2) / (rof_q / 2);
        I(ifqn, vss) <+ (V(ifqn, vss) - vcm_q + vo_q / 2) / (rof_q / 2);
    end
endmodule
