// ------------------------------------------------------------------
// harness.sdf : FF:TT:SS delays and checks of the test harness
// ------------------------------------------------------------------
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "harness")
  (VENDOR "utcorr")
  (PROGRAM "utcorr write")
  (VERSION "0.1.0")
  (DIVIDER /)
  (VOLTAGE 0.77:0.70:0.63)
  (TEMPERATURE 0:25:100)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "DFFHQNx2_ASAP7_75t_R")
    (INSTANCE u_dffhqnx2)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge CLK) QN (10.123:12.456:15.789) (11.101:13.202:16.303))
      )
    )
    (TIMINGCHECK
      (SETUPHOLD (posedge D) (posedge CLK) (6.1:14.192:20.3) (8.2:14.467:22.1))
      (SETUPHOLD (negedge D) (posedge CLK) (-0.7:-0.408:1.0) (9.3:19.529:25.4))
    )
  )
  (CELL
    (CELLTYPE "INVx1_ASAP7_75t_R")
    (INSTANCE u_invx1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (5.001:6.002:7.003) (4.101:5.202:6.303))
      )
    )
  )
  (CELL
    (CELLTYPE "NAND2xp5_ASAP7_75t_R")
    (INSTANCE u_nand2xp5)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (7.111:8.222:9.333) (6.444:7.555:8.666))
        (IOPATH B Y (7.211:8.322:9.433) (6.544:7.655:8.766))
      )
    )
  )
  (CELL
    (CELLTYPE "NOR2xp33_ASAP7_75t_R")
    (INSTANCE u_nor2xp33)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (9.011:10.122:11.233) (8.344:9.455:10.566))
        (IOPATH B Y (9.111:10.222:11.333) (8.444:9.555:10.666))
      )
    )
  )
  (CELL
    (CELLTYPE "XOR2xp5_ASAP7_75t_R")
    (INSTANCE u_xor2xp5)
    (DELAY
      (ABSOLUTE
        (COND B == 1'b0 (IOPATH A Y (11.101:12.202:13.303) (11.404:12.505:13.606)))
        (COND B == 1'b1 (IOPATH A Y (11.707:12.808:13.909) (12.010:13.111:14.212)))
        (COND A == 1'b0 (IOPATH B Y (12.313:13.414:14.515) (12.616:13.717:14.818)))
        (COND A == 1'b1 (IOPATH B Y (12.919:14.020:15.121) (13.222:14.323:15.424)))
      )
    )
  )
)
