// Power-down gating and thermometer decode of the tail trim.
module control (
    input  logic       pd,
    input  logic [2:0] trim,
    output logic [6:0] seg_en,
    output logic       bias_en
);

    always_comb begin
        for (int i = 0; i < 7; i++)
            seg_en[i] = !pd && (trim > 3'(i));
        bias_en = !pd;
    end

endmodule
