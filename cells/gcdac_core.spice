* amp_out and dac_out are joined at the level above. They stay apart here so that the loop bench can
* break the loop between the op-amp and the array.
.subckt gcdac_core dac_out amp_out sum vrefh vrefl vcm ibias p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 en en_b vdd vss

* en low powers the op-amp down, its output stage included. xm8's gate sits on stage1, and xm9's
* drain and the Miller capacitor on the output here.
xamp vcm sum amp_out ibias en en_b en amp_stage1 amp_stage1 amp_vbn amp_out amp_out vdd vss gcdac_opamp
xarray sum dac_out vrefh vrefl vcm p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 vdd vss gcdac_array
.ends gcdac_core
