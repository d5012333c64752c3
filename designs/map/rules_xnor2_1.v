// gate rules onto sky130_fd_sc_hd__xnor2_1 (Y = !(A^B))

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__xnor2_1 _TECHMAP_REPLACE_ (.A(A), .B(1'b0), .Y(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__xnor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
