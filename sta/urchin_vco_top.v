module urchin_vco_top (EN, OUT);
    input EN;
    output OUT;

    urchin_vco u_vco (.EN(EN), .OUT(OUT));
endmodule
