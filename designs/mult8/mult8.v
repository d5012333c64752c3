// 8x8 unsigned array multiplier: AND partial products summed by rows of ripple-carry
// full adders, so every adder and every carry chain is visible in the netlist.
module mult8 (
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output wire [15:0] p
);

    // acc[i] is the sum of rows 0 to i shifted down by i; its low bit is p[i]
    wire [8:0] acc   [0:7];
    wire [8:0] carry [1:7];

    assign acc[0] = {1'b0, a & {8{b[0]}}};

    genvar i, j;
    generate
        for (i = 1; i < 8; i = i + 1) begin : rows
            wire [7:0] partial = a & {8{b[i]}};
            assign carry[i][0] = 1'b0;
            for (j = 0; j < 8; j = j + 1) begin : bits
                assign {carry[i][j + 1], acc[i][j]} = partial[j] + acc[i - 1][j + 1] + carry[i][j];
            end
            assign acc[i][8] = carry[i][8];
        end
        for (i = 0; i < 7; i = i + 1) begin : low
            assign p[i] = acc[i][0];
        end
    endgenerate

    assign p[15:7] = acc[7];

endmodule
