.subckt gcdac_tgate a b en enb vdd vss wn=6u wp=12u l=0.3u
* l=0.3u sits past the reverse short-channel dip, so both halves still conduct at 0.6 V at ss_cold
xn a en b vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
xp a enb b vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends gcdac_tgate
