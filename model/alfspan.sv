// ==============================================================================
// alfspan.sv : real-number model of the alfspan LNA
// ==============================================================================

// rfin is the incident wave at RFIN (the voltage a matched 50 ohm line would
// carry) and rfout the voltage into a matched 50 ohm load, so rfout = S21 rfin.
// The parameter file comes from meas/model.py, one per corner.
// sb selects the sub-band's taps, noise and cubic term in place of the full
// band's, in either LP mode.

`timescale 1ps/1fs

module alfspan_model #(
    parameter string PARAMS = "alfspan_params.txt",
    parameter int    SEED   = 1
) (
    input  real  rfin,
    input  logic lp,
    input  logic sb,
    output real  rfout
);

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam int  MAX_TAPS     = 256;
    localparam int  MAX_TERMS    = 16;
    localparam real SETTLED      = 1.0e-9;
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
    real   gain_hg   [0:MAX_TAPS-1];
    real   gain_lp   [0:MAX_TAPS-1];
    real   gain_hgsb [0:MAX_TAPS-1];
    real   gain_lpsb [0:MAX_TAPS-1];
    real   noise_hg,      noise_lp,      noise_hgsb,    noise_lpsb;
    real   cubic_hg,      cubic_lp,      cubic_hgsb,    cubic_lpsb;
    int    terms_down,    terms_up;
    real   tau_down  [0:MAX_TERMS-1];  // ns
    real   tau_up    [0:MAX_TERMS-1];
    real   weight_down [0:MAX_TERMS-1];
    real   weight_up   [0:MAX_TERMS-1];

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------

    int    seed;                       // $dist_normal state
    real   noise_scale;                // sqrt(1 / (2 T)), T in s
    real   decay_down [0:MAX_TERMS-1]; // exp(-T / tau)
    real   decay_up   [0:MAX_TERMS-1];
    real   m;                          // mode state, 0 high-gain, 1 low-power
    real   m_edge;                     // m at the last edge
    real   target;                     // value m settles towards
    real   term [0:MAX_TERMS-1];       // exp(-t / tau_k) since the last edge
    bit    rising;                     // the last edge entered low-power mode
    bit    moving;                     // m has not yet settled
    bit    edge_seen;                  // lp changed since the last sample
    bit    band_seen;                  // sb changed since the last sample
    bit    started;                    // m has taken lp's first value
    real   line [0:2*MAX_TAPS-1];      // line[head + k] = x_c[n-k]
    int    head;
    event  sampled;                    // fired after each rfout update

    // band that sb selects
    real   band_gain_hg [0:MAX_TAPS-1];
    real   band_gain_lp [0:MAX_TAPS-1];
    real   band_noise_hg, band_noise_lp;
    real   band_cubic_hg, band_cubic_lp;

    initial rfout = 0.0;

    // --------------------------------------------------------------------------
    // Helpers
    // --------------------------------------------------------------------------

    // A NaN fails x == x, an infinity x - x == 0
    function automatic bit is_finite(real x);
        return (x == x) && (x - x == 0.0);
    endfunction

    // p(m) = (1 - m) p_hg + m p_lp, with m held to 0 to 1 where it overshoots
    function automatic real blend(real p_hg, real p_lp);
        real share;
        share = (m < 0.0) ? 0.0 : (m > 1.0) ? 1.0 : m;
        return (1.0 - share) * p_hg + share * p_lp;
    endfunction

    // largest remaining term of the edge in progress
    function automatic real largest_tau_term();
        real largest;
        largest = 0.0;
        for (int k = 0; k < (rising ? terms_down : terms_up); k++)
            if (term[k] > largest) largest = term[k];
        return largest;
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

    task automatic check_terms(string key, int count);
        if (count < 1 || count > MAX_TERMS)
            $fatal(1, "alfspan_model: %s: %s has %0d terms, outside 1 to %0d", path, key, count, MAX_TERMS);
    endtask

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
            gain_hg[k]   = 0.0;
            gain_lp[k]   = 0.0;
            gain_hgsb[k] = 0.0;
            gain_lpsb[k] = 0.0;
        end
        expect_key("gain_hg");
        for (int k = 0; k < taps; k++) gain_hg[k] = read_real("gain_hg");
        expect_key("gain_lp");
        for (int k = 0; k < taps; k++) gain_lp[k] = read_real("gain_lp");
        expect_key("gain_hgsb");
        for (int k = 0; k < taps; k++) gain_hgsb[k] = read_real("gain_hgsb");
        expect_key("gain_lpsb");
        for (int k = 0; k < taps; k++) gain_lpsb[k] = read_real("gain_lpsb");
        expect_key("noise_hg");      noise_hg      = read_real("noise_hg");
        expect_key("noise_lp");      noise_lp      = read_real("noise_lp");
        expect_key("noise_hgsb");    noise_hgsb    = read_real("noise_hgsb");
        expect_key("noise_lpsb");    noise_lpsb    = read_real("noise_lpsb");
        expect_key("cubic_hg");      cubic_hg      = read_real("cubic_hg");
        expect_key("cubic_lp");      cubic_lp      = read_real("cubic_lp");
        expect_key("cubic_hgsb");    cubic_hgsb    = read_real("cubic_hgsb");
        expect_key("cubic_lpsb");    cubic_lpsb    = read_real("cubic_lpsb");
        expect_key("settle_down");   terms_down    = read_int("settle_down");
        check_terms("settle_down", terms_down);
        for (int k = 0; k < terms_down; k++) begin
            tau_down[k]    = read_real("settle_down");
            weight_down[k] = read_real("settle_down");
        end
        expect_key("settle_up");     terms_up      = read_int("settle_up");
        check_terms("settle_up", terms_up);
        for (int k = 0; k < terms_up; k++) begin
            tau_up[k]    = read_real("settle_up");
            weight_up[k] = read_real("settle_up");
        end
        if ($fscanf(fd, "%s", token) == 1)
            $fatal(1, "alfspan_model: %s: unexpected '%s' after settle_up", path, token);
        $fclose(fd);

        if (sample_ps <= 0.0)
            $fatal(1, "alfspan_model: %s: sample_ps must be above 0, is %g", path, sample_ps);
        for (int k = 0; k < terms_down; k++)
            if (tau_down[k] <= 0.0)
                $fatal(1, "alfspan_model: %s: settle_down time constant %0d is %g, not above 0", path, k, tau_down[k]);
        for (int k = 0; k < terms_up; k++)
            if (tau_up[k] <= 0.0)
                $fatal(1, "alfspan_model: %s: settle_up time constant %0d is %g, not above 0", path, k, tau_up[k]);
        if (noise_hg < 0.0 || noise_lp < 0.0 || noise_hgsb < 0.0 || noise_lpsb < 0.0)
            $fatal(1, "alfspan_model: %s: every noise density must be at least 0, noise_hg %g, noise_lp %g, noise_hgsb %g, noise_lpsb %g",
                   path, noise_hg, noise_lp, noise_hgsb, noise_lpsb);

        seed = SEED;
        if ($value$plusargs("seed=%s", token) && $sscanf(token, "%d%s", seed, rest) != 1)
            $fatal(1, "alfspan_model: +seed=%s is not an integer", token);
        noise_scale = $sqrt(1.0 / (2.0 * sample_ps * S_PER_PS));
        for (int k = 0; k < terms_down; k++) decay_down[k] = $exp(-sample_ps / (tau_down[k] * PS_PER_NS));
        for (int k = 0; k < terms_up; k++)   decay_up[k]   = $exp(-sample_ps / (tau_up[k] * PS_PER_NS));
        taps_4 = (taps + 3) / 4 * 4;
        head   = 0;
        for (int k = 0; k < 2 * MAX_TAPS; k++) line[k] = 0.0;
    endtask

    // --------------------------------------------------------------------------
    // Mode pin
    // --------------------------------------------------------------------------

    always @(lp) begin
        if ($isunknown(lp))
            $fatal(1, "alfspan_model: lp is %b at %.3f ps", lp, $realtime);
        if (started) edge_seen = 1'b1;
    end

    // --------------------------------------------------------------------------
    // Sub-band pin
    // --------------------------------------------------------------------------

    // SB is a static pin, and the transistor runs hold it fixed, so the model
    // has no settling for it. A change swaps the taps, noise and cubic term at
    // the next sample. The delay line keeps its input, so the output follows
    // the new band's response at once.
    function automatic void select_band();
        for (int k = 0; k < MAX_TAPS; k++) begin
            band_gain_hg[k] = sb ? gain_hgsb[k] : gain_hg[k];
            band_gain_lp[k] = sb ? gain_lpsb[k] : gain_lp[k];
        end
        band_noise_hg = sb ? noise_hgsb : noise_hg;
        band_noise_lp = sb ? noise_lpsb : noise_lp;
        band_cubic_hg = sb ? cubic_hgsb : cubic_hg;
        band_cubic_lp = sb ? cubic_lpsb : cubic_lp;
    endfunction

    always @(sb) begin
        if ($isunknown(sb))
            $fatal(1, "alfspan_model: sb is %b at %.3f ps", sb, $realtime);
        if (started) band_seen = 1'b1;
    end

    // --------------------------------------------------------------------------
    // One sample
    // --------------------------------------------------------------------------

    task automatic sample();
        real e_n, k3, x_n, x_c, y_hg, y_lp, departure;
        int  j;

        if ($isunknown(lp))
            $fatal(1, "alfspan_model: lp is %b at %.3f ps", lp, $realtime);
        if ($isunknown(sb))
            $fatal(1, "alfspan_model: sb is %b at %.3f ps", sb, $realtime);
        if (!is_finite(rfin))
            $fatal(1, "alfspan_model: rfin is %g at %.3f ps", rfin, $realtime);

        if (band_seen) begin
            band_seen = 1'b0;
            select_band();
        end

        // mode state: m = target + (m_edge - target) sum_k w_k exp(-t / tau_k)
        if (edge_seen) begin
            edge_seen = 1'b0;
            m_edge    = m;
            target    = lp ? 1.0 : 0.0;
            rising    = lp;
            moving    = 1'b1;
            for (int k = 0; k < MAX_TERMS; k++) term[k] = 1.0;
        end
        if (moving) begin
            departure = 0.0;
            if (rising)
                for (int k = 0; k < terms_down; k++) begin
                    term[k]    = term[k] * decay_down[k];
                    departure += weight_down[k] * term[k];
                end
            else
                for (int k = 0; k < terms_up; k++) begin
                    term[k]    = term[k] * decay_up[k];
                    departure += weight_up[k] * term[k];
                end
            m = target + (m_edge - target) * departure;

            // once every term has died away, m is the target exactly and one FIR sum is skipped
            if (largest_tau_term() < SETTLED) begin
                m      = target;
                moving = 1'b0;
            end
        end

        // 2, 3. input-referred noise
        e_n = blend(band_noise_hg, band_noise_lp);
        x_n = rfin + e_n * noise_scale * normal();

        // 4. cubic compression
        k3  = blend(band_cubic_hg, band_cubic_lp);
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
                y_hg += band_gain_hg[k]   * line[j]   + band_gain_hg[k+1] * line[j+1]
                      + band_gain_hg[k+2] * line[j+2] + band_gain_hg[k+3] * line[j+3];
            if (m != 0.0)
                y_lp += band_gain_lp[k]   * line[j]   + band_gain_lp[k+1] * line[j+1]
                      + band_gain_lp[k+2] * line[j+2] + band_gain_lp[k+3] * line[j+3];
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
        #0;                            // let drivers set lp and sb at time zero
        if ($isunknown(lp))
            $fatal(1, "alfspan_model: lp is %b at time zero", lp);
        if ($isunknown(sb))
            $fatal(1, "alfspan_model: sb is %b at time zero", sb);
        select_band();
        band_seen = 1'b0;
        m         = lp ? 1.0 : 0.0;
        target    = m;
        moving    = 1'b0;
        edge_seen = 1'b0;
        started   = 1'b1;
        for (longint n = 0; ; n++) begin
            t_next = n * sample_ps;
            if (t_next > $realtime) #(t_next - $realtime);
            sample();
        end
    end

endmodule
