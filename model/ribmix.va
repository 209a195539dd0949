// ------------------------------------------------------------------------
// ribmix.va  Behavioural model of RIBMIX for the long records
// ------------------------------------------------------------------------
// Every parameter is fitted by the model bench from block simulations at
// one corner (see tcl/fit.tcl). The model is continuous-time only, as
// OpenVAF requires: no cross, timer, transition, idtmod or absdelay.
//
//   RF pins     rin differential, each pin to vcm_rf through rin/2
//   RF pair     di = a1 x sqrt(1 - x^2/v0^2),  v0^2 = -a1/(2 a3)
//               held at its peak beyond x = v0/sqrt(2), clipped at itail
//   LO buffer   g + taulo dg/dt = vs tanh(vlo/vwb)
//   Quad        s = tanh(g/vq)
//   Loads       q/rd + cd dq/dt = -s di/2,  vd = 2q
//   Followers   vo = gf vd + g3f vd^3 + voff + trim, behind rof
//   Trim        code = (1 - 2 b5)(b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4),
//               trim = code lsb_pos above zero, code lsb_neg below,
//               each bit b = (1 + tanh((V(trimk) - V(vdd)/2) / vlogic))/2
//   IREF pin    (V(iref) - viref) / riref; the fit holds at 20 uA only
//   Output CM   V(vdd) - rd itail/2 - vshift

`include "disciplines.vams"
`include "constants.vams"

module ribmix_model(vdd, vss, iref, rfp, rfn, lop, lon, ifp, ifn,
                    trim0, trim1, trim2, trim3, trim4, trim5);
    inout vdd, vss, iref, rfp, rfn, lop, lon, ifp, ifn;
    input trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, iref, rfp, rfn, lop, lon, ifp, ifn;
    electrical trim0, trim1, trim2, trim3, trim4, trim5;
    electrical g, q;

    parameter real rin    = 10e3   from (0:inf);    // RF input, differential
    parameter real vcm_rf = 1.4;                    // RF pin self-bias
    parameter real rlo    = 20e3   from (0:inf);    // LO input, differential
    parameter real vcm_lo = 2.0;                    // LO pin self-bias
    parameter real a1     = 10e-3  from (0:inf);    // pair transconductance
    parameter real a3     = -0.1   from (-inf:0);   // pair cubic term
    parameter real itail  = 2e-3   from (0:inf);    // tail current
    parameter real rd     = 2e3    from (0:inf);    // load resistance a side
    parameter real cd     = 2e-12  from (0:inf);    // load node capacitance a side
    parameter real vs     = 0.6    from (0:inf);    // LO half swing at the quad gates
    parameter real vwb    = 0.01   from (0:inf);    // LO buffer limiting width
    parameter real taulo  = 1e-9   from [0:inf);    // LO buffer output pole
    parameter real vq     = 0.1    from (0:inf);    // quad switching width
    parameter real gf     = 0.8;                    // follower gain, open circuit
    parameter real g3f    = 0.0;                    // follower cubic term
    parameter real rof    = 100    from (0:inf);    // follower output, differential
    parameter real vshift = 1.0;                    // load to output level shift
    parameter real voff   = 0.0;                    // IF output offset at code 0, a die's value
    parameter real lsb_pos = 1.5e-3 from (0:inf);   // trim step, positive codes
    parameter real lsb_neg = 1.5e-3 from (0:inf);   // trim step, negative codes
    parameter real vlogic = 0.05   from (0:inf);    // trim pin threshold width
    parameter real viref  = 1.7;                    // IREF pin level at no current
    parameter real riref  = 50e3   from (0:inf);    // IREF pin resistance

    real di, s, vd, vo, vcm_out, trim;

`include "ribmix_functions.vams"

    analog begin
        // Bias and trim pins
        I(iref, vss) <+ (V(iref, vss) - viref) / riref;
        trim = trim_offset(V(trim0, vss), V(trim1, vss), V(trim2, vss), V(trim3, vss),
                           V(trim4, vss), V(trim5, vss), V(vdd, vss) / 2, vlogic, lsb_pos, lsb_neg);

        // RF and LO pins
        I(rfp, vss) <+ (V(rfp, vss) - vcm_rf) / (rin / 2);
        I(rfn, vss) <+ (V(rfn, vss) - vcm_rf) / (rin / 2);
        I(lop, vss) <+ (V(lop, vss) - vcm_lo) / (rlo / 2);
        I(lon, vss) <+ (V(lon, vss) - vcm_lo) / (rlo / 2);

        // RF pair
        di = pair_current(V(rfp, rfn), a1, a3, itail);

        // LO buffer and quad commutation
        I(g) <+ V(g) - vs * tanh(V(lop, lon) / vwb);
        I(g) <+ ddt(taulo * V(g));
        s = tanh(V(g) / vq);

        // Loads: half the differential load voltage
        I(q) <+ V(q) / rd + s * di / 2;
        I(q) <+ ddt(cd * V(q));
        vd = 2 * V(q);

        // IF followers
        vo = gf * vd + g3f * vd * vd * vd + voff + trim;
        vcm_out = V(vdd, vss) - rd * itail / 2 - vshift;
        I(ifp, vss) <+ (V(ifp, vss) - vcm_out - vo / 2) / (rof / 2);
        I(ifn, vss) <+ (V(ifn, vss) - vcm_out + vo / 2) / (rof / 2);
    end
endmodule
