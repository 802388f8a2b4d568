// ==============================================================================
// alfspan_tone.sv : single-tone driver of the alfspan model
// ==============================================================================

// Usage: vvp -n alfspan_tone.vvp +params=FILE +out=FILE +amp=VOLTS +stop_ns=T
//        [+freq=HZ] [+down_ns=T1 [+up_ns=T2]] [+sb=0|1] [+seed=N]
// lp rises at down_ns and falls at up_ns, and sb holds its level throughout.
// The out file holds one line a model sample: time_ps, rfout, lp, sb.

`timescale 1ps/1fs

module alfspan_tone;

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------

    localparam real PI        = 3.14159265358979323846;
    localparam real PS_PER_NS = 1.0e3;
    localparam real S_PER_PS  = 1.0e-12;

    // --------------------------------------------------------------------------
    // Model
    // --------------------------------------------------------------------------

    real  rfin = 0.0;
    logic lp   = 1'b0;
    logic sb   = 1'b0;
    real  rfout;

    alfspan_model dut (
        .rfin  (rfin),
        .lp    (lp),
        .sb    (sb),
        .rfout (rfout)
    );

    // --------------------------------------------------------------------------
    // Plusargs
    // --------------------------------------------------------------------------

    string out_path;
    real   amp;
    real   freq     = 6.0e9;
    real   down_ns;
    real   up_ns;
    real   stop_ns;
    int    seed     = 1;
    bit    has_down, has_up;
    int    out;

    // Reads +name=VALUE as a finite real; returns 0 when the plusarg is absent
    task automatic real_plusarg(string name, inout real value, output bit found);
        string text, rest;
        found = $value$plusargs({name, "=%s"}, text);
        if (found && ($sscanf(text, "%f%s", value, rest) != 1 || value != value || value - value != 0.0))
            $fatal(1, "alfspan_tone: +%s=%s is not a finite number", name, text);
    endtask

    task automatic read_plusargs();
        string text, rest;
        bit    found;

        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "alfspan_tone: +out=FILE is required");
        real_plusarg("amp", amp, found);
        if (!found)     $fatal(1, "alfspan_tone: +amp=VOLTS is required");
        if (amp < 0.0)  $fatal(1, "alfspan_tone: +amp must be at least 0, is %g", amp);
        real_plusarg("freq", freq, found);
        if (freq <= 0.0) $fatal(1, "alfspan_tone: +freq must be above 0, is %g", freq);
        real_plusarg("down_ns", down_ns, has_down);
        real_plusarg("up_ns",   up_ns,   has_up);
        if (has_down && down_ns <= 0.0)
            $fatal(1, "alfspan_tone: +down_ns must be above 0, is %g", down_ns);
        if (has_up && !has_down)
            $fatal(1, "alfspan_tone: +up_ns needs +down_ns, since lp starts low");
        if (has_up && up_ns <= down_ns)
            $fatal(1, "alfspan_tone: +up_ns (%g) must come after +down_ns (%g)", up_ns, down_ns);
        real_plusarg("stop_ns", stop_ns, found);
        if (!found)        $fatal(1, "alfspan_tone: +stop_ns=T is required");
        if (stop_ns <= 0.0) $fatal(1, "alfspan_tone: +stop_ns must be above 0, is %g", stop_ns);
        if ($value$plusargs("seed=%s", text) && $sscanf(text, "%d%s", seed, rest) != 1)
            $fatal(1, "alfspan_tone: +seed=%s is not an integer", text);
        if ($value$plusargs("sb=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "alfspan_tone: +sb=%s is neither 0 nor 1", text);
            sb = (text == "1");
        end
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------

    initial begin : run
        read_plusargs();
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "alfspan_tone: cannot open %s", out_path);
        $fdisplay(out, "time_ps rfout lp sb");
        $display("alfspan_tone: amp %g V, freq %g Hz, stop %g ns, sb %b, seed %0d, out %s",
                 amp, freq, stop_ns, sb, seed, out_path);
        fork
            if (has_down) begin
                #(down_ns * PS_PER_NS) lp = 1'b1;
                if (has_up) begin
                    #(up_ns * PS_PER_NS - $realtime) lp = 1'b0;
                end
            end
        join_none
        #(stop_ns * PS_PER_NS);
        $fclose(out);
        $finish;
    end

    // rfin at (k + 1/2) T, so that no update meets a sample instant
    initial begin : tone
        real t_ps;
        @(dut.sampled);
        for (longint k = 0; ; k++) begin
            t_ps = (k + 0.5) * dut.sample_ps;
            #(t_ps - $realtime);
            rfin = amp * $sin(2.0 * PI * freq * t_ps * S_PER_PS);
        end
    end

    always @(dut.sampled)
        $fdisplay(out, "%.3f %.9e %0d %0d", $realtime, rfout, lp, sb);

endmodule
