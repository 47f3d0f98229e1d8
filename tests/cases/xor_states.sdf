// ------------------------------------------------------------------
// xor_states.sdf : each XOR2 arc under the COND of its side state
// ------------------------------------------------------------------
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "xor_states")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "XOR2xp5_ASAP7_75t_R")
    (INSTANCE u_xor)
    (DELAY
      (ABSOLUTE
        (COND B == 1'b0 (IOPATH A Y (19.0:20.0:21.0) (29.0:30.0:31.0)))
        (COND B == 1'b1 (IOPATH A Y (24.0:25.0:26.0) (34.0:35.0:36.0)))
        (COND A == 1'b0 (IOPATH B Y (21.0:22.0:23.0) (31.0:32.0:33.0)))
        (COND A == 1'b1 (IOPATH B Y (27.0:28.0:29.0) (37.0:38.0:39.0)))
      )
    )
  )
)
