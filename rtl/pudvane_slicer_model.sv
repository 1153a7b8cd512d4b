`timescale 1ns / 1ps

// Real-number model of the Pudvane slicer: termination mux, preamp, trim DAC and latch.
// The preamp is gain_dc * Y(0)/Y(s) of its active-inductor load, stepped every 10 ps by the
// bilinear transform, with vin (0 in test mode) plus the chain's offset and the DAC term at its
// input. At each rising clk edge the latch takes the sign of vout plus a noise sample, an
// estimate from .noise because ngspice has no periodic noise analysis, and shows it tcq later.
module pudvane_slicer_model (
    input  logic       clk,       // sampling clock, rising edge decides
    input  real        vin,       // differential input at the preamp, inp - inn, volts
    input  logic       test_en,   // test mode: inputs shorted to vcm (vin ignored), DAC half unit on
    input  logic [4:0] dac_code,
    output logic       dout,
    output logic       doutb,
    output real        vout       // differential preamp output, volts
);

    // defaults: model bench at tt on the extracted core (signoff sim ... model --corner tt)
    real gain_dc   = 12.28;       // DC gain, V/V
    real gm4       = 4.3196e-04;  // follower, S
    real gm2l      = 3.1134e-04;  // boost pair, S
    real gds       = 1.3179e-04;  // rest of the output conductance, S
    real g_gate    = 4.9796e-05;  // gate node, gm5 - gm7 plus the drains on it, S
    real c_gate    = 2.8753e-13;  // gate node to AC ground, F
    real c_go      = 7.7592e-15;  // gate node to its own output, F
    real c_out     = 1.7858e-13;  // output to AC ground, latch and wiring included, F
    real offset    = 4.8553e-04;  // chain offset where the DAC term is zero, V at the input
    real step      = 1.4331e-03;  // trim step, V at the input
    real half_step = -0.5733;     // test-mode shift of the half unit, in steps
    real tcq       = 4.3869e-10;  // clk edge to dout, s
    real noise_rms = 1.5749e-04;  // input-referred, V
    integer seed   = 1;

    localparam real TIME_STEP_NS = 0.01;

    // parameter file
    // Lines of "name value" in SI units from +model_params=PATH replace the defaults at time 0.
    // A testbench may also write any parameter hierarchically later on.
    initial begin : read_parameters
        string path, line, name, extra;
        real value;
        integer file, count;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "pudvane_slicer_model: cannot read parameter file %s", path);
            while ($fgets(line, file)) begin
                count = $sscanf(line, "%s %f %s", name, value, extra);
                if (count <= 0)
                    continue;
                if (count != 2)
                    $fatal(1, "pudvane_slicer_model: %s: cannot read line '%s'", path, line);
                set_parameter(name, value);
            end
            $fclose(file);
        end
    end

    // A case statement on a string is miscompiled by Icarus 13, hence the chain of ifs.
    task automatic set_parameter(input string name, input real value);
        if (name == "gain_dc") gain_dc = value;
        else if (name == "gm4") gm4 = value;
        else if (name == "gm2l") gm2l = value;
        else if (name == "gds") gds = value;
        else if (name == "g_gate") g_gate = value;
        else if (name == "c_gate") c_gate = value;
        else if (name == "c_go") c_go = value;
        else if (name == "c_out") c_out = value;
        else if (name == "offset") offset = value;
        else if (name == "step") step = value;
        else if (name == "half_step") half_step = value;
        else if (name == "tcq") tcq = value;
        else if (name == "noise_rms") noise_rms = value;
        else if (name == "seed") seed = $rtoi(value);
        else $fatal(1, "pudvane_slicer_model: unknown parameter %s", name);
    endtask

    // trim DAC
    // A higher code moves vout up, and dout = 1 means that the chain reads positive, so the
    // self-test keeps a bit when 9 or more of its 16 decisions are 0.
    function automatic real dac_term(input logic [4:0] code, input logic test);
        dac_term = (2.0 * code - 31.0) * step / 2.0 + (test ? half_step * step : 0.0);
    endfunction

    // code whose normal-mode offset plus DAC term lies nearest zero, the lower one on a tie
    function automatic integer best_code();
        integer code;
        real residual, least;
        best_code = 0;
        least = 1.0e30;
        for (code = 0; code < 32; code++) begin
            residual = offset + dac_term(code[4:0], 1'b0);
            if (residual < 0.0)
                residual = -residual;
            if (residual < least) begin
                least = residual;
                best_code = code;
            end
        end
    endfunction

    // preamp transfer
    // H(s) = gain_dc Y(0) (g_gate + s Cgt) / [(gm4 + s c_go)(g_gate + s c_gate)
    //        + (gds - gm2l + s c_out)(g_gate + s Cgt)],  Cgt = c_gate + c_go
    real b0, b1, b2, a1, a2;

    task automatic update_coefficients();
        real dt, k, conductance, c_total, num0, num1, den0, den1, den2, norm;
        dt = TIME_STEP_NS * 1.0e-9;
        k = 2.0 / dt;
        conductance = gds - gm2l;
        c_total = c_gate + c_go;
        num0 = gain_dc * (gm4 + conductance) * g_gate;
        num1 = gain_dc * (gm4 + conductance) * c_total;
        den0 = (gm4 + conductance) * g_gate;
        den1 = gm4 * c_gate + c_go * g_gate + conductance * c_total + c_out * g_gate;
        den2 = c_go * c_gate + c_out * c_total;

        // bilinear transform, s = k (1 - 1/z) / (1 + 1/z)
        norm = den2 * k * k + den1 * k + den0;
        b0 = (num1 * k + num0) / norm;
        b1 = 2.0 * num0 / norm;
        b2 = (num0 - num1 * k) / norm;
        a1 = (2.0 * den0 - 2.0 * den2 * k * k) / norm;
        a2 = (den2 * k * k - den1 * k + den0) / norm;
    endtask

    real filter_in, state1, state2;
    logic settled = 1'b0;

    // Input and coefficients are taken afresh every step, so that a testbench may change any
    // parameter. The filter starts from its DC steady state, as after an operating point.
    initial begin : preamp
        vout = 0.0;
        forever begin
            #(TIME_STEP_NS);
            filter_in = (test_en === 1'b1 ? 0.0 : vin) + offset + dac_term(dac_code, test_en === 1'b1);
            update_coefficients();
            if (!settled) begin
                vout = gain_dc * filter_in;
                state2 = b2 * filter_in - a2 * vout;
                state1 = b1 * filter_in - a1 * vout + state2;
                settled = 1'b1;
            end
            vout = b0 * filter_in + state1;
            state1 = b1 * filter_in - a1 * vout + state2;
            state2 = b2 * filter_in - a2 * vout;
        end
    end

    // latch
    // The noise is added at the decision, as the input-referred rms times the DC gain. One
    // independent sample per edge is fair, because the preamp's noise decorrelates within
    // about a nanosecond.
    real noise;
    logic decision;

    always @(posedge clk) begin
        noise = noise_rms * gain_dc * $dist_normal(seed, 0, 1000000) / 1.0e6;
        decision = vout + noise > 0.0;
        dout <= #(tcq * 1.0e9) decision;
        doutb <= #(tcq * 1.0e9) !decision;
    end

endmodule
