`timescale 1ns / 1ps

// Model bench: a 100 MHz sine for the gain, then PRBS7 at 500 Mb/s (+/-5 mV) and 750 Mb/s
// (+/-10 mV) with the model's noise, at the model's best code. Amplitudes are differential at
// the preamp input. The sine record goes to +sine=PATH for the bench's own fit.
module pudvane_slicer_model_bench;

    localparam real SINE_FREQUENCY = 100.0e6;
    localparam real SINE_AMPLITUDE = 1.0e-3;
    localparam integer SINE_PERIODS = 20;
    localparam real RECORD_NS = 0.05;
    localparam integer WARM_UP = 16;
    localparam integer COUNTED = 20 * 127;
    localparam real SAMPLE_PHASE = 0.75;
    localparam real EDGE_NS = 0.1;

    logic clk = 1'b0;
    logic test_en = 1'b0;
    logic [4:0] dac_code = 5'd16;
    real vin = 0.0;
    real vout;
    logic dout, doutb;

    pudvane_slicer_model model (.*);

    // sine
    task automatic record_sine(input string path);
        integer file, index, settle;
        real time_ns;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model bench: cannot write %s", path);
        settle = $rtoi(50.0 / RECORD_NS);
        for (index = 0; index < settle + $rtoi(SINE_PERIODS * 1.0e9 / SINE_FREQUENCY / RECORD_NS); index++) begin
            time_ns = index * RECORD_NS;
            vin = SINE_AMPLITUDE * $sin(2.0 * 3.14159265358979 * SINE_FREQUENCY * time_ns * 1.0e-9);
            #(RECORD_NS);
            if (index >= settle)
                $fwrite(file, "%.6e %.9e %.9e\n", time_ns * 1.0e-9, vin, vout);
        end
        $fclose(file);
        vin = 0.0;
    endtask

    // PRBS7
    logic bits [0:WARM_UP + COUNTED];
    integer errors, counted;

    // Every event is placed at its own absolute time, so that the rounding of a bit time to
    // the 1 ps precision does not pile up between data and clock.
    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    task automatic drive_data(input real start_ns, input real bit_ns, input real amplitude);
        logic [6:0] lfsr;
        integer index, part;
        real previous, level;
        lfsr = 7'h7f;
        previous = vin;
        for (index = 0; index <= WARM_UP + COUNTED; index++) begin
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
            bits[index] = lfsr[0];
            level = lfsr[0] ? amplitude : -amplitude;
            for (part = 1; part <= 10; part++) begin
                wait_until(start_ns + index * bit_ns + (part - 1) * EDGE_NS / 10.0);
                vin = previous + (level - previous) * part / 10.0;
            end
            previous = level;
        end
        wait_until(start_ns + (WARM_UP + COUNTED + 1) * bit_ns);
    endtask

    // The decision of edge k shows on dout tcq later, so it is read just before edge k + 1.
    task automatic drive_clock(input real start_ns, input real bit_ns);
        integer index;
        for (index = 0; index <= WARM_UP + COUNTED; index++) begin
            wait_until(start_ns + (index + SAMPLE_PHASE) * bit_ns);
            if (index > WARM_UP) begin
                counted++;
                if (dout !== bits[index - 1])
                    errors++;
            end
            clk = 1'b1;
            wait_until(start_ns + (index + SAMPLE_PHASE + 0.5) * bit_ns);
            clk = 1'b0;
        end
    endtask

    task automatic prbs(input real rate, input real amplitude, input string name);
        real bit_ns, start_ns;
        bit_ns = 1.0e9 / rate;
        start_ns = $realtime;
        if (model.tcq * 1.0e9 >= bit_ns)
            $fatal(1, "model bench: tcq of %g s does not fit a bit of %g ns", model.tcq, bit_ns);
        errors = 0;
        counted = 0;
        fork
            drive_data(start_ns, bit_ns, amplitude);
            drive_clock(start_ns, bit_ns);
        join
        $display("errors_%s = %0d", name, errors);
        $display("bits_%s = %0d", name, counted);
        #(10.0);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("sine=%s", path))
            $fatal(1, "model bench: no +sine=PATH");
        #(0.001);
        dac_code = model.best_code();
        $display("best_code = %0d", dac_code);
        record_sine(path);
        prbs(500.0e6, 5.0e-3, "5mv");
        prbs(750.0e6, 10.0e-3, "750m");
        $display("model bench done");
        $finish;
    end

endmodule
