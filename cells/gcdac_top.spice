.subckt gcdac_top clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 vrefh vrefl vcm out busy vdd vss
xchannel clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 vrefh vrefl vcm ib_dac ib_hold out busy vdd vss gcdac_channel

xbias ib_dac ib_hold pd vdd vss gcdac_bias
.ends gcdac_top
