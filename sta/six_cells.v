// six_cells.v: one instance of each characterised cell, every pin on its own port
module six_cells (
    input  dfrtp_clk, dfrtp_d, dfrtp_reset_b,
    input  dlclkp_clk, dlclkp_gate,
    input  sdlclkp_clk, sdlclkp_gate, sdlclkp_sce,
    input  edfxtp_clk, edfxtp_d, edfxtp_de,
    input  dlxtn_d, dlxtn_gate_n,
    input  sdfxtp_clk, sdfxtp_d, sdfxtp_scd, sdfxtp_sce,
    output dfrtp_q, dlclkp_gclk, sdlclkp_gclk, edfxtp_q, dlxtn_q, sdfxtp_q
);
    sky130_fd_sc_hd__dfrtp_2   dfrtp   (.CLK(dfrtp_clk), .D(dfrtp_d), .RESET_B(dfrtp_reset_b), .Q(dfrtp_q));
    sky130_fd_sc_hd__dlclkp_1  dlclkp  (.CLK(dlclkp_clk), .GATE(dlclkp_gate), .GCLK(dlclkp_gclk));
    sky130_fd_sc_hd__sdlclkp_4 sdlclkp (.CLK(sdlclkp_clk), .GATE(sdlclkp_gate), .SCE(sdlclkp_sce),
                                        .GCLK(sdlclkp_gclk));
    sky130_fd_sc_hd__edfxtp_1  edfxtp  (.CLK(edfxtp_clk), .D(edfxtp_d), .DE(edfxtp_de), .Q(edfxtp_q));
    sky130_fd_sc_hd__dlxtn_1   dlxtn   (.D(dlxtn_d), .GATE_N(dlxtn_gate_n), .Q(dlxtn_q));
    sky130_fd_sc_hd__sdfxtp_1  sdfxtp  (.CLK(sdfxtp_clk), .D(sdfxtp_d), .SCD(sdfxtp_scd), .SCE(sdfxtp_sce),
                                        .Q(sdfxtp_q));
endmodule
