// 4-bit adder/subtractor with carry out and zero flag
module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sub,
    output wire [3:0] y,
    output wire       cout,
    output wire       zero
);

    // subtract as a + ~b + 1, so cout is the inverted borrow
    wire [3:0] operand = b ^ {4{sub}};
    wire [4:0] sum     = {1'b0, a} + {1'b0, operand} + {4'b0, sub};

    assign y    = sum[3:0];
    assign cout = sum[4];
    assign zero = (sum[3:0] == 4'b0000);

endmodule
