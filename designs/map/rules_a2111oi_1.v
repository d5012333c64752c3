// gate rules onto sky130_fd_sc_hd__a2111oi_1 (Y = !((A1&A2)|B1|C1|D1))

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__a2111oi_1 _TECHMAP_REPLACE_ (.A1(1'b0), .A2(1'b0), .B1(A), .C1(1'b0), .D1(1'b0), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    sky130_fd_sc_hd__a2111oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__a2111oi_1 _TECHMAP_REPLACE_ (.A1(1'b0), .A2(1'b0), .B1(A), .C1(B), .D1(1'b0), .Y(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
    sky130_fd_sc_hd__a2111oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .C1(1'b0), .D1(1'b0), .Y(Y));
endmodule
