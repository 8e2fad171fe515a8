(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "urchin_vco")
  (VENDOR "urchin-ring")
  (PROGRAM "{{ command }}")
  (VOLTAGE {{ vdd }}:{{ vdd }}:{{ vdd }})
  (TEMPERATURE {{ temp }}:{{ temp }}:{{ temp }})
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "urchin_vco")
    (INSTANCE u_vco)
    (DELAY
      (ABSOLUTE
        (IOPATH EN OUT ({{ rise | ps }}) ({{ fall | ps }}))
      )
    )
  )
)
