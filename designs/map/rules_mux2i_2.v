// gate rules onto sky130_fd_sc_hd__mux2i_2 (Y = S ? !A1 : !A0)

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__mux2i_2 _TECHMAP_REPLACE_ (.A0(A), .A1(A), .S(1'b0), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    sky130_fd_sc_hd__mux2i_2 _TECHMAP_REPLACE_ (.A0(1'b0), .A1(B), .S(A), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__mux2i_2 _TECHMAP_REPLACE_ (.A0(B), .A1(1'b1), .S(A), .Y(Y));
endmodule

module \$_ANDNOT_ (input A, input B, output Y);
    sky130_fd_sc_hd__mux2i_2 _TECHMAP_REPLACE_ (.A0(1'b1), .A1(B), .S(A), .Y(Y));
endmodule

module \$_ORNOT_ (input A, input B, output Y);
    sky130_fd_sc_hd__mux2i_2 _TECHMAP_REPLACE_ (.A0(B), .A1(1'b0), .S(A), .Y(Y));
endmodule

module \$_NMUX_ (input A, input B, input S, output Y);
    sky130_fd_sc_hd__mux2i_2 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule
