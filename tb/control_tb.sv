// Self-checking testbench of the power-down gating and the trim decode.
`timescale 1ns / 1ps

module control_tb;

    logic       pd;
    logic [2:0] trim;
    logic [6:0] seg_en;
    logic       bias_en;
    int         failures = 0;

    control dut (
        .pd     (pd),
        .trim   (trim),
        .seg_en (seg_en),
        .bias_en(bias_en)
    );

    // REFERENCE
    // Code k must turn on exactly k segments, all of them at the bottom of the bus,
    // so seg_en + 1 is a power of two. Power-down turns every output off.
    task automatic check();
        int         expected_ones;
        logic [7:0] outputs;
        logic [7:0] next;

        expected_ones = pd ? 0 : int'(trim);
        next = {1'b0, seg_en} + 8'd1;

        // Icarus 13 reads $isunknown of a concatenation as true, so the outputs are gathered first.
        outputs = {bias_en, seg_en};
        if ($isunknown(outputs)) begin
            $display("mismatch: pd=%b trim=%0d seg_en=%b bias_en=%b (unknown output)", pd, trim, seg_en, bias_en);
            failures++;
        end else if ($countones(seg_en) != expected_ones || (next & seg_en) != 0 || bias_en != !pd) begin
            $display("mismatch: pd=%b trim=%0d seg_en=%b bias_en=%b, expected the lowest %0d bits set and bias_en=%b",
                     pd, trim, seg_en, bias_en, expected_ones, !pd);
            failures++;
        end
    endtask

    // STIMULUS
    // Every code is applied upwards and then downwards, so a decode that holds state shows.
    initial begin
        for (int pass = 0; pass < 2; pass++) begin
            for (int step = 0; step < 16; step++) begin
                {pd, trim} = 4'(pass == 0 ? step : 15 - step);
                #10;
                check();
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
