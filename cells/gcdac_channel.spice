.subckt gcdac_channel clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 vrefh vrefl vcm ib_dac ib_hold out busy vdd vss
xsequencer clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7
+ busy dbit rst_cyc track sel soft drive vdd vss gcdac_sequencer

xanalog clk dbit rst_cyc track sel soft drive pd trim0 trim1 trim2 trim3 vrefh vrefl vcm
+ ib_dac ib_hold out vdd vss gcdac_analog
.ends gcdac_channel
