module gain_decode (
    input  logic g0,
    input  logic g1,
    input  logic g2,
    output logic sel_1,
    output logic sel_5,
    output logic sel_10,
    output logic sel_50,
    output logic sel_100,
    output logic sel_1_b,
    output logic sel_5_b,
    output logic sel_10_b,
    output logic sel_50_b,
    output logic sel_100_b
);

    // as in the transistor cell, the g2 inverter drives sel_100_b and gates every other select
    assign sel_100_b = ~g2;
    assign sel_100   = ~sel_100_b;

    assign sel_1_b  = ~(sel_100_b & ~g1 & ~g0);
    assign sel_5_b  = ~(sel_100_b & ~g1 &  g0);
    assign sel_10_b = ~(sel_100_b &  g1 & ~g0);
    assign sel_50_b = ~(sel_100_b &  g1 &  g0);

    assign sel_1  = ~sel_1_b;
    assign sel_5  = ~sel_5_b;
    assign sel_10 = ~sel_10_b;
    assign sel_50 = ~sel_50_b;

endmodule
