// ==============================================================================
// alfspan_tb.sv : self-checking bench of the alfspan model
// ==============================================================================

`timescale 1ps/1fs

module alfspan_tb;

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam real PI        = 3.14159265358979323846;
    localparam real PS_PER_NS = 1.0e3;
    localparam real S_PER_PS  = 1.0e-12;
    localparam real F_TONE    = 6.0e9;
    localparam real F_SUB     = 2.5e9;     // sub-band check tone
    localparam int  PERIODS   = 100;       // lock-in length in tone periods
    localparam int  MAX_SPP   = 64;        // samples per tone period, at most
    localparam int  TRACE_MAX = 40000;     // samples of a settling trace

    // Values worked out from tests/cases/model_params.txt. At T = 8.333 ps a
    // 6 GHz period is 20 samples and a 2.5 GHz period 48, so taps 0 a a 0 give
    // |H| = 2 a cos(pi f T), in phase. The tones carry their own compression,
    // 1 - 0.75 k3 A^2, and the clamp of x - k3 x^3 sits at 1/sqrt(3 k3).
    localparam real T_PS        = 8.333333333;
    localparam real H_HG        = 3.950753362;     // 4 cos(pi/20)
    localparam real H_LP        = 1.975376681;     // 2 cos(pi/20)
    localparam real H_HG_SUB    = 3.991435693;     // 4 cos(pi/48)
    localparam real H_LP_SUB    = 1.995717846;     // 2 cos(pi/48)
    localparam real H_HGSB      = 2.993576770;     // 3 cos(pi/48), taps 0 1.5 1.5 0
    localparam real H_LPSB      = 0.997858923;     // cos(pi/48), taps 0 0.5 0.5 0
    localparam real SUM_G2_HG   = 8.0;             // 2^2 + 2^2
    localparam real SUM_G2_HGSB = 4.5;             // 1.5^2 + 1.5^2
    localparam real NOISE_HG    = 1.0e-10;
    localparam real NOISE_HGSB  = 3.0e-10;
    localparam real K3_HG       = 1.2;
    localparam real K3_LP       = 0.3;
    localparam real K3_HGSB     = 0.6;
    localparam real K3_LPSB     = 0.15;
    localparam real TAU_DOWN    = 20.0;            // settle_down 1 20 1.0
    localparam real TAU_UP_FAST = 10.0;            // settle_up 2 10 1.5 40 -0.5
    localparam real TAU_UP_SLOW = 40.0;
    localparam real WEIGHT_FAST = 1.5;
    localparam real WEIGHT_SLOW = -0.5;
    localparam real SETTLE_BAND = 0.03;

    localparam real A_SMALL     = 0.03;            // small-signal tone, V
    localparam real A_COMP_HG   = 1.0 / 3.0;       // 0.75 k3 A^2 = 0.1
    localparam real A_COMP_LP   = 2.0 / 3.0;
    localparam real A_COMP_HGSB = 0.471404521;     // sqrt(2) / 3
    localparam real A_COMP_LPSB = 0.942809042;     // 2 sqrt(2) / 3
    localparam real DC_HG       = 1.0;             // beyond the clamp
    localparam real DC_LP       = 2.0;

    // Limits
    localparam real GAIN_LIMIT_DB   = 0.05;
    localparam real COMP_LIMIT      = 0.01;        // relative
    localparam real CLAMP_LIMIT     = 1.0e-3;      // relative
    localparam real NOISE_LIMIT     = 0.05;        // relative
    localparam real SETTLE_LIMIT_NS = 2.0;

    // --------------------------------------------------------------------------
    // Model
    // --------------------------------------------------------------------------

    real  rfin = 0.0;
    logic lp   = 1'b0;
    logic sb   = 1'b0;
    real  rfout;

    alfspan_model #(.PARAMS("tests/cases/model_params.txt")) dut (
        .rfin  (rfin),
        .lp    (lp),
        .sb    (sb),
        .rfout (rfout)
    );

    // --------------------------------------------------------------------------
    // Stimulus: rfin = dc_level + tone_amp sin(2 pi tone_hz t)
    // --------------------------------------------------------------------------

    real tone_amp = 0.0;
    real tone_hz  = F_TONE;
    real dc_level = 0.0;

    // Updated half a sample after each model sample, so no update meets one
    initial begin : stimulus
        real t_ps;
        @(dut.sampled);
        for (longint k = 0; ; k++) begin
            t_ps = (k + 0.5) * dut.sample_ps;
            #(t_ps - $realtime);
            rfin = dc_level + tone_amp * $sin(2.0 * PI * tone_hz * t_ps * S_PER_PS);
        end
    end

    // --------------------------------------------------------------------------
    // Every output sample is finite
    // --------------------------------------------------------------------------

    longint samples     = 0;
    longint bad_samples = 0;

    always @(dut.sampled) begin
        samples++;
        if (rfout != rfout || rfout - rfout != 0.0) bad_samples++;
    end

    // --------------------------------------------------------------------------
    // Measurements
    // --------------------------------------------------------------------------

    int  spp;                              // samples per tone period
    real ring_c [0:MAX_SPP-1];
    real ring_s [0:MAX_SPP-1];
    real trace_amp [0:TRACE_MAX-1];
    real trace_ps  [0:TRACE_MAX-1];
    int  trace_n;

    task wait_until_ns(input real t_ns);
        if (t_ns * PS_PER_NS > $realtime) #(t_ns * PS_PER_NS - $realtime);
    endtask

    // Tone frequency, a whole number of samples a period
    task set_tone(input real hz);
        tone_hz = hz;
        spp = $rtoi(1.0 / (hz * dut.sample_ps * S_PER_PS) + 0.5);
        if (spp < 4 || spp > MAX_SPP
                || spp * hz * dut.sample_ps * S_PER_PS - 1.0 > 1.0e-6
                || 1.0 - spp * hz * dut.sample_ps * S_PER_PS > 1.0e-6)
            $fatal(1, "alfspan_tb: %g ps is not a whole fraction of the %g Hz period",
                   dut.sample_ps, hz);
    endtask

    // Tone amplitude of rfout over the next `periods` whole tone periods
    task lock_in(input int periods, output real amp);
        real sum_c, sum_s, phase;
        int  n;
        sum_c = 0.0;
        sum_s = 0.0;
        n     = periods * spp;
        repeat (n) begin
            @(dut.sampled);
            phase  = 2.0 * PI * tone_hz * $realtime * S_PER_PS;
            sum_c += rfout * $cos(phase);
            sum_s += rfout * $sin(phase);
        end
        amp = 2.0 / n * $sqrt(sum_c * sum_c + sum_s * sum_s);
    endtask

    // Mean of rfout over the next n samples
    task mean_of(input int n, output real mean);
        real sum;
        sum = 0.0;
        repeat (n) begin
            @(dut.sampled);
            sum += rfout;
        end
        mean = sum / n;
    endtask

    // Rms of rfout over the next n samples
    task rms_of(input int n, output real rms);
        real sum;
        sum = 0.0;
        repeat (n) begin
            @(dut.sampled);
            sum += rfout * rfout;
        end
        rms = $sqrt(sum / n);
    endtask

    // Sliding one-period lock-in over the next length_ns, into trace_*
    task trace_amplitude(input real length_ns);
        real sum_c, sum_s, phase, c, s;
        int  n, slot;
        sum_c   = 0.0;
        sum_s   = 0.0;
        trace_n = 0;
        for (int k = 0; k < spp; k++) begin
            ring_c[k] = 0.0;
            ring_s[k] = 0.0;
        end
        n = $rtoi(length_ns * PS_PER_NS / dut.sample_ps);
        if (n - spp + 1 > TRACE_MAX)
            $fatal(1, "alfspan_tb: a %g ns trace exceeds %0d samples", length_ns, TRACE_MAX);
        for (int i = 0; i < n; i++) begin
            @(dut.sampled);
            phase        = 2.0 * PI * tone_hz * $realtime * S_PER_PS;
            c            = rfout * $cos(phase);
            s            = rfout * $sin(phase);
            slot         = i % spp;
            sum_c       += c - ring_c[slot];
            sum_s       += s - ring_s[slot];
            ring_c[slot] = c;
            ring_s[slot] = s;
            if (i >= spp - 1) begin
                trace_amp[trace_n] = 2.0 / spp * $sqrt(sum_c * sum_c + sum_s * sum_s);
                trace_ps[trace_n]  = $realtime;
                trace_n++;
            end
        end
    endtask

    // Time from edge_ps after which every traced amplitude lies within
    // SETTLE_BAND of final_amp; -1 when the last one does not
    function real settle_ns(input real edge_ps, input real final_amp);
        int last_out;
        last_out = -1;
        for (int i = 0; i < trace_n; i++)
            if ((trace_amp[i] > final_amp ? trace_amp[i] - final_amp : final_amp - trace_amp[i])
                    > SETTLE_BAND * final_amp)
                last_out = i;
        if (last_out == trace_n - 1) return -1.0;
        return (trace_ps[last_out + 1] - edge_ps) / PS_PER_NS;
    endfunction

    // Last time at which the two-term departure of the up edge,
    // 1.5 exp(-t/10) - 0.5 exp(-t/40), lies outside +-threshold
    function real last_outside_ns(input real threshold);
        real departure;
        for (real t = 500.0; t > 0.0; t -= 0.01) begin
            departure = WEIGHT_FAST * $exp(-t / TAU_UP_FAST) + WEIGHT_SLOW * $exp(-t / TAU_UP_SLOW);
            if (departure > threshold || departure < -threshold) return t;
        end
        return 0.0;
    endfunction

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task check(input string name, input real measured, input real expected,
               input real limit, input string unit);
        bit pass;
        pass = (measured - expected <= limit) && (expected - measured <= limit);
        checks++;
        if (!pass) failures++;
        $display("%-20s measured %13.6f  expected %13.6f  limit %10.6f %-3s  %s",
                 name, measured, expected, limit, unit, pass ? "PASS" : "FAIL");
    endtask

    // Gain at a large tone against the small-signal gain, from start_ns
    task check_compression(input real start_ns, input string name, input real amplitude,
                           input real small_amp, input real expected);
        real amp;
        wait_until_ns(start_ns);
        tone_amp = amplitude;
        wait_until_ns(start_ns + 2.0);
        lock_in(PERIODS, amp);
        check(name, (amp / amplitude) / (small_amp / A_SMALL), expected, COMP_LIMIT * expected, "");
    endtask

    // Output held at the clamp for a DC input of either sign, from start_ns
    task check_clamp(input real start_ns, input string name, input real level, input real expected);
        real plus, minus;
        wait_until_ns(start_ns);
        tone_amp = 0.0;
        dc_level = level;
        wait_until_ns(start_ns + 2.0);
        mean_of(120, plus);
        dc_level = -level;
        wait_until_ns(start_ns + 6.0);
        mean_of(120, minus);
        check({name, "_plus"},  plus,   expected, CLAMP_LIMIT * expected, "V");
        check({name, "_minus"}, minus, -expected, CLAMP_LIMIT * expected, "V");
    endtask

    // LP edge at edge_ns with the small tone, then the new gain and the settling
    task check_edge(input real edge_ns, input logic level, input real trace_ns, input string mode,
                    input real gain, input string settle_name, input real settle_expected,
                    output real amp);
        real edge_ps;
        dc_level = 0.0;
        tone_amp = A_SMALL;
        wait_until_ns(edge_ns);
        lp      = level;
        edge_ps = $realtime;
        trace_amplitude(trace_ns);
        lock_in(PERIODS, amp);
        check({"gain_", mode}, db(amp / A_SMALL), db(gain), GAIN_LIMIT_DB, "dB");
        check(settle_name, settle_ns(edge_ps, amp), settle_expected, SETTLE_LIMIT_NS, "ns");
    endtask

    // SB edge at edge_ns with the small tone, then the new gain. The model
    // switches bands at once, so the traced amplitude settles within its own
    // one-period window.
    task check_band_edge(input real edge_ns, input logic level, input string mode,
                         input real gain, input string switch_name, output real amp);
        real edge_ps;
        dc_level = 0.0;
        tone_amp = A_SMALL;
        wait_until_ns(edge_ns);
        sb      = level;
        edge_ps = $realtime;
        trace_amplitude(10.0);
        lock_in(PERIODS, amp);
        check({"gain_", mode}, db(amp / A_SMALL), db(gain), GAIN_LIMIT_DB, "dB");
        check(switch_name, settle_ns(edge_ps, amp), spp * T_PS / PS_PER_NS, SETTLE_LIMIT_NS, "ns");
    endtask

    function real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    initial begin : run
        real   amp_hg, amp_lp, amp_hg_back;
        real   amp_hg_sub, amp_hgsb, amp_lpsb, amp_lp_sub;
        real   rms, expected;
        real   small_hg, small_lp, comp_hg, comp_lp;
        real   small_hgsb, small_lpsb, comp_hgsb, comp_lpsb;

        @(dut.sampled);
        $display("alfspan_tb: parameters from %s", dut.path);
        set_tone(F_TONE);

        // Fundamental factors 1 - 0.75 k3 A^2
        small_hg   = 1.0 - 0.75 * K3_HG   * A_SMALL * A_SMALL;
        small_lp   = 1.0 - 0.75 * K3_LP   * A_SMALL * A_SMALL;
        small_hgsb = 1.0 - 0.75 * K3_HGSB * A_SMALL * A_SMALL;
        small_lpsb = 1.0 - 0.75 * K3_LPSB * A_SMALL * A_SMALL;
        comp_hg    = 1.0 - 0.75 * K3_HG   * A_COMP_HG   * A_COMP_HG;
        comp_lp    = 1.0 - 0.75 * K3_LP   * A_COMP_LP   * A_COMP_LP;
        comp_hgsb  = 1.0 - 0.75 * K3_HGSB * A_COMP_HGSB * A_COMP_HGSB;
        comp_lpsb  = 1.0 - 0.75 * K3_LPSB * A_COMP_LPSB * A_COMP_LPSB;

        // High-gain mode
        wait_until_ns(2.0);
        rms_of(6000, rms);
        expected = NOISE_HG * $sqrt(1.0 / (2.0 * T_PS * S_PER_PS)) * $sqrt(SUM_G2_HG);
        check("noise_hg_rms", rms * 1.0e6, expected * 1.0e6, NOISE_LIMIT * expected * 1.0e6, "uV");

        wait_until_ns(52.0);
        tone_amp = A_SMALL;
        wait_until_ns(54.0);
        lock_in(PERIODS, amp_hg);
        check("gain_hg", db(amp_hg / A_SMALL), db(H_HG * small_hg), GAIN_LIMIT_DB, "dB");

        check_compression(72.0, "compression_hg", A_COMP_HG, amp_hg, comp_hg / small_hg);
        check_clamp(92.0, "clamp_hg", DC_HG, 4.0 * 2.0 / (3.0 * $sqrt(3.0 * K3_HG)));

        // Into low-power mode
        expected = TAU_DOWN * $ln((H_HG * small_hg - H_LP * small_lp) / (SETTLE_BAND * H_LP * small_lp));
        check_edge(104.0, 1'b1, 200.0, "lp", H_LP * small_lp, "settle_down", expected, amp_lp);

        check_compression(322.0, "compression_lp", A_COMP_LP, amp_lp, comp_lp / small_lp);
        check_clamp(342.0, "clamp_lp", DC_LP, 2.0 * 2.0 / (3.0 * $sqrt(3.0 * K3_LP)));

        // Back to high-gain mode
        expected = last_outside_ns(SETTLE_BAND * H_HG * small_hg / (H_HG * small_hg - H_LP * small_lp));
        check_edge(354.0, 1'b0, 250.0, "hg_again", H_HG * small_hg, "settle_up", expected, amp_hg_back);

        // Into the sub-band at 2.5 GHz, high-gain mode
        wait_until_ns(640.0);
        set_tone(F_SUB);
        tone_amp = A_SMALL;
        wait_until_ns(642.0);
        lock_in(PERIODS, amp_hg_sub);
        check("gain_hg_2g5", db(amp_hg_sub / A_SMALL), db(H_HG_SUB * small_hg), GAIN_LIMIT_DB, "dB");
        check_band_edge(690.0, 1'b1, "hgsb", H_HGSB * small_hgsb, "switch_up", amp_hgsb);

        wait_until_ns(750.0);
        tone_amp = 0.0;
        wait_until_ns(752.0);
        rms_of(6000, rms);
        expected = NOISE_HGSB * $sqrt(1.0 / (2.0 * T_PS * S_PER_PS)) * $sqrt(SUM_G2_HGSB);
        check("noise_hgsb_rms", rms * 1.0e6, expected * 1.0e6, NOISE_LIMIT * expected * 1.0e6, "uV");

        check_compression(810.0, "compression_hgsb", A_COMP_HGSB, amp_hgsb, comp_hgsb / small_hgsb);

        // LP edge within the sub-band, then back to the full band
        expected = TAU_DOWN * $ln((H_HGSB * small_hgsb - H_LPSB * small_lpsb) / (SETTLE_BAND * H_LPSB * small_lpsb));
        check_edge(860.0, 1'b1, 200.0, "lpsb", H_LPSB * small_lpsb, "settle_down_sb", expected, amp_lpsb);

        check_compression(1110.0, "compression_lpsb", A_COMP_LPSB, amp_lpsb, comp_lpsb / small_lpsb);
        check_band_edge(1160.0, 1'b0, "lp_2g5", H_LP_SUB * small_lp, "switch_down", amp_lp_sub);

        // Every sample finite, and one sample per period
        check("nonfinite_samples", bad_samples, 0.0, 0.0, "");
        check("samples", samples, $floor($realtime / T_PS) + 1.0, 1.0, "");

        $display("alfspan_tb: %0d checks, %0d failed, %0d samples to %.3f ns",
                 checks, failures, samples, $realtime / PS_PER_NS);
        if (failures == 0) begin
            $display("model-test: PASS");
            $finish;
        end
        $display("model-test: FAIL");
        $fatal(1, "alfspan_tb: %0d of %0d checks failed", failures, checks);
    end

    initial begin : watchdog
        #(2000.0 * PS_PER_NS);
        $display("model-test: FAIL");
        $fatal(1, "alfspan_tb: no verdict after 2000 ns");
    end

endmodule
