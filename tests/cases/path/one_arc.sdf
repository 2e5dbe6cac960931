// one_arc.sdf: one clock gate arc, written apart from the SDF writer to hold its layout
// rise 0.71 ns and fall 0.432 ns of sdlclkp_4 CLK to GCLK, at 1.8 V and 25 C
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "one_arc_top")
  (DATE "not dated, so that a rewrite gives the same file")
  (VENDOR "uvula-ladder")
  (PROGRAM "uvula.drive.sdf")
  (DIVIDER /)
  (VOLTAGE 1.8:1.8:1.8)
  (PROCESS "tt")
  (TEMPERATURE 25:25:25)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__sdlclkp_4")
    (INSTANCE driver)
    (DELAY
      (ABSOLUTE
        (IOPATH CLK GCLK (0.710000:0.710000:0.710000) (0.432000:0.432000:0.432000))
      )
    )
  )
)
