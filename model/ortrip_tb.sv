// ============================================================================
// ortrip_tb.sv  Self-checking testbench of the regulator model
// ============================================================================
// Two instances read hand-written parameters with answers known by hand:
// STEP_PARAMS has flat blocks, no loop and an output impedance of -80 mOhm
// with a pole at 100 kHz; CANCEL_PARAMS has a cancellation path with one
// pole at 1 MHz and a flat loop gain of 1. The first model steps every 10 ns
// and the second every 5 ns (200 steps a period at 1 MHz); the testbench
// moves its inputs half a nanosecond off the models' steps.

`timescale 1ns / 1ps

module ortrip_tb #(
    parameter STEP_PARAMS   = "tests/cases/model_step.params",
    parameter CANCEL_PARAMS = "tests/cases/model_cancel.params"
);

    localparam real PI = 3.14159265358979;

    real vin, vref, iload, temp, vout;
    real ripple_vin, ripple_vout;
    int  failures = 0;

    localparam real STEP_NS   = 10.0;
    localparam real CANCEL_NS = 5.0;
    localparam real TAU_NS    = 1.0e9 / (2.0 * PI * 1.0e5);

    ortrip #(.PARAMS(STEP_PARAMS), .STEP(STEP_NS), .LEVEL(1.0e5))
        step_model (.vin(vin), .vref(vref), .iload(iload), .temp(temp), .vout(vout));
    ortrip #(.PARAMS(CANCEL_PARAMS), .STEP(CANCEL_NS))
        cancel_model (.vin(ripple_vin), .vref(0.6), .iload(0.025), .temp(27.0), .vout(ripple_vout));

    // The load step's decay at the time of the last model step before now:
    // the model first sees the step at its next step and answers half a
    // step early, as the bilinear transform does.
    function automatic real decay(real change, real now);
        real first, last;
        first = $ceil(change / STEP_NS) * STEP_NS;
        last  = $floor(now / STEP_NS) * STEP_NS;
        return 0.001992 * $exp(-(last - first + STEP_NS / 2.0) / TAU_NS);
    endfunction

    task automatic check(string name, real value, real expected, real tolerance);
        if (value > expected + tolerance || value < expected - tolerance || value != value) begin
            $display("FAIL %s: %.9g, expected %.9g within %.3g", name, value, expected, tolerance);
            failures++;
        end else begin
            $display("pass %s: %.9g", name, value);
        end
    endtask

    // ------------------------------------------------------------------------
    // DC regulation and the load step
    // ------------------------------------------------------------------------
    real change;
    initial begin
        vin = 1.8;
        vref = 0.6;
        iload = 0.025;
        temp = 27.0;
        #0.5;
        #20000;
        check("level at the fitted point", vout, 1.2, 1e-9);

        vin = 2.55;
        #20000;
        check("line: VIN 2.55 V", vout, 1.2015, 1e-7);

        vref = 0.61;
        #20000;
        check("reference: VREF 0.61 V", vout, 1.2215, 1e-7);

        temp = 127.0;
        #20000;
        check("temperature: 127 C", vout, 1.2205, 1e-7);

        iload = 0.01255;
        #20000;
        check("load: 12.55 mA", vout, 1.221496, 1e-7);

        // back to the fitted point, then a step from 0.1 to 25 mA
        vin = 1.8;
        vref = 0.6;
        temp = 27.0;
        iload = 0.0001;
        #40000;
        check("light load level", vout, 1.201992, 1e-7);
        iload = 0.025;
        change = $realtime;
        #(TAU_NS / 10.0);
        check("a tenth of the time constant after the step", vout - 1.2,
              decay(change, $realtime), 0.001992 * 0.002);
        #(TAU_NS * 0.9);
        check("one time constant after the step", vout - 1.2, decay(change, $realtime), 0.001992 * 0.002);
        check("one time constant, by hand", vout - 1.2, 0.001992 * 0.36787944, 0.001992 * 0.01);
        #20000;
        check("settled after the step", vout, 1.2, 1e-7);
    end

    // ------------------------------------------------------------------------
    // PSR at 1 MHz
    // ------------------------------------------------------------------------
    // A 20 mV sine; the tone of VOUT is taken over ten whole periods after
    // ten periods of settling, sampled at each model step.
    real in_cos = 0.0, in_sin = 0.0, out_cos = 0.0, out_sin = 0.0;
    initial begin
        real now, gain, phase;
        ripple_vin = 1.8;
        #0.5;
        for (int n = 0; n < 4000; n++) begin
            now = n * CANCEL_NS * 1.0e-9;
            if (n >= 2000) begin
                in_cos  += (ripple_vin - 1.8) * $cos(2.0 * PI * 1.0e6 * now);
                in_sin  += (ripple_vin - 1.8) * $sin(2.0 * PI * 1.0e6 * now);
                out_cos += (ripple_vout - 1.2) * $cos(2.0 * PI * 1.0e6 * now);
                out_sin += (ripple_vout - 1.2) * $sin(2.0 * PI * 1.0e6 * now);
            end
            ripple_vin = 1.8 + 0.02 * $sin(2.0 * PI * 1.0e6 * (now + CANCEL_NS * 1.0e-9));
            #(CANCEL_NS);
        end
        gain = $sqrt(out_cos * out_cos + out_sin * out_sin) / $sqrt(in_cos * in_cos + in_sin * in_sin);
        phase = ($atan2(out_cos, out_sin) - $atan2(in_cos, in_sin)) * 180.0 / PI;
        check("PSR gain at 1 MHz", gain, 0.0353553, 0.0353553 * 0.005);
        check("PSR phase at 1 MHz", phase, 45.0, 0.5);
    end

    initial begin
        #200000;
        if (failures > 0) $fatal(1, "ortrip_tb: %0d checks failed", failures);
        $display("ortrip_tb: every check passed");
        $finish;
    end

endmodule
