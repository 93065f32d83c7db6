// ============================================================================
// ortrip.sv  Real-number model of the Ortrip regulator
// ============================================================================
//
// VOUT is the regulated level plus the small-signal response around the
// operating point the model was fitted at:
//
//   vout   = GAIN * vref + offset + line(vin') + load(iload') + tempco * dT
//          + ripple - ripple at DC of vin' and iload'
//
//   gate   = Af(s) * As(s) * vin~ + D(s) * vin~
//   open   = Pv(s) * vin~ + Pg(s) * gate + Zo(s) * iload~
//   ripple = open / (1 + T(s))
//
// Pv is the pass device's supply gain with its gate held still, Pg its gain
// from the gate, Zo the output impedance of the pass device and the board
// with the gate still, Af the feed-forward amplifier in its feedback (F over
// VIN), As the summing amplifier in its feedback (G over F), D the gate's
// own supply feed (G over VIN with F still), and T the main loop's return
// ratio at the sense pin. Each is a product of sections
// (n0 + n1 s + n2 s^2) / (d0 + d1 s + d2 s^2), with s in units of
// 2 pi 1 MHz, read from the parameter file that model/fit.tcl writes. The
// line and load terms are tables from DC sweeps of the same corner. They
// follow VIN and the load through a low-pass at LEVEL (vin', iload'), so
// that a ripple reaches VOUT through the fitted blocks alone and the
// tables' slopes at the fitted point add no ripple of their own.

