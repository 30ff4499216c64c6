`timescale 1ns / 1ps

module ctrl_tb;
    localparam real PERIOD = 20.833;
    localparam real LSB = 2.0 / 1024.0;

    logic clk = 1'b0, en, q = 1'b0;
    logic track, toprst, eq, pre, strb, search, drdy;
    logic [4:0] trim;
    logic [9:0] d, dout;

    pyrwake_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // comparator model: input = top-plate difference plus offset and trim, decided at the strobe
    real vd = 0.0, offset = 0.0, step = 1.0e-3;
    real trial, effective;
    bit upset = 1'b0;
    always @(posedge strb) begin
        trial = toprst ? 0.0 : (2.0 * d - 1024.0) / 1024.0 - vd;
        effective = trial + offset + step * ($itor(trim) - 16.0 - (search ? 0.5 : 0.0));
        // one decision in three of the search inverted, as noise would
        q <= (effective > 0.0) ^ (upset && search && dut.vote == 2'd1);
    end

    int failures = 0;
    int x_outputs = 0;
    int drdy_count = 0;
    always @(posedge clk) if (drdy) drdy_count++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // $isunknown of a concatenation reads 1 in Icarus 13, so reduce with xor instead
    task automatic check_known;
        logic [31:0] outputs;
        outputs = {track, toprst, eq, pre, strb, search, trim, d, dout, drdy};
        if ((^outputs) === 1'bx) begin
            x_outputs++;
            $display("FAIL unknown output %b", outputs);
        end
    endtask

    function automatic int ideal_code(real v);
        int code = $rtoi($floor(512.0 * (1.0 + v)));
        return code < 0 ? 0 : (code > 1023 ? 1023 : code);
    endfunction

    function automatic int ideal_trim(real os);
        int t = $rtoi($floor(16.0 - os / step + 0.5));
        return t < 0 ? 0 : (t > 31 ? 31 : t);
    endfunction

    // wake from EN rise just before a clock edge; returns clocks to the first DRDY
    task automatic clocks_to_drdy(output int clocks);
        clocks = 0;
        while (!drdy) begin
            @(posedge clk);
            clocks++;
            #0.1;
        end
    endtask

    task automatic wake(output int clocks);
        @(negedge clk);
        #(PERIOD / 4) en = 1'b1;
        clocks_to_drdy(clocks);
    endtask

    task automatic next_code(output logic [9:0] code);
        @(posedge clk);
        while (!drdy) @(posedge clk);
        #0.1 code = dout;
    endtask

    int clocks;
    logic [9:0] code;
    real levels[6] = '{0.0, 0.37, -0.62, 0.999, -1.0, 1.5};
    real offsets[5] = '{0.0, 7.3e-3, -7.3e-3, 13.9e-3, 0.26e-3};

    initial begin
        // reset state
        en = 1'b0;
        #1;
        check_known();
        check(!track && !toprst && !pre && !strb && !search && eq, "reset controls");
        check(d == 10'b10_0000_0000 && trim == 5'd16 && !drdy, "reset registers");
        repeat (3) @(posedge clk);

        // wake timing and first code
        vd = 0.25;
        wake(clocks);
        check(clocks == 69, $sformatf("first DRDY after %0d clocks, expected 69", clocks));
        check(dout == ideal_code(vd), $sformatf("first code %0d, expected %0d", dout, ideal_code(vd)));

        // transfer at a few levels, over-range clipped
        foreach (levels[i]) begin
            vd = levels[i];
            next_code(code);
            next_code(code);
            check(code == ideal_code(vd), $sformatf("vd %f: code %0d, expected %0d", vd, code, ideal_code(vd)));
        end

        // trim search rounds to the nearest level
        foreach (offsets[i]) begin
            en = 1'b0;
            offset = offsets[i];
            vd = 0.0;
            #(3 * PERIOD);
            wake(clocks);
            check(trim == ideal_trim(offset), $sformatf("offset %f: trim %0d, expected %0d", offset, trim,
                  ideal_trim(offset)));
        end

        // a wrong decision in every trial is outvoted
        en = 1'b0;
        offset = 4.1e-3;
        upset = 1'b1;
        #(3 * PERIOD);
        wake(clocks);
        check(trim == ideal_trim(offset), $sformatf("upset search: trim %0d, expected %0d", trim, ideal_trim(offset)));
        upset = 1'b0;
        offset = 0.0;

        // EN low pulse shorter than a clock, mid-conversion: no DRDY, full restart
        repeat (30) @(posedge clk);
        repeat (7) @(posedge clk);
        #3 en = 1'b0;
        #5 en = 1'b1;
        #0.1 check(!pre && !track && !toprst && d == 10'b10_0000_0000, "short EN pulse resets at once");
        drdy_count = 0;
        clocks_to_drdy(clocks);
        check(drdy_count == 0 && clocks >= 68 && clocks <= 70,
              $sformatf("after short EN pulse: DRDY after %0d clocks", clocks));

        // EN falls during the last bit step: that code is withheld
        while (!(dut.phase == 2'd2 && dut.cycle == 5'd23)) @(posedge clk);
        @(posedge clk);
        #2 en = 1'b0;
        drdy_count = 0;
        repeat (5) @(posedge clk);
        check(drdy_count == 0, "EN fall in the last bit step withholds DRDY");
        check_known();

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
