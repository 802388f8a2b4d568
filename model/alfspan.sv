// ==============================================================================
// alfspan.sv : real-number model of the alfspan LNA
// ==============================================================================
//
// rfin is the incident-wave voltage at RFIN (the voltage a matched 50 ohm line
// would carry) and rfout the voltage RFOUT delivers into a matched 50 ohm load,
// so in a matched system rfout = S21 rfin. lp high selects low-power mode.
//
// The model is sampled. Its clock has the period T = sample_ps of the
// parameter file, and at every sample n = 0, 1, 2 ... (time n T) it samples
// rfin and lp, updates rfout, then triggers the event `sampled`. A bench may
// wait on `sampled` and read `sample_ps` once that event has fired. A stimulus
// is best changed between sample instants, so that no sample races it.
//
// At every sample, with m the mode state (0 high-gain, 1 low-power):
//   1. target follows lp, delayed by delay_down_ns after a rising edge and by
//      delay_up_ns after a falling one; a newer edge replaces a change still
//      pending. m <= m + (target - m) (1 - exp(-T / tau)), tau = tau_down_ns
//      when target is 1 and tau_up_ns when 0. m starts at the value of lp
//      at time zero, with no settling from power-up.
//   2. p(m) = (1 - m) p_hg + m p_lp for the noise density and the cubic term.
//   3. x_n = rfin + e_n(m) sqrt(1 / (2 T)) N(0,1): one-sided density e_n up to
//      the Nyquist frequency. N(0,1) is $dist_normal(seed, 0, 1000000) / 1e6,
//      because $dist_normal returns integers.
//   4. x_c = x_n - k3(m) x_n^3. Where k3 > 0 the curve is held at its peak
//      beyond |x_n| = 1 / sqrt(3 k3): x_c = sign(x_n) 2 / (3 sqrt(3 k3)).
//   5. y_hg = sum_k gain_hg[k] x_c[n-k], y_lp likewise;
//      rfout = (1 - m) y_hg + m y_lp. While m is exactly 0 the sum of y_lp,
//      which then carries no weight, is skipped, and y_hg while m is exactly 1.
//
// The parameter file is PARAMS, or FILE when the plusarg +params=FILE is
// given; the noise seed is SEED, or N when +seed=N is given. The file holds
// whitespace-separated records in exactly this order, each a key and its
// value(s):
//   sample_ps      T in ps, above 0
//   taps           count of FIR taps, 1 to 256
//   gain_hg        taps reals: high-gain FIR taps in V/V, tap 0 first
//   gain_lp        taps reals: low-power FIR taps in V/V, tap 0 first
//   noise_hg       input-referred noise density in V/sqrt(Hz), at least 0
//   noise_lp       the same in low-power mode
//   cubic_hg       k3 in 1/V^2, input-referred
//   cubic_lp       the same in low-power mode
//   delay_down_ns  delay from lp rising to the start of the settling, >= 0
//   tau_down_ns    time constant of that settling, above 0
//   delay_up_ns    delay from lp falling to the start of the settling, >= 0
//   tau_up_ns      time constant of that settling, above 0
// Every value must be a finite number that parses whole. A missing file, a
// wrong, missing or extra record, or a value out of range stops the run with
// $fatal, as do an unknown or high-impedance lp, a NaN or infinite rfin and a
// NaN or infinite rfout.

