// gate rules onto sky130_fd_sc_hd__fa_1 (COUT = MAJ(A,B,CIN), SUM = A^B^CIN)

// full and half adders from extract_fa
module \$fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    input  [WIDTH-1:0] A, B, C;
    output [WIDTH-1:0] X, Y;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit
            sky130_fd_sc_hd__fa_1 adder (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
        end
    endgenerate
endmodule

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__fa_1 _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .CIN(1'b0), .COUT(), .SUM(Y));
endmodule

module \$_AND_ (input A, input B, output Y);
    sky130_fd_sc_hd__fa_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .CIN(1'b0), .COUT(Y), .SUM());
endmodule

module \$_OR_ (input A, input B, output Y);
    sky130_fd_sc_hd__fa_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .CIN(1'b1), .COUT(Y), .SUM());
endmodule

module \$_XOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__fa_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .CIN(1'b0), .COUT(), .SUM(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__fa_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .CIN(1'b1), .COUT(), .SUM(Y));
endmodule