`timescale 1ns / 1ps

module ortrip #(
    parameter        PARAMS = "ortrip_model.params",
    parameter real   STEP   = 1.0,                    // ns
    parameter real   LEVEL  = 10.0                    // Hz, corner of the DC terms
) (
    input  real vin,
    input  real vref,
    input  real iload,
    input  real temp,
    output real vout
);

    // ------------------------------------------------------------------------
    // Blocks and their sections
    // ------------------------------------------------------------------------
    localparam int PASS_SUPPLY = 0;
    localparam int PASS_GATE   = 1;
    localparam int PASS_LOAD   = 2;
    localparam int FORWARD     = 3;
    localparam int SUMMING     = 4;
    localparam int SUPPLY_FEED = 5;
    localparam int LOOP        = 6;
    localparam int BLOCKS      = 7;
    localparam int SECTIONS    = 64;
    localparam int POINTS      = 512;

    // divider ratio of the rppd feedback network, VOUT over VREF
    localparam real GAIN   = 2.0;
    localparam real OMEGA  = 2.0 * 3.14159265358979 * 1.0e6;

    real vin0, load0, vref0, vout0, temp0, tempco;

    int  section_block [SECTIONS];
    real b0 [SECTIONS], b1 [SECTIONS], b2 [SECTIONS];
    real a1 [SECTIONS], a2 [SECTIONS];
    real dc [SECTIONS];
    real z1 [SECTIONS], z2 [SECTIONS];
    int  section_count;

    // DC tables: VOUT against VIN (LINE) and against the load (LOAD)
    localparam int LINE = 0;
    localparam int LOAD = 1;
    real table_x [2][POINTS], table_y [2][POINTS];
    int  table_count [2];

    real psr_dc, load_dc;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic int block_index(string name);
        if (name == "pass_supply") return PASS_SUPPLY;
        if (name == "pass_gate")   return PASS_GATE;
        if (name == "pass_load")   return PASS_LOAD;
        if (name == "forward")     return FORWARD;
        if (name == "summing")     return SUMMING;
        if (name == "supply_feed") return SUPPLY_FEED;
        if (name == "loop")        return LOOP;
        return -1;
    endfunction

    // Bilinear transform of one analog section at the model's step, at the
    // section's own order, so that no pole is left on z = -1
    function automatic void add_section(int block, real n0, real n1, real n2,
                                        real d0, real d1, real d2);
        real c, norm;
        int  k;
        k = section_count;
        if (k >= SECTIONS) $fatal(1, "ortrip: more than %0d sections", SECTIONS);
        if (d0 == 0.0) $fatal(1, "ortrip: a section of block %0d has a pole at DC", block);
        c = 2.0 / (OMEGA * STEP * 1.0e-9);
        section_block[k] = block;
        if (d2 != 0.0 || n2 != 0.0) begin
            norm  = d0 + d1 * c + d2 * c * c;
            b0[k] = (n0 + n1 * c + n2 * c * c) / norm;
            b1[k] = (2.0 * n0 - 2.0 * n2 * c * c) / norm;
            b2[k] = (n0 - n1 * c + n2 * c * c) / norm;
            a1[k] = (2.0 * d0 - 2.0 * d2 * c * c) / norm;
            a2[k] = (d0 - d1 * c + d2 * c * c) / norm;
        end else if (d1 != 0.0 || n1 != 0.0) begin
            norm  = d0 + d1 * c;
            b0[k] = (n0 + n1 * c) / norm;
            b1[k] = (n0 - n1 * c) / norm;
            b2[k] = 0.0;
            a1[k] = (d0 - d1 * c) / norm;
            a2[k] = 0.0;
        end else begin
            b0[k] = n0 / d0;
            b1[k] = 0.0;
            b2[k] = 0.0;
            a1[k] = 0.0;
            a2[k] = 0.0;
        end
        dc[k] = n0 / d0;
        z1[k] = 0.0;
        z2[k] = 0.0;
        section_count = k + 1;
    endfunction

    // one table of rising x, as "count x0 y0 x1 y1 ..."
    function automatic void read_table(int fd, int which);
        int  n, count;
        real x, y;
        n = $fscanf(fd, "%d", count);
        if (n != 1 || count < 2 || count > POINTS)
            $fatal(1, "ortrip: table %0d has no valid length", which);
        for (int i = 0; i < count; i++) begin
            n = $fscanf(fd, "%g %g", x, y);
            if (n != 2) $fatal(1, "ortrip: table %0d is cut short", which);
            if (i > 0 && x <= table_x[which][i - 1]) $fatal(1, "ortrip: table %0d is not rising", which);
            table_x[which][i] = x;
            table_y[which][i] = y;
        end
        table_count[which] = count;
    endfunction

    function automatic void read_params();
        int    fd, n, block, seen;
        string key, name;
        real   n0, n1, n2, d0, d1, d2;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "ortrip: cannot open %s", PARAMS);
        section_count = 0;
        seen = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s", key);
            if (n != 1) break;
            if (key.substr(0, 0) == "#") begin
                // comment to the end of the line
                while (!$feof(fd) && $fgetc(fd) != 10) ;
                continue;
            end
            if (key == "vin0") begin
                n = $fscanf(fd, "%g", vin0);
                seen |= 1;
            end else if (key == "load0") begin
                n = $fscanf(fd, "%g", load0);
                seen |= 2;
            end else if (key == "vref0") begin
                n = $fscanf(fd, "%g", vref0);
                seen |= 4;
            end else if (key == "vout0") begin
                n = $fscanf(fd, "%g", vout0);
                seen |= 8;
            end else if (key == "temp0") begin
                n = $fscanf(fd, "%g", temp0);
                seen |= 16;
            end else if (key == "tempco") begin
                n = $fscanf(fd, "%g", tempco);
                seen |= 32;
            end else if (key == "line") begin
                read_table(fd, LINE);
                seen |= 64;
                n = 1;
            end else if (key == "load") begin
                read_table(fd, LOAD);
                seen |= 128;
                n = 1;
            end else if (key == "section") begin
                n = $fscanf(fd, "%s %g %g %g %g %g %g", name, n0, n1, n2, d0, d1, d2);
                if (n != 7) $fatal(1, "ortrip: a section line of %s is cut short", PARAMS);
                block = block_index(name);
                if (block < 0) $fatal(1, "ortrip: unknown block %s", name);
                add_section(block, n0, n1, n2, d0, d1, d2);
                n = 1;
            end else begin
                $fatal(1, "ortrip: unknown key %s in %s", key, PARAMS);
            end
            if (n != 1) $fatal(1, "ortrip: no value for %s", key);
        end
        $fclose(fd);
        if (seen != 255) $fatal(1, "ortrip: %s lacks a key (mask %0d)", PARAMS, seen);
        for (int b = 0; b < BLOCKS; b++)
            if (count_sections(b) == 0)
                $fatal(1, "ortrip: block %0d has no section", b);
    endfunction

    function automatic int count_sections(int block);
        int count = 0;
        for (int k = 0; k < section_count; k++)
            if (section_block[k] == block) count++;
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Block responses
    // ------------------------------------------------------------------------
    function automatic real block_gain(int block);
        real gain = 1.0;
        for (int k = 0; k < section_count; k++)
            if (section_block[k] == block) gain *= dc[k];
        return gain;
    endfunction

    // output for input x, states left alone
    function automatic real block_peek(int block, real x);
        for (int k = 0; k < section_count; k++)
            if (section_block[k] == block) x = b0[k] * x + z1[k];
        return x;
    endfunction

    // output for input x, states advanced one step
    function automatic real block_step(int block, real x);
        real y;
        for (int k = 0; k < section_count; k++)
            if (section_block[k] == block) begin
                y = b0[k] * x + z1[k];
                z1[k] = b1[k] * x - a1[k] * y + z2[k];
                z2[k] = b2[k] * x - a2[k] * y;
                x = y;
            end
        return x;
    endfunction

    // states at rest under a constant input x
    function automatic void block_settle(int block, real x);
        real y;
        for (int k = 0; k < section_count; k++)
            if (section_block[k] == block) begin
                y = dc[k] * x;
                z2[k] = b2[k] * x - a2[k] * y;
                z1[k] = y - b0[k] * x;
                x = y;
            end
    endfunction

    // linear between the points of a table, flat beyond its ends
    function automatic real table_level(int which, real x);
        int i;
        if (which != LINE && which != LOAD) $fatal(1, "ortrip: no table %0d", which);
        if (x <= table_x[which][0]) return table_y[which][0];
        if (x >= table_x[which][table_count[which] - 1]) return table_y[which][table_count[which] - 1];
        i = 1;
        while (table_x[which][i] < x) i++;
        return table_y[which][i - 1] + (table_y[which][i] - table_y[which][i - 1])
             * (x - table_x[which][i - 1]) / (table_x[which][i] - table_x[which][i - 1]);
    endfunction

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    real ripple, vin_slow, load_slow, slow_gain;

    function automatic real loop_ripple(real open);
        real offset, slope;
        offset = block_peek(LOOP, 0.0);
        slope  = block_peek(LOOP, 1.0) - offset;
        return (open - offset) / (1.0 + slope);
    endfunction

    function automatic void settle(real supply, real current);
        real gate, open;
        block_settle(FORWARD, supply);
        block_settle(SUMMING, block_gain(FORWARD) * supply);
        block_settle(SUPPLY_FEED, supply);
        gate = (block_gain(FORWARD) * block_gain(SUMMING) + block_gain(SUPPLY_FEED)) * supply;
        block_settle(PASS_SUPPLY, supply);
        block_settle(PASS_GATE, gate);
        block_settle(PASS_LOAD, current);
        open = block_gain(PASS_SUPPLY) * supply + block_gain(PASS_GATE) * gate
             + block_gain(PASS_LOAD) * current;
        ripple = open / (1.0 + block_gain(LOOP));
        block_settle(LOOP, ripple);
    endfunction

    function automatic void advance(real supply, real current);
        real gate, open;
        gate = block_step(SUMMING, block_step(FORWARD, supply)) + block_step(SUPPLY_FEED, supply);
        open = block_step(PASS_SUPPLY, supply) + block_step(PASS_GATE, gate)
             + block_step(PASS_LOAD, current);
        ripple = loop_ripple(open);
        void'(block_step(LOOP, ripple));
    endfunction

    function automatic real level(real v_in, real v_ref, real i_load, real t);
        return GAIN * v_ref + (vout0 - GAIN * vref0)
             + table_level(LINE, v_in) - vout0
             + table_level(LOAD, i_load) - vout0
             + tempco * (t - temp0);
    endfunction

    initial begin
        read_params();
        psr_dc  = (block_gain(PASS_SUPPLY) + block_gain(PASS_GATE)
                   * (block_gain(FORWARD) * block_gain(SUMMING) + block_gain(SUPPLY_FEED)))
                  / (1.0 + block_gain(LOOP));
        load_dc = block_gain(PASS_LOAD) / (1.0 + block_gain(LOOP));
        slow_gain = 1.0 - $exp(-2.0 * 3.14159265358979 * LEVEL * STEP * 1.0e-9);
        #0;
        vin_slow  = vin;
        load_slow = iload;
        settle(vin - vin0, iload - load0);
        forever begin
            vout = level(vin_slow, vref, load_slow, temp)
                 + ripple - psr_dc * (vin_slow - vin0) - load_dc * (load_slow - load0);
            #(STEP);
            advance(vin - vin0, iload - load0);
            vin_slow  += slow_gain * (vin - vin_slow);
            load_slow += slow_gain * (iload - load_slow);
        end
    end

endmodule