`timescale 1ps/1fs

module alfspan_model #(
    parameter string PARAMS = "alfspan_params.txt",
    parameter int    SEED   = 1
) (
    input  real  rfin,
    input  logic lp,
    output real  rfout
);

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam int  MAX_TAPS     = 256;
    localparam int  NORMAL_SCALE = 1000000;
    localparam real PS_PER_NS    = 1.0e3;
    localparam real S_PER_PS     = 1.0e-12;

    // --------------------------------------------------------------------------
    // Parameters from the file
    // --------------------------------------------------------------------------

    string path;
    real   sample_ps;
    int    taps;
    int    taps_4;                     // taps padded to a multiple of 4
    real   gain_hg [0:MAX_TAPS-1];
    real   gain_lp [0:MAX_TAPS-1];
    real   noise_hg,      noise_lp;
    real   cubic_hg,      cubic_lp;
    real   delay_down_ns, tau_down_ns;
    real   delay_up_ns,   tau_up_ns;

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    int    seed;                       // $dist_normal state
    real   noise_scale;                // sqrt(1 / (2 T)), T in s
    real   alpha_down,    alpha_up;    // 1 - exp(-T / tau)
    real   m;                          // mode state, 0 high-gain, 1 low-power
    real   target;                     // value m settles towards
    bit    pending;                    // a target change is waiting
    real   pending_target;
    real   pending_ps;                 // time at which it applies
    bit    started;                    // m has taken lp's first value
    real   line [0:2*MAX_TAPS-1];      // line[head + k] = x_c[n-k]
    int    head;
    event  sampled;                    // fired after each rfout update

    initial rfout = 0.0;

    // --------------------------------------------------------------------------
    // Helpers
    // --------------------------------------------------------------------------

    // A NaN fails x == x, an infinity x - x == 0
    function automatic bit is_finite(real x);
        return (x == x) && (x - x == 0.0);
    endfunction

    // p(m) = (1 - m) p_hg + m p_lp
    function automatic real blend(real p_hg, real p_lp);
        return (1.0 - m) * p_hg + m * p_lp;
    endfunction

    // x - k3 x^3, held at its peak beyond |x| = 1 / sqrt(3 k3) where k3 > 0
    function automatic real compress(real x, real k3);
        real x_peak;
        if (k3 > 0.0) begin
            x_peak = 1.0 / $sqrt(3.0 * k3);
            if (x >  x_peak) return  2.0 / (3.0 * $sqrt(3.0 * k3));
            if (x < -x_peak) return -2.0 / (3.0 * $sqrt(3.0 * k3));
        end
        return x - k3 * x * x * x;
    endfunction

    // N(0,1) from the fixed-seed generator
    function automatic real normal();
        return $itor($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
    endfunction

    // --------------------------------------------------------------------------
    // Parameter file
    // --------------------------------------------------------------------------

    int fd;

    task automatic expect_key(string key);
        string token;
        if ($fscanf(fd, "%s", token) != 1)
            $fatal(1, "alfspan_model: %s: missing key %s", path, key);
        if (token != key)
            $fatal(1, "alfspan_model: %s: expected key %s, found '%s'", path, key, token);
    endtask

    function automatic real read_real(string key);
        string token, rest;
        real   value;
        if ($fscanf(fd, "%s", token) != 1)
            $fatal(1, "alfspan_model: %s: missing value of %s", path, key);
        if ($sscanf(token, "%f%s", value, rest) != 1 || !is_finite(value))
            $fatal(1, "alfspan_model: %s: value of %s is not a finite number: '%s'", path, key, token);
        return value;
    endfunction

    function automatic int read_int(string key);
        string token, rest;
        int    value;
        if ($fscanf(fd, "%s", token) != 1)
            $fatal(1, "alfspan_model: %s: missing value of %s", path, key);
        if ($sscanf(token, "%d%s", value, rest) != 1)
            $fatal(1, "alfspan_model: %s: value of %s is not an integer: '%s'", path, key, token);
        return value;
    endfunction

    task automatic read_parameters();
        string token, rest;
        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "alfspan_model: cannot open parameter file %s", path);

        expect_key("sample_ps");     sample_ps     = read_real("sample_ps");
        expect_key("taps");          taps          = read_int("taps");
        if (taps < 1 || taps > MAX_TAPS)
            $fatal(1, "alfspan_model: %s: taps is %0d, outside 1 to %0d", path, taps, MAX_TAPS);
        for (int k = 0; k < MAX_TAPS; k++) begin
            gain_hg[k] = 0.0;
            gain_lp[k] = 0.0;
        end
        expect_key("gain_hg");
        for (int k = 0; k < taps; k++) gain_hg[k] = read_real("gain_hg");
        expect_key("gain_lp");
        for (int k = 0; k < taps; k++) gain_lp[k] = read_real("gain_lp");
        expect_key("noise_hg");      noise_hg      = read_real("noise_hg");
        expect_key("noise_lp");      noise_lp      = read_real("noise_lp");
        expect_key("cubic_hg");      cubic_hg      = read_real("cubic_hg");
        expect_key("cubic_lp");      cubic_lp      = read_real("cubic_lp");
        expect_key("delay_down_ns"); delay_down_ns = read_real("delay_down_ns");
        expect_key("tau_down_ns");   tau_down_ns   = read_real("tau_down_ns");
        expect_key("delay_up_ns");   delay_up_ns   = read_real("delay_up_ns");
        expect_key("tau_up_ns");     tau_up_ns     = read_real("tau_up_ns");
        if ($fscanf(fd, "%s", token) == 1)
            $fatal(1, "alfspan_model: %s: unexpected '%s' after tau_up_ns", path, token);
        $fclose(fd);

        if (sample_ps <= 0.0)
            $fatal(1, "alfspan_model: %s: sample_ps must be above 0, is %g", path, sample_ps);
        if (tau_down_ns <= 0.0 || tau_up_ns <= 0.0)
            $fatal(1, "alfspan_model: %s: tau_down_ns and tau_up_ns must be above 0, are %g and %g",
                   path, tau_down_ns, tau_up_ns);
        if (noise_hg < 0.0 || noise_lp < 0.0)
            $fatal(1, "alfspan_model: %s: noise_hg and noise_lp must be at least 0, are %g and %g",
                   path, noise_hg, noise_lp);
        if (delay_down_ns < 0.0 || delay_up_ns < 0.0)
            $fatal(1, "alfspan_model: %s: delay_down_ns and delay_up_ns must be at least 0, are %g and %g",
                   path, delay_down_ns, delay_up_ns);

        seed = SEED;
        if ($value$plusargs("seed=%s", token) && $sscanf(token, "%d%s", seed, rest) != 1)
            $fatal(1, "alfspan_model: +seed=%s is not an integer", token);
        noise_scale = $sqrt(1.0 / (2.0 * sample_ps * S_PER_PS));
        alpha_down  = 1.0 - $exp(-sample_ps / (tau_down_ns * PS_PER_NS));
        alpha_up    = 1.0 - $exp(-sample_ps / (tau_up_ns   * PS_PER_NS));
        taps_4 = (taps + 3) / 4 * 4;
        head   = 0;
        for (int k = 0; k < 2 * MAX_TAPS; k++) line[k] = 0.0;
    endtask

    // --------------------------------------------------------------------------
    // Mode pin
    // --------------------------------------------------------------------------

    // An edge sets the target change and the time it applies; a newer edge
    // replaces a change still pending.
    always @(lp) begin
        if ($isunknown(lp))
            $fatal(1, "alfspan_model: lp is %b at %.3f ps", lp, $realtime);
        if (started) begin
            pending        = 1'b1;
            pending_target = lp ? 1.0 : 0.0;
            pending_ps     = $realtime + (lp ? delay_down_ns : delay_up_ns) * PS_PER_NS;
        end
    end

    // --------------------------------------------------------------------------
    // One sample
    // --------------------------------------------------------------------------

    task automatic sample();
        real e_n, k3, x_n, x_c, y_hg, y_lp;
        int  j;

        if ($isunknown(lp))
            $fatal(1, "alfspan_model: lp is %b at %.3f ps", lp, $realtime);
        if (!is_finite(rfin))
            $fatal(1, "alfspan_model: rfin is %g at %.3f ps", rfin, $realtime);

        // 1. mode state
        if (pending && $realtime >= pending_ps) begin
            target  = pending_target;
            pending = 1'b0;
        end
        m = m + (target - m) * (target == 1.0 ? alpha_down : alpha_up);

        // 2, 3. input-referred noise
        e_n = blend(noise_hg, noise_lp);
        x_n = rfin + e_n * noise_scale * normal();

        // 4. cubic compression
        k3  = blend(cubic_hg, cubic_lp);
        x_c = compress(x_n, k3);

        // 5. band response. The line is circular and written twice, at head
        // and head + taps, so that line[head + k] = x_c[n-k] for k < taps
        // without a wrap. The sums take four taps a pass; the taps from taps
        // to taps_4 are zero.
        head            = (head == 0) ? taps - 1 : head - 1;
        line[head]      = x_c;
        line[head+taps] = x_c;
        y_hg = 0.0;
        y_lp = 0.0;
        for (int k = 0; k < taps_4; k += 4) begin
            j = head + k;
            if (m != 1.0)
                y_hg += gain_hg[k]   * line[j]   + gain_hg[k+1] * line[j+1]
                      + gain_hg[k+2] * line[j+2] + gain_hg[k+3] * line[j+3];
            if (m != 0.0)
                y_lp += gain_lp[k]   * line[j]   + gain_lp[k+1] * line[j+1]
                      + gain_lp[k+2] * line[j+2] + gain_lp[k+3] * line[j+3];
        end
        rfout = (1.0 - m) * y_hg + m * y_lp;

        if (!is_finite(rfout))
            $fatal(1, "alfspan_model: rfout is %g at %.3f ps", rfout, $realtime);
        -> sampled;
    endtask

    // --------------------------------------------------------------------------
    // Sample clock
    // --------------------------------------------------------------------------

    // Sample n falls at n T, rounded to the 1 fs precision, so the period
    // carries no rounding error from one sample to the next.
    initial begin : clock
        real t_next;
        read_parameters();
        #0;                            // let drivers set lp at time zero
        if ($isunknown(lp))
            $fatal(1, "alfspan_model: lp is %b at time zero", lp);
        m       = lp ? 1.0 : 0.0;
        target  = m;
        pending = 1'b0;
        started = 1'b1;
        for (longint n = 0; ; n++) begin
            t_next = n * sample_ps;
            if (t_next > $realtime) #(t_next - $realtime);
            sample();
        end
    end

endmodule
