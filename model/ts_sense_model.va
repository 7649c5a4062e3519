// ==============================================================================
// ts_sense_model.va  -  behavioural model of the core and trim DAC
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ts_sense_model(vdd, vss, vbp, trim5, trim4, trim3, trim2, trim1, trim0, cal_en, n1, ptat, out);
    inout vdd, vss, vbp, trim5, trim4, trim3, trim2, trim1, trim0, cal_en, n1, ptat, out;
    electrical vdd, vss, vbp, trim5, trim4, trim3, trim2, trim1, trim0, cal_en, n1, ptat, out;

    // ------------------------------------------------------------------------
    // Core
    // ------------------------------------------------------------------------
    parameter real eta     = 1.53     from (0:inf);    // slope factor at t0
    parameter real eta_tc  = 0.0;                      // 1/K
    parameter real k1      = 3.8      from (0:inf);    // pair 1 size and feed factor
    parameter real n23     = 200.0    from (0:inf);    // density ratios of pairs 2 and 3
    parameter real vos     = 0.0;                      // V, offset not proportional to T
    parameter real curv    = 0.0;                      // V/K^2
    parameter real t0      = 308.15   from (0:inf);    // K, trim temperature

    // ------------------------------------------------------------------------
    // Currents at t0 (only their ratios set ptat)
    // ------------------------------------------------------------------------
    parameter real iunit   = 25e-9    from (0:inf);    // A, each core feed
    parameter real iunit_tc = 0.0;                     // 1/K, feed against the DAC head
    parameter real ifs     = 42e-9    from (0:inf);    // A, switched full scale, 63.5 units
    parameter real idump   = 8e-9     from [0:inf);    // A, fixed splitter units into n1

    // ------------------------------------------------------------------------
    // DAC unit counts
    // ------------------------------------------------------------------------
    parameter real w0      = 1.0      from [0:inf);
    parameter real w1      = 2.0      from [0:inf);
    parameter real w2      = 4.0      from [0:inf);
    parameter real w3      = 8.0      from [0:inf);
    parameter real w4      = 16.0     from [0:inf);
    parameter real w5      = 32.0     from [0:inf);
    parameter real whalf   = 0.5      from [0:inf);
    parameter real vsmooth = 0.01     from (0:inf);    // V, width of the logic threshold

    // ------------------------------------------------------------------------
    // Bias and output buffer
    // ------------------------------------------------------------------------
    parameter real vsg0    = 1.0;                      // V, vdd - vbp at t0
    parameter real vsg1    = 0.0;                      // V/K
    parameter real vsg2    = 0.0;                      // V/K^2
    parameter real bgain   = 1.0;                      // out / ptat
    parameter real boffset = 0.0;                      // V

    real ut, temp, dt, slope, half, dac, total, x, feed, b1, a1, vn1, d, vp;
    real bit5, bit4, bit3, bit2, bit1, bit0, cal;
    integer i;

    analog begin
        temp  = $temperature;
        dt    = temp - t0;
        ut    = `P_K * temp / `P_Q;
        slope = eta * (1.0 + eta_tc * dt);

        // logic levels against vdd/2
        half = V(vdd, vss) / 2.0;
        bit5 = 0.5 * (1.0 + tanh((V(trim5, vss) - half) / vsmooth));
        bit4 = 0.5 * (1.0 + tanh((V(trim4, vss) - half) / vsmooth));
        bit3 = 0.5 * (1.0 + tanh((V(trim3, vss) - half) / vsmooth));
        bit2 = 0.5 * (1.0 + tanh((V(trim2, vss) - half) / vsmooth));
        bit1 = 0.5 * (1.0 + tanh((V(trim1, vss) - half) / vsmooth));
        bit0 = 0.5 * (1.0 + tanh((V(trim0, vss) - half) / vsmooth));
        cal  = 0.5 * (1.0 + tanh((V(cal_en, vss) - half) / vsmooth));

        // DAC current into n1; the half unit goes to g1 while cal_en is high
        total = w0 + w1 + w2 + w3 + w4 + w5 + whalf;
        dac   = w5 * bit5 + w4 * bit4 + w3 * bit3 + w2 * bit2 + w1 * bit1 + w0 * bit0
              + whalf * (1.0 - cal);
        x     = ifs * dac / total;

        // pair currents: A1 takes every feed and the whole DAC
        feed = iunit * (1.0 + iunit_tc * dt);
        a1   = 3.0 * feed + ifs + idump;
        b1   = feed + ifs - x;

        // drain factor of A1, solved on its own V(n1) (fixed point, contracting)
        vn1 = slope * ut * ln(k1 * a1 / b1);
        for (i = 0; i < 30; i = i + 1) begin
            d   = 1.0 - exp(-max(vn1, 0.5 * ut) / ut);
            vn1 = slope * ut * (ln(k1 * a1 / b1) - ln(d));
        end

        vp = vn1 + slope * ut * ln(n23) + vos + curv * dt * dt;

        V(n1, vss)   <+ vn1;
        V(ptat, vss) <+ vp;
        V(vdd, vbp)  <+ vsg0 + vsg1 * dt + vsg2 * dt * dt;
        V(out, vss)  <+ bgain * vp + boffset;
    end
endmodule
