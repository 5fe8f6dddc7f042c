module \$_MUX_ (input A, input B, input S, output Y);
    gasc_tgmux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    gasc_inv_2 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_DFF_P_ (input C, input D, output Q);
    gasc_dff_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .Q(Q));
endmodule
