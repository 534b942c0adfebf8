// Power-up test of the control logic: no output may stay unknown.
`timescale 1ns / 1ps

module control_reset_tb;

    // {pd, trim} of each copy, the first copy in the lowest bits
    localparam int COUNT = 6;
    localparam logic [4*COUNT-1:0] VECTORS = {4'b0_111, 4'b0_100, 4'b0_001, 4'b0_000, 4'b1_111, 4'b1_000};

    logic [6:0] seg_en [COUNT];
    logic       bias_en [COUNT];
    int         unknown = 0;

    // ONE COPY A VECTOR
    // Each copy has its inputs tied from time 0, as at power-up.
    for (genvar k = 0; k < COUNT; k++) begin : copy
        localparam logic [3:0] VECTOR = VECTORS[4*k +: 4];

        control dut (
            .pd     (VECTOR[3]),
            .trim   (VECTOR[2:0]),
            .seg_en (seg_en[k]),
            .bias_en(bias_en[k])
        );
    end

    // CHECK AFTER SETTLING
    initial begin
        #20;
        for (int k = 0; k < COUNT; k++) begin
            for (int index = 0; index < 8; index++) begin
                logic  value;
                string name;
                if (index < 7) begin
                    value = seg_en[k][index];
                    name = $sformatf("seg_en[%0d]", index);
                end else begin
                    value = bias_en[k];
                    name = "bias_en";
                end
                if ($isunknown(value)) begin
                    $display("unknown: pd=%b trim=%0d %s=%b", VECTORS[4*k+3], VECTORS[4*k +: 3], name, value);
                    unknown++;
                end
            end
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
