(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "urchin_vco")
  (VENDOR "urchin-ring")
  (PROGRAM "urchin verilog --corner tt_027C_1v80")
  (VOLTAGE 1.8:1.8:1.8)
  (TEMPERATURE 27:27:27)
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "urchin_vco")
    (INSTANCE u_vco)
    (DELAY
      (ABSOLUTE
        (IOPATH EN OUT (1197.918) (635.600))
      )
    )
  )
)
