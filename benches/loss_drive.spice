* LOSS RUN DRIVE
* Supply, clock, reset and a full-scale DC input for 20 cycles, then zero. The integrators
* charge open loop, then decay by the loss alone.
Vvdd VDD 0 PWL(0 0 40n {vdd})
Vclk CLKS 0 PULSE(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
Rclk CLKS CLK 50
Vrst RSTS 0 PWL(0 0 200n 0 200.2n {vdd})
Rrst RSTS RST_N 50

* Both fixtures of a run share one driver.
Vinp INPS 0 PWL(0 {0.5125*vdd} 1011n {0.5125*vdd} 1012n {0.45*vdd})
Vinn INNS 0 PWL(0 {0.3875*vdd} 1011n {0.3875*vdd} 1012n {0.45*vdd})
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 2p
Cinn INN 0 2p
