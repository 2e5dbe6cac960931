// one_flop.sdf: a clock gate, its wire and one flop, written apart from the SDF writer to hold its layout
// gate 0.71 / 0.432 ns, wire 0.0125 / 0.0118 ns, flop CLK to Q 0.3105 / 0.3542 ns (rise / fall), at 125 C
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "one_flop_top")
  (DATE "not dated, so that a rewrite gives the same file")
  (VENDOR "uvula-ladder")
  (PROGRAM "uvula.drive.sdf")
  (DIVIDER /)
  (TEMPERATURE 125:125:125)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "one_flop_top")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT driver/GCLK ff1/CLK (0.012500:0.012500:0.012500) (0.011800:0.011800:0.011800))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__sdlclkp_4")
    (INSTANCE driver)
    (DELAY
      (ABSOLUTE
        (COND GATE == 1'b1 && SCE == 1'b0 (IOPATH CLK GCLK (0.710000:0.710000:0.710000) (0.432000:0.432000:0.432000)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfrtp_2")
    (INSTANCE ff1)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge CLK) Q (0.310500:0.310500:0.310500) (0.354200:0.354200:0.354200))
      )
    )
  )
)
