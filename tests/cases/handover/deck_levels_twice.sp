Vb3 b3_src 0 {0*vdd}
Rb3 b3_src b3 200

Vb2 b2_src 0 {1*vdd}
Rb2 b2_src b2 200

Vb1 b1_src 0 {0*vdd}
Rb1 b1_src b1 200

Vb0 b0_src 0 {1*vdd}
Rb0 b0_src b0 200

Vpw2 pw2_src 0 {1*vdd}
Rpw2 pw2_src pw2 200

Vpw1 pw1_src 0 {1*vdd}
Rpw1 pw1_src pw1 200

Vpw0 pw0_src 0 {0*vdd}
Rpw0 pw0_src pw0 200

Vcp_en cp_en_src 0 pwl(0 0 3e-09 0 3.02e-09 {vdd} 1e-08 {vdd} 1.002e-08 0)
Vb0 b0_src 0 {0*vdd}
