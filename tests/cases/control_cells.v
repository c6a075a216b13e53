module control (preset,
    rst,
    s1,
    s1b,
    s2,
    s2b,
    s3,
    s3b,
    s4,
    s4b,
    s5,
    s5b,
    test);
 input preset;
 input rst;
 output s1;
 output s1b;
 output s2;
 output s2b;
 output s3;
 output s3b;
 output s4;
 output s4b;
 output s5;
 output s5b;
 input test;

 wire select;
 wire \group/n1 ;

 sg13g2_a21oi_1 decode (.Y(s1b),
    .B1(rst),
    .A2(preset),
    .A1(test));
 sg13g2_inv_1 \group/driver  (.A(s1b),
    .Y(s1));
 sg13g2_nor2_1 gate (.B(s1),
    .A(rst),
    .Y(\group/n1 ));
 sg13g2_buf_1 output1 (.A(\group/n1 ),
    .X(s3));
 sg13g2_antennanp diode (.A(rst));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 DECAP_0_1 ();
endmodule
