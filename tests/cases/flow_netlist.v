module lobtdc_logic (CLK, EN, TRIG);
 sky130_fd_sc_hd__dfrtp_1 \divider.remainder[0]$_DFF_PN0_  (.CLK(a), .D(b), .Q(c), .RESET_B(EN));
 sky130_fd_sc_hd__dfstp_2 \sequencer.CODE[7]$_DFF_PN1_  (.CLK(a), .D(b), .Q(c), .SET_B(EN));
 sky130_fd_sc_hd__nand2_1 _1245_ (.A(c), .B(d), .Y(e));
 sky130_fd_sc_hd__dlclkp_1 \sync.gate.gate  (.CLK(f), .GATE(g), .GCLK(h));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_100 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_0 ();
endmodule
