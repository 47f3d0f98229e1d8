# ------------------------------------------------------------------
# two_stage.toml : clock, ports and registers of the STA test design
# ------------------------------------------------------------------
[design]
name      = "two_stage"
verilog   = "tests/cases/path_sta/two_stage.v"
top       = "two_stage"
registers = ["R1", "R2"]

[clock]
port      = "clk"
period_ps = 1000
slew_ps   = 20

[inputs]
delay_ps = 100
slew_ps  = 20

[outputs]
load_ff = {y = 3.0}

[pattern]
seed   = 1
cycles = 4
