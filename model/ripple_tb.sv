// ============================================================================
// ripple_tb.sv  Model run with a sine on VIN, for PSR
// ============================================================================
// The sine fades in over two periods as on the transistor bench. The model
// steps STEPS times a period, and the record holds 200 points a period over
// 20 periods.

`timescale 1ns / 1ps

module ripple_tb #(
    parameter real   STEP   = 1.0,                    // ns, a period over STEPS
    parameter int    STEPS  = 1000,                   // a multiple of 200
    parameter        PARAMS = "ortrip_model.params"
);

    real vin, vref, iload, temp, vout;
    real frequency, amplitude, vin0, load0, temp0, vref0;
    string record;
    int handle;

    ortrip #(.STEP(STEP), .PARAMS(PARAMS)) dut (.vin(vin), .vref(vref), .iload(iload), .temp(temp), .vout(vout));

    initial begin
        if (!$value$plusargs("frequency=%g", frequency) || !$value$plusargs("amplitude=%g", amplitude)
                || !$value$plusargs("vin0=%g", vin0) || !$value$plusargs("load0=%g", load0)
                || !$value$plusargs("temp0=%g", temp0) || !$value$plusargs("vref0=%g", vref0)
                || !$value$plusargs("record=%s", record))
            $fatal(1, "ripple_tb: +frequency +amplitude +vin0 +load0 +temp0 +vref0 +record are needed");
        vin   = vin0;
        vref  = vref0;
        iload = load0;
        temp  = temp0;
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "ripple_tb: cannot write %s", record);
        $fdisplay(handle, "time vin vout");
    end

    function automatic real supply(real now);
        real period = 1.0e9 / frequency;
        return vin0 + amplitude * $sin(2.0 * 3.14159265358979 * frequency * now * 1.0e-9)
                    * ((now < 2.0 * period) ? now / (2.0 * period) : 1.0);
    endfunction

    // VIN moves half a step before the model reads it, and VOUT is read
    // half a step after, so neither races the model's own step
    initial begin
        #(STEP / 2.0);
        for (int n = 0; n <= 20 * STEPS; n++) begin
            if (n % (STEPS / 200) == 0)
                $fdisplay(handle, "%.12e %.12e %.12e", n * STEP * 1.0e-9, vin, vout);
            vin = supply((n + 1) * STEP);
            #(STEP);
        end
        $fclose(handle);
        $finish;
    end

endmodule
