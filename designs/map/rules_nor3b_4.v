// gate rules onto sky130_fd_sc_hd__nor3b_4 (Y = !A & !B & C_N)

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__nor3b_4 _TECHMAP_REPLACE_ (.A(A), .B(1'b0), .C_N(1'b1), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__nor3b_4 _TECHMAP_REPLACE_ (.A(A), .B(B), .C_N(1'b1), .Y(Y));
endmodule

module \$_ANDNOT_ (input A, input B, output Y);
    sky130_fd_sc_hd__nor3b_4 _TECHMAP_REPLACE_ (.A(B), .B(1'b0), .C_N(A), .Y(Y));
endmodule
